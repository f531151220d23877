* ROCCO trim range, 16 codes each from its own operating point
.include $ROOT/circuits/rocco_analog.spice

* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
csup vdd 0 100p
vcore vddc_src 0 {vcore}
rcore vddc_src vddc 1
ccore vddc 0 100p

* SEQUENCE
* One run per code, each from the operating point at that code with EN_A
* high and FASTCHG low, the state at the end of CHARGE, so the bias starts
* settled. KICK from 0.5 to 4 ns. A code change within one run would move
* the switch gate rail, whose recovery still shifted code 8 by 0.3 % after
* 16 ns, so every code starts from its own operating point.
.param code=0
vkick kick_src 0 pwl(0 0 0.5n 0 0.6n {vdd} 4n {vdd} 4.1n 0)
vt0 t0_src 0 {vdd*(code - 2*floor(code/2))}
vt1 t1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3_src 0 {vdd*floor(code/8)}
xben_a en_a vdd vdd 0 sg13g2_buf_1
xbfast fastchg 0 vdd 0 sg13g2_buf_1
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
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $value
  reset
  tran 5p 24n 0 5p
  wrdata trim_{$value}.txt v(diff) v(trim0) v(trim1) v(trim2) v(trim3)
end
.endc
.end
