device sweep
.param vgs=0.75
VD d 0 0.6
VG g 0 {vgs}
XM1 d g 0 0 sg13_lv_nmos w=10u l=0.2u ng=1 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
.control
set num_threads=1
dc VG 0.2 1.0 0.01
let id = -i(VD)
let sq = sqrt(id)
meas dc i075 find id at=0.75
meas dc i065 find id at=0.65
meas dc i055 find id at=0.55
meas dc i045 find id at=0.45
wrdata /tmp/rocco_sweep.txt id
.endc
.end
