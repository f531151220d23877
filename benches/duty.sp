* ROCCO CLK_OUT duty cycle from a kicked start, gate released
.include $ROOT/circuits/rocco_analog.spice

* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
csup vdd 0 100p
vcore vddc_src 0 {vcore}
rcore vddc_src vddc 1
ccore vddc 0 100p

* SEQUENCE
* CHARGE 10 to 160 ns, KICK to 191.25 ns, RELEASE from 200 ns. Code 8.
ven en_a_src 0 pwl(0 0 10n 0 10.1n {vdd})
vfast fastchg_src 0 pwl(0 0 10n 0 10.1n {vdd} 160n {vdd} 160.1n 0)
vkick kick_src 0 pwl(0 0 160n 0 160.1n {vdd} 191.25n {vdd} 191.35n 0)
vrel release_src 0 pwl(0 0 200n 0 200.1n {vdd})
xben_a en_a en_a_src vdd 0 sg13g2_buf_1
xbfast fastchg fastchg_src vdd 0 sg13g2_buf_1
xbkick kick kick_src vdd 0 sg13g2_buf_1
xbrel release release_src vdd 0 sg13g2_buf_1
xt0 trim0 vdd 0 sg13g2_tielo
xt1 trim1 vdd 0 sg13g2_tielo
xt2 trim2 vdd 0 sg13g2_tielo
xt3 trim3 vdd 0 sg13g2_tiehi

* MACRO AND LOAD
xdut vddc vdd 0 trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out rocco_analog
xroot clk_root clk_out vdd 0 sg13g2_buf_4
cwire clk_out 0 30f

.control
set num_threads=1
save clk_out
tran 10p 250n 0 10p
wrdata duty.txt v(clk_out)
.endc
.end
