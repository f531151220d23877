# Runs outside CI

Some records are too long for CI or cover cases that the three sign-off corners leave out. They run from make targets, and their results are kept here with the run that made them. Every figure on this page comes from the schematic unless it says otherwise.

## Release against the tank phase

`make phase-sweep` runs the phase bench (sweeps/rocco.toml) at tt, slow and fast. The analog macro starts from an operating point at code 8, the kick starts the tank, and RELEASE rises at 80 ns plus k half periods (0.21 ns) for k = 0 to 7. The eight offsets span one period of the divide-by-4 clock whose kit flip-flops sample RELEASE, so they meet that clock and the tank at every phase. Before the kick, EN_A drops for 1.5 ns to clear the release flip-flops, as every power-down does, while the delayed enable holds the analog blocks on.

| corner | narrowest CLK_OUT pulse after RELEASE | pulses before RELEASE | runts | RELEASE to first pulse |
|---|---|---|---|---|
| tt | 49.48 % of the period | 0 | 0 | 3.25 to 4.67 ns |
| slow | 47.07 % | 0 | 0 | 4.92 to 7.27 ns |
| fast | 49.89 % | 0 | 0 | 3.22 to 4.55 ns |

At each corner the time to the first pulse falls by one offset step and then jumps back by a period of the divide-by-4 clock where RELEASE crosses its sampling edge. At slow the jump between offsets 2 and 3 is 2.35 ns, a little over that period, as a late RELEASE missed one edge. The pulse widths do not move with the offset, so RELEASE at the sampling edge gives no short pulse. The 24 runs (trapezoidal integration, 5 ps steps) took 9 minutes of wall time and 44 CPU minutes. A first sweep in steps of one eighth of the tank period stayed within one sampling period and is not counted.

## Reset in RUN

`make reset-in-run` runs the reset bench (sweeps/rocco.toml): the whole macro at code 8 with the sequencer co-simulated in Icarus. The oscillator-domain flip-flops start set, as after a supply ramp. EN rises at 10 ns, and once the macro is in RUN the MCU resets it: RST_N and EN fall at 640 ns, RST_N returns at 670 ns and EN at 740 ns, and the macro wakes a second time. The run lasts 1.4 us, about 30 minutes of wall time at one corner.

| corner | narrowest CLK_OUT pulse | pulses between EN and READY | runts | whole pulses after READY falls | EN to second READY |
|---|---|---|---|---|---|
| tt | 49.42 % of the period | 0 | 0 | 3 | 604.8 ns |
