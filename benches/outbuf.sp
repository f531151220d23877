* rocco_outbuf alone, tank driven at 2.4 GHz

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
XCDD vdd 0 cap_cmim w=60u l=60u
Vdrv drive_source 0 {vdd}
Rdrv drive_source drive 1
XCDRV drive 0 cap_cmim w=30u l=30u

* TANK
* Each drain is a 0.3 V sine on vcore behind 100 ohm and 0.6 pF, so the
* buffer's own load shows against the unloaded reference pair.
Vtankp tank_p_source 0 sin({vcore} 0.3 2.4g 5n 0 0)
Vtankn tank_n_source 0 sin({vcore} 0.3 2.4g 5n 0 180)
Rtankp tank_p_source dp 100
Rtankn tank_n_source dn 100
XCTANKP dp 0 cap_cmim w=20u l=20u
XCTANKN dn 0 cap_cmim w=20u l=20u
Rrefp tank_p_source ref_p 100
XCREFP ref_p 0 cap_cmim w=20u l=20u

* CONTROLS
Vena ena_pulse 0 pulse(0 {vdd} 5n 100p 100p 200n 400n)
Vrel release_pulse 0 pulse(0 {vdd} 25n 100p 100p 35n 400n)
XBENA en_a ena_pulse drive 0 sg13g2_buf_2
XBEND en_d ena_pulse drive 0 sg13g2_buf_2
XBREL release release_pulse drive 0 sg13g2_buf_2

* BLOCK AND LOAD
XBUF dp dn clk_out en_a en_d release vdd 0 rocco_outbuf
XLOAD clk_root clk_out drive 0 sg13g2_buf_4
XCWIRE clk_out 0 cparasitic c=30f
XCROOT clk_root 0 cparasitic c=20f

.control
set num_threads=1
save v(vdd_source) v(clk_out) v(dp) v(ref_p) v(release) i(vdd) v(xbuf.s_p) v(xbuf.s_n)
tran 1p 80n 0 2p

* POWER-DOWN
let supply = -i(vdd)
meas tran i_pd avg supply from=1n to=4.8n
meas tran v_stage_p_pd_v find v(xbuf.s_p) at=4.5n
meas tran v_stage_n_pd_v find v(xbuf.s_n) at=4.5n
let i_pd_ua = i_pd * 1e6
print i_pd_ua v_stage_p_pd_v v_stage_n_pd_v

* INPUT LOADING
meas tran dp_max max v(dp) from=40n to=60n
meas tran dp_min min v(dp) from=40n to=60n
meas tran ref_max max v(ref_p) from=40n to=60n
meas tran ref_min min v(ref_p) from=40n to=60n
let tank_amp_mv = (dp_max - dp_min) * 500
let tank_loss_pct = (1 - (dp_max - dp_min) / (ref_max - ref_min)) * 100
print tank_amp_mv tank_loss_pct

* PULSES
* Every high pulse of CLK_OUT is measured, so a runt at release or stop is
* caught. A failed meas keeps its old value, hence the sentinels.
meas tran t_release when v(release)=0.6 rise=1
meas tran t_stop when v(release)=0.6 fall=1
let pulse_min_ps = 1e6
let pulses_before_release = 0
let pulses = 0
let duty_sum = 0
let duty_count = 0
let t_first = 0
let t_last = 0
let k = 1
while k < 200
  let t_up = -1
  let t_down = -1
  let t_next = -1
  meas tran t_up when v(clk_out)=0.6 rise=$&k
  meas tran t_down when v(clk_out)=0.6 fall=$&k
  let k_next = k + 1
  meas tran t_next when v(clk_out)=0.6 rise=$&k_next
  if t_up < 0
    break
  end
  if t_down < t_up
    break
  end
  let pulses = pulses + 1
  let width_ps = (t_down - t_up) * 1e12
  if width_ps < pulse_min_ps
    let pulse_min_ps = width_ps
  end
  if t_up < t_release
    let pulses_before_release = pulses_before_release + 1
  end
  if t_next > t_up
    if t_up > t_release + 10n
      if t_next < t_stop
        let duty_sum = duty_sum + (t_down - t_up) / (t_next - t_up)
        let duty_count = duty_count + 1
        if t_first = 0
          let t_first = t_up
        end
        let t_last = t_next
      end
    end
  end
  let k = k + 1
end
let duty_pct = duty_sum / duty_count * 100
let f_out_ghz = duty_count / (t_last - t_first) * 1e-9
print pulses pulse_min_ps pulses_before_release duty_pct f_out_ghz

* SWING AND POWER
meas tran out_high max v(clk_out) from=50n to=60n
meas tran out_low min v(clk_out) from=50n to=60n
meas tran vdd_v avg v(vdd_source) from=50n to=60n
let swing_pct = (out_high - out_low) / vdd_v * 100
meas tran i_run avg supply from=40n to=60n
let i_run_ma = i_run * 1e3
let p_mw = i_run * vdd_v * 1e3
print swing_pct i_run_ma p_mw
.endc
.end
