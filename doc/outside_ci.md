# Runs outside CI

Some records are too long for CI or cover cases that the three sign-off corners leave out. They run from make targets, and their results are kept here with the run that made them. Every figure on this page comes from the schematic unless it says otherwise.

## Release against the tank phase

`make phase-sweep` runs the phase bench (sweeps/rocco.toml) at tt, slow and fast. The analog macro starts from an operating point at code 8, with the extracted core and bank, and the kick starts the tank. RELEASE rises at 80 ns plus k half periods (0.21 ns) for k = 0 to 7. The eight offsets span one period of the divide-by-4 clock whose kit flip-flops sample RELEASE, so they meet that clock and the tank at every phase. At 100 ns plus the same offset, EN_A and RELEASE fall together, as a reset in RUN makes them, and the gate closes. Before the kick, EN_A drops for 1.5 ns to clear the release flip-flops, as every power-down does, while the delayed enable holds the analog blocks on.

| corner | narrowest CLK_OUT pulse, release to stop | pulses before RELEASE | runts | RELEASE to first pulse |
|---|---|---|---|---|
| tt | 49.46 % of the period | 0 | 0 | 3.51 to 5.01 ns |
| slow | 48.49 % | 0 | 0 | 4.57 to 6.59 ns |
| fast | 49.82 % | 0 | 0 | 3.19 to 4.61 ns |

At each corner the time to the first pulse falls by one offset step and jumps back by a period of the divide-by-4 clock where RELEASE crosses its sampling edge, and the pulse widths do not move with the offset. The 24 runs (trapezoidal integration, 5 ps steps) took 9 minutes of wall time and about 45 CPU minutes.

The first sweeps are not counted. One stepped in eighths of a tank period and stayed within one sampling period. The next one ended at 110 ns without the stop. When the stop was added, the last pulse at slow was a third of the period, until the clock gate was mended (Design failures, "Short last pulse when the gate closes at slow").

## Reset in RUN

`make reset-in-run` runs the reset bench (sweeps/rocco.toml): the whole macro at code 8 with the sequencer co-simulated in Icarus, and the core and bank extracted. The oscillator-domain flip-flops start set, as after a supply ramp. EN rises at 10 ns, and once the macro is in RUN the MCU resets it: RST_N and EN fall at 640 ns, RST_N returns at 670 ns and EN at 740 ns, and the macro wakes a second time. The run lasts 1.4 us, about 40 minutes of wall time with the three corners in parallel.

| corner | narrowest CLK_OUT pulse | pulses between EN and READY | runts | whole pulses after READY falls | EN to second READY |
|---|---|---|---|---|---|
| tt | 49.53 % of the period | 0 | 0 | 3 | 604.8 ns |
| slow | 48.53 % | 0 | 0 | 4 | 604.9 ns |
| fast | 49.92 % | 0 | 0 | 3 | 604.8 ns |

The first run of this bench, on the schematic before the clock gate was mended, gave 42.0 % at slow for the last pulse after the reset (Design failures, "Short last pulse when the gate closes at slow"). The runs above are on the mended circuit.
