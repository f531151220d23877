.subckt rocco_bias vg
.ends
