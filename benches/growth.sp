* ROCCO small-signal growth of the core from a 1 mV differential step, kick held off, codes 0 and 15
.include $ROOT/circuits/rocco_analog.spice
.include $ROOT/benches/start.spice

.control
set num_threads=1
save xc0.xdut.dp xc0.xdut.dn xc15.xdut.dp xc15.xdut.dn xc0.xdut.vg xc15.xdut.vg xc0.xdut.xbias.replica xc15.xdut.xbias.replica
* CALIBRATION
tran 6p 0.3n 0 6p
foreach code 0 15
  let diff{$code} = v(xc{$code}.xdut.dp) - v(xc{$code}.xdut.dn)
  meas tran calibration_c{$code} max diff{$code} from=0 to=0.3n
end
let charge_c0 = 0.3e-15 * 1e-3 / calibration_c0
let charge_c15 = 0.45e-15 * 1e-3 / calibration_c15
alterparam charge_c0 = $&charge_c0
alterparam charge_c15 = $&charge_c15
reset

* GROWTH
* A fixed 40 ns with no stop, so every code keeps the same record for the fit.
tran 6p 40n 0 6p
let timepoints = length(time)
echo "timepoints = $&timepoints"

foreach code 0 15
  let diff{$code} = v(xc{$code}.xdut.dp) - v(xc{$code}.xdut.dn)
  meas tran vg_op_c{$code} find v(xc{$code}.xdut.vg) at=0
  meas tran vg_10n_c{$code} find v(xc{$code}.xdut.vg) at=10n
  meas tran replica_op_c{$code} find v(xc{$code}.xdut.xbias.replica) at=0
  meas tran peak1_c{$code} max diff{$code} from=0 to=0.3n
end

* RECORD
* As in the start bench, the record is written only when the bias held still
* and the step was 1 mV, so that the fit has nothing to read otherwise.
let peak1_c0_mv = peak1_c0 * 1e3
let peak1_c15_mv = peak1_c15 * 1e3
let vg_drift_mv = 1e3 * (abs(vg_10n_c0 - vg_op_c0) + abs(vg_10n_c15 - vg_op_c15))
let vg_offset_mv = 1e3 * (abs(vg_op_c0 - replica_op_c0) + abs(vg_op_c15 - replica_op_c15))
echo "peak1_c0_mv = $&peak1_c0_mv"
echo "peak1_c15_mv = $&peak1_c15_mv"
echo "vg_drift_mv = $&vg_drift_mv"
echo "vg_offset_mv = $&vg_offset_mv"
let step_ok = (peak1_c0_mv ge 0.9) * (peak1_c0_mv le 1.1) * (peak1_c15_mv ge 0.9) * (peak1_c15_mv le 1.1)
let bias_ok = (vg_drift_mv lt 1) * (vg_offset_mv lt 10)
if step_ok * bias_ok
  option numdgt=9
  wrdata growth.txt diff0 diff15
else
  echo "growth: no record, the step or the operating point is off"
end
.endc
.end
