* ROCCO output block alone, quiet tank, from enable
* SUPPLIES
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
csup vdd 0 100p
vcore vddc_src 0 {vcore}
rcore vddc_src vddc 1
ccore vddc 0 100p

* QUIET TANK
* Drains held at VDDC through the tank inductors, with the tank capacitance
* of a mid code on each side
xl1p vddc dp rocco_ind l=6n
xl1n vddc dn rocco_ind l=6n
xctp dp 0 cap_cmim w=22u l=22u $ 0.73 pF, 2.4 GHz with 6 nH
xctn dn 0 cap_cmim w=22u l=22u

* ENABLE
* en_a rises at 5 ns, the delayed enable one kit buffer later, as the bias
* block's OR gate passes it
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
xben_a en_a en_src vdd 0 sg13g2_buf_1
xben_d en_d en_a vdd 0 sg13g2_buf_1
xbrel release 0 vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST AND LOAD
xdut dp dn clk_out en_a en_d release vdd 0 rocco_outbuf
xroot clk_root clk_out vdd 0 sg13g2_buf_4
cwire clk_out 0 30f

.control
set num_threads=1
save xdut.s_p xdut.s_n en_a xdut.t_p xdut.t_n
tran 5p 80n 0 5p
wrdata outbuf.txt v(xdut.s_p) v(xdut.s_n) v(en_a) v(xdut.t_p) v(xdut.t_n)
.endc
.end
