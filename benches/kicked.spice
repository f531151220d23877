.subckt kicked_macro vdd_src vddc_src vdd_load t0_src t1_src t2_src t3_src clk_out
rsup vdd_src vdd 1
csup vdd 0 100p
rcore vddc_src vddc 1
ccore vddc 0 100p

* SEQUENCE
* The operating point holds EN_A high and FASTCHG low, the state at the end
* of CHARGE, so the bias starts settled. EN_A drops from 0.5 to 2 ns to clear
* the release flip-flops, as the power-down before every wake does, while
* en_d holds the analog blocks on. KICK is shorter than the sequencer's
* 31.25 ns because L1's current reaches the kick device's current within a
* few ns. RELEASE rises once the flip-flops are out of reset.
ven en_a_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})
vkick kick_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 4n {vdd} 4.1n 0)
vrel release_src 0 pwl(0 0 3n 0 3.1n {vdd})
xben_a en_a en_a_src vdd 0 sg13g2_buf_1
xbfast fastchg 0 vdd 0 sg13g2_buf_1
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
