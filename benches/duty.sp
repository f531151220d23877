* ROCCO CLK_OUT duty cycle from a kicked start at the settled bias, gate released, code 8
.include $ROOT/circuits/rocco_analog.spice
.include $ROOT/benches/kicked.spice

vsup vdd_src 0 {vdd}
vcore vddc_src 0 {vcore}
xm vdd_src vddc_src vdd_src 0 0 0 vdd_src clk_out kicked_macro

.control
set num_threads=1
save clk_out
tran 5p 30n 0 5p
wrdata duty.txt v(clk_out)
.endc
.end
