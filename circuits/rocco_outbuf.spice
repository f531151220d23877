.subckt rocco_outbuf dp dn clk_out en_a en_d release vdd vss

* CONTROL
XINVEND en_d_n en_d vdd vss sg13g2_inv_1

* WHY THE GATES ARE SPLIT
* A self-biased 1u/2u inverter at its own trip point carries 3 uA at slow
* (ss, 1.08 V, 0 C) against 22 uA at tt: both devices sit near threshold,
* and a stage with one gate for both devices had a gain near 1 at 2.5 GHz
* there, so a tank swing under about 0.6 V never toggled the clock. Each
* inverter of the first two stages therefore has one coupling capacitor for
* each gate. Each gate takes its bias from a divider between the stage's
* output and a rail: 60 kohm to the output and 90 kohm to vdd for the NMOS
* gate, to vss for the PMOS gate. The NMOS gate then sits 0.4 of the way
* from the output level to vdd and the PMOS gate 0.4 of the way to vss, both
* devices carry several times the current of a plain self-biased stage, and
* the feedback through the 60 kohm still holds the output at the level where
* the two currents match. The stages stay AC-coupled and self-biased, so
* their duty cycle follows the zero crossings of the drive.

* INPUT COUPLING
* About 20 fF into the NMOS gate and 25 fF into the PMOS gate, each several
* times its gate's capacitance.
XCCNP dp gn_p cap_cmim w=3.6u l=3.6u
XCCPP dp gp_p cap_cmim w=4.1u l=4.1u
XCCNN dn gn_n cap_cmim w=3.6u l=3.6u
XCCPN dn gp_n cap_cmim w=4.1u l=4.1u
XCWGNP gn_p vss cparasitic c=2f
XCWGPP gp_p vss cparasitic c=2f
XCWGNN gn_n vss cparasitic c=2f
XCWGPN gp_n vss cparasitic c=2f

* FIRST STAGE
XM1NP s_p gn_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ gain of 1.5 to 2 at 2.55 GHz at slow from a 0.4 V tank swing
XM1PP s_p gp_p vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ twice the NMOS, output level near vdd/2
XM1NN s_n gn_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u $ matches the p side
XM1PN s_n gp_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ matches the p side
XCWSP s_p vss cparasitic c=5f
XCWSN s_n vss cparasitic c=5f

* neutralisation
* Each gate also takes the opposite output through the smallest MIM (about
* 2.2 fF), which cancels the current of its gate-drain capacitance. Without
* them the stage's gain, lagging at 2 GHz, turns that capacitance into 56 to
* 62 uS of loss on each drain at slow, and code 15 then does not grow to
* 400 mV within 105 ns at slow. With them each drain sees -4 to -2 uS at
* slow, 4 to 8 uS at tt and 38 to 58 uS at fast, and 8 to 13 fF, between
* 2.0 and 2.6 GHz (AC runs of the enabled block).
XCNNP gn_p s_n cap_cmim w=1.14u l=1.14u
XCNPP gp_p s_n cap_cmim w=1.14u l=1.14u
XCNNN gn_n s_p cap_cmim w=1.14u l=1.14u
XCNPN gp_n s_p cap_cmim w=1.14u l=1.14u

* self-bias
* The dividers draw about 4 uA each. With a gate time constant near 1 ns the
* outputs settle within about 5 ns of enable at slow.
XRFNP s_p bn_p vss rhigh w=0.5u l=20u b=0
XRLNP bn_p lift_p vss rhigh w=0.5u l=30u b=0
XRFPP s_p bp_p vss rhigh w=0.5u l=20u b=0
XRSPP bp_p sink_p vss rhigh w=0.5u l=30u b=0
XRFNN s_n bn_n vss rhigh w=0.5u l=20u b=0
XRLNN bn_n lift_n vss rhigh w=0.5u l=30u b=0
XRFPN s_n bp_n vss rhigh w=0.5u l=20u b=0
XRSPN bp_n sink_n vss rhigh w=0.5u l=30u b=0
* Each divider has its own rail switch: a switch shared between the two
* sides would pass current from one side's parked output to the other's.
XMLIFTP lift_p en_d_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ carries 4 uA
XMLIFTN lift_n en_d_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ carries 4 uA
XMSINKP sink_p en_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ carries 4 uA
XMSINKN sink_n en_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ carries 4 uA
* The transmission gates sit between each divider and its gate, where no DC
* current flows, so their resistance does not move the bias.
XMTNNP bn_p en_d gn_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XMTNPP bn_p en_d_n gn_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XMTPNP bp_p en_d gp_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XMTPPP bp_p en_d_n gp_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XMTNNN bn_n en_d gn_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XMTNPN bn_n en_d_n gn_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XMTPNN bp_n en_d gp_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XMTPPN bp_n en_d_n gp_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm

* power-down parking
* Both gates of a side go to one rail, the DP side's to vss and the DN
* side's to vdd, so s_p rests high and s_n low, the state that the
* cross-coupled pair of the clock stage then holds, and no divider carries
* current.
XMPKNP gn_p en_d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ only holds a capacitor
XMPKPP gp_p en_d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ only holds a capacitor
XMPKNN gn_n en_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ only holds a capacitor
XMPKPN gp_n en_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ only holds a capacitor

* SECOND STAGE
* The same split-gate stage again, AC-coupled from the first. A second stage
* driven directly by s_p sat at its own trip point, where at slow it carries
* too little current to follow the first stage above about 2.5 GHz. Being
* AC-coupled, it also takes no offset from the first stage's output level.
XCC2NP s_p hn_p cap_cmim w=3.6u l=3.6u
XCC2PP s_p hp_p cap_cmim w=4.1u l=4.1u
XCC2NN s_n hn_n cap_cmim w=3.6u l=3.6u
XCC2PN s_n hp_n cap_cmim w=4.1u l=4.1u
XCWHNP hn_p vss cparasitic c=2f
XCWHPP hp_p vss cparasitic c=2f
XCWHNN hn_n vss cparasitic c=2f
XCWHPN hp_n vss cparasitic c=2f
XM2NP t_p hn_p vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ drives the 2.5u/5u clock stage with a fanout near 1.3
XM2PP t_p hp_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ twice the NMOS
XM2NN t_n hn_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u $ matches the p side
XM2PN t_n hp_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ matches the p side
XR2FNP t_p b2n_p vss rhigh w=0.5u l=20u b=0
XR2LNP b2n_p l2_p vss rhigh w=0.5u l=30u b=0
XR2FPP t_p b2p_p vss rhigh w=0.5u l=20u b=0
XR2SPP b2p_p k2_p vss rhigh w=0.5u l=30u b=0
XR2FNN t_n b2n_n vss rhigh w=0.5u l=20u b=0
XR2LNN b2n_n l2_n vss rhigh w=0.5u l=30u b=0
XR2FPN t_n b2p_n vss rhigh w=0.5u l=20u b=0
XR2SPN b2p_n k2_n vss rhigh w=0.5u l=30u b=0
XM2LP l2_p en_d_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ carries 4 uA
XM2LN l2_n en_d_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ carries 4 uA
XM2KP k2_p en_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ carries 4 uA
XM2KN k2_n en_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ carries 4 uA
XM2TNNP b2n_p en_d hn_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XM2TNPP b2n_p en_d_n hn_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XM2TPNP b2p_p en_d hp_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XM2TPPP b2p_p en_d_n hp_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XM2TNNN b2n_n en_d hn_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XM2TNPN b2n_n en_d_n hn_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XM2TPNN b2p_n en_d hp_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
XM2TPPN b2p_n en_d_n hp_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ in series with 36 kohm
* parked high on the DP side, so t_p rests low, and low on the DN side
XM2PKNP hn_p en_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ only holds a capacitor
XM2PKPP hp_p en_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ only holds a capacitor
XM2PKNN hn_n en_d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ only holds a capacitor
XM2PKPN hp_n en_d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ only holds a capacitor

* CLOCK STAGE
* Sized for fanouts near 2.5 at slow, where an FO4 delay is 140 ps against a
* 215 ps half period: with 1u stages c_n swung only 69 % of vdd at slow.
XM3NP c_p t_p vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ drives about 25 fF of clock load
XM3PP c_p t_p vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ drives about 25 fF of clock load
XM3NN c_n t_n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ drives about 25 fF of clock load
XM3PN c_n t_n vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ drives about 25 fF of clock load

* cross-coupling
* Weak inverters between the phases, a fifth of the stage that drives each
* node, pull each edge of one phase onto the opposite edge of the other, so
* the duty cycle of c_n follows the half period of the tank rather than the
* rise and fall delays of one chain. They sit on driven nodes, which cannot
* ring: on the self-biased first stage they made it run as a relaxation
* oscillator at slow whenever the tank was quiet. The same pair on the
* second stage's outputs held its state against a small swing at slow, so
* the second stage has none. With the tank quiet the pair rests in one state.
XMXCNP c_n c_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ a fifth of the 2.5u stage that drives c
XMXCPP c_n c_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ twice the NMOS, trip point near vdd/2
XMXCNN c_p c_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ a fifth of the 2.5u stage that drives c
XMXCPN c_p c_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ twice the NMOS, trip point near vdd/2
* DC state
* With both self-biased stages at mid-rail, c_p and c_n can rest at mid-rail
* in an operating point too, and at slow every transmission gate that they
* drive is then off and the latch nodes behind them float. The operating
* point of the macro under mismatch then failed in a few runs in a hundred.
* A trickle into c_p picks the pair's state, the one that it holds in
* power-down. It sits on c_p, which only the latches take, so it moves
* CLK_OUT's edges less than one on c_n would. At 0.15u/2u it still left 2
* of 16 operating points at slow without a solution; at 0.15u/0.5u none of
* 32 failed.
XMDCP c_p vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 $ 7 to 14 uA with c_p low, always on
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
XMD1N gated_b gated vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ twice the taper's width, for mismatch
XMD1P gated_b gated vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ twice the NMOS for balanced edges
XMD2N drv_1 gated_b vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.44p ad=1.44p ps=10.2u pd=10.2u $ taper of 2.4, at twice the width
XMD2P drv_1 gated_b vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=1 as=2.88p ad=2.88p ps=19.8u pd=19.8u $ twice the NMOS for balanced edges
XMD3N drv_2 drv_1 vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ taper of 2.5, at twice the width
XMD3P drv_2 drv_1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 as=6p ad=6p ps=40.6u pd=40.6u $ twice the NMOS for balanced edges
XMD4N clk_out drv_2 vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.1p ad=2.1p ps=14.6u pd=14.6u $ 60 fF in about 50 ps at slow
XMD4P clk_out drv_2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=1 as=4.2p ad=4.2p ps=28.6u pd=28.6u $ balanced against the NMOS
XCWDRV1 drv_1 vss cparasitic c=2f
XCWDRV2 drv_2 vss cparasitic c=3f
XCWGATED gated vss cparasitic c=3f
XCWOUT clk_out vss cparasitic c=5f

* SOLVER'S FIRST GUESS
* The operating point of the macro has to find both self-biased stages at
* mid-rail with every latch of the gate and synchroniser behind them, and
* with only the trickle above it still found no solution in a few runs in a
* hundred. These are the block's own node voltages at tt with the tank quiet
* (operating point of the outbuf bench's deck), given to the solver as its
* first guess; the solution is still the circuit's own.
.nodeset v(b2n_n)=0.829 v(b2n_p)=0.829 v(b2p_n)=0.361 v(b2p_p)=0.361 v(bn_n)=0.839 v(bn_p)=0.839
+ v(bp_n)=0.370 v(bp_p)=0.370 v(c_n)=0.104 v(c_p)=1.122 v(div_a)=1.199 v(div_a_b)=0.000
+ v(div_b)=0.000 v(div_clk)=1.199 v(div_clk_buf)=1.199 v(drv_1)=0.000 v(drv_2)=1.199 v(dummy_mid_n)=0.970
+ v(dummy_mid_p)=1.100 v(dummy_nand)=1.199 v(dummy_nor)=0.000 v(en_d_n)=0.000 v(enable)=0.000 v(enable_b)=1.199
+ v(gate_mid_n)=0.129 v(gate_mid_p)=0.274 v(gated)=0.000 v(gated_b)=1.199 v(gn_n)=0.839 v(gn_p)=0.839
+ v(gp_n)=0.370 v(gp_p)=0.370 v(hn_n)=0.829 v(hn_p)=0.829 v(hp_n)=0.361 v(hp_p)=0.361
+ v(k2_n)=0.009 v(k2_p)=0.009 v(l2_n)=1.178 v(l2_p)=1.178 v(lift_n)=1.179 v(lift_p)=1.179
+ v(pull_down)=0.000 v(pull_up_b)=1.199 v(q_set)=0.000 v(release_1)=0.000 v(release_1_n)=1.199 v(release_2)=0.000
+ v(release_2_n)=1.199 v(retime_1)=0.000 v(retime_1_b)=1.199 v(s_n)=0.611 v(s_p)=0.611 v(sink_n)=0.009
+ v(sink_p)=0.009 v(t_n)=0.596 v(t_p)=0.596

.ends rocco_outbuf
