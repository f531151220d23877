* ROCCO wake-up from EN, whole macro, sequencer in Icarus
.include $ROOT/circuits/rocco_analog.spice

* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
csup vdd 0 100p
vcore vddc_src 0 {vcore}
rcore vddc_src vddc 1
ccore vddc 0 100p

* MCU SIDE
* CLK32, EN and RST_N arrive through kit buffers, as from the MCU's own logic.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 15.525n 31.25n)
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
vrst rst_src 0 pwl(0 0 3n 0 3.1n {vdd})
xbclk clk32 clk_src vdd 0 sg13g2_buf_1
xben en en_src vdd 0 sg13g2_buf_1
xbrst rst_n rst_src vdd 0 sg13g2_buf_1

* TRIM CODE 8
xt0 trim0 vdd 0 sg13g2_tielo
xt1 trim1 vdd 0 sg13g2_tielo
xt2 trim2 vdd 0 sg13g2_tielo
xt3 trim3 vdd 0 sg13g2_tiehi

* SEQUENCER
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rocco_seq.vvp"]
abridge_in [clk32 rst_n en] [clk32_d rst_n_d en_d] to_logic
aseq [clk32_d rst_n_d en_d] [en_a_d fastchg_d kick_d release_d ready_d] sequencer
abridge_out [en_a_d fastchg_d kick_d release_d ready_d] [en_a_b fastchg_b kick_b release_b ready_b] to_analog

* Bridge outputs reach the macro only through kit cells.
xben_a en_a en_a_b vdd 0 sg13g2_buf_1
xbfast fastchg fastchg_b vdd 0 sg13g2_buf_1
xbkick kick kick_b vdd 0 sg13g2_buf_1
xbrel release release_b vdd 0 sg13g2_buf_1
xbready ready ready_b vdd 0 sg13g2_buf_1
xready_load ready_mcu ready vdd 0 sg13g2_buf_1

* MACRO
xdut vddc vdd 0 trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out rocco_analog

* CLOCK ROOT LOAD
xroot clk_root clk_out vdd 0 sg13g2_buf_4
cwire clk_out 0 30f

.control
set num_threads=1
save v(clk_out) v(en) v(ready) v(xdut.vg)
tran 6p 640n 0 6p
wrdata wake.txt v(clk_out) v(en) v(ready) v(xdut.vg)
.endc
.end
