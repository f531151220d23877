* ROCCO core start-up from a 1 mV differential step, kick held off, codes 0 and 15
.include $ROOT/circuits/rocco_analog.spice
.include $ROOT/benches/start.spice

* END OF THE RECORD
* A peak holder on each code's differential swing (bench elements, 10 ps to
* follow a peak, 1 ms to forget it). The growth run stops once both codes
* have passed 0.4 V, so only a slow corner runs the whole record. The record
* ends at 105 ns, past the 100 ns of the row, so a tank that has not grown by
* then gives no figure.
bhold0 0 hold0 i=0.1*max(0, abs(v(xc0.xdut.dp)-v(xc0.xdut.dn))-v(hold0))
chold0 hold0 0 1p
rhold0 hold0 0 1g
bhold15 0 hold15 i=0.1*max(0, abs(v(xc15.xdut.dp)-v(xc15.xdut.dn))-v(hold15))
chold15 hold15 0 1p
rhold15 hold15 0 1g
bboth both 0 v=min(v(hold0), v(hold15))

.control
set num_threads=1
save both xc0.xdut.dp xc0.xdut.dn xc15.xdut.dp xc15.xdut.dn xc0.xdut.vg xc15.xdut.vg xc0.xdut.xbias.replica xc15.xdut.xbias.replica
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
stop when v(both) > 0.41
tran 6p 105n 0 6p
let timepoints = length(time)
echo "timepoints = $&timepoints"

foreach code 0 15
  let diff{$code} = v(xc{$code}.xdut.dp) - v(xc{$code}.xdut.dn)
  let amp{$code} = abs(diff{$code})
  meas tran vg_op_c{$code} find v(xc{$code}.xdut.vg) at=0
  meas tran vg_10n_c{$code} find v(xc{$code}.xdut.vg) at=10n
  meas tran replica_op_c{$code} find v(xc{$code}.xdut.xbias.replica) at=0
  meas tran peak1_c{$code} max diff{$code} from=0 to=0.3n
  meas tran t_grow_c{$code} when amp{$code}=0.4 cross=1
end

* FIGURES
* A failed operating point falls back to a short transient from zero, which
* leaves VG far from the replica and still moving, so the figure is printed
* only when the bias held still and the step was the row's 1 mV. The drift
* and offset are sums over both codes. The offset allows 10 mV because
* leakage into VG through the 1 Mohm filter resistor holds VG about 2.3 mV
* under the replica at fast, 85 C, where a failed operating point leaves it
* tens of mV away.
let peak1_c0_mv = peak1_c0 * 1e3
let peak1_c15_mv = peak1_c15 * 1e3
let vg_drift_mv = 1e3 * (abs(vg_10n_c0 - vg_op_c0) + abs(vg_10n_c15 - vg_op_c15))
let vg_offset_mv = 1e3 * (abs(vg_op_c0 - replica_op_c0) + abs(vg_op_c15 - replica_op_c15))
let t_grow_c0_ns = t_grow_c0 * 1e9
let t_grow_c15_ns = t_grow_c15 * 1e9
echo "peak1_c0_mv = $&peak1_c0_mv"
echo "peak1_c15_mv = $&peak1_c15_mv"
echo "vg_drift_mv = $&vg_drift_mv"
echo "vg_offset_mv = $&vg_offset_mv"
echo "t_grow_c0_ns = $&t_grow_c0_ns"
echo "t_grow_c15_ns = $&t_grow_c15_ns"
let step_ok = (peak1_c0_mv ge 0.9) * (peak1_c0_mv le 1.1) * (peak1_c15_mv ge 0.9) * (peak1_c15_mv le 1.1)
let bias_ok = (vg_drift_mv lt 1) * (vg_offset_mv lt 10)
if step_ok * bias_ok
  let t_grow_ns = (t_grow_c0_ns + t_grow_c15_ns + abs(t_grow_c0_ns - t_grow_c15_ns)) / 2
  echo "t_grow_ns = $&t_grow_ns"
else
  echo "start: no figure, the step or the operating point is off"
end
.endc
.end
