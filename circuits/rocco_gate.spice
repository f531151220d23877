.subckt rocco_gate tg0 tg1 tg2 tg3 foot trim0 trim1 trim2 trim3 foot_in vdd vss

* GATE RAIL
* The bank switches and the footer are tank devices whose gates sit over a
* grounded bulk, so a gate at VDD is the 1.32 V terminal limit itself at fast,
* and coupling from the tank lifted it above. Their drivers run from vgl, a
* divider at about 0.93 VDD, which leaves 90 mV at fast and costs 1 % of gate
* drive at slow. The rail is on whenever the bias asks for the footer, so it
* outlasts the footer's own shutdown delay and is off in power-down.
XINVRAIL foot_n foot_in vdd vss sg13g2_inv_1
XMPRAIL rail_top foot_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.9p ad=0.9p ps=6.9u pd=6.9u $ about 150 ohm, small beside the upper leg
XRRAILT rail_top vgl vss rhigh w=0.5u l=2.3u b=0 $ upper leg, about 6.5 kohm
XRRAILB vgl vss vss rhigh w=0.5u l=33u b=0 $ lower leg, about 90 kohm; 13 uA from VDD while running
XCRAIL vgl vss cap_cmim w=36.5u l=36.5u $ 2 pF, holds the rail through gate charge and kickback

* DRIVERS
* One kit buffer per trim line and a stronger one for the 300 fF footer gate.
XBT0 tg0 trim0 vgl vss sg13g2_buf_1
XBT1 tg1 trim1 vgl vss sg13g2_buf_1
XBT2 tg2 trim2 vgl vss sg13g2_buf_1
XBT3 tg3 trim3 vgl vss sg13g2_buf_1
XBFOOT foot foot_in vgl vss sg13g2_buf_2

* TRIM LINE DECOUPLING
* At the release of the kick the drains' common-mode step couples through
* the gates of the switches that are on. With 10 fF of wire, tg3 rose 80 mV
* over vgl at fast and set the terminal figure. Both the coupled charge and
* the gate load grow with the bit's unit count, so each line gets 50 fF of
* MIM per switch, which leaves tg3 23 mV over vgl at fast. A larger MIM
* costs the rail, which charges it when the bit rises: 0.9 pF on tg3 pulled
* vgl down 0.31 V at a code change, against 0.22 V with 0.4 pF.
XCT0 tg0 vss cap_cmim w=5.75u l=5.75u $ 1 switch, 50 fF
XCT1 tg1 vss cap_cmim w=8.15u l=8.15u $ 2 switches, 0.1 pF
XCT2 tg2 vss cap_cmim w=11.5u l=11.5u $ 4 switches, 0.2 pF
XCT3 tg3 vss cap_cmim w=16.3u l=16.3u $ 8 switches, 0.4 pF

* WIRE LOADS
XCWR vgl vss cparasitic c=10f
XCWT0 tg0 vss cparasitic c=10f
XCWT1 tg1 vss cparasitic c=10f
XCWT2 tg2 vss cparasitic c=10f
XCWT3 tg3 vss cparasitic c=10f
XCWF foot vss cparasitic c=10f

.ends rocco_gate
