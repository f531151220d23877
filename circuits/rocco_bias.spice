.subckt rocco_bias vg foot en_d en_a fastchg vdd vss

* ENABLE AND DELAYED ENABLE
* en_d rises with en_a through the OR gate and falls only after the RC node
* has decayed, so the output clock gate can finish its last period before
* the core and buffer see the enable drop (about 5 ns at tt, 3.5 ns at fast).
XRDELAY en_a en_late vss rhigh w=0.5u l=20u b=0
XCDELAY en_late vss cap_cmim w=11.5u l=11.5u
XOREN en_d en_a en_late vdd vss sg13g2_or2_1
XINVEN en_n en_d vdd vss sg13g2_inv_1
XINVFC fastchg_n fastchg vdd vss sg13g2_inv_1

* CONSTANT-GM REFERENCE
* Unit PMOS is 5u/0.5u, about 7.5 uA. K = 4 between MP2 and MP1.
XMP1 pbias pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3p ad=1.5p ps=11.2u pd=5.6u
XMP2 nbias pbias ref_source ref_source sg13_lv_pmos w=40u l=0.5u ng=8 as=7.5p ad=6p ps=32.8u pd=27.2u
XRREF vdd ref_source vss rppd w=1u l=13u b=0
XMN1 pbias nbias mirror_source1 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMN2 nbias nbias mirror_source2 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* The source switches stack MN1 in power-down. MN1 sees the full supply
* there, and a lone NMOS at 85 C leaks about 10 nA/um.
XMS1 mirror_source1 en_d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMS2 mirror_source2 en_d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCW1 pbias vss cparasitic c=10f
XCW2 nbias vss cparasitic c=5f

* power-down
XMPOFF pbias en_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMNOFF nbias en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* start-up
* A weak pull-up lifts start while enabled and the kick device joins pbias to
* nbias. Once nbias rises, MNSENSE pulls start low and the kick turns off.
XMPSTART start en_n vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u
XMNSENSE start nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMNCLEAR start en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMKICK pbias start nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* REPLICA MIRROR
* Main leg is 12 units (90 uA). The replica is 1/20 of one core device
* (20u/0.2u at 1.8 mA), so it runs at the core's current density. To change
* the ratio, scale XMPMAIN ng and XMREPLICA w together.
XMPMAIN replica pbias vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=10.5p ad=9p ps=46.2u pd=39.6u
XMREPLICA replica replica vss vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCW3 replica vss cparasitic c=10f

* fast-charge leg
* While fastchg is high a second leg of 24 units feeds a replica twice the
* main one, so VG charges three times faster at the same current density.
* The extra replica is switched at its gate, which carries no current, so
* no switch drop shifts VG between CHARGE and RUN.
XMPFAST replica fast_gate vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24 as=19.5p ad=18p ps=85.2u pd=79.2u
XMPFTG fast_gate fastchg_n pbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMNFTG fast_gate fastchg pbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPFOFF fast_gate fastchg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMRFAST replica fast_replica_gate vss vss sg13_lv_nmos w=2u l=0.2u ng=2 as=0.45p ad=0.3p ps=3.2u pd=1.6u
XMPRTG fast_replica_gate fastchg_n replica vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMNRTG fast_replica_gate fastchg replica vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMNROFF fast_replica_gate fastchg_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* VG FILTER
XRFILTER replica vg vss rhigh w=1u l=14u b=0
XCFILTER vg vss cap_cmim w=82u l=82u
* PMOS carries the bypass because VG is too close to the NMOS gate drive at slow
XMPBYPASS vg fastchg_n replica vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=4.5p ad=1.5p ps=11.2u pd=5.6u
XMNBYPASS vg fastchg replica vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XCW4 vg vss cparasitic c=10f

* SHUTDOWN
* The VG clamp is a long device, so VG ramps down over several ns and the
* source inductors see no current step.
XMNCLAMP vg en_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* footer release
* foot falls only after VG drops below the sense device's threshold. Opening
* the footer while the pair conducts spikes the drains through the source
* inductors.
XMPSENSE vg_low en_d vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.2u pd=1.2u
XMNSENSE2 vg_low vg vss vss sg13_lv_nmos w=1u l=0.2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNANDFOOT foot en_n vg_low vdd vss sg13g2_nand2_1
XCW5 foot vss cparasitic c=5f

.ends rocco_bias
