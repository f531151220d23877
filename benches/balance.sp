ROCCO core balance, small-signal capacitance from DP and from DN at 2.4 GHz

* One core drives DP with DN held, the other drives DN with DP held. Each
* drain reaches VDDC through its tank inductor, which sets its operating
* point and is the drive's source impedance. The held drain, both sources
* and the gate node sit on 1 uF to ground, an AC short that leaves the
* operating point alone, so no loop through the pair or the source
* inductors enters. The gate node is internal and is reached by its name.

.include $ROOT/circuits/rocco_ind.spice

.param vg = 0.7
.param cshort = 1u

* SUPPLIES AND CONTROLS
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vcore vddc 0 {vcore}
Vvg vg_source 0 {vg}
Vfoot foot_source 0 {0.93 * vdd}

* One core with its tank inductors; the drains' inductor ends are ports so
* that an ammeter can sit between inductor and pin.
.subckt balance_side dp dp_tank dn dn_tank vddc_p vddc_n vdd vg_source foot_source
Rvg vg_source vgb 1k
Rfoot foot_source foot 1k
Rkick kick 0 1k
XCORE dp dn sp sn stap vgb kick foot vdd 0 rocco_core
XL1P vddc_p dp_tank rocco_ind l=6n
XL1N vddc_n dn_tank rocco_ind l=6n
XL2P sp stap rocco_ind l=12n
XL2N sn stap rocco_ind l=12n
Csp sp 0 {cshort}
Csn sn 0 {cshort}
.ends balance_side

* DP DRIVEN
Vdrvp a_vddc vddc dc 0 ac 1
Vmp a_dp_tank a_dp 0
Xa a_dp a_dp_tank a_dn a_dn a_vddc vddc vdd vg_source foot_source balance_side
Cadn a_dn 0 {cshort}
Cag xa.xcore.gate 0 {cshort}

* DN DRIVEN
Vdrvn b_vddc vddc dc 0 ac 1
Vmn b_dn_tank b_dn 0
Xb b_dp b_dp b_dn b_dn_tank vddc b_vddc vdd vg_source foot_source balance_side
Cbdp b_dp 0 {cshort}
Cbg xb.xcore.gate 0 {cshort}

.control
set num_threads=1
op
let vdp_v = v(a_dp)
let vsp_v = v(xa.sp)
let vgate_v = v(xa.xcore.gate)
let id_ma = i(vmp) * 1e3
print vdp_v vsp_v vgate_v id_ma

ac lin 1 2.4g 2.4g
let omega = 2 * pi * 2.4e9
let cdp = imag(i(vmp) / v(a_dp)) / omega
let cdn = imag(i(vmn) / v(b_dn)) / omega
let cdp_ff = real(cdp) * 1e15
let cdn_ff = real(cdn) * 1e15
let c_skew_pct = 100 * abs(cdp_ff - cdn_ff) / ((cdp_ff + cdn_ff) / 2)
print cdp_ff cdn_ff c_skew_pct
.endc
.end
