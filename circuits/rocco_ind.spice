* Lumped tank inductor, kept outside the drawn core because the kit has no
* inductor model. The series resistance gives Q = 10 at 2.4 GHz.
.subckt rocco_ind a b
.param l=6n q=10 f0=2.4g
L1 a mid {l}
R1 mid b {6.283185*f0*l/q}
.ends rocco_ind
