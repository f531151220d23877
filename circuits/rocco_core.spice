.subckt rocco_core dp dn sp sn stap vgb kick foot vdd vss

* PAIR
* 36u/0.2u runs about 2 mA at the bias replica's current density. gm/gds is
* only about 16 at this L and longer devices do no better, so the output
* conductance costs a third of the loop gain and n is set near 0.3.
XM1 dp gate sp vss sg13_lv_nmos w=36u l=0.2u ng=4 as=6.75p ad=6.75p ps=46.5u pd=46.5u
XM2 dn gate sn vss sg13_lv_nmos w=36u l=0.2u ng=4 as=6.75p ad=6.75p ps=46.5u pd=46.5u
XMD1 vss vss vss vss sg13_lv_nmos w=9u l=0.2u ng=1 as=2.7p ad=2.7p ps=18.6u pd=18.6u $ end dummy of the pair array, one finger
XMD2 vss vss vss vss sg13_lv_nmos w=9u l=0.2u ng=1 as=2.7p ad=2.7p ps=18.6u pd=18.6u $ end dummy at the other end

* gate isolation
* About 3 kohm between the gates and the VG capacitor. In the common mode the
* gates then follow the sources, so the Colpitts that C1 forms against the
* source capacitance has no gain.
XRG gate vgb vss rppd w=1u l=11.5u b=0

* FEEDBACK DIVIDER
XC1P dp sp cap_cmim w=19.1u l=19.1u $ 0.55 pF
XC1N dn sn cap_cmim w=19.1u l=19.1u $ 0.55 pF
XC2 sp sn cap_cmim w=23.4u l=23.4u $ 0.82 pF, 1.64 pF per side

* FOOTER
* Carries only the pair's DC and even-harmonic current. About 3 ohm on, so the
* sources rise about 11 mV.
XMF stap foot vss vss sg13_lv_nmos w=200u l=0.13u ng=20 as=33p ad=33p ps=231u pd=231u

* KICK
* Sinks a few mA into L1 while kick is high. Its gate is not driven to VDD:
* that is the 1.32 V terminal limit at fast, and the drain's swing and the
* driver's kickback lifted the gate to 1.38 V. A divider sets the gate at
* 0.93 VDD while kick is high, and 30 fF holds the kickback of the pull-down
* and the drain's coupling to a few mV. The NMOS pull-down releases the
* kick at once rather than through the divider. The dummy on dn matches the
* load of the device.
XKIN kick_b kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ inverts KICK for the pull-up and the release; drives two small gates
XKIP kick_b kick vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ twice the NMOS for equal edges
XKPU kg_top kick_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ on while kick is high
XRK1 kg_top kg vss rhigh w=0.5u l=3.5u b=0 $ upper leg of the divider, with the PMOS
XRK2 kg vss vss rhigh w=0.5u l=40u b=0 $ lower leg, about 12 uA while kick is high
XKPD kg kick_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ fast release
XCKG kg vss cap_cmim w=4.3u l=4.3u $ 30 fF
XMK dp kg vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ at slow, narrower kicks left too small a step to start code 15
XMKD dn vss vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ dummy, same drain load on dn

.ends rocco_core
