# Runs outside CI

Some records are too long for CI or cover cases that the three sign-off corners leave out. They run from make targets, and their results are kept here with the run that made them. Every figure on this page comes from the schematic unless it says otherwise.

## Crossings of the ranges

`make crossings` runs the shortest bench of each block, and the tank and trim benches, at five corners that the three sign-off corners leave out (crossings/corners.toml), with the extracted core and bank. The configurations in crossings/ include the sign-off configurations and their locked limits unchanged, so every row reads as in sign-off. The whole run took 47 minutes of wall time and 208 CPU minutes. The table was recorded at commit 765bf1d, with 5 ps steps; the later changes (6 ps steps, the charge start of the trim bench, the wider driver stages) were not run at the crossings again.

| crossing | process | VDD, VDDC | temperature | passives |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V, 0.65 V | 0 C | wcs |
| fast_hot_low | ff | 1.08 V, 0.55 V | 85 C | bcs |
| slow_hot_low | ss | 1.08 V, 0.55 V | 85 C | wcs |
| slow_passives_bcs | ss | 1.08 V, 0.55 V | 0 C | bcs |
| fast_passives_wcs | ff | 1.32 V, 0.65 V | 85 C | wcs |

| row | limit | worst crossing | worst figure | result |
|---|---|---|---|---|
| trim_low | at most 2.30 GHz | fast_hot_low | 2.255 GHz | met |
| trim_high | at least 2.50 GHz | slow_hot_low | 2.535 GHz | met |
| trim_step | at most 2.0 % | fast_passives_wcs | 1.833 % | met |
| amplitude | at least 400 mV | slow_hot_low | 23 mV at code 15 | missed |
| terminal_voltage | at most 1.32 V | slow_cold_high | 1.319 V, drain peak at code 0 | met, 1 mV margin |
| core_startup | at most 100 ns | slow_hot_low | never reaches 400 mV at code 15 | missed |
| bias_startup | at most 100 ns | slow_passives_bcs | 21.6 ns | met |
| buffer_stability | at most 50 ns | slow_passives_bcs | 6.5 ns | met |
| core_balance | at most 1 % | fast_hot_low | 0.065 % | met |
| bank_dnl | at most 0.5 LSB | slow_passives_bcs | 0.062 LSB over 20 samples at each crossing | met |

At slow_hot_low, code 15 does not sustain oscillation. The kick leaves 23 mV after 40 ns, and a 1 mV step never grows to 400 mV, while code 0 settles at 786 mV. The start bench gives no figure there, so the row fails rather than read zero. The other crossings grow code 15 to 400 mV in 25.8 to 64.7 ns. Code 15 is the lowest frequency, where the inductor's fixed series resistance gives the smallest tank resistance, and at ss and 85 C with the resistors at wcs the pair's gm is lowest. More bias current would restore the loop gain there, but the drain peak at slow_cold_high already reads 1.319 V, because the threshold voltage is highest there and the amplitude of a voltage-biased pair grows with it. A fixed bias current cannot meet both. Three changes were run at that crossing on the start bench's deck cut to 40 ns, with the growth of each code's swing fitted (extracted core and bank, 6 ps steps): code 15 decays with a time constant of 36 ns as designed, 75 ns with a 10 % shorter reference resistor (about 23 % more current), 59 ns with the switch and footer gate rail at 0.985 VDD, and 41 ns with the footer gate alone at VDD. VDDC at 0.65 V alone makes it grow with 92 ns, so the pair's headroom at the low VDDC is the lever (Design failures, "No oscillation at slow, hot and low supply"). None of the changes is kept, and the case stands in signoff/pending (crossing_slow_hot_low) with its best figure. Note also that the trim bench reads a frequency at slow_hot_low code 15 from the ring that the kick leaves, although that ring decays, so its trim figures at that crossing are no proof of oscillation.

## Release against the tank phase

`make phase-sweep` runs the phase bench (sweeps/rocco.toml) at tt, slow and fast. The analog macro starts from an operating point at code 8, with the extracted core and bank, and the kick starts the tank. RELEASE rises at 80 ns plus k half periods (0.21 ns) for k = 0 to 7. The eight offsets span one period of the divide-by-4 clock whose kit flip-flops sample RELEASE, so they meet that clock and the tank at every phase. At 100 ns plus the same offset, EN_A and RELEASE fall together, as a reset in RUN makes them, and the gate closes. Before the kick, EN_A drops for 1.5 ns to clear the release flip-flops, as every power-down does, while the delayed enable holds the analog blocks on.

| corner | narrowest CLK_OUT pulse, release to stop | pulses before RELEASE | runts | RELEASE to first pulse |
|---|---|---|---|---|
| tt | 49.39 % of the period | 0 | 0 | 3.49 to 4.99 ns |
| slow | 49.01 % | 0 | 0 | 4.85 to 6.32 ns |
| fast | 49.83 % | 0 | 0 | 3.18 to 4.61 ns |

At each corner the time to the first pulse falls by one offset step and jumps back by a period of the divide-by-4 clock where RELEASE crosses its sampling edge, and the pulse widths do not move with the offset. The table is from `make phase-sweep` at commit bbfc4e7, after the first three stages of the CLK_OUT driver were doubled in width (Design failures, "Duty cycle at slow under mismatch"). The 24 runs (trapezoidal integration, 5 ps steps) took 11.6 minutes of wall time beside the three runs of `make reset-in-run`. Before that change, at commit 8fe6e31, the narrowest pulses were 49.46, 48.49 and 49.82 % at tt, slow and fast.

The first sweeps are not counted. One stepped in eighths of a tank period and stayed within one sampling period. The next one ended at 110 ns without the stop. When the stop was added, the last pulse at slow was a third of the period, until the clock gate was mended (Design failures, "Short last pulse when the gate closes at slow").

## Reset in RUN

`make reset-in-run` runs the reset bench (sweeps/rocco.toml): the whole macro at code 8 with the sequencer co-simulated in Icarus, and the core and bank extracted. The oscillator-domain flip-flops start set, as after a supply ramp. EN rises at 10 ns, and once the macro is in RUN the MCU resets it: RST_N and EN fall at 640 ns, RST_N returns at 670 ns and EN at 740 ns, and the macro wakes a second time. The run lasts 1.4 us, about 40 minutes of wall time with the three corners in parallel.

| corner | narrowest CLK_OUT pulse | pulses between EN and READY | runts | whole pulses after READY falls | EN to second READY |
|---|---|---|---|---|---|
| tt | 49.48 % of the period | 0 | 0 | 3 | 604.8 ns |
| slow | 49.04 % | 0 | 0 | 4 | 604.9 ns |
| fast | 49.92 % | 0 | 0 | 3 | 604.8 ns |

The first run of this bench, on the schematic before the clock gate was mended, gave 42.0 % at slow for the last pulse after the reset (Design failures, "Short last pulse when the gate closes at slow"). The runs above are on the mended circuit. The table is from `make reset-in-run` at commit f1a4c2e (5 ps steps), with the sequencer's clock gate mended (Design failures, "Cut clock pulses in the sequencer"), and took 40 minutes of wall time with nothing else running. The run at bbfc4e7, before that change and after the first three stages of the CLK_OUT driver were doubled in width, gave the same figures. At commit 8fe6e31, before that change, the narrowest pulses were 49.53, 48.53 and 49.92 % at tt, slow and fast.
