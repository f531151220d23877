* ROCCO power-down current, whole macro with the sequencer as kit cells
.include $ROOT/circuits/rocco.spice

* SUPPLIES
* Each rail has its own sense source so the current per rail is printed.
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_in 1
vsense_vdd vdd_in vdd 0
csup vdd 0 100p
vcore vddc_src 0 {vcore}
rcore vddc_src vddc_in 1
vsense_vddc vddc_in vddc 0
ccore vddc 0 100p

* MCU SIDE
* The MCU's buffers sit on their own rail, so their current is not the macro's.
vmcu vdd_mcu 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
xbclk clk32 clk_src vdd_mcu 0 sg13g2_buf_1
xbrst rst_n vdd_mcu vdd_mcu 0 sg13g2_buf_1
xben en 0 vdd_mcu 0 sg13g2_buf_1
xt0 trim0 0 vdd_mcu 0 sg13g2_buf_1
xt1 trim1 0 vdd_mcu 0 sg13g2_buf_1
xt2 trim2 0 vdd_mcu 0 sg13g2_buf_1
xt3 trim3 vdd_mcu vdd_mcu 0 sg13g2_buf_1

* MACRO
xdut vddc vdd 0 clk32 rst_n en trim0 trim1 trim2 trim3 clk_out ready rocco
xroot clk_root clk_out vdd_mcu 0 sg13g2_buf_4
cwire clk_out 0 30f
xready_load ready_mcu ready vdd_mcu 0 sg13g2_buf_1

* This bench reads no oscillation, so it keeps the gear integration that
* its figures were first taken with.
.options method=gear

* Averages over ten CLK32 periods after 100 ns, when the power-up transient has gone.
.control
set num_threads=1
save vsense_vdd#branch vsense_vddc#branch v(xdut.xanalog.xout.s_p) v(xdut.xanalog.xout.s_n)
tran 50p 412.5n 0 50p
meas tran i_vdd_avg avg vsense_vdd#branch from=100n to=412.5n
meas tran i_vddc_avg avg vsense_vddc#branch from=100n to=412.5n
meas tran v_stage_p_pd_v avg v(xdut.xanalog.xout.s_p) from=100n to=412.5n
meas tran v_stage_n_pd_v avg v(xdut.xanalog.xout.s_n) from=100n to=412.5n
let i_vdd_ua = i_vdd_avg * 1e6
let i_vddc_ua = i_vddc_avg * 1e6
let i_total_ua = i_vdd_ua + i_vddc_ua
print i_vdd_ua i_vddc_ua i_total_ua
.endc
.end
