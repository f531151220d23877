.subckt rocco_core dp dn sp sn stap vgb kick foot vss

* PAIR
* L is above minimum to keep the power-down leakage low. The width sets the
* current at the bias replica's current density (1/20 of one device).
XM1 dp gate sp vss sg13_lv_nmos w=32u l=0.2u ng=4 as=6p ad=6p ps=41.5u pd=41.5u
XM2 dn gate sn vss sg13_lv_nmos w=32u l=0.2u ng=4 as=6p ad=6p ps=41.5u pd=41.5u

* gate isolation
* About 3 kohm between the gates and the VG capacitor. In the common mode the
* gates then follow the sources, so the Colpitts that C1 forms against the
* source capacitance near 5.7 GHz has no gain.
XRG gate vgb vss rppd w=1u l=11.5u b=0

* FEEDBACK DIVIDER
XC1P dp sp cap_cmim w=18.3u l=18.3u
XC1N dn sn cap_cmim w=18.3u l=18.3u
XC2 sp sn cap_cmim w=23.4u l=23.4u

* fixed tank capacitance
* Brings the drain to 0.60 pF per side at code 0 without moving n.
XCD dp dn cap_cmim w=4.4u l=4.4u

* FOOTER
* Carries only the pair's DC and even-harmonic current.
XMF stap foot vss vss sg13_lv_nmos w=200u l=0.13u ng=20 as=33p ad=33p ps=231u pd=231u

* KICK
XMK dp kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMKD dn vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* WIRE LOADS
XCWDP dp vss cparasitic c=8f
XCWDN dn vss cparasitic c=8f
XCWSP sp vss cparasitic c=5f
XCWSN sn vss cparasitic c=5f
XCWG gate vss cparasitic c=5f
XCWT stap vss cparasitic c=10f

.ends rocco_core
