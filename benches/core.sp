ROCCO core and trim bank testbench

.param code=0 kick_dm=1 kick_cm=0

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
XCDD vdd 0 cap_cmim w=30u l=30u
Vcore core_source 0 {vcore}
Rcore core_source vddc 1
XCCORE vddc 0 cap_cmim w=80u l=80u

* GATE BIAS
* A diode replica at the bias block's current density (92 uA in 1.4u/0.2u)
* sets VG, so VG tracks VT at every corner as the bias block's does. It
* reaches vgb through the bias block's filter.
Ibias vdd vg_source 92u
XMREP vg_source vg_source 0 0 sg13_lv_nmos w=1.4u l=0.2u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u
XRVG vg_source vgb 0 rhigh w=1u l=14u b=0
XCVG vgb 0 cap_cmim w=82u l=82u

* TANK INDUCTORS
XL1P vddc dp rocco_ind l=6n
XL1N vddc dn rocco_ind l=6n
XL2P sp stap rocco_ind l=12n
XL2N sn stap rocco_ind l=12n

* DEVICES UNDER TEST
XCORE dp dn sp sn stap vgb kick foot 0 rocco_core
XBANK dp dn t0 t1 t2 t3 vddc 0 rocco_bank

* CONTROLS
* Footer on. The kick is a 2.5 ns pulse at 2 ns. Trim bits follow code.
XIFOOT foot 0 vdd 0 sg13g2_inv_1
Vkick kick_in 0 pulse({vdd} {vdd*(1-kick_dm)} 2n 50p 50p 2.5n 1u)
XIKICK kick kick_in vdd 0 sg13g2_inv_1
Vt0 t0_in 0 {vdd*(1-(floor(code)-2*floor(code/2)))}
Vt1 t1_in 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
Vt2 t2_in 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
Vt3 t3_in 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
XIT0 t0 t0_in vdd 0 sg13g2_inv_1
XIT1 t1 t1_in vdd 0 sg13g2_inv_1
XIT2 t2 t2_in vdd 0 sg13g2_inv_1
XIT3 t3 t3_in vdd 0 sg13g2_inv_1

* common-mode kick
* Two equal devices pull both drains together for 1 ns.
Vcm cm_in 0 pulse({vdd} {vdd*(1-kick_cm)} 2n 50p 50p 1n 1u)
XICM cm_gate cm_in vdd 0 sg13g2_inv_1
XMCMP dp cm_gate 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMCMN dn cm_gate 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* LOADS
* output buffer inputs
XCBP dp 0 cparasitic c=25f
XCBN dn 0 cparasitic c=25f

.control
set num_threads=1
save v(dp) v(dn) v(sp) v(sn) v(xcore.gate) v(vgb) i(vcore)
save v(xbank.a0_1) v(xbank.b0_1) v(xbank.a1_1) v(xbank.b1_1) v(xbank.a2_1) v(xbank.b2_1) v(xbank.a3_1) v(xbank.b3_1)

* DIFFERENTIAL KICK PER CODE
foreach code 0 8 15
  alterparam code=$code
  reset
  tran 2p 70n 0 2p

  * frequency and amplitude, settled
  let vdiff = v(dp) - v(dn)
  meas tran t_first when vdiff=0 rise=1 from=58n
  meas tran t_last when vdiff=0 rise=21 from=58n
  let f_ghz = 20 / (t_last - t_first) / 1e9
  meas tran vdiff_max max vdiff from=60n to=70n
  meas tran vdiff_min min vdiff from=60n to=70n
  let amp_diff_mv = (vdiff_max - vdiff_min) / 2 * 1e3
  meas tran kick_ring max vdiff from=4.6n to=5.6n
  let kick_ring_mv = kick_ring * 1e3
  meas tran vg_v avg v(vgb) from=60n to=70n

  * peaks from the kick on
  let drain_top = (v(dp) + v(dn)) / 2 + abs(v(dp) - v(dn)) / 2
  meas tran drain_peak_v max drain_top from=1n to=70n
  let drain_gate = drain_top - v(xcore.gate)
  meas tran drain_gate_peak_v max drain_gate from=1n to=70n
  let source_low = (v(sp) + v(sn)) / 2 - abs(v(sp) - v(sn)) / 2
  meas tran source_min_v min source_low from=1n to=70n
  let low01 = (v(xbank.a0_1) + v(xbank.a1_1)) / 2 - abs(v(xbank.a0_1) - v(xbank.a1_1)) / 2
  let low23 = (v(xbank.a2_1) + v(xbank.a3_1)) / 2 - abs(v(xbank.a2_1) - v(xbank.a3_1)) / 2
  let low_a = (low01 + low23) / 2 - abs(low01 - low23) / 2
  let low01 = (v(xbank.b0_1) + v(xbank.b1_1)) / 2 - abs(v(xbank.b0_1) - v(xbank.b1_1)) / 2
  let low23 = (v(xbank.b2_1) + v(xbank.b3_1)) / 2 - abs(v(xbank.b2_1) - v(xbank.b3_1)) / 2
  let low_b = (low01 + low23) / 2 - abs(low01 - low23) / 2
  let bank_low = (low_a + low_b) / 2 - abs(low_a - low_b) / 2
  meas tran bank_min_v min bank_low from=1n to=70n

  * core current
  let i_core = -i(vcore)
  meas tran i_core_avg avg i_core from=60n to=70n
  let i_core_ma = i_core_avg * 1e3

  echo "f_c{$code}_ghz = $&f_ghz"
  echo "amp_diff_c{$code}_mv = $&amp_diff_mv"
  echo "drain_peak_c{$code}_v = $&drain_peak_v"
  echo "drain_bulk_peak_c{$code}_v = $&drain_peak_v"
  echo "drain_gate_peak_c{$code}_v = $&drain_gate_peak_v"
  echo "source_min_c{$code}_v = $&source_min_v"
  echo "bank_min_c{$code}_v = $&bank_min_v"
  echo "i_core_c{$code}_ma = $&i_core_ma"
  echo "kick_ring_c{$code}_mv = $&kick_ring_mv"
  echo "vg_c{$code}_v = $&vg_v"
end

* COMMON-MODE KICK
* Both drains are pulled for 1 ns at code 8 with no differential kick. The
* decay is the common-mode swing 10 ns after release over the swing just after.
alterparam code=8
alterparam kick_dm=0
alterparam kick_cm=1
reset
tran 2p 20n 0 2p
let vcm = (v(dp) + v(dn)) / 2
meas tran cm_early_max max vcm from=3.5n to=5.5n
meas tran cm_early_min min vcm from=3.5n to=5.5n
meas tran cm_late_max max vcm from=13.5n to=15.5n
meas tran cm_late_min min vcm from=13.5n to=15.5n
let cm_decay_pct = (cm_late_max - cm_late_min) / (cm_early_max - cm_early_min) * 100
let cm_early_mv = (cm_early_max - cm_early_min) / 2 * 1e3
let vdiff = v(dp) - v(dn)
meas tran dm_leak max vdiff from=3n to=20n
let dm_leak_mv = dm_leak * 1e3
echo "cm_early_mv = $&cm_early_mv"
echo "cm_decay_pct = $&cm_decay_pct"
echo "cm_dm_leak_mv = $&dm_leak_mv"

.endc
.end
