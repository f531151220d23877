.subckt rocco_bank dp dn t0 t1 t2 t3 en vddc vss
.param unit_side=4.55u fixed_side=1.2u $ MIM sides, UNIT_SIDE and FIXED_SIDE of the layout script

* FIXED PART
* On the drawn bank the plate strips and buses put about 8 fF from dp to dn
* and 12 to 15 fF from each of them to vss, and the drawn inner nodes add to
* every off unit. With a 28 fF fixed pair the extracted bank sat 25 fF
* (differential) above the schematic at code 0, so the pair is cut to a
* small one, kept so that the band can still be moved by one size. Crossed,
* so each drain sees one top and one bottom plate.
XCF1 dp dn cap_cmim w={fixed_side} l={fixed_side} $ 2.4 fF, top plate on dp
XCF2 dn dp cap_cmim w={fixed_side} l={fixed_side} $ 2.4 fF, top plate on dn

* UNIT CELLS
* Each unit is a 32 fF MIM on each side of a 10u/0.13u switch, so the switch
* sits at the differential virtual ground (about 60 ohm on, unit Q near 70
* at 2.4 GHz). The MIM side of 4.55 um gives back the span that the drawn
* inner nodes take from every off unit. Its inner nodes are held through
* about 89 kohm, at vddc when off and at hlo, about 60 mV, when on. The hold
* resistors load the tank only in off units. At 18 kohm they took 630 uS
* from each drain at fast, code 0, close to the tank's own loss. The 27 um
* body is about where a 0.5 um rhigh's own distributed capacitance begins
* to set its loss at 2.4 GHz, near 15 uS, so a longer one gains little in
* silicon and only adds off capacitance and settling time. Note that the
* kit's model puts that capacitance at the two ends, which reads the loss
* of a long body too low. The MSB units are placed around the LSB in layout.

* bit 0
XCP0_1 dp a0_1 cap_cmim w={unit_side} l={unit_side}
XS0_1 a0_1 t0 b0_1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN0_1 dn b0_1 cap_cmim w={unit_side} l={unit_side}
XRA0_1 a0_1 h0 vss rhigh w=0.5u l=4u b=5 $ 89 kohm in six segments
XRB0_1 b0_1 h0 vss rhigh w=0.5u l=4u b=5

* bit 1
XCP1_1 dp a1_1 cap_cmim w={unit_side} l={unit_side}
XS1_1 a1_1 t1 b1_1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN1_1 dn b1_1 cap_cmim w={unit_side} l={unit_side}
XRA1_1 a1_1 h1 vss rhigh w=0.5u l=4u b=5
XRB1_1 b1_1 h1 vss rhigh w=0.5u l=4u b=5
XCP1_2 dp a1_2 cap_cmim w={unit_side} l={unit_side}
XS1_2 a1_2 t1 b1_2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN1_2 dn b1_2 cap_cmim w={unit_side} l={unit_side}
XRA1_2 a1_2 h1 vss rhigh w=0.5u l=4u b=5
XRB1_2 b1_2 h1 vss rhigh w=0.5u l=4u b=5

* bit 2
XCP2_1 dp a2_1 cap_cmim w={unit_side} l={unit_side}
XS2_1 a2_1 t2 b2_1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN2_1 dn b2_1 cap_cmim w={unit_side} l={unit_side}
XRA2_1 a2_1 h2 vss rhigh w=0.5u l=4u b=5
XRB2_1 b2_1 h2 vss rhigh w=0.5u l=4u b=5
XCP2_2 dp a2_2 cap_cmim w={unit_side} l={unit_side}
XS2_2 a2_2 t2 b2_2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN2_2 dn b2_2 cap_cmim w={unit_side} l={unit_side}
XRA2_2 a2_2 h2 vss rhigh w=0.5u l=4u b=5
XRB2_2 b2_2 h2 vss rhigh w=0.5u l=4u b=5
XCP2_3 dp a2_3 cap_cmim w={unit_side} l={unit_side}
XS2_3 a2_3 t2 b2_3 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN2_3 dn b2_3 cap_cmim w={unit_side} l={unit_side}
XRA2_3 a2_3 h2 vss rhigh w=0.5u l=4u b=5
XRB2_3 b2_3 h2 vss rhigh w=0.5u l=4u b=5
XCP2_4 dp a2_4 cap_cmim w={unit_side} l={unit_side}
XS2_4 a2_4 t2 b2_4 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN2_4 dn b2_4 cap_cmim w={unit_side} l={unit_side}
XRA2_4 a2_4 h2 vss rhigh w=0.5u l=4u b=5
XRB2_4 b2_4 h2 vss rhigh w=0.5u l=4u b=5

* bit 3
XCP3_1 dp a3_1 cap_cmim w={unit_side} l={unit_side}
XS3_1 a3_1 t3 b3_1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN3_1 dn b3_1 cap_cmim w={unit_side} l={unit_side}
XRA3_1 a3_1 h3 vss rhigh w=0.5u l=4u b=5
XRB3_1 b3_1 h3 vss rhigh w=0.5u l=4u b=5
XCP3_2 dp a3_2 cap_cmim w={unit_side} l={unit_side}
XS3_2 a3_2 t3 b3_2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN3_2 dn b3_2 cap_cmim w={unit_side} l={unit_side}
XRA3_2 a3_2 h3 vss rhigh w=0.5u l=4u b=5
XRB3_2 b3_2 h3 vss rhigh w=0.5u l=4u b=5
XCP3_3 dp a3_3 cap_cmim w={unit_side} l={unit_side}
XS3_3 a3_3 t3 b3_3 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN3_3 dn b3_3 cap_cmim w={unit_side} l={unit_side}
XRA3_3 a3_3 h3 vss rhigh w=0.5u l=4u b=5
XRB3_3 b3_3 h3 vss rhigh w=0.5u l=4u b=5
XCP3_4 dp a3_4 cap_cmim w={unit_side} l={unit_side}
XS3_4 a3_4 t3 b3_4 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN3_4 dn b3_4 cap_cmim w={unit_side} l={unit_side}
XRA3_4 a3_4 h3 vss rhigh w=0.5u l=4u b=5
XRB3_4 b3_4 h3 vss rhigh w=0.5u l=4u b=5
XCP3_5 dp a3_5 cap_cmim w={unit_side} l={unit_side}
XS3_5 a3_5 t3 b3_5 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN3_5 dn b3_5 cap_cmim w={unit_side} l={unit_side}
XRA3_5 a3_5 h3 vss rhigh w=0.5u l=4u b=5
XRB3_5 b3_5 h3 vss rhigh w=0.5u l=4u b=5
XCP3_6 dp a3_6 cap_cmim w={unit_side} l={unit_side}
XS3_6 a3_6 t3 b3_6 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN3_6 dn b3_6 cap_cmim w={unit_side} l={unit_side}
XRA3_6 a3_6 h3 vss rhigh w=0.5u l=4u b=5
XRB3_6 b3_6 h3 vss rhigh w=0.5u l=4u b=5
XCP3_7 dp a3_7 cap_cmim w={unit_side} l={unit_side}
XS3_7 a3_7 t3 b3_7 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN3_7 dn b3_7 cap_cmim w={unit_side} l={unit_side}
XRA3_7 a3_7 h3 vss rhigh w=0.5u l=4u b=5
XRB3_7 b3_7 h3 vss rhigh w=0.5u l=4u b=5
XCP3_8 dp a3_8 cap_cmim w={unit_side} l={unit_side}
XS3_8 a3_8 t3 b3_8 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.25p ad=2.25p ps=15.9u pd=15.9u
XCN3_8 dn b3_8 cap_cmim w={unit_side} l={unit_side}
XRA3_8 a3_8 h3 vss rhigh w=0.5u l=4u b=5
XRB3_8 b3_8 h3 vss rhigh w=0.5u l=4u b=5

* HOLD DRIVERS
* One inverter per bit on vddc. The hold nodes carry no DC current and sit at
* the differential virtual ground, so minimum devices with long L for low
* leakage are enough. Units that are on are held at hlo, about 60 mV, rather
* than at vss, because the common-mode ripple of the drains took the inner
* nodes 16 mV below vss in steady state and 47 mV at the kick. Note that these
* inverters, not the hold resistors, set the settling after a code change,
* 11 to 47 ns from fast to slow with the drains swinging, because the PMOS
* has only VDDC of gate drive.
XIP0 h0 t0 vddc vddc sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIN0 h0 t0 hlo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIP1 h1 t1 vddc vddc sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIN1 h1 t1 hlo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIP2 h2 t2 vddc vddc sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIN2 h2 t2 hlo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIP3 h3 t3 vddc vddc sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIN3 h3 t3 hlo vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* HOLD LEVEL
* Divider of about 10:1 from vddc, on only while enabled (en at VDD level), so
* it draws no power-down current. The hold nodes draw no DC current, but
* a code change dumps the inner nodes of the units that turn on into hlo. With
* a 200 kohm divider and 0.3 pF, hlo rose for tens of ns after the step from
* code 7 to 8, the switches stayed half on, and the tank at slow lost its
* oscillation. About 1 kohm and 1 pF bring hlo back within a few ns, for about
* 60 uA while running.
XRH1 vddc hlo vss rppd w=0.5u l=19u b=0 $ about 10 kohm
XRH2 hlo hx vss rppd w=0.5u l=1.6u b=0 $ about 1 kohm with the switch
XMH hx en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ about 150 ohm on
XCH hlo vss cap_cmim w=60u l=11.25u $ 1 pF, long and low to fit under the hold level row


.ends rocco_bank
