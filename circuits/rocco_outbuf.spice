.subckt rocco_outbuf dp dn clk_out en_a en_d release vdd vss

* CONTROL
XINVEND en_d_n en_d vdd vss sg13g2_inv_1

* INPUT COUPLING
* 40 fF in series with about 10 fF of inverter input keeps the tank load
* near 8 fF per side and passes 80 % of the swing.
XCCP dp in_p cap_cmim w=5.2u l=5.2u
XCCN dn in_n cap_cmim w=5.2u l=5.2u
XCWINP in_p vss cparasitic c=3f
XCWINN in_n vss cparasitic c=3f

* FIRST STAGE
XM1NP s_p in_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ gain at 2.75 GHz from 0.2 V input
XM1PP s_p in_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ trip point near vdd/2
XM1NN s_n in_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ matches the p side
XM1PN s_n in_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ matches the p side
XCWSP s_p vss cparasitic c=5f
XCWSN s_n vss cparasitic c=5f

* self-bias
* About 30 kohm. With 110 kohm the cross-coupled pair and the two bias loops
* rang differentially near 370 MHz for tens of ns after a start, which moved
* every edge by up to 8 ps. The shorter resistor damps that within 2 ns.
XRFBP in_p fb_p vss rhigh w=0.5u l=10u b=0
XRFBN in_n fb_n vss rhigh w=0.5u l=10u b=0
XMFNP fb_p en_d s_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, in series with 30 kohm
XMFPP fb_p en_d_n s_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, in series with 30 kohm
XMFNN fb_n en_d s_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, in series with 30 kohm
XMFPN fb_n en_d_n s_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small, in series with 30 kohm

* power-down parking
* The inputs are parked at opposite rails, the state that the cross-coupled
* pairs then hold, so no stage fights another in power-down.
XMPARKP in_p en_d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ only holds a capacitor
XMPARKN in_n en_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ only holds a capacitor

* SQUARING STAGES
* Sized for fanouts near 2.5 at slow, where an FO4 delay is 140 ps against a
* 215 ps half period: with 1u stages c_n swung only 69 % of vdd at slow.
XM2NP t_p s_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same trip point as the first stage
XM2PP t_p s_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same trip point as the first stage
XM2NN t_n s_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same trip point as the first stage
XM2PN t_n s_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ same trip point as the first stage
XM3NP c_p t_p vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ drives about 25 fF of clock load
XM3PP c_p t_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ drives about 25 fF of clock load
XM3NN c_n t_n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ drives about 25 fF of clock load
XM3PN c_n t_n vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ drives about 25 fF of clock load

* cross-coupling
* Weak inverters between the phases, a fifth of the stage that drives each
* node, pull each edge of one phase onto the opposite edge of the other. The
* duty cycle of c_n then follows the half period of the tank rather than the
* rise and fall delays of one chain (c_n 53 % at slow without them). Driven
* nodes cannot ring: with cross-coupling on the self-biased first stage
* instead, the stage ran as a relaxation oscillator at slow whenever the tank
* was quiet. With the tank quiet the pairs rest in one state.
XMXTNP t_n t_p vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ a fifth of the 2u stage that drives t
XMXTPP t_n t_p vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ twice the NMOS, trip point near vdd/2
XMXTNN t_p t_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ a fifth of the 2u stage that drives t
XMXTPN t_p t_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ twice the NMOS, trip point near vdd/2
XMXCNP c_n c_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ a fifth of the 2.5u stage that drives c
XMXCPP c_n c_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ twice the NMOS, trip point near vdd/2
XMXCNN c_p c_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ a fifth of the 2.5u stage that drives c
XMXCPN c_p c_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ twice the NMOS, trip point near vdd/2
XCWCP c_p vss cparasitic c=5f
XCWCN c_n vss cparasitic c=5f

* ENABLE SYNCHRONISER
* Johnson divide-by-4 on c_p for the kit flip-flops, which meet their
* Liberty limits at a quarter of the rate
XMDAMTN div_b c_n DA_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ passes 2.75 GHz at ss
XMDAMTP div_b c_p DA_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ passes 2.75 GHz at ss
XMDAMNP1 DA_mb en_d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ master clears to 0
XMDAMNP2 DA_mb DA_m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDAMNN1 DA_mb DA_m DA_mn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ series NMOS doubled
XMDAMNN2 DA_mn en_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMDAMFN DA_mf DA_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ feedback only
XMDAMFP DA_mf DA_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ feedback only
XMDAMKN DA_mf c_p DA_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDAMKP DA_mf c_n DA_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDASTN DA_mb c_p DA_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDASTP DA_mb c_n DA_s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDASNP1 DA_so en_d_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMDASNP2 div_a DA_s DA_so vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMDASNN1 div_a DA_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDASNN2 div_a en_d_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDASFN div_a_b div_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDASFP div_a_b div_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDASKN div_a_b c_n DA_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDASKP div_a_b c_p DA_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDBMTN div_a c_n DB_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDBMTP div_a c_p DB_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDBMNP1 DB_mb en_d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDBMNP2 DB_mb DB_m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDBMNN1 DB_mb DB_m DB_mn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMDBMNN2 DB_mn en_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMDBMFN DB_mf DB_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDBMFP DB_mf DB_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDBMKN DB_mf c_p DB_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDBMKP DB_mf c_n DB_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDBSTN DB_mb c_p DB_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDBSTP DB_mb c_n DB_s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDBSNP1 DB_so en_d_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMDBSNP2 div_clk DB_s DB_so vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMDBSNN1 div_clk DB_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDBSNN2 div_clk en_d_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDBSFN div_b div_clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDBSFP div_b div_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDBSKN div_b c_n DB_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDBSKP div_b c_p DB_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XBUFDIV div_clk_buf div_clk vdd vss sg13g2_buf_1

XFFK1 release_1 release_1_n div_clk_buf release en_a vdd vss sg13g2_dfrbp_1
XFFK2 release_2 release_2_n div_clk_buf release_1 en_a vdd vss sg13g2_dfrbp_1

* full-rate retiming
* The kit flip-flops hand over at a phase that moves with the corner, so
* two full-rate flip-flops retime the enable on the rising edge of c_n. The
* enable then moves while the set latch is opaque and has most of a period
* to reach the gate. The flip-flops are cleared by en_d rather than en_a, so
* a fall of en_a in RUN still passes through them and closes the gate on a
* whole period before the tank stops.
XMRAMTN release_2 c_p RA_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRAMTP release_2 c_n RA_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRAMNP1 RA_mb en_d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRAMNP2 RA_mb RA_m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRAMNN1 RA_mb RA_m RA_mn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRAMNN2 RA_mn en_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRAMFN RA_mf RA_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRAMFP RA_mf RA_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRAMKN RA_mf c_n RA_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRAMKP RA_mf c_p RA_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRASTN RA_mb c_n RA_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRASTP RA_mb c_p RA_s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRASNP1 RA_so en_d_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRASNP2 retime_1 RA_s RA_so vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRASNN1 retime_1 RA_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRASNN2 retime_1 en_d_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRASFN retime_1_b retime_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRASFP retime_1_b retime_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRASKN retime_1_b c_p RA_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRASKP retime_1_b c_n RA_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRBMTN retime_1 c_p RB_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRBMTP retime_1 c_n RB_m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRBMNP1 RB_mb en_d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRBMNP2 RB_mb RB_m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRBMNN1 RB_mb RB_m RB_mn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRBMNN2 RB_mn en_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRBMFN RB_mf RB_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRBMFP RB_mf RB_mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRBMKN RB_mf c_n RB_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRBMKP RB_mf c_p RB_m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRBSTN RB_mb c_n RB_s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRBSTP RB_mb c_p RB_s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRBSNP1 RB_so en_d_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRBSNP2 enable RB_s RB_so vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRBSNN1 enable RB_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRBSNN2 enable en_d_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMRBSFN enable_b enable vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ also drives the set latch, see there
XMRBSFP enable_b enable vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3.0u pd=3.0u $ raises LS_x within one low phase at ss
XMRBSKN enable_b c_p RB_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMRBSKP enable_b c_n RB_s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* CLOCK GATE
* Closing the gate needs LS_x to rise through the transmission gate within
* one low phase of c_n. With 0.5u devices fed by the flip-flop's 0.3u
* feedback inverter it took three low phases at ss, and q_set then fell
* while c_n was high and cut that pulse to a third of the period.
* The gate passes c_n. The set latch is transparent while c_n is low, the
* reset latch while c_n is high, and takes the set latch's output, so the
* reset side follows half a period later and every pulse is whole.
XMLSTN enable_b c_p LS_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ passes 2.75 GHz at ss
XMLSTP enable_b c_n LS_x vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ carries the rising LS_x that closes the gate
XMLSIN q_set LS_x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ drives the gate and the reset latch
XMLSIP q_set LS_x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ drives the gate and the reset latch
XMLSFN LS_f q_set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ feedback only
XMLSFP LS_f q_set vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMLSKN LS_f c_n LS_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMLSKP LS_f c_p LS_x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMLRTN q_set c_n LR_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMLRTP q_set c_p LR_x vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMLRIN LR_xb LR_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMLRIP LR_xb LR_x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMLRFN LR_f LR_xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMLRFP LR_f LR_xb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMLRKN LR_f c_p LR_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMLRKP LR_f c_n LR_x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* set and reset gates
XMGAN1 pull_up_b c_n gate_mid_n vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ clock input next to the output
XMGAN2 gate_mid_n q_set vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ two in series
XMGAP1 pull_up_b c_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMGAP2 pull_up_b q_set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMGOP1 gate_mid_p LR_xb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ two in series, as fast as the NAND's pull-down at slow
XMGOP2 pull_down c_n gate_mid_p vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ clock input next to the output
XMGON1 pull_down c_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMGON2 pull_down LR_xb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* dummy gates
* Equal load on c_p keeps the two clock phases symmetric.
XMDAN1 dummy_nand c_p dummy_mid_n vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMDAN2 dummy_mid_n vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMDAP1 dummy_nand c_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMDAP2 dummy_nand vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMDOP1 dummy_mid_p vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMDOP2 dummy_nor c_p dummy_mid_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMDON1 dummy_nor c_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMDON2 dummy_nor vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* output latch
XMQP gated pull_up_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ sets the rising edge into the doubled first driver stage
XMQN gated pull_down vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ sets the falling edge, half the PMOS
XMQR gated en_d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ holds CLK_OUT low in power-down
XMKN gated gated_b vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ keeper, weaker than the gate
XMKP gated gated_b vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ keeper, weaker than the gate

* DRIVER
* Four stages into about 60 fF (buffer input, 30 fF of wire, own drains).
* Two stages with a taper of 4 gave 105 ps edges at slow, so CLK_OUT spent
* much of each half period between the rails. The first three stages are
* twice the width that a taper of 2.4 asks: each takes 60 to 80 ps at slow,
* and with 0.5u/1u and 1.2u/2.4u devices their mismatch moved the rising
* and falling edges of CLK_OUT apart by up to 26 ps, 6 % of the period
* (duty sigma 2.5 % over 20 samples at slow; 1.5 % at twice the width).
XMD1N gated_b gated vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ twice the taper's width, for mismatch
XMD1P gated_b gated vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ twice the NMOS for balanced edges
XMD2N drv_1 gated_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u $ taper of 2.4, at twice the width
XMD2P drv_1 gated_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.44p ad=1.44p ps=10.2u pd=10.2u $ twice the NMOS for balanced edges
XMD3N drv_2 drv_1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ taper of 2.5, at twice the width
XMD3P drv_2 drv_1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u $ twice the NMOS for balanced edges
XMD4N clk_out drv_2 vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.1p ad=2.1p ps=14.6u pd=14.6u $ 60 fF in about 50 ps at slow
XMD4P clk_out drv_2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u $ balanced against the NMOS
XCWDRV1 drv_1 vss cparasitic c=2f
XCWDRV2 drv_2 vss cparasitic c=3f
XCWGATED gated vss cparasitic c=3f
XCWOUT clk_out vss cparasitic c=5f

.ends rocco_outbuf
