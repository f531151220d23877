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
* settled. A code change within one run would move the switch gate rail,
* whose recovery still shifted code 8 by 0.3 % after 16 ns, so every code
* starts from its own operating point. The frequency is a figure of the
* settled tank, so no kick: equal and opposite charge of 0.35 pC into the
* drains at 0.5 ns starts the tank near its settled swing (0.25 pC gave
* 0.55 V differential at slow, against a settled 0.82 V), where the kick
* left 80 mV and the slow tank took 25 ns or more to grow.
.param code=0
vkick kick_src 0 0
istep xdut.dn xdut.dp pwl(0 0 0.5n 0 0.51n 7m 0.55n 7m 0.56n 0)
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
  tran 6p 16n 0 6p
  wrdata trim_{$value}.txt v(diff) v(trim0) v(trim1) v(trim2) v(trim3)
end
.endc
.end
