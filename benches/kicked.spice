.subckt kicked_macro vdd_src vddc_src vdd_load t0_src t1_src t2_src t3_src clk_out
rsup vdd_src vdd 1
csup vdd 0 100p
rcore vddc_src vddc 1
ccore vddc 0 100p

* SEQUENCE
* CHARGE from 10 ns, KICK from 160 ns, RELEASE from 200 ns, as the sequencer
* orders them but without its 32 MHz steps.
ven en_a_src 0 pwl(0 0 10n 0 10.1n {vdd} 1u {vdd})
vfast fastchg_src 0 pwl(0 0 10n 0 10.1n {vdd} 160n {vdd} 160.1n 0)
vkick kick_src 0 pwl(0 0 160n 0 160.1n {vdd} 191.25n {vdd} 191.35n 0)
vrel release_src 0 pwl(0 0 200n 0 200.1n {vdd} 1u {vdd})
xben_a en_a en_a_src vdd 0 sg13g2_buf_1
xbfast fastchg fastchg_src vdd 0 sg13g2_buf_1
xbkick kick kick_src vdd 0 sg13g2_buf_1
xbrel release release_src vdd 0 sg13g2_buf_1

* TRIM CODE
xbt0 trim0 t0_src vdd 0 sg13g2_buf_1
xbt1 trim1 t1_src vdd 0 sg13g2_buf_1
xbt2 trim2 t2_src vdd 0 sg13g2_buf_1
xbt3 trim3 t3_src vdd 0 sg13g2_buf_1

* MACRO AND LOAD
xdut vddc vdd 0 trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out rocco_analog
xroot clk_root clk_out vdd_load 0 sg13g2_buf_4
cwire clk_out 0 30f
.ends kicked_macro
