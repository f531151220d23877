* ROCCO CLK_OUT duty cycle at the settled amplitude, gate released
.include $ROOT/circuits/rocco_analog.spice
.include $ROOT/benches/kicked.spice

vsup vdd_src 0 {vdd}
vcore vddc_src 0 {vcore}
xm vdd_src vddc_src vdd_src trim0_src trim1_src trim2_src trim3_src clk_out kicked_macro

* TRIM CODE
* Code 8 for the locked row; rows of our own move it with at.
.param code=8
vtrim0 trim0_src 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3_src 0 {vdd*floor(code/8)}

* DIFFERENTIAL CHARGE
* The duty cycle is a figure of the settled clock, not of the start. The
* kick alone leaves about 80 mV across the tank, and at slow under mismatch
* the tank then needs 25 ns or more to grow to the swing at which the first
* stage toggles the squaring stages. Equal and opposite charge of 0.35 pC
* into the drains, just after the kick's release, starts the tank near its
* settled swing (0.25 pC gave 0.55 V differential at slow, against a settled
* 0.82 V), and the gate opens about 10 ns later.
istep xm.xdut.dn xm.xdut.dp pwl(0 0 4.2n 0 4.21n 7m 4.25n 7m 4.26n 0)

.control
set num_threads=1
save clk_out xm.xdut.dp xm.xdut.dn
tran 6p 26n 0 6p
wrdata duty.txt v(clk_out) v(xm.xdut.dp) v(xm.xdut.dn)
.endc
.end
