ROCCO bias block testbench

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
XCDD vdd 0 cap_cmim w=60u l=60u
Vdrv drive_source 0 {vdd}
Rdrv drive_source drive 1
XCDRV drive 0 cap_cmim w=30u l=30u
Vcore core_source 0 {vcore}
Rcore core_source core 1

* STIMULUS
* en_a and fastchg rise at 20 ns, and fastchg falls after the 250 ns of CHARGE
Vena ena_pulse 0 pulse(0 {vdd} 20n 100p 100p 580n 2u)
Vfast fast_pulse 0 pulse(0 {vdd} 20n 100p 100p 250n 2u)
XBENA en_a ena_pulse drive 0 sg13g2_buf_2
XBFAST fastchg fast_pulse drive 0 sg13g2_buf_2

* DEVICE UNDER TEST
XBIAS vg foot en_d en_a fastchg vdd 0 rocco_bias

* LOADS
* core gate node through its isolation resistor, the gate drive with the
* footer behind it, en_d wire
XRISO vg gate 0 rppd w=1u l=11.5u b=0
XCGATE gate 0 cparasitic c=150f
XGATE tg0 tg1 tg2 tg3 foot_gate 0 0 0 0 foot vdd 0 rocco_gate
XMFOOT 0 foot_gate 0 0 sg13_lv_nmos w=200u l=0.13u ng=20 as=33p ad=33p ps=231u pd=231u
XCFOOT foot 0 cparasitic c=10f
XCEND en_d 0 cparasitic c=20f

* PROBES
* Constant-current threshold of a 1.4u/0.2u core slice at 100 nA per square,
* and the same slice on the core gate node to see when the pair is off.
Ivt 0 vt_probe 0.7u
XMVT vt_probe vt_probe 0 0 sg13_lv_nmos w=1.4u l=0.2u ng=1 as=0.5p ad=0.5p ps=3.5u pd=3.5u
Vslice core slice_drain 0
XMSLICE slice_drain gate 0 0 sg13_lv_nmos w=1.4u l=0.2u ng=1 as=0.5p ad=0.5p ps=3.5u pd=3.5u

* This bench reads no oscillation, so it keeps the gear integration that
* its figures were first taken with.
.options method=gear

.control
set num_threads=1
save v(vg) v(foot) v(en_a) v(en_d) v(fastchg) v(vdd) v(xbias.ref_source) v(xbias.replica) v(vt_probe) i(vdd) i(vslice)
tran 20p 700n

* REFERENCE START-UP
* The reference current is read as the drop across its degeneration resistor.
let ref_drop = v(vdd) - v(xbias.ref_source)
meas tran ref_final find ref_drop at=590n
let ref_error = abs(ref_drop / ref_final - 1)
meas tran t_en_rise when v(en_a)=0.6 rise=1
meas tran t_ref_in when ref_error=0.1 cross=last from=20n to=590n
let t_start_ns = (t_ref_in - t_en_rise) * 1e9
print t_start_ns

* VG AFTER CHARGE
meas tran vg_charge_end_v find v(vg) when v(fastchg)=0.6 fall=1
* The filter carries no DC current, so VG settles to the replica node.
meas tran vg_final_v find v(xbias.replica) at=595n
let vg_err_mv = (vg_charge_end_v - vg_final_v) * 1e3
print vg_err_mv

* SUPPLY CURRENT
let i_supply = -i(vdd)
meas tran i_run avg i_supply from=450n to=590n
meas tran i_pd avg i_supply from=5n to=19n
let i_run_ua = i_run * 1e6
let i_pd_ua = i_pd * 1e6
print i_run_ua i_pd_ua

* SHUTDOWN
meas tran vt_v find v(vt_probe) at=590n
let vg_90 = 0.9 * vg_final_v
let vg_10 = 0.1 * vg_final_v
let vg_off = vt_v - 0.1
meas tran t_vg_90 when v(vg)=$&vg_90 fall=1 from=600n
meas tran t_vg_10 when v(vg)=$&vg_10 fall=1 from=600n
meas tran t_vg_off when v(vg)=$&vg_off fall=1 from=600n
meas tran t_foot when v(foot)=0.6 fall=1 from=600n
meas tran t_en_fall when v(en_a)=0.6 fall=1
meas tran t_end_fall when v(en_d)=0.6 fall=1
meas tran slice_run find i(vslice) at=590n
meas tran slice_foot find i(vslice) when v(foot)=0.6 fall=1 from=600n
let vg_fall_ns = (t_vg_10 - t_vg_90) * 1e9
let foot_after_vg_ns = (t_foot - t_vg_off) * 1e9
let en_d_delay_ns = (t_end_fall - t_en_fall) * 1e9
let slice_at_foot_pct = slice_foot / slice_run * 100
print vg_fall_ns foot_after_vg_ns en_d_delay_ns slice_at_foot_pct
.endc
.end
