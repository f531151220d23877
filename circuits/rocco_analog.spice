.subckt rocco_analog vddc vdd vss trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out

* TANK INDUCTORS
* Off the drawn core; the centre taps are VDDC and stap. L1 is 5.85 nH rather
* than 6 nH to centre the band: with the series resistance fixed by Q at
* 2.4 GHz, the tank resistance at a given capacitance does not depend on L1,
* so this moves every code up by 1.3 % and leaves the loop gain.
XL1P vddc dp rocco_ind l=5.85n
XL1N vddc dn rocco_ind l=5.85n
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

.ends rocco_analog
