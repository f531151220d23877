.subckt rocco_bias vg foot en_d en_a fastchg vdd vss

* ENABLE
* en_d rises with en_a but falls only once en_late has decayed, about 10 ns
* later at tt and 6 ns at fast, so the output clock gate can finish its
* last period before the analog blocks stop.
XRDELAY en_a en_late vss rhigh w=0.5u l=20u b=0 $ 54 kohm, sets the fall delay with XCDELAY
XCDELAY en_late vss cap_cmim w=11.5u l=11.5u $ 0.2 pF
XOREN en_d en_a en_late vdd vss sg13g2_or2_1
XINVEN en_n en_d vdd vss sg13g2_inv_1
XINVFC fastchg_n fastchg vdd vss sg13g2_inv_1

* CONSTANT-GM REFERENCE
* Unit PMOS is 1.2u/0.3u at about 5 uA. Short units keep the gate load on pbias
* small, because the reference has to slew it during start-up.
XMP1 pbias pbias vdd vdd sg13_lv_pmos w=2.4u l=0.3u ng=2 as=0.72p ad=0.36p ps=6u pd=3u $ 2 units
XMP2 nbias pbias ref_source vdd sg13_lv_pmos w=9.6u l=0.3u ng=8 as=1.8p ad=1.44p ps=15u pd=12u $ K = 4, so gm1 = 1/RREF
XRREF vdd ref_source vss rppd w=1u l=37u b=0 $ 9.7 kohm for 10 uA at tt
XMN1 pbias nbias mirror_source1 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ long for output resistance
XMN2 nbias nbias mirror_source2 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matches MN1
XMS1 mirror_source1 en_d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ under 10 mV drop, stacks MN1 off
XMS2 mirror_source2 en_d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ same drop as XMS1
XCW1 pbias vss cparasitic c=10f
XCW2 nbias vss cparasitic c=5f

* reference off
XMPOFF pbias en_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds every mirror PMOS off
XMNOFF nbias en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds MN1 and MN2 off

* start-up
* While enabled a weak pull-up raises start and the kick pulls pbias down.
* Once MP2 drives nbias up, MNSENSE pulls start low and the kick turns off.
XMPSTART start en_n vdd vdd sg13_lv_pmos w=0.15u l=5u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ about 1 uA, loses to MNSENSE
XMNSENSE start nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ twice MN2 in W/L, holds start low
XMNCLEAR start en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ start low in power-down
XMKICK pbias start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ slews pbias in a few ns

* REPLICA
* The replica is 1/25.7 of the 36u/0.2u core device and sets the core's
* current density (about 2 mA per core device at tt). It was sized for the
* 28u device of the first cut and kept when the core was widened.
XMPMAIN replica pbias vdd vdd sg13_lv_pmos w=20.4u l=0.3u ng=17 as=3.24p ad=3.24p ps=27u pd=27u $ 17 units, about 92 uA at tt
XMREPLICA replica replica vss vss sg13_lv_nmos w=1.4u l=0.2u ng=1 as=0.42p ad=0.42p ps=3.4u pd=3.4u $ core device / 25.7
XCW3 replica vss cparasitic c=10f

* fast-charge leg
* During CHARGE a second leg and a replica twice the main one charge VG
* three times faster at the same current density. Both are switched at
* their gates, which carry no current, so no switch drop moves VG when
* fastchg falls. fast_gate rests at vdd like pbias in power-down, so
* joining them at CHARGE moves no charge onto the reference.
XMPFAST replica fast_gate vdd vdd sg13_lv_pmos w=40.8u l=0.3u ng=34 as=6.48p ad=6.12p ps=54u pd=51u $ twice XMPMAIN, 180 uA
XMPFTG fast_gate fastchg_n pbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ small, little charge at opening
XMNFTG fast_gate fastchg pbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pairs with XMPFTG
XMPFOFF fast_gate fastchg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ parks the leg off
XMRFAST replica fast_replica_gate vss vss sg13_lv_nmos w=2.8u l=0.2u ng=2 as=0.84p ad=0.42p ps=6.8u pd=3.4u $ two replicas
XMPRTG fast_replica_gate fastchg_n replica vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ gate only, no current
XMNRTG fast_replica_gate fastchg replica vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ pairs with XMPRTG
XMNROFF fast_replica_gate fastchg_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parks it off
XCW4 fast_gate vss cparasitic c=5f

* VG FILTER
* The bypass carries current only while VG charges, so it leaves no drop.
* Its PMOS is the wide half because the NMOS has little drive at VG at slow.
* The reference loop's 1/f noise at the replica is about 30 nV/rtHz at 1 MHz
* at fast, and the frequency moves 75 to 165 MHz/V with the gate node, so
* the corner sits a decade under the 160 kHz that a 100 kohm gave. What is
* left of VG's error when FASTCHG falls then settles over about 10 us.
XRFILTER replica vg vss rhigh w=1u l=730u b=0 $ 1 Mohm, 16 kHz corner with XCFILTER
XCFILTER vg vss cap_cmim w=82u l=82u $ 10 pF
XMPBYPASS vg fastchg_n replica vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u $ about 0.8 kohm at VG at tt
XMNBYPASS vg fastchg replica vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ helps early in CHARGE
XCW5 vg vss cparasitic c=10f

* SHUTDOWN
* The clamp discharges VG over about 10 ns, so the pair's current stops
* gradually rather than in a step.
XMNCLAMP vg en_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 90-10 % fall 11 ns at tt

* footer release
* foot falls only once VG is below the sense threshold and the weak pull-up
* has charged vg_low. Opening the footer while the pair still conducts
* spikes the drains through the source inductors.
XMPPULL vg_low en_d vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, trips the sense below VT
XMNVGSENSE vg_low vg vss vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u $ core L, tracks the core VT
XCLOW vg_low vss cap_cmim w=2u l=2u $ 6 fF, about 10 ns after the trip
XNANDFOOT foot en_n vg_low vdd vss sg13g2_nand2_1
XCW6 foot vss cparasitic c=5f

.ends rocco_bias
