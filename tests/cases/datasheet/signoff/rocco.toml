include = "signoff/limits.toml"

[[spec]]
name = "runts"
figure = "wake.runts"
max = 0
