* ROCCO trim bank, differential capacitance, loss and DP/DN balance at 2.4 GHz over the 16 codes
.include $ROOT/circuits/rocco_ind.spice

.param code=0
.param vtrim={0.93*vdd}
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}

* BANK WITH ITS OWN CONTROLS
* Each copy has its own vddc, enable and trim lines, so that no copy loads
* another through a shared line. The trim lines are driven at 0.93 VDD
* through 1 kohm, near the level and output resistance of the macro's gate
* drivers.
.subckt bank_copy dp dn vddc vcore_src
rcore vcore_src vddc 1
ccore vddc 0 100p
ven en_src 0 {vdd}
ren en_src en 1k
vt0 t0_src 0 {vtrim*bit0}
vt1 t1_src 0 {vtrim*bit1}
vt2 t2_src 0 {vtrim*bit2}
vt3 t3_src 0 {vtrim*bit3}
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
xbank dp dn t0 t1 t2 t3 en vddc 0 rocco_bank
.ends bank_copy

vcore vcore_src 0 {vcore}

* DIFFERENTIAL DRIVE
xl1p vddc dp rocco_ind l=6n
xl1n vddc dn rocco_ind l=6n
xdiff dp dn vddc vcore_src bank_copy
idp 0 dp dc 0 ac 0.5m
idn 0 dn dc 0 ac -0.5m

* INDUCTORS ALONE
* The same pair with no bank, driven the same way. Its admittance is taken
* off the first, which leaves the bank's own.
rcorer vcore_src vddcr 1
ccorer vddcr 0 100p
xl1pr vddcr dpr rocco_ind l=6n
xl1nr vddcr dnr rocco_ind l=6n
idpr 0 dpr dc 0 ac 0.5m
idnr 0 dnr dc 0 ac -0.5m

* DP DRIVEN, DN HELD
* As the core's balance bench: each drain reaches vddc through its inductor,
* the drive sits at the inductor's supply end and an ammeter at the pin, and
* the held drain sits on 1 uF, an AC short at its operating point.
vdrvp pdrive pvddc dc 0 ac 1
xl1pp pdrive ptank rocco_ind l=6n
vmp ptank pdp 0
xl1pn pvddc pdn rocco_ind l=6n
cpdn pdn 0 1u
xpdrive pdp pdn pvddc vcore_src bank_copy

* DN DRIVEN, DP HELD
vdrvn ndrive nvddc dc 0 ac 1
xl1nn ndrive ntank rocco_ind l=6n
vmn ntank ndn 0
xl1np nvddc ndp rocco_ind l=6n
cndp ndp 0 1u
xndrive ndp ndn nvddc vcore_src bank_copy

.control
set num_threads=1
let omega = 2*pi*2.4e9
let cdiff = vector(16)
let gdrain = vector(16)
let cdp = vector(16)
let cdn = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  ac lin 1 2.4g 2.4g
  let ydiff = 0.5e-3/(v(dp)-v(dn)) - 0.5e-3/(v(dpr)-v(dnr))
  let const.cdiff[const.k] = imag(ydiff)/const.omega
  let const.gdrain[const.k] = 2*real(ydiff)
  let const.cdp[const.k] = imag(i(vmp)/v(pdp))/const.omega
  let const.cdn[const.k] = imag(i(vmn)/v(ndn))/const.omega
  let const.k = const.k + 1
end
setplot const

* CAPACITANCE PER CODE
let k = 0
while k < 16
  let value = cdiff[k]*1e15
  echo cdiff_ff_$&k = $&value
  let k = k + 1
end

* LINEARITY
let steps = cdiff[1,15] - cdiff[0,14]
let mean_step = (cdiff[15] - cdiff[0])/15
let dnl = vecmax(abs(steps - mean_step))/mean_step
let step_ff = mean_step*1e15
echo mean_step_ff = $&step_ff
echo dnl_max_lsb = $&dnl

* LOSS
* Conductance of the bank from each drain to the differential ground, twice
* the real part of its differential admittance.
let g_drain_c0_us = gdrain[0]*1e6
let g_drain_c15_us = gdrain[15]*1e6
echo g_drain_c0_us = $&g_drain_c0_us
echo g_drain_c15_us = $&g_drain_c15_us

* BALANCE
* Capacitance from each drain with the other held, at codes 0 and 15. A
* drain that reads under 10 fF is not connected to the bank (the bank loads
* each drain with over 100 fF), so the skew is left unprinted and its row
* fails.
let cdp_c0_ff = cdp[0]*1e15
let cdn_c0_ff = cdn[0]*1e15
let cdp_c15_ff = cdp[15]*1e15
let cdn_c15_ff = cdn[15]*1e15
let skew_c0_ff = cdp_c0_ff - cdn_c0_ff
let skew_c15_ff = cdp_c15_ff - cdn_c15_ff
echo cdp_c0_ff = $&cdp_c0_ff
echo cdn_c0_ff = $&cdn_c0_ff
echo skew_c0_ff = $&skew_c0_ff
echo cdp_c15_ff = $&cdp_c15_ff
echo cdn_c15_ff = $&cdn_c15_ff
echo skew_c15_ff = $&skew_c15_ff
let least_c0 = (cdp_c0_ff + cdn_c0_ff - abs(cdp_c0_ff - cdn_c0_ff))/2
let least_c15 = (cdp_c15_ff + cdn_c15_ff - abs(cdp_c15_ff - cdn_c15_ff))/2
let least = (least_c0 + least_c15 - abs(least_c0 - least_c15))/2
if least > 10
  let skew_max_ff = (abs(skew_c0_ff) + abs(skew_c15_ff) + abs(abs(skew_c0_ff) - abs(skew_c15_ff)))/2
  echo skew_max_ff = $&skew_max_ff
else
  echo "a drain is not connected to the bank; no skew figure"
end
.endc
.end
