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
* Two runs. The enable run starts in power-down and raises EN_A and FASTCHG
* at 1 ns, as CHARGE begins, for 60 ns. The kick run starts from the
* operating point at the end of CHARGE (EN_A and FASTCHG high, bias settled):
* FASTCHG falls and KICK rises at 1 ns for the sequencer's 31.25 ns, the
* amplitude is read from 70 to 85 ns, a common-mode kick comes at 87 ns and
* EN_A falls at 97 ns. Only the slow ramp of VG through CHARGE is left out
* between the two. Note that at fast, code 0 the tank starts by itself from
* the bank's imbalance before the enable run ends (10 mV at 47 ns), so the
* kick run's quiet start is not what the macro does there.
.param enabled=0
vsup vdd_src 0 {vdd}
vcore vddc_src 0 {vcore}
vhi hi 0 {vdd}
ven en_a_src 0 pwl(0 {enabled*vdd} 1n {enabled*vdd} 1.1n {vdd} 97n {vdd} 97.1n 0)
vfast fastchg_src 0 pwl(0 {enabled*vdd} 1n {enabled*vdd} 1.1n {(1-enabled)*vdd})
vkick kick_src 0 pwl(0 0 1n 0 1.1n {enabled*vdd} 32.25n {enabled*vdd} 32.35n 0)

xc0 vdd_src vddc_src 0 en_a_src fastchg_src kick_src tank_code
xc15 vdd_src vddc_src hi en_a_src fastchg_src kick_src tank_code

* COMMON-MODE KICK
* 0.4 pC into both drains of each macro at 87 ns of the kick run.
vcm cm_src 0 pwl(0 0 87n 0 87.05n 1 87.25n 1 87.3n 0)
gcm0p 0 xc0.xdut.dp cm_src 0 2m
gcm0n 0 xc0.xdut.dn cm_src 0 2m
gcm15p 0 xc15.xdut.dp cm_src 0 2m
gcm15n 0 xc15.xdut.dn cm_src 0 2m

* TERMINAL PAIRS
* Largest magnitude over the terminal pairs of the devices on the tank and
* bank nodes, bulks at vss, in four groups: the pair (drain, gate and source
* to each other and to bulk), the edge (C2, gate resistor, footer drain,
* coupling capacitors), the bank (unit 1 of each bit: MIMs, switch drain and
* source, hold resistors) and the gates (pair gate, kick gate, bank switch
* and hold gates, footer gate, each to bulk and to its other terminals).
* Units of one bit see the same voltages.
.subckt pair_voltages dp dn sp sn gate vg kickg stap foot inp inn
+ a0 b0 t0 h0 a1 b1 t1 h1 a2 b2 t2 h2 a3 b3 t3 h3 core edge bank gates vbulk vsource vinner
bbulk vbulk 0 v=max(v(dp), v(dn))
bsource vsource 0 v=min(v(sp), v(sn))
binner vinner 0 v=min(min(min(v(a0), v(b0)), min(v(a1), v(b1))), min(min(v(a2), v(b2)), min(v(a3), v(b3))))
bcore core 0 v=max(max(max(abs(v(dp)), abs(v(dn))), max(abs(v(dp)-v(sp)), abs(v(dn)-v(sn))))
+ , max(max(max(abs(v(dp)-v(gate)), abs(v(dn)-v(gate))), max(abs(v(gate)-v(sp)), abs(v(gate)-v(sn))))
+ , max(abs(v(sp)), abs(v(sn)))))
bedge edge 0 v=max(max(abs(v(sp)-v(sn)), abs(v(gate)-v(vg))), max(max(abs(v(vg)), abs(v(stap)))
+ , max(abs(v(dp)-v(inp)), abs(v(dn)-v(inn)))))
bbank0 bank0 0 v=max(max(max(abs(v(a0)), abs(v(b0))), max(abs(v(a0)-v(b0)), abs(v(dp)-v(a0))))
+ , max(abs(v(dn)-v(b0)), max(abs(v(a0)-v(h0)), abs(v(b0)-v(h0)))))
bbank1 bank1 0 v=max(max(max(abs(v(a1)), abs(v(b1))), max(abs(v(a1)-v(b1)), abs(v(dp)-v(a1))))
+ , max(abs(v(dn)-v(b1)), max(abs(v(a1)-v(h1)), abs(v(b1)-v(h1)))))
bbank2 bank2 0 v=max(max(max(abs(v(a2)), abs(v(b2))), max(abs(v(a2)-v(b2)), abs(v(dp)-v(a2))))
+ , max(abs(v(dn)-v(b2)), max(abs(v(a2)-v(h2)), abs(v(b2)-v(h2)))))
bbank3 bank3 0 v=max(max(max(abs(v(a3)), abs(v(b3))), max(abs(v(a3)-v(b3)), abs(v(dp)-v(a3))))
+ , max(abs(v(dn)-v(b3)), max(abs(v(a3)-v(h3)), abs(v(b3)-v(h3)))))
bbank bank 0 v=max(max(v(bank0), v(bank1)), max(v(bank2), v(bank3)))
bgate0 gate0 0 v=max(max(abs(v(t0)), abs(v(t0)-v(h0))), max(abs(v(a0)-v(t0)), abs(v(b0)-v(t0))))
bgate1 gate1 0 v=max(max(abs(v(t1)), abs(v(t1)-v(h1))), max(abs(v(a1)-v(t1)), abs(v(b1)-v(t1))))
bgate2 gate2 0 v=max(max(abs(v(t2)), abs(v(t2)-v(h2))), max(abs(v(a2)-v(t2)), abs(v(b2)-v(t2))))
bgate3 gate3 0 v=max(max(abs(v(t3)), abs(v(t3)-v(h3))), max(abs(v(a3)-v(t3)), abs(v(b3)-v(t3))))
bgates gates 0 v=max(max(max(v(gate0), v(gate1)), max(v(gate2), v(gate3)))
+ , max(max(abs(v(gate)), abs(v(kickg))), max(abs(v(dp)-v(kickg)), max(abs(v(foot)), abs(v(stap)-v(foot))))))
.ends pair_voltages

xp0 xc0.xdut.dp xc0.xdut.dn xc0.xdut.sp xc0.xdut.sn xc0.xdut.xcore.gate xc0.xdut.vg xc0.xdut.xcore.kg
+ xc0.xdut.stap xc0.xdut.foot xc0.xdut.xout.in_p xc0.xdut.xout.in_n
+ xc0.xdut.xbank.a0_1 xc0.xdut.xbank.b0_1 xc0.xdut.tg0 xc0.xdut.xbank.h0
+ xc0.xdut.xbank.a1_1 xc0.xdut.xbank.b1_1 xc0.xdut.tg1 xc0.xdut.xbank.h1
+ xc0.xdut.xbank.a2_1 xc0.xdut.xbank.b2_1 xc0.xdut.tg2 xc0.xdut.xbank.h2
+ xc0.xdut.xbank.a3_1 xc0.xdut.xbank.b3_1 xc0.xdut.tg3 xc0.xdut.xbank.h3
+ core0 edge0 bank0 gates0 bulk0 source0 inner0 pair_voltages
xp15 xc15.xdut.dp xc15.xdut.dn xc15.xdut.sp xc15.xdut.sn xc15.xdut.xcore.gate xc15.xdut.vg xc15.xdut.xcore.kg
+ xc15.xdut.stap xc15.xdut.foot xc15.xdut.xout.in_p xc15.xdut.xout.in_n
+ xc15.xdut.xbank.a0_1 xc15.xdut.xbank.b0_1 xc15.xdut.tg0 xc15.xdut.xbank.h0
+ xc15.xdut.xbank.a1_1 xc15.xdut.xbank.b1_1 xc15.xdut.tg1 xc15.xdut.xbank.h1
+ xc15.xdut.xbank.a2_1 xc15.xdut.xbank.b2_1 xc15.xdut.tg2 xc15.xdut.xbank.h2
+ xc15.xdut.xbank.a3_1 xc15.xdut.xbank.b3_1 xc15.xdut.tg3 xc15.xdut.xbank.h3
+ core15 edge15 bank15 gates15 bulk15 source15 inner15 pair_voltages

* WORST OF THE CODES
bcore_all core_all 0 v=max(v(core0), v(core15))
bedge_all edge_all 0 v=max(v(edge0), v(edge15))
bbank_all bank_all 0 v=max(v(bank0), v(bank15))
bgates_all gates_all 0 v=max(v(gates0), v(gates15))

* DIFFERENTIAL AND COMMON MODE
bdiff0 diff0 0 v=v(xc0.xdut.dp)-v(xc0.xdut.dn)
bcm0 cm0 0 v=(v(xc0.xdut.dp)+v(xc0.xdut.dn))/2
bdiff15 diff15 0 v=v(xc15.xdut.dp)-v(xc15.xdut.dn)
bcm15 cm15 0 v=(v(xc15.xdut.dp)+v(xc15.xdut.dn))/2

.control
set num_threads=1
save core_all edge_all bank_all gates_all bulk0 source0 inner0 bulk15 source15 inner15 diff0 cm0 diff15 cm15

* ENABLE RUN
tran 6p 60n 0 6p
let timepoints_enable = length(time)
echo "timepoints_enable = $&timepoints_enable"
foreach group core edge bank gates
  meas tran {$group}_enable max v({$group}_all) from=0 to=60n
end
foreach code 0 15
  meas tran drain_peak_enable_c{$code} max v(bulk{$code}) from=0 to=60n
  meas tran source_min_enable_c{$code} min v(source{$code}) from=0 to=60n
  meas tran inner_min_enable_c{$code} min v(inner{$code}) from=0 to=60n
end

* KICK RUN
* The common-mode kick is a stimulus of this bench, not an event of the
* macro, so the pairs while it decays (86.9 to 93 ns) are printed apart and
* kept out of the other figures. Maxima of the pair groups, which are never
* negative, read the masked record; minima read each kept window apart.
alterparam enabled=1
reset
tran 6p 125n 0 6p
let timepoints_kick = length(time)
echo "timepoints_kick = $&timepoints_kick"
let keep = (time lt 86.9e-9) + (time gt 93e-9)
foreach group core edge bank gates
  let kept = v({$group}_all) * keep
  meas tran {$group}_kick max kept from=0 to=125n
  meas tran {$group}_cm_kick max v({$group}_all) from=86.9n to=93n
  meas tran {$group}_shutdown max v({$group}_all) from=96n to=125n
end
foreach code 0 15
  let kept = v(bulk{$code}) * keep
  meas tran drain_peak_kick_c{$code} max kept from=0 to=125n
  meas tran source_min_early_c{$code} min v(source{$code}) from=0 to=86.9n
  meas tran source_min_late_c{$code} min v(source{$code}) from=93n to=125n
  meas tran inner_min_early_c{$code} min v(inner{$code}) from=0 to=86.9n
  meas tran inner_min_late_c{$code} min v(inner{$code}) from=93n to=125n
  meas tran diff_high_c{$code} max v(diff{$code}) from=70n to=85n
  meas tran diff_low_c{$code} min v(diff{$code}) from=70n to=85n
  meas tran cm_base_high_c{$code} max v(cm{$code}) from=77n to=82n
  meas tran cm_base_low_c{$code} min v(cm{$code}) from=77n to=82n
  meas tran cm_kick_high_c{$code} max v(cm{$code}) from=87.3n to=88.3n
  meas tran cm_kick_low_c{$code} min v(cm{$code}) from=87.3n to=88.3n
  meas tran cm_late_high_c{$code} max v(cm{$code}) from=92n to=93n
  meas tran cm_late_low_c{$code} min v(cm{$code}) from=92n to=93n
end

* FIGURES
* Each group's figure is the larger of the two runs. The common-mode decay
* is the ripple 5 ns after the kick over the ripple just after it, each
* less the ripple before it.
foreach group core edge bank gates
  let a = tran1.{$group}_enable
  let b = {$group}_kick
  let pair_{$group}_v = (a + b + abs(a - b)) / 2
end
foreach code 0 15
  let a = tran1.drain_peak_enable_c{$code}
  let b = drain_peak_kick_c{$code}
  let drain_peak_c{$code}_v = (a + b + abs(a - b)) / 2
  let a = tran1.source_min_enable_c{$code}
  let b = (source_min_early_c{$code} + source_min_late_c{$code} - abs(source_min_early_c{$code} - source_min_late_c{$code})) / 2
  let source_min_c{$code}_v = (a + b - abs(a - b)) / 2
  let a = tran1.inner_min_enable_c{$code}
  let b = (inner_min_early_c{$code} + inner_min_late_c{$code} - abs(inner_min_early_c{$code} - inner_min_late_c{$code})) / 2
  let bank_inner_min_c{$code}_v = (a + b - abs(a - b)) / 2
  let amp_c{$code} = (diff_high_c{$code} - diff_low_c{$code}) / 2 * 1000
  let cm_decay_c{$code} = ((cm_late_high_c{$code} - cm_late_low_c{$code}) - (cm_base_high_c{$code} - cm_base_low_c{$code})) / ((cm_kick_high_c{$code} - cm_kick_low_c{$code}) - (cm_base_high_c{$code} - cm_base_low_c{$code}))
end
let pair_gate_v = pair_gates_v
let v_pair_max_v = pair_core_v
set pair_largest = core
if pair_edge_v gt v_pair_max_v
  let v_pair_max_v = pair_edge_v
  set pair_largest = edge
end
if pair_bank_v gt v_pair_max_v
  let v_pair_max_v = pair_bank_v
  set pair_largest = bank
end
if pair_gate_v gt v_pair_max_v
  let v_pair_max_v = pair_gate_v
  set pair_largest = gate
end
let amp_diff_min_mv = (amp_c0 + amp_c15 - abs(amp_c0 - amp_c15)) / 2
let pair_cm_kick_v = (core_cm_kick + edge_cm_kick + abs(core_cm_kick - edge_cm_kick)) / 2
let pair_cm_kick_v = (pair_cm_kick_v + bank_cm_kick + abs(pair_cm_kick_v - bank_cm_kick)) / 2
let pair_cm_kick_v = (pair_cm_kick_v + gates_cm_kick + abs(pair_cm_kick_v - gates_cm_kick)) / 2
echo "amp_diff_c0_mv = $&amp_c0"
echo "amp_diff_c15_mv = $&amp_c15"
echo "drain_peak_c0_v = $&drain_peak_c0_v"
echo "drain_peak_c15_v = $&drain_peak_c15_v"
echo "source_min_c0_v = $&source_min_c0_v"
echo "source_min_c15_v = $&source_min_c15_v"
echo "bank_inner_min_c0_v = $&bank_inner_min_c0_v"
echo "bank_inner_min_c15_v = $&bank_inner_min_c15_v"
echo "cm_decay_c0 = $&cm_decay_c0"
echo "cm_decay_c15 = $&cm_decay_c15"
echo "pair_core_v = $&pair_core_v"
echo "pair_edge_v = $&pair_edge_v"
echo "pair_bank_v = $&pair_bank_v"
echo "pair_gate_v = $&pair_gate_v"
echo "pair_cm_kick_v = $&pair_cm_kick_v"
echo "largest terminal pair group: $pair_largest"
echo "amp_diff_min_mv = $&amp_diff_min_mv"
echo "v_pair_max_v = $&v_pair_max_v"
.endc
.end
