* ROCCO release against the oscillator phase, code 8, from a kicked start
.include $ROOT/circuits/rocco_analog.spice

* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
csup vdd 0 100p
vcore vddc_src 0 {vcore}
rcore vddc_src vddc 1
ccore vddc 0 100p

* SEQUENCE
* EN_A high from the operating point, so the bias starts settled. It drops
* for 1.5 ns at the start to clear the release flip-flops, as the power-down
* before every wake does, while en_d holds the analog blocks on. RELEASE
* rises at 80 ns plus offset half periods at code 8. Eight offsets span the
* divide-by-4 clock that samples it, as the 32 MHz domain can release it at
* any phase of that clock and of the tank. At 100 ns, plus the same offset,
* EN_A and RELEASE fall together, as a reset in RUN makes them.
.param offset=0 period=0.42n
ven en_a_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd} {100n + offset*period/2} {vdd} {100.05n + offset*period/2} 0)
vkick kick_src 0 pwl(0 0 5n 0 5.1n {vdd} 36.35n {vdd} 36.45n 0)
vrel release_src 0 pwl(0 0 {80n + offset*period/2} 0 {80.1n + offset*period/2} {vdd} {100n + offset*period/2} {vdd} {100.05n + offset*period/2} 0)
xben_a en_a en_a_src vdd 0 sg13g2_buf_1
xbfast fastchg 0 vdd 0 sg13g2_buf_1
xbkick kick kick_src vdd 0 sg13g2_buf_1
xbrel release release_src vdd 0 sg13g2_buf_1

* TRIM CODE 8
xt0 trim0 vdd 0 sg13g2_tielo
xt1 trim1 vdd 0 sg13g2_tielo
xt2 trim2 vdd 0 sg13g2_tielo
xt3 trim3 vdd 0 sg13g2_tiehi

* MACRO AND LOAD
xdut vddc vdd 0 trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out rocco_analog
xroot clk_root clk_out vdd 0 sg13g2_buf_4
cwire clk_out 0 30f

* CLEARED GATE
* The full-rate flip-flops and the gate latches clear on en_d, which the
* short drop of EN_A leaves high, so they start from the cleared state.
.ic v(xdut.xout.retime_1)=0 v(xdut.xout.enable)=0 v(xdut.xout.q_set)=0 v(xdut.xout.lr_x)=0

.control
set num_threads=1
save v(clk_out) v(release)
tran 5p 118n 0 5p
wrdata phase.txt v(clk_out) v(release)
.endc
.end
