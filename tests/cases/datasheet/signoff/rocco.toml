include = "signoff/limits.toml"

[[spec]]
name = "runts"
figure = "wake.runts"
max = 0

[[spec]]
name = "duty_code15"
figure = "duty.duty_pct"
min = 45
max = 55
unit = "%"
samples = 2
corners = ["slow"]
at = {code = 15}
reason = "code 15 at slow"

[[spec]]
name = "duty_low_swing"
figure = "outbuf_sine.duty_pct"
min = 45
max = 55
unit = "%"
samples = 2
corners = ["slow"]
at = {amp = 0.4, freq = 2.55e9}
