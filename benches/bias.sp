* bias characterisation scratch
vd dd 0 {vdd}
vdl ddl 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
xi1 o1 lo ddl 0 sg13g2_inv_1
xi2 o2 hi ddl 0 sg13g2_inv_1
xi3 o3 lo ddl 0 sg13g2_dlygate4sd3_1
xi4 o4 hi ddl 0 sg13g2_dlygate4sd3_1
vn13 a13 0 {vdd}
xn13 a13 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
vn20 a20 0 {vdd}
xn20 a20 0 0 0 sg13_lv_nmos w=1u l=0.2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
vn50 a50 0 {vdd}
xn50 a50 0 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
vn100 a100 0 {vdd}
xn100 a100 0 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
vp13 b13 0 0
xp13 b13 dd dd dd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* delay chain
vin in 0 pulse(0 {vdd} 1n 50p 50p 20n 40n)
xb ina in ddl 0 sg13g2_buf_1
xd1 d1 ina ddl 0 sg13g2_dlygate4sd3_1
xd2 d2 d1 ddl 0 sg13g2_dlygate4sd3_1
.control
set num_threads=1
op
print -i(vdl)
let lk_inv_lo = -i(vdl)
print -i(vn13) 
print -i(vn20) 
print -i(vn50)
print -i(vn100)
print i(vp13)
tran 10p 40n
meas tran tr1 trig v(ina) val=0.6 rise=1 targ v(d1) val=0.6 rise=1
meas tran tf1 trig v(ina) val=0.6 fall=1 targ v(d1) val=0.6 fall=1
meas tran tf2 trig v(ina) val=0.6 fall=1 targ v(d2) val=0.6 fall=1
.endc
.end
