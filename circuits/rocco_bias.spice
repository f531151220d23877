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
* Three parallel cells of about 9 uA on PMOS units of 1.8u/0.45u. Their gate
* area sets VG's spread under mismatch, and L stays short of 0.6u because the
* reference has to slew the gate load on pbias during start-up.
* MN1 and MN2 run in weak inversion, where the drain-induced error from their
* unequal drain voltages is part of the reference current, so RREF was set by
* simulation rather than by gm1 = 1/RREF.
XMP1 pbias pbias vdd vdd sg13_lv_pmos w=10.8u l=0.45u ng=6 as=2.16p ad=1.62p ps=16.8u pd=12.6u $ 6 units
XMP2 nbias pbias ref_source vdd sg13_lv_pmos w=43.2u l=0.45u ng=24 as=7.02p ad=6.48p ps=54.6u pd=50.4u $ 24 units, K = 4
XRREF vdd ref_source vss rppd w=3u l=41.7u b=0 $ 3.7 kohm, puts VG at 0.698 V at tt
XMN1 pbias nbias mirror_source1 vss sg13_lv_nmos w=42u l=2u ng=10 as=7.56p ad=6.3p ps=54u pd=45u $ W/L 7 a cell, area for matching
XMN2 nbias nbias mirror_source2 vss sg13_lv_nmos w=42u l=2u ng=10 as=7.56p ad=6.3p ps=54u pd=45u $ matches MN1
XMS1 mirror_source1 en_d vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.2p ad=1.2p ps=9.2u pd=9.2u $ under 10 mV drop, stacks MN1 off
XMS2 mirror_source2 en_d vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.2p ad=1.2p ps=9.2u pd=9.2u $ same drop as XMS1
XCW1 pbias vss cparasitic c=10f
XCW2 nbias vss cparasitic c=5f

* reference off
XMPOFF pbias en_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds every mirror PMOS off
XMNOFF nbias en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds MN1 and MN2 off

* start-up
* While enabled a weak pull-up raises start and the kick pulls pbias down.
* Once MP2 drives nbias up, MNSENSE pulls start low and the kick turns off.
XMPSTART start en_n vdd vdd sg13_lv_pmos w=0.15u l=5u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ about 1 uA, loses to MNSENSE
XMNSENSE start nbias vss vss sg13_lv_nmos w=14u l=2u ng=4 as=3.15p ad=2.1p ps=22.8u pd=15.2u $ one cell of MN2, holds start low
XMNCLEAR start en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ start low in power-down
XMKICK pbias start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ slews pbias in a few ns

* REPLICA
* The replica is three 1.4u/0.2u fingers at the core device's current density
* (about 2 mA per 36u/0.2u core device at tt). That density was set for the 28u
* device of the first cut and kept when the core was widened. The replica's
* own threshold moves VG directly, so it has three fingers rather than one.
XMPMAIN replica pbias vdd vdd sg13_lv_pmos w=91.8u l=0.45u ng=51 as=14.04p ad=14.04p ps=109.2u pd=109.2u $ 51 units, about 280 uA at tt
XMREPLICA replica replica vss vss sg13_lv_nmos w=4.2u l=0.2u ng=3 as=0.84p ad=0.84p ps=6.8u pd=6.8u $ 3/25.7 of the core device
XCW3 replica vss cparasitic c=10f

* fast-charge leg
* During CHARGE a second leg and a replica twice the main one charge VG
* three times faster at the same current density. Both are switched at
* their gates, which carry no current, so no switch drop moves VG when
* fastchg falls. fast_gate rests at vdd like pbias in power-down, so
* joining them at CHARGE moves no charge onto the reference.
XMPFAST replica fast_gate vdd vdd sg13_lv_pmos w=183.6u l=0.45u ng=102 as=28.08p ad=27.54p ps=218.4u pd=214.2u $ twice XMPMAIN, 560 uA
XMPFTG fast_gate fastchg_n pbias vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ small, little charge at opening
XMNFTG fast_gate fastchg pbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pairs with XMPFTG
XMPFOFF fast_gate fastchg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ parks the leg off
XMRFAST replica fast_replica_gate vss vss sg13_lv_nmos w=8.4u l=0.2u ng=6 as=1.68p ad=1.26p ps=13.6u pd=10.2u $ two replicas
XMPRTG fast_replica_gate fastchg_n replica vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ gate only, no current
XMNRTG fast_replica_gate fastchg replica vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ pairs with XMPRTG
XMNROFF fast_replica_gate fastchg_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ parks it off
XCW4 fast_gate vss cparasitic c=5f

* VG FILTER
* The bypass carries current only while VG charges, so it leaves no drop.
* Its PMOS is the wide half because the NMOS has little drive at VG at slow.
* The reference loop's 1/f noise reaches the gate node above the filter
* corner, and the frequency moves 75 to 165 MHz/V with the gate node, so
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
