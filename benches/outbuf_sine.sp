* ROCCO output block alone, driven by a clean differential sine, gate released
* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
csup vdd 0 100p

* SOURCE
* A differential sine of amp volts peak (DP - DN) at freq, centred on VDDC,
* through 200 ohm on each side, about the tank's resistance at resonance.
.param amp=0.4 freq=2.55g
vsp sp 0 sin({vcore} {amp/2} {freq} 0 0 0)
vsn sn 0 sin({vcore} {amp/2} {freq} 0 0 180)
rsp sp dp 200
rsn sn dn 200

* ENABLE AND RELEASE
* en_a rises at 2 ns, the delayed enable one kit buffer later; RELEASE rises
* at 12 ns, once the self-bias has settled.
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
vrel rel_src 0 pwl(0 0 12n 0 12.1n {vdd})
xben_a en_a en_src vdd 0 sg13g2_buf_1
xben_d en_d en_a vdd 0 sg13g2_buf_1
xbrel release rel_src vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST AND LOAD
xdut dp dn clk_out en_a en_d release vdd 0 rocco_outbuf
xroot clk_root clk_out vdd 0 sg13g2_buf_4
cwire clk_out 0 30f

.control
set num_threads=1
save clk_out xdut.s_p xdut.s_n xdut.c_n dp dn
tran 4p 36n 0 4p
wrdata outbuf_sine.txt v(clk_out) v(xdut.s_p) v(xdut.s_n) v(xdut.c_n) v(dp) v(dn)
.endc
.end
