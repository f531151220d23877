* ROCCO trim bank, differential capacitance at 2.4 GHz over the 16 codes
.include $ROOT/circuits/rocco_ind.spice

.param code=0
.param vtrim={0.93*vdd}
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}

* SUPPLIES
vcore vddc_src 0 {vcore}
rcore vddc_src vddc 1
ccore vddc 0 100p
ven en_src 0 {vdd}
ren en_src en 1k

* TRIM LINES
* Driven at 0.93 VDD through 1 kohm, near the level and output resistance of
* the macro's gate drivers.
vt0 t0_src 0 {vtrim*bit0}
vt1 t1_src 0 {vtrim*bit1}
vt2 t2_src 0 {vtrim*bit2}
vt3 t3_src 0 {vtrim*bit3}
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k

* BANK ON THE DRAIN INDUCTORS
xl1p vddc dp rocco_ind l=6n
xl1n vddc dn rocco_ind l=6n
xbank dp dn t0 t1 t2 t3 en vddc 0 rocco_bank
idp 0 dp dc 0 ac 0.5m
idn 0 dn dc 0 ac -0.5m

* INDUCTORS ALONE
* The same pair with no bank, driven the same way. Its admittance is taken
* off the first, which leaves the bank's own.
xl1pr vddc dpr rocco_ind l=6n
xl1nr vddc dnr rocco_ind l=6n
idpr 0 dpr dc 0 ac 0.5m
idnr 0 dnr dc 0 ac -0.5m

.control
set num_threads=1
let omega = 2*pi*2.4e9
let cdiff = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  ac lin 1 2.4g 2.4g
  let ydiff = 0.5e-3/(v(dp)-v(dn)) - 0.5e-3/(v(dpr)-v(dnr))
  let const.cdiff[const.k] = imag(ydiff)/const.omega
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
.endc
.end
