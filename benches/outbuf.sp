char deck
Vdd vdd 0 {vdd}
* self-biased inverter sizes
XN1 a a 0 0 sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XP1 a a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XN2 b b 0 0 sg13_lv_nmos w=1u l=0.25u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XP2 b b vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* leakage per um at off
XN3 vdd 0 0 0 sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
XP3 0 vdd vdd vdd sg13_lv_pmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
Vn3 vdd n3s 0
.control
set num_threads=1
op
print v(a) v(b) @n.xn1.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[ids]
show all
.endc
.end
