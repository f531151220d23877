* ROCCO trim range, 16 codes in one run
.include $ROOT/circuits/rocco_analog.spice

* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
csup vdd 0 100p
vcore vddc_src 0 {vcore}
rcore vddc_src vddc 1
ccore vddc 0 100p

* SEQUENCE
* CHARGE 20 to 270 ns, KICK to 301.25 ns, then codes 0 to 15 for 20 ns each
* from 310 ns.
ven en_a_src 0 pwl(0 0 20n 0 20.1n {vdd})
vfast fastchg_src 0 pwl(0 0 20n 0 20.1n {vdd} 270n {vdd} 270.1n 0)
vkick kick_src 0 pwl(0 0 270n 0 270.1n {vdd} 301.25n {vdd} 301.35n 0)
vt0 t0_src 0 pulse(0 {vdd} 330n 100p 100p 19.9n 40n)
vt1 t1_src 0 pulse(0 {vdd} 350n 100p 100p 39.9n 80n)
vt2 t2_src 0 pulse(0 {vdd} 390n 100p 100p 79.9n 160n)
vt3 t3_src 0 pulse(0 {vdd} 470n 100p 100p 159.9n 320n)
xben_a en_a en_a_src vdd 0 sg13g2_buf_1
xbfast fastchg fastchg_src vdd 0 sg13g2_buf_1
xbkick kick kick_src vdd 0 sg13g2_buf_1
xbrel release 0 vdd 0 sg13g2_buf_1
xbt0 trim0 t0_src vdd 0 sg13g2_buf_1
xbt1 trim1 t1_src vdd 0 sg13g2_buf_1
xbt2 trim2 t2_src vdd 0 sg13g2_buf_1
xbt3 trim3 t3_src vdd 0 sg13g2_buf_1

* MACRO AND LOAD
xdut vddc vdd 0 trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out rocco_analog
xroot clk_root clk_out vdd 0 sg13g2_buf_4
cwire clk_out 0 30f
bdiff diff 0 v=v(xdut.dp)-v(xdut.dn)

.control
set num_threads=1
save diff trim0 trim1 trim2 trim3
tran 10p 630n 0 25p
wrdata trim.txt v(diff) v(trim0) v(trim1) v(trim2) v(trim3)
.endc
.end
