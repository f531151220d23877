* ROCCO tank amplitude and terminal voltages, codes 0 and 15, enable to shutdown
.include $ROOT/circuits/rocco_analog.spice

* One macro per code, each on its own supplies, so one transient serves both.
.subckt tank_code vdd_src vddc_src trim_src en_a_src fastchg_src kick_src cm_src
rsup vdd_src vdd 1
csup vdd 0 100p
rcore vddc_src vddc 1
ccore vddc 0 100p
xbt0 trim0 trim_src vdd 0 sg13g2_buf_1
xbt1 trim1 trim_src vdd 0 sg13g2_buf_1
xbt2 trim2 trim_src vdd 0 sg13g2_buf_1
xbt3 trim3 trim_src vdd 0 sg13g2_buf_1
xben_a en_a en_a_src vdd 0 sg13g2_buf_1
xbfast fastchg fastchg_src vdd 0 sg13g2_buf_1
xbkick kick kick_src vdd 0 sg13g2_buf_1
xbrel release 0 vdd 0 sg13g2_buf_1
xdut vddc vdd 0 trim0 trim1 trim2 trim3 en_a fastchg kick release clk_out rocco_analog
xroot clk_root clk_out vdd 0 sg13g2_buf_4
cwire clk_out 0 30f
* common-mode kick, the same charge into both drains
gcmp 0 xdut.dp cm_src 0 2m
gcmn 0 xdut.dn cm_src 0 2m
.ends tank_code

* SUPPLIES AND CONTROLS
* Power-down to 20 ns, CHARGE 250 ns, KICK 31.25 ns, common-mode kick at
* 360 ns, settled from 380 ns, EN_A falls at 420 ns.
vsup vdd_src 0 {vdd}
vcore vddc_src 0 {vcore}
vhi hi 0 {vdd}
ven en_a_src 0 pwl(0 0 20n 0 20.1n {vdd} 420n {vdd} 420.1n 0)
vfast fastchg_src 0 pwl(0 0 20n 0 20.1n {vdd} 270n {vdd} 270.1n 0)
vkick kick_src 0 pwl(0 0 270n 0 270.1n {vdd} 301.25n {vdd} 301.35n 0)
vcm cm_src 0 pwl(0 0 360n 0 360.05n 1 360.25n 1 360.3n 0)

xcode0 vdd_src vddc_src 0 en_a_src fastchg_src kick_src cm_src tank_code
xcode15 vdd_src vddc_src hi en_a_src fastchg_src kick_src cm_src tank_code

.control
set num_threads=1
tran 5p 450n 0 5p

* Peak voltage across each terminal pair of every device on the tank and
* bank nodes; bank units of one bit see the same voltages, so unit 1 of each
* bit stands for its bit.
let v_pair_max_v = 0
let v_drain_bulk_max_v = 0
let v_source_min_v = 10
let v_bank_inner_min_v = 10
let amp_diff_min_mv = 1e6
foreach code 0 15
  set p = xcode{$code}.xdut
  let d1 = v($p.dp)
  let d2 = v($p.dn)
  let s1 = v($p.sp)
  let s2 = v($p.sn)
  let g = v($p.xcore.gate)
  let k = v($p.kickg)
  let t = v($p.stap)
  let f = v($p.foot)
  let pair = vector(24)
  let pair[0] = vecmax(abs(d1))
  let pair[1] = vecmax(abs(d2))
  let pair[2] = vecmax(abs(d1 - s1))
  let pair[3] = vecmax(abs(d2 - s2))
  let pair[4] = vecmax(abs(d1 - g))
  let pair[5] = vecmax(abs(d2 - g))
  let pair[6] = vecmax(abs(g - s1))
  let pair[7] = vecmax(abs(g - s2))
  let pair[8] = vecmax(abs(s1))
  let pair[9] = vecmax(abs(s2))
  let pair[10] = vecmax(abs(g))
  let pair[11] = vecmax(abs(d1 - k))
  let pair[12] = vecmax(abs(k))
  let pair[13] = vecmax(abs(s1 - s2))
  let pair[14] = vecmax(abs(t))
  let pair[15] = vecmax(abs(t - f))
  let pair[16] = 0
  let pair[17] = 0
  let pair[18] = 0
  let pair[19] = 0
  let pair[20] = 0
  let pair[21] = 0
  let pair[22] = 0
  let pair[23] = 0
  let inner = 10
  foreach bit 0 1 2 3
    let a = v($p.xbank.a{$bit}_1)
    let b = v($p.xbank.b{$bit}_1)
    let tb = v($p.trim{$bit})
    let worst = vecmax(abs(a - b))
    let worst = worst + (vecmax(abs(a - tb)) - worst) * (vecmax(abs(a - tb)) > worst)
    let worst = worst + (vecmax(abs(b - tb)) - worst) * (vecmax(abs(b - tb)) > worst)
    let worst = worst + (vecmax(abs(a)) - worst) * (vecmax(abs(a)) > worst)
    let worst = worst + (vecmax(abs(b)) - worst) * (vecmax(abs(b)) > worst)
    let worst = worst + (vecmax(abs(d1 - a)) - worst) * (vecmax(abs(d1 - a)) > worst)
    let worst = worst + (vecmax(abs(d2 - b)) - worst) * (vecmax(abs(d2 - b)) > worst)
    let pair[16 + $bit] = worst
    let low = vecmin(a)
    let low = low + (vecmin(b) - low) * (vecmin(b) < low)
    let inner = inner + (low - inner) * (low < inner)
  end
  let code_max = vecmax(pair)
  let code_bulk = vecmax(pair[0,1])
  let code_source = vecmin(s1)
  let code_source = code_source + (vecmin(s2) - code_source) * (vecmin(s2) < code_source)
  meas tran dmax max d1 from=380n to=400n
  meas tran dmin min d1 from=380n to=400n
  let diff = d1 - d2
  meas tran diff_max max diff from=380n to=400n
  meas tran diff_min min diff from=380n to=400n
  let amp = (diff_max - diff_min) / 2 * 1000
  let cm = (d1 + d2) / 2
  meas tran cm_base_max max cm from=350n to=355n
  meas tran cm_base_min min cm from=350n to=355n
  meas tran cm_kick_max max cm from=360.3n to=361.3n
  meas tran cm_kick_min min cm from=360.3n to=361.3n
  meas tran cm_late_max max cm from=365n to=366n
  meas tran cm_late_min min cm from=365n to=366n
  let cm_base = cm_base_max - cm_base_min
  let cm_kick = cm_kick_max - cm_kick_min
  let cm_late = cm_late_max - cm_late_min
  let cm_ratio = (cm_late - cm_base) / (cm_kick - cm_base)
  echo "amp_diff_code{$code}_mv = $&amp"
  echo "v_pair_max_code{$code}_v = $&code_max"
  echo "v_drain_bulk_code{$code}_v = $&code_bulk"
  echo "v_source_min_code{$code}_v = $&code_source"
  echo "v_bank_inner_min_code{$code}_v = $&inner"
  echo "v_kick_dg_code{$code}_v = $&pair[11]"
  echo "cm_decay_ratio_code{$code} = $&cm_ratio"
  echo "cm_kick_pp_code{$code}_mv = $&cm_kick"
  let v_pair_max_v = v_pair_max_v + (code_max - v_pair_max_v) * (code_max > v_pair_max_v)
  let v_drain_bulk_max_v = v_drain_bulk_max_v + (code_bulk - v_drain_bulk_max_v) * (code_bulk > v_drain_bulk_max_v)
  let v_source_min_v = v_source_min_v + (code_source - v_source_min_v) * (code_source < v_source_min_v)
  let v_bank_inner_min_v = v_bank_inner_min_v + (inner - v_bank_inner_min_v) * (inner < v_bank_inner_min_v)
  let amp_diff_min_mv = amp_diff_min_mv + (amp - amp_diff_min_mv) * (amp < amp_diff_min_mv)
end
print amp_diff_min_mv v_pair_max_v v_drain_bulk_max_v v_source_min_v v_bank_inner_min_v
.endc
.end
