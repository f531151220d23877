* rocco_core, extracted
.subckt rocco_core dp dn
.ends
.subckt rocco_bias vg
.ends
