.subckt rocco_analog vddc vdd vss trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out

* TANK INDUCTORS
* Off the drawn core; the centre taps are VDDC and stap. L1 centres the band
* between code 0 at slow and code 15 at fast. With the series resistance
* fixed by Q at 2.4 GHz, the tank resistance at a given capacitance does not
* depend on L1, so it moves every code alike and leaves the loop gain.
XL1P vddc dp rocco_ind l=5.59n
XL1N vddc dn rocco_ind l=5.59n
XL2P sp stap rocco_ind l=12n
XL2N sn stap rocco_ind l=12n

* CORE AND TRIM
XCORE dp dn sp sn stap vg kickg foot vdd vss rocco_core
XBANK dp dn tg0 tg1 tg2 tg3 en_d vddc vss rocco_bank

* BIAS
XBIAS vg foot_req en_d en_a fastchg vdd vss rocco_bias

* GATE DRIVE
* Bank switch and footer gates, from a rail under VDD.
XGATE tg0 tg1 tg2 tg3 foot trim0 trim1 trim2 trim3 foot_req vdd vss rocco_gate

* KICK DRIVER
* The kit buffer takes KICK at the pin; the core sets the kick gate's level.
XKICK kickg kick vdd vss sg13g2_buf_1

* OUTPUT
XOUT dp dn clk_out en_a en_d release vdd vss rocco_outbuf

* WIRE LOADS
* From the floorplan of Design for the whole operating range: the core in the
* middle, the bank on its drain side, the inductors around them, the output
* block beside the bank, bias and gate drive on the other side; 0.15 fF/um.
XCWDP dp vss cparasitic c=10f
XCWDN dn vss cparasitic c=10f
XCWSP sp vss cparasitic c=8f
XCWSN sn vss cparasitic c=8f
XCWSTAP stap vss cparasitic c=8f
XCWVG vg vss cparasitic c=15f
XCWKICK kickg vss cparasitic c=9f
XCWT0 tg0 vss cparasitic c=5f $ 10 fF more in rocco_gate
XCWT1 tg1 vss cparasitic c=5f
XCWT2 tg2 vss cparasitic c=5f
XCWT3 tg3 vss cparasitic c=5f
XCWFOOT foot vss cparasitic c=9f
XCWEN en_d vss cparasitic c=30f

.ends rocco_analog
