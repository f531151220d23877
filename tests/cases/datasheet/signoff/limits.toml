kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "function_typ"
figure = "wake.f_out_ghz"
min = 2.30
max = 2.50
unit = "GHz"
corners = ["tt"]

[[spec]]
name = "trim_high"
figure = "trim.f_max_ghz"
min = 2.50
unit = "GHz"

[[spec]]
name = "trim_step"
figure = "trim.step_max_pct"
max = 2.0
unit = "%"

[[spec]]
name = "bias_startup"
figure = "bias.t_start_ns"
max = 100
unit = "ns"

[[spec]]
name = "duty"
figure = "wake.duty_pct"
min = 45
max = 55
unit = "%"
samples = 2

[[spec]]
name = "phase_noise"
figure = "model.pn_1mhz_dbc"
max = -105
unit = "dBc/Hz"

[[spec]]
name = "trim_low"
figure = "trim.f_min_ghz"
max = 2.30
unit = "GHz"

[[spec]]
name = "phase_noise_typ"
figure = "model.pn_1mhz_dbc"
max = -115
unit = "dBc/Hz"
corners = ["tt"]
stretch = true
