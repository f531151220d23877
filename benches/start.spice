* One macro per code on its own supplies. EN_A is high and FASTCHG, KICK and
* RELEASE low, so the operating point holds the bias settled and the tank quiet.
.subckt start_code vdd_src vddc_src trim_src
rsup vdd_src vdd 1
csup vdd 0 100p
rcore vddc_src vddc 1
ccore vddc 0 100p
xbt0 trim0 trim_src vdd 0 sg13g2_buf_1
xbt1 trim1 trim_src vdd 0 sg13g2_buf_1
xbt2 trim2 trim_src vdd 0 sg13g2_buf_1
xbt3 trim3 trim_src vdd 0 sg13g2_buf_1
xben_a en_a vdd vdd 0 sg13g2_buf_1
xbfast fastchg 0 vdd 0 sg13g2_buf_1
xbkick kick 0 vdd 0 sg13g2_buf_1
xbrel release 0 vdd 0 sg13g2_buf_1
xdut vddc vdd 0 trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out rocco_analog
xroot clk_root clk_out vdd 0 sg13g2_buf_4
cwire clk_out 0 30f
.ends start_code

vsup vdd_src 0 {vdd}
vcore vddc_src 0 {vcore}
vhi hi 0 {vdd}
xc0 vdd_src vddc_src 0 start_code
xc15 vdd_src vddc_src hi start_code

* DIFFERENTIAL STEP
* Equal and opposite charge into the drains over 20 ps, so the inductors
* start with no current. A first short run with these charges calibrates
* each code to a 1 mV first peak, because the tank capacitance follows the
* code and the corner.
.param charge_c0=0.3f charge_c15=0.45f
istep0 xc0.xdut.dn xc0.xdut.dp pwl(0 0 5p {charge_c0/15p} 15p {charge_c0/15p} 20p 0)
istep15 xc15.xdut.dn xc15.xdut.dp pwl(0 0 5p {charge_c15/15p} 15p {charge_c15/15p} 20p 0)
