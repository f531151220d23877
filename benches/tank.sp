* ROCCO tank amplitude and terminal voltages, codes 0 and 15, enable to shutdown
.include $ROOT/circuits/rocco_analog.spice

* One macro per code, each on its own supplies, so one transient serves both.
.subckt tank_code vdd_src vddc_src trim_src en_a_src fastchg_src kick_src
rsup vdd_src vdd 1
csup vdd 0 100p
rcore vddc_src vddc 1
ccore vddc 0 100p
xbt0 trim0 trim_src vdd 0 sg13g2_buf_1
xbt1 trim1 trim_src vdd 0 sg13g2_buf_1
xbt2 trim2 trim_src vdd 0 sg13g2_buf_1
xbt3 trim3 trim_src vdd 0 sg13g2_buf_1
xben_a en_a en_a_src vdd 0 sg13g2_buf_1
xbfast fastchg fastchg_src vdd 0 sg13g2_buf_1
xbkick kick kick_src vdd 0 sg13g2_buf_1
xbrel release 0 vdd 0 sg13g2_buf_1
xdut vddc vdd 0 trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out rocco_analog
xroot clk_root clk_out vdd 0 sg13g2_buf_4
cwire clk_out 0 30f
.ends tank_code

* SUPPLIES AND CONTROLS
* Power-down to 20 ns, CHARGE 250 ns, KICK 31.25 ns, common-mode kick at
* 360 ns, settled from 380 ns, EN_A falls at 420 ns.
vsup vdd_src 0 {vdd}
vcore vddc_src 0 {vcore}
vhi hi 0 {vdd}
ven en_a_src 0 pwl(0 0 20n 0 20.1n {vdd} 420n {vdd} 420.1n 0)
vfast fastchg_src 0 pwl(0 0 20n 0 20.1n {vdd} 270n {vdd} 270.1n 0)
vkick kick_src 0 pwl(0 0 270n 0 270.1n {vdd} 301.25n {vdd} 301.35n 0)

xc0 vdd_src vddc_src 0 en_a_src fastchg_src kick_src tank_code
xc15 vdd_src vddc_src hi en_a_src fastchg_src kick_src tank_code

* COMMON-MODE KICK
* 0.4 pC into both drains of each macro at 360 ns.
vcm cm_src 0 pwl(0 0 360n 0 360.05n 1 360.25n 1 360.3n 0)
gcm0p 0 xc0.xdut.dp cm_src 0 2m
gcm0n 0 xc0.xdut.dn cm_src 0 2m
gcm15p 0 xc15.xdut.dp cm_src 0 2m
gcm15n 0 xc15.xdut.dn cm_src 0 2m

* TERMINAL PAIRS
* Largest magnitude over the terminal pairs of the devices on the tank and
* bank nodes (pair, C1, C2, kick device and its dummy, footer, gate resistor,
* coupling capacitors, bank unit 1 of each bit), bulks at vss. Units of one
* bit see the same voltages. Left out: gate to bulk of the bank switches and
* of the footer, whose gates the trim pins and the bias block hold at VDD.
.subckt pair_voltages dp dn sp sn gate kickg stap foot inp inn
+ a0 b0 t0 h0 a1 b1 t1 h1 a2 b2 t2 h2 a3 b3 t3 h3 vpair vbulk vsource vinner
bbulk vbulk 0 v=max(v(dp), v(dn))
bsource vsource 0 v=min(v(sp), v(sn))
binner vinner 0 v=min(min(min(v(a0), v(b0)), min(v(a1), v(b1))), min(min(v(a2), v(b2)), min(v(a3), v(b3))))
bcore core 0 v=max(max(max(abs(v(dp)), abs(v(dn))), max(abs(v(dp)-v(sp)), abs(v(dn)-v(sn))))
+ , max(max(abs(v(dp)-v(gate)), abs(v(dn)-v(gate))), max(abs(v(gate)-v(sp)), abs(v(gate)-v(sn)))))
bedge edge 0 v=max(max(max(abs(v(sp)), abs(v(sn))), max(abs(v(gate)), abs(v(sp)-v(sn))))
+ , max(max(max(abs(v(dp)-v(kickg)), abs(v(kickg))), max(abs(v(stap)), abs(v(stap)-v(foot))))
+ , max(abs(v(dp)-v(inp)), abs(v(dn)-v(inn)))))
bbank0 bank0 0 v=max(max(max(abs(v(a0)), abs(v(b0))), max(abs(v(a0)-v(b0)), abs(v(a0)-v(t0))))
+ , max(max(abs(v(b0)-v(t0)), abs(v(dp)-v(a0))), max(abs(v(dn)-v(b0)), max(abs(v(a0)-v(h0)), abs(v(b0)-v(h0))))))
bbank1 bank1 0 v=max(max(max(abs(v(a1)), abs(v(b1))), max(abs(v(a1)-v(b1)), abs(v(a1)-v(t1))))
+ , max(max(abs(v(b1)-v(t1)), abs(v(dp)-v(a1))), max(abs(v(dn)-v(b1)), max(abs(v(a1)-v(h1)), abs(v(b1)-v(h1))))))
bbank2 bank2 0 v=max(max(max(abs(v(a2)), abs(v(b2))), max(abs(v(a2)-v(b2)), abs(v(a2)-v(t2))))
+ , max(max(abs(v(b2)-v(t2)), abs(v(dp)-v(a2))), max(abs(v(dn)-v(b2)), max(abs(v(a2)-v(h2)), abs(v(b2)-v(h2))))))
bbank3 bank3 0 v=max(max(max(abs(v(a3)), abs(v(b3))), max(abs(v(a3)-v(b3)), abs(v(a3)-v(t3))))
+ , max(max(abs(v(b3)-v(t3)), abs(v(dp)-v(a3))), max(abs(v(dn)-v(b3)), max(abs(v(a3)-v(h3)), abs(v(b3)-v(h3))))))
bpair vpair 0 v=max(max(v(core), v(edge)), max(max(v(bank0), v(bank1)), max(v(bank2), v(bank3))))
.ends pair_voltages

xp0 xc0.xdut.dp xc0.xdut.dn xc0.xdut.sp xc0.xdut.sn xc0.xdut.xcore.gate xc0.xdut.xcore.kg
+ xc0.xdut.stap xc0.xdut.foot xc0.xdut.xout.in_p xc0.xdut.xout.in_n
+ xc0.xdut.xbank.a0_1 xc0.xdut.xbank.b0_1 xc0.trim0 xc0.xdut.xbank.h0
+ xc0.xdut.xbank.a1_1 xc0.xdut.xbank.b1_1 xc0.trim1 xc0.xdut.xbank.h1
+ xc0.xdut.xbank.a2_1 xc0.xdut.xbank.b2_1 xc0.trim2 xc0.xdut.xbank.h2
+ xc0.xdut.xbank.a3_1 xc0.xdut.xbank.b3_1 xc0.trim3 xc0.xdut.xbank.h3
+ pair0 bulk0 source0 inner0 pair_voltages
xp15 xc15.xdut.dp xc15.xdut.dn xc15.xdut.sp xc15.xdut.sn xc15.xdut.xcore.gate xc15.xdut.xcore.kg
+ xc15.xdut.stap xc15.xdut.foot xc15.xdut.xout.in_p xc15.xdut.xout.in_n
+ xc15.xdut.xbank.a0_1 xc15.xdut.xbank.b0_1 xc15.trim0 xc15.xdut.xbank.h0
+ xc15.xdut.xbank.a1_1 xc15.xdut.xbank.b1_1 xc15.trim1 xc15.xdut.xbank.h1
+ xc15.xdut.xbank.a2_1 xc15.xdut.xbank.b2_1 xc15.trim2 xc15.xdut.xbank.h2
+ xc15.xdut.xbank.a3_1 xc15.xdut.xbank.b3_1 xc15.trim3 xc15.xdut.xbank.h3
+ pair15 bulk15 source15 inner15 pair_voltages

* DIFFERENTIAL AND COMMON MODE
bdiff0 diff0 0 v=v(xc0.xdut.dp)-v(xc0.xdut.dn)
bcm0 cm0 0 v=(v(xc0.xdut.dp)+v(xc0.xdut.dn))/2
bdiff15 diff15 0 v=v(xc15.xdut.dp)-v(xc15.xdut.dn)
bcm15 cm15 0 v=(v(xc15.xdut.dp)+v(xc15.xdut.dn))/2

.control
set num_threads=1
save pair0 bulk0 source0 inner0 diff0 cm0 pair15 bulk15 source15 inner15 diff15 cm15
save xc0.xdut.xcore.kg xc15.xdut.xcore.kg xc0.xdut.dp xc15.xdut.dp
tran 10p 450n 0 25p
let timepoints = length(time)
echo "timepoints = $&timepoints"

* The common-mode kick is a stimulus of this bench, not an event of the
* macro, so the terminal voltages while it decays are printed apart and kept
* out of the other figures.
let keep = (time lt 359.9e-9) + (time gt 366e-9)
foreach code 0 15
  let kept = v(pair{$code}) * keep
  meas tran pair_max_c{$code} max kept from=0 to=450n
  meas tran pair_cm_kick_c{$code} max v(pair{$code}) from=359.9n to=366n
  meas tran pair_shutdown_c{$code} max v(pair{$code}) from=419n to=450n
  let kept = v(bulk{$code}) * keep
  meas tran drain_bulk_c{$code} max kept from=0 to=450n
  let kept = v(source{$code}) * keep
  meas tran source_min_c{$code} min kept from=0 to=450n
  let kept = v(inner{$code}) * keep
  meas tran bank_inner_min_c{$code} min kept from=0 to=450n
  let kept = (v(xc{$code}.xdut.dp) - v(xc{$code}.xdut.xcore.kg)) * keep
  meas tran kick_dg_c{$code} max kept from=0 to=450n
  meas tran diff_high_c{$code} max v(diff{$code}) from=380n to=400n
  meas tran diff_low_c{$code} min v(diff{$code}) from=380n to=400n
  meas tran cm_base_high_c{$code} max v(cm{$code}) from=350n to=355n
  meas tran cm_base_low_c{$code} min v(cm{$code}) from=350n to=355n
  meas tran cm_kick_high_c{$code} max v(cm{$code}) from=360.3n to=361.3n
  meas tran cm_kick_low_c{$code} min v(cm{$code}) from=360.3n to=361.3n
  meas tran cm_late_high_c{$code} max v(cm{$code}) from=365n to=366n
  meas tran cm_late_low_c{$code} min v(cm{$code}) from=365n to=366n
end

* FIGURES
* The common-mode decay is the ripple 5 ns after the kick over the ripple
* just after it, each less the ripple before it.
let amp_c0 = (diff_high_c0 - diff_low_c0) / 2 * 1000
let amp_c15 = (diff_high_c15 - diff_low_c15) / 2 * 1000
let cm_decay_c0 = ((cm_late_high_c0 - cm_late_low_c0) - (cm_base_high_c0 - cm_base_low_c0)) / ((cm_kick_high_c0 - cm_kick_low_c0) - (cm_base_high_c0 - cm_base_low_c0))
let cm_decay_c15 = ((cm_late_high_c15 - cm_late_low_c15) - (cm_base_high_c15 - cm_base_low_c15)) / ((cm_kick_high_c15 - cm_kick_low_c15) - (cm_base_high_c15 - cm_base_low_c15))
let amp_diff_min_mv = amp_c0
if amp_c15 lt amp_c0
  let amp_diff_min_mv = amp_c15
end
let v_pair_max_v = pair_max_c0
if pair_max_c15 gt pair_max_c0
  let v_pair_max_v = pair_max_c15
end
echo "amp_diff_c0_mv = $&amp_c0"
echo "amp_diff_c15_mv = $&amp_c15"
echo "cm_decay_c0 = $&cm_decay_c0"
echo "cm_decay_c15 = $&cm_decay_c15"
echo "amp_diff_min_mv = $&amp_diff_min_mv"
echo "v_pair_max_v = $&v_pair_max_v"
.endc
.end
