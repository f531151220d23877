* ROCCO active power at codes 0 and 15 near the settled swing, and the sequencer's share
.include $ROOT/circuits/rocco_analog.spice
.include $ROOT/circuits/rocco_seq_gates.spice
.include $ROOT/benches/kicked.spice

* ANALOG PART, ONE MACRO PER CODE
* Each code has its own supplies, so one transient gives both powers.
* Equal and opposite charge into the drains at the kick's release starts
* each tank near its settled swing, as in the duty bench, so the last 10 ns
* of a 26 ns record read the settled tank.
.param analog=1
vsup0 vdd0 0 {vdd*analog}
vcore0 vddc0 0 {vcore*analog}
vsup15 vdd15 0 {vdd*analog}
vcore15 vddc15 0 {vcore*analog}
vload vdd_load 0 {vdd}
xm0 vdd0 vddc0 vdd_load 0 0 0 0 clk0 kicked_macro
xm15 vdd15 vddc15 vdd_load vdd_load vdd_load vdd_load vdd_load clk15 kicked_macro
istep0 xm0.xdut.dn xm0.xdut.dp pwl(0 0 4.2n 0 4.21n {7m*analog} 4.25n {7m*analog} 4.26n 0)
istep15 xm15.xdut.dn xm15.xdut.dp pwl(0 0 4.2n 0 4.21n {7m*analog} 4.25n {7m*analog} 4.26n 0)

* SEQUENCER
* The kit-cell sequencer, clocked at 32 MHz by real edges, on its own rail
* through 1 ohm. EN is high and RST_N low in the operating point, so every
* flip-flop starts reset. RST_N is released at 0.5 ns and CLK32 rises first
* at 1 ns, so CHARGE, where the counter toggles, starts at the third edge
* (63.5 ns). Every input arrives through a kit buffer as from the MCU's
* logic, and every output is loaded as in the macro by one kit buffer.
vseq vdd_seq_src 0 {vdd}
rseq vdd_seq_src vdd_seq 1
cseq vdd_seq 0 100p
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 15.525n 31.25n)
vrst rst_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbclk clk32 clk_src vdd_load 0 sg13g2_buf_1
xbrst rst_n rst_src vdd_load 0 sg13g2_buf_1
xben en vdd_load vdd_load 0 sg13g2_buf_1
xseq clk32 rst_n en en_a fastchg kick release ready vdd_seq 0 rocco_seq_gates
xl0 l0 en_a vdd_load 0 sg13g2_buf_1
xl1 l1 fastchg vdd_load 0 sg13g2_buf_1
xl2 l2 kick vdd_load 0 sg13g2_buf_1
xl3 l3 release vdd_load 0 sg13g2_buf_1
xl4 l4 ready vdd_load 0 sg13g2_buf_1

* Two runs. The first gives the analog part, averaged over its last 10 ns.
* The second reaches CHARGE with the analog macros unpowered, so it needs no
* oscillator step, and averages the sequencer over one CLK32 period there.
.control
set num_threads=1
save v(vdd0) v(vddc0) v(vdd15) v(vddc15) vsup0#branch vcore0#branch vsup15#branch vcore15#branch
tran 6p 26n 0 6p
let timepoints = length(time)
echo "timepoints = $&timepoints"
let pw0 = -(v(vdd0) * vsup0#branch + v(vddc0) * vcore0#branch)
let pw15 = -(v(vdd15) * vsup15#branch + v(vddc15) * vcore15#branch)
meas tran p_c0 avg pw0 from=16n to=26n
meas tran p_c15 avg pw15 from=16n to=26n
let p_c0_mw = 1e3 * p_c0
let p_c15_mw = 1e3 * p_c15
set power_c0 = "$&p_c0_mw"
set power_c15 = "$&p_c15_mw"

alterparam analog = 0
reset
save v(vdd_seq_src) vseq#branch fastchg
tran 20p 102n 0 20p
let pwseq = -v(vdd_seq_src) * vseq#branch
meas tran t_charge when v(fastchg)=0.6 rise=1
meas tran p_seq avg pwseq from=70n to=101.25n
let t_charge_ns = t_charge * 1e9
let p_c0_mw = $power_c0
let p_c15_mw = $power_c15
let p_seq_mw = 1e3 * p_seq
let p_total_mw = (p_c0_mw + p_c15_mw + abs(p_c0_mw - p_c15_mw)) / 2 + p_seq_mw
print t_charge_ns p_c0_mw p_c15_mw p_seq_mw p_total_mw
.endc
.end
