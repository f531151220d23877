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

## Output block at a small swing

These runs were made while the output block was redesigned for a swing of 400 mV. They are plain ngspice runs of the schematic of the output block, not make targets, and were not run again after the commit named.

The load on the tank comes from an AC run of the enabled block alone as at commit ae10df9 (its trickle device then 0.15u/2u, which the drive does not reach): DP and DN driven in antiphase around VDDC by an AC source, RELEASE low, CLK_OUT loaded by 60 fF, the block's own operating point. Each drain sees:

| corner | capacitance, 2.0 to 2.6 GHz | conductance, 2.0 to 2.6 GHz | without the neutralising MIMs | former single-gate stage |
|---|---|---|---|---|
| tt | 10.3 to 11.7 fF | 3.7 to 8.1 uS | 85 uS, 12.4 fF | 47 to 50 uS, 9.1 to 9.3 fF |
| slow | 12.3 to 12.8 fF | -3.7 to -2.3 uS | 56 to 62 uS, 12.1 fF | 20 to 22 uS, 8.6 to 8.8 fF |
| fast | 8.3 to 9.8 fF | 38 to 58 uS | 113 uS, 12.7 to 13.3 fF | 100 to 109 uS, 7.5 to 7.7 fF |

The operating point of the whole macro was tried on 32 mismatch draws at slow (the duty bench's deck cut to its operating point, seeds 101 to 116 at code 8 and 201 to 216 at code 15), with the 0.15u/0.5u trickle into c_p and ngspice's default solver: all 32 found a solution. With a 0.15u/2u trickle, 2 of the 16 at code 8 did not. The node set that the block now carries was added after the clean-clone CI run at ae10df9 met two operating points without a solution (start at slow, duty at tt sample 8); both decks found one with it.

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

## Window over the whole range

`make range-window` runs the phasor model's window and the transistors' growth bench at every vertex of the specification's ranges: process ss, tt and ff, VDD 1.08 and 1.32 V, VDDC 0.55 and 0.65 V, 0 and 85 C, and the passives (res, cap and hbt together) at wcs and bcs. At tt the typical passives are added, which gives 56 vertices. scripts/vertices.py writes them as corners into crossings/vertices.toml, and crossings/range.toml adds them to the model's configuration. Each vertex name gives process, VDD, VDDC, temperature and passives (ss_108_055_85_wcs is ss, 1.08 V, 0.55 V, 85 C, wcs). The core and bank are extracted in both benches.

The amplitude, drain peak, source minimum and phase noise come from the model (model/window.py on the model bench's fits and netlists, fitted again at each vertex), and every phase-noise figure is an estimate. The growth time constants come from the transistors. The growth bench runs the start bench's deck (codes 0 and 15, bias from an operating point, the 20 ps charge step calibrated to a 1 mV first peak, kick held off) for 40 ns with no stop. It fits the envelope of each code's half-cycle peaks from 5 to 40 ns, up to the first peak above 50 mV, and a code that reaches 50 mV early is fitted from as early as 1 ns. A negative time constant is a decay. On this run the fits hold within 0.4 % rms of an exponential.

We mark four design targets at every vertex:

| target | judged on | limit |
|---|---|---|
| start within 80 ns from 1 mV to 400 mV | growth rate, transistors | at least 74.9 /us (time constant at most 13.35 ns) |
| differential amplitude | 2A, model | at least 500 mV |
| largest terminal pair | drain peak, model | at most 1.29 V |
| phase noise at 1 MHz | model estimate | at most -108 dBc/Hz (3 dB inside the specification's -105) |

The table below is from `make range-window` at commit 2f3b1e8, in a clean clone with the files of the range window (vertex grid, growth bench, window and table scripts) added and not yet committed. It used 4 cores and took 41.5 minutes of wall time and 110 CPU minutes, on a machine that other simulations were loading at the same time. The later changes (the quasi-static gate term of the model bench at e729988 and the 1 Mohm VG filter at 33ebff1) have not been run over the range. Each cell gives code 0 / code 15, and bold figures miss a target.

| vertex | loop gain, model | growth time constant (ns), transistors | 2A (mV), model | drain peak (V), model | source min (V), model | PN at 1 MHz (dBc/Hz), model estimate | targets missed |
|---|---|---|---|---|---|---|---|
| ss_108_055_0_wcs | 1.68 / 1.34 | 2.4 / **15.2** | 1038 / 745 | 1.052 / 0.906 | -0.098 / -0.061 | -111.7 / -110.1 | start (15) |
| ss_108_055_0_bcs | 1.80 / 1.81 | 2.0 / 4.2 | 977 / 918 | 1.019 / 0.989 | -0.079 / -0.073 | -111.0 / -113.7 | none |
| ss_108_055_85_wcs | 1.39 / 1.18 | 4.7 / **-36.1** | 749 / **no solution** | 0.905 / no solution | -0.051 / no solution | -110.0 / no solution | amplitude (15), start (15) |
| ss_108_055_85_bcs | 1.41 / 1.54 | 4.9 / 9.2 | 612 / 601 | 0.833 / 0.827 | -0.021 / -0.021 | **-105.8** / -109.3 | phase noise (0) |
| ss_108_065_0_wcs | no figure | 2.1 / 11.0 | no figure | no figure | no figure | no figure | no model figure, its operating point failed |
| ss_108_065_0_bcs | 1.84 / 1.85 | 1.7 / 3.7 | 1267 / 1202 | 1.263 / 1.230 | -0.115 / -0.109 | -108.7 / -111.2 | none |
| ss_108_065_85_wcs | 1.45 / 1.18 | 3.5 / **92.1** | 1060 / **no solution** | 1.160 / no solution | -0.091 / no solution | -111.0 / no solution | amplitude (15), start (15) |
| ss_108_065_85_bcs | 1.49 / 1.61 | 3.3 / 6.0 | 943 / 925 | 1.098 / 1.089 | -0.063 / -0.063 | -109.6 / -113.1 | none |
| ss_132_055_0_wcs | 1.85 / 1.55 | 1.9 / 7.6 | 1017 / 809 | 1.038 / 0.934 | -0.089 / -0.063 | -112.7 / -113.5 | none |
| ss_132_055_0_bcs | 1.97 / 2.05 | 1.7 / 3.5 | 934 / 890 | 0.992 / 0.970 | -0.066 / -0.061 | **-107.9** / -111.3 | phase noise (0) |
| ss_132_055_85_wcs | 1.50 / 1.34 | 3.9 / **72.0** | 722 / **no solution** | 0.888 / no solution | -0.043 / no solution | -108.8 / no solution | amplitude (15), start (15) |
| ss_132_055_85_bcs | 1.51 / 1.72 | 4.8 / 8.0 | 539 / 567 | 0.791 / 0.806 | -0.006 / -0.011 | **-100.7** / **-104.0** | phase noise (0 and 15) |
| ss_132_065_0_wcs | 1.88 / 1.59 | 1.7 / 6.1 | 1308 / 1090 | 1.283 / 1.174 | -0.127 / -0.099 | -112.6 / -113.2 | none |
| ss_132_065_0_bcs | 2.00 / 2.09 | 1.5 / 3.0 | 1232 / 1189 | 1.241 / 1.219 | -0.103 / -0.098 | -112.2 / -115.5 | none |
| ss_132_065_85_wcs | 1.57 / 1.34 | 2.9 / **15.5** | 1042 / 729 | 1.147 / 0.991 | -0.084 / -0.044 | -111.9 / -111.1 | start (15) |
| ss_132_065_85_bcs | 1.60 / 1.80 | 2.9 / 4.9 | 889 / 906 | 1.066 / 1.074 | -0.049 / -0.053 | **-107.2** / -110.3 | phase noise (0) |
| tt_108_055_0_wcs | 1.78 / 1.44 | 2.1 / 9.8 | 1048 / 793 | 1.056 / 0.928 | -0.097 / -0.065 | -112.3 / -111.7 | none |
| tt_108_055_0_bcs | 1.89 / 1.92 | 1.8 / 3.7 | 981 / 922 | 1.019 / 0.989 | -0.076 / -0.069 | -110.9 / -114.1 | none |
| tt_108_055_0_typ | 1.85 / 1.65 | 1.8 / 5.5 | 1027 / 871 | 1.044 / 0.966 | -0.089 / -0.069 | -112.1 / -113.2 | none |
| tt_108_055_85_wcs | 1.45 / 1.25 | 3.9 / **-945.2** | 761 / **no solution** | 0.910 / no solution | -0.051 / no solution | -110.0 / no solution | amplitude (15), start (15) |
| tt_108_055_85_bcs | 1.46 / 1.62 | 4.2 / 7.8 | 614 / 612 | 0.832 / 0.832 | -0.019 / -0.020 | **-104.6** / -108.0 | phase noise (0) |
| tt_108_055_85_typ | 1.48 / 1.38 | 3.7 / **15.8** | 716 / 516 | 0.885 / 0.785 | -0.039 / -0.014 | -108.1 / -109.6 | start (15) |
| tt_108_065_0_wcs | 1.83 / 1.51 | 1.8 / 7.6 | 1339 / 1095 | **1.301** / 1.179 | -0.134 / -0.103 | -111.2 / -111.4 | drain peak (0) |
| tt_108_065_0_bcs | 1.94 / 1.98 | 1.6 / 3.3 | 1277 / 1217 | 1.266 / 1.236 | -0.113 / -0.106 | -110.0 / -113.0 | none |
| tt_108_065_0_typ | 1.91 / 1.72 | 1.6 / 4.6 | 1321 / 1167 | **1.290** / 1.214 | -0.126 / -0.107 | -110.7 / -111.9 | drain peak (0) |
| tt_108_065_85_wcs | 1.52 / 1.28 | 3.0 / **23.3** | 1078 / 705 | 1.168 / 0.981 | -0.091 / -0.044 | -111.6 / -108.9 | start (15) |
| tt_108_065_85_bcs | 1.56 / 1.70 | 2.8 / 5.1 | 956 / 944 | 1.103 / 1.097 | -0.062 / -0.062 | -109.8 / -113.4 | none |
| tt_108_065_85_typ | 1.56 / 1.46 | 2.7 / 8.6 | 1040 / 856 | 1.147 / 1.055 | -0.080 / -0.058 | -111.1 / -111.9 | none |
| tt_132_055_0_wcs | 1.93 / 1.64 | 1.8 / 6.5 | 1023 / 828 | 1.040 / 0.943 | -0.087 / -0.062 | -112.7 / -114.0 | none |
| tt_132_055_0_bcs | 2.04 / 2.14 | 1.6 / 3.3 | 931 / 886 | 0.990 / 0.967 | -0.063 / -0.057 | **-106.8** / -110.0 | phase noise (0) |
| tt_132_055_0_typ | 2.01 / 1.86 | 1.6 / 4.4 | 992 / 868 | 1.023 / 0.960 | -0.078 / -0.062 | -110.9 / -114.0 | none |
| tt_132_055_85_wcs | 1.55 / 1.32 | 3.5 / **35.7** | 728 / **410** | 0.890 / 0.731 | -0.041 / -0.001 | -108.4 / -108.0 | amplitude (15), start (15) |
| tt_132_055_85_bcs | 1.54 / 1.75 | 4.5 / 7.7 | 538 / 546 | 0.790 / 0.794 | -0.004 / -0.006 | **-100.2** / **-103.3** | phase noise (0 and 15) |
| tt_132_055_85_typ | 1.56 / 1.51 | 3.5 / 12.3 | 656 / 512 | 0.852 / 0.779 | -0.026 / -0.008 | **-105.0** / -108.8 | phase noise (0) |
| tt_132_065_0_wcs | 1.98 / 1.69 | 1.6 / 5.2 | 1320 / 1121 | 1.288 / 1.188 | -0.125 / -0.099 | -113.1 / -114.0 | none |
| tt_132_065_0_bcs | 2.09 / 2.20 | 1.4 / 2.8 | 1235 / 1192 | 1.241 / 1.219 | -0.099 / -0.094 | -112.2 / -115.5 | none |
| tt_132_065_0_typ | 2.06 / 1.92 | 1.4 / 3.7 | 1293 / 1166 | 1.272 / 1.209 | -0.115 / -0.099 | -113.0 / -115.0 | none |
| tt_132_065_85_wcs | 1.62 / 1.41 | 2.6 / 11.8 | 1053 / 774 | 1.152 / 1.012 | -0.083 / -0.048 | -111.9 / -112.2 | none |
| tt_132_065_85_bcs | 1.64 / 1.87 | 2.6 / 4.6 | 892 / 914 | 1.066 / 1.077 | -0.047 / -0.051 | **-106.4** / -109.4 | phase noise (0) |
| tt_132_065_85_typ | 1.65 / 1.61 | 2.4 / 6.6 | 998 / 865 | 1.122 / 1.055 | -0.069 / -0.053 | -110.2 / -113.3 | none |
| ff_108_055_0_wcs | 1.84 / 1.52 | 1.9 / 7.7 | 1045 / 819 | 1.054 / 0.940 | -0.093 / -0.065 | -112.7 / -112.7 | none |
| ff_108_055_0_bcs | 1.95 / 2.00 | 1.6 / 3.5 | 971 / 914 | 1.013 / 0.984 | -0.072 / -0.064 | -110.0 / -113.3 | none |
| ff_108_055_85_wcs | 1.47 / 1.29 | 3.6 / **72.8** | 745 / **no solution** | 0.901 / no solution | -0.046 / no solution | -109.6 / no solution | amplitude (15), start (15) |
| ff_108_055_85_bcs | 1.49 / 1.65 | 4.1 / 7.5 | 602 / 588 | 0.825 / 0.818 | -0.015 / -0.014 | **-103.5** / **-106.8** | phase noise (0 and 15) |
| ff_108_065_0_wcs | 1.91 / 1.59 | 1.7 / 6.2 | 1341 / 1117 | **1.301** / 1.189 | -0.131 / -0.103 | -111.9 / -112.3 | drain peak (0) |
| ff_108_065_0_bcs | 2.01 / 2.07 | 1.4 / 3.0 | 1268 / 1213 | 1.261 / 1.233 | -0.108 / -0.101 | -111.2 / -114.4 | none |
| ff_108_065_85_wcs | 1.56 / 1.34 | 2.7 / **15.8** | 1076 / 750 | 1.166 / 1.002 | -0.088 / -0.047 | -111.9 / -110.4 | start (15) |
| ff_108_065_85_bcs | 1.58 / 1.75 | 2.6 / 4.8 | 939 / 933 | 1.093 / 1.090 | -0.057 / -0.057 | -109.2 / -112.6 | none |
| ff_132_055_0_wcs | 1.99 / 1.69 | 1.7 / 6.0 | 1019 / 827 | 1.037 / 0.941 | -0.084 / -0.059 | -112.4 / -114.3 | none |
| ff_132_055_0_bcs | 2.08 / 2.21 | 1.6 / 3.3 | 917 / 875 | 0.982 / 0.961 | -0.058 / -0.052 | **-105.8** / -109.0 | phase noise (0) |
| ff_132_055_85_wcs | 1.57 / 1.36 | 3.4 / **32.1** | 718 / **428** | 0.884 / 0.739 | -0.038 / -0.001 | **-107.8** / -108.7 | phase noise (0), amplitude (15), start (15) |
| ff_132_055_85_bcs | 1.55 / 1.78 | 4.6 / 8.4 | 521 / 534 | 0.781 / 0.787 | 0.001 / -0.001 | **-99.7** / **-102.8** | phase noise (0 and 15) |
| ff_132_065_0_wcs | 2.05 / 1.77 | 1.5 / 4.8 | 1321 / 1132 | 1.287 / 1.193 | -0.122 / -0.097 | -113.6 / -114.7 | none |
| ff_132_065_0_bcs | 2.15 / 2.27 | 1.3 / 2.8 | 1228 / 1181 | 1.236 / 1.213 | -0.095 / -0.088 | -111.7 / -114.8 | none |
| ff_132_065_85_wcs | 1.66 / 1.46 | 2.4 / 10.7 | 1053 / 796 | 1.151 / 1.022 | -0.080 / -0.048 | -111.8 / -112.8 | none |
| ff_132_065_85_bcs | 1.67 / 1.90 | 2.5 / 4.6 | 891 / 900 | 1.065 / 1.069 | -0.044 / -0.046 | **-105.7** / -108.5 | phase noise (0) |

The make target ends with an error, because one vertex has no model figures. At ss_108_065_0_wcs the model's operating point fails in ngspice (time step too small at the bias supply node), and the window gives no figure there. Its growth bench runs, and code 15 grows with 11.0 ns. At five vertices the model finds no amplitude at code 15 (the loaded divider has no solution with a positive amplitude), and the table counts these as amplitude misses. At four vertices the model bench's passes alternate between two swings 0.1 to 0.4 % apart at code 0, and the window settles them with passes damped by one half. That reaches the same fixed point of the same equations (ss_132_055_85_wcs, tt_132_065_85_bcs, tt_132_065_85_typ and ff_132_055_85_wcs).

### Findings

- Start misses the 80 ns target at 12 vertices, each at code 15 and with wcs or typical passives, and 11 of them at 85 C. Code 15 decays at ss_108_055_85_wcs (36.1 ns) and barely moves at tt_108_055_85_wcs (a decay of 945 ns). The slow sign-off corner (ss_108_055_0_wcs) grows with 15.2 ns, which meets the core_startup row's 100 ns (94.3 ns in CI) but not the 80 ns target.
- At the hot end VDD is a lever as strong as VDDC. At ss, 85 C, VDDC 0.65 V and wcs, code 15 grows with 92.1 ns at VDD 1.08 V and with 15.5 ns at 1.32 V. VDD sets the bias and the 0.93 VDD rail of the bank switch and footer gates.
- The model's amplitude misses 500 mV only at code 15 at 85 C with wcs passives: no solution at five vertices, 410 mV at tt_132_055_85_wcs and 428 mV at ff_132_055_85_wcs.
- The model's drain peak passes 1.29 V at tt_108_065_0_wcs and ff_108_065_0_wcs (1.301 V) and just passes it at tt_108_065_0_typ (1.290 V), all at code 0 and 0 C with VDDC 0.65 V. The model reads the drain peak about 45 mV under the transistors (below), so these cold vertices are worse on transistors. At VDD 1.08 V with VDDC 0.65 V the transistors' drain also passes 1.32 V at code 0.
- Phase noise misses -108 dBc/Hz at 14 vertices, mostly at code 0 with bcs passives. Five miss the specification's -105 dBc/Hz, all at 85 C with VDDC 0.55 V and bcs passives, where both codes swing only 520 to 615 mV: ff_132_055_85_bcs (-99.7 dBc/Hz, the worst), tt_132_055_85_bcs (-100.2), ss_132_055_85_bcs (-100.7), ff_108_055_85_bcs (-103.5) and tt_108_055_85_bcs (-104.6). tt_132_055_85_typ reads -105.02 dBc/Hz.
- The model's loop gain does not measure the start margin. At code 15 a loop gain of 1.34 goes with 15.2 ns (ss_108_055_0_wcs), 15.8 ns (ff_108_065_85_wcs) and 72.0 ns (ss_132_055_85_wcs), and loop gains of 1.18 to 1.29 go with growth of 23.3 to 92.1 ns or a decay. On this grid every code 15 with a loop gain of 1.41 or more met the start target and every one at 1.38 or less missed it.

### Against the transistor runs

Earlier runs of the tank and start benches with seven of these vertices as corners (`signoff sim`, extracted core and bank, trapezoidal at 6 ps, commit 2f3b1e8) gave the transistor figures below. The tank run at two of them (end of this section) reads the same figures.

| vertex | transistors: amplitude code 0 / 15 | model: 2A code 0 / 15 | transistors: largest terminal pair | model: drain peak | transistors: start, worse code | growth time constant, code 15 |
|---|---|---|---|---|---|---|
| ss_108_055_85_wcs | 786 / 23 mV | 749 mV / no solution | 1.027 V | 0.905 V | no growth to 400 mV in 150 ns | decay, 36.1 ns |
| tt_108_055_85_wcs | 803 / 79 mV | 761 mV / no solution | 1.038 V | 0.910 V | no growth in 150 ns | decay, 945 ns |
| ff_108_055_85_wcs | 805 / 173 mV | 745 mV / no solution | 1.049 V | 0.901 V | no growth in 150 ns | 72.8 ns |
| tt_108_055_85_typ | 772 / 514 mV | 716 / 516 mV | 1.037 V | 0.885 V | 101.6 ns | 15.8 ns |
| ff_132_065_0_wcs | 1401 / 1152 mV | 1321 / 1132 mV | 1.332 V (drain, code 0) | 1.287 V | | 4.8 ns |
| tt_132_065_0_typ | 1388 / 1225 mV | 1293 / 1166 mV | 1.321 V (drain, code 0) | 1.272 V | | 3.7 ns |
| ff_132_065_0_bcs | 1340 / 1284 mV | 1228 / 1181 mV | 1.325 V | 1.236 V | | 2.8 ns |

- The growth rates agree with the start runs. Where code 15 did not reach 400 mV in 150 ns it decays or grows with 72.8 ns, which takes 1 mV only to about 8 mV in that time. At tt_108_055_85_typ a 15.8 ns time constant gives 95 ns to 400 mV before the swing compresses, against the 101.6 ns measured.
- The model's settled amplitude reads 5 to 8 % under the transistors at code 0, inside the specification's 15 %. Where the model finds no amplitude at code 15, the transistors settle at 23 to 173 mV or do not grow.
- The model's drain peak reads 45 to 49 mV under the transistors' drain at the two cold, high-supply vertices where the drain sets the terminal figure (1.287 against 1.332 V, 1.272 against 1.321 V). A drain peak of 1.29 V in the model therefore stands for about 1.335 V on the transistors.
- The model's terminal figure is the drain alone, while the transistors' largest terminal pair also counts the gate-bulk pairs and the bank's inner nodes. At the hot vertices that pair reads above 1 V where the model's drain peak is about 0.9 V.

`make crossings GRID=vertices` runs the start, tank and trim benches over the same 56 vertices (crossings/vertices_rocco.toml, results in build/vertices/). That whole grid has not been run, because it takes hundreds of CPU minutes. CORNERS narrows the vertices and JOBS caps the cores, and `make crossings` alone runs the five crossings as before. The tank bench alone was run at ff_132_065_0_wcs and ss_108_055_85_wcs (`CORNERS=ff_132_065_0_wcs,ss_108_055_85_wcs JOBS=2 scripts/crossings.sh vertices tank`, same clone and commit, 6.2 minutes of wall time). It read 23.2 mV at code 15 at ss_108_055_85_wcs and a terminal pair of 1.332 V at ff_132_065_0_wcs, as the earlier runs did, so the amplitude and terminal_voltage rows miss there.
