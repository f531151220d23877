# ROCCO

ROCCO is a 2.4 GHz clock oscillator macro for a crystal-less microcontroller on the IHP SG13G2 process. An enhanced-swing differential Colpitts core runs from a 0.6 V rail, a gate-bias block sets its operating point, and an AC-coupled inverter buffer turns the tank swing into a rail-to-rail clock on the 1.2 V rail. A sequencer clocked by the MCU's 32 MHz clock takes the macro from power-down to a released clock (CLK_OUT with READY) in under 1 us. A 4-bit capacitor bank trims the frequency over 2.30 to 2.50 GHz.

```
 VDDC 0.6 V                                          VDD 1.2 V
   |                                                   |
 L1p L1n  2 x 6 nH, Q 10 (rocco_ind, off the core)     |
   |   |                                               |
   DP--+--[ rocco_bank  TRIM[3:0] ]--+--DN      +------+----------------------+
   |   rocco_core: pair, C1 drain to |          | rocco_bias: constant-gm     |
   |   source, C2 between sources,   |    VG    | reference, replica, VG      |
   |   gates through 3 kohm to VG <--+----------+ filter, fast charge, kick,  |
   SP----------------------------- SN          | footer request, EN_A delay  |
   |                               |           +-----------------------------+
 L2p  L2n  2 x 12 nH, Q 10         |            rocco_gate: rail at 0.93 VDD for
   +-----+-----+-------------------+            the bank switch and footer gates
         | footer (rocco_core)
        VSS                                     rocco_seq (SystemVerilog, CLK32)
                                                 EN, RST_N -> EN_A FASTCHG KICK RELEASE READY
   DP, DN --Cc--> rocco_outbuf: self-biased inverters, weakly cross-coupled
                  -> full-rate clock gate on both phases -> driver -> CLK_OUT
                  RELEASE -> divide-by-4 synchroniser -> two full-rate flip-flops -> gate enable
```

The core (rocco_core) and the trim bank (rocco_bank) are drawn, and every macro bench simulates their extracted netlists. The other blocks are schematics with estimated wire loads.

The datasheet (doc/datasheet.md) gives the pins, the wake-up timing, the electrical characteristics per corner, the trim table and the main curves.

## Results

Every figure in this table comes from the `signoff run` of `.ci/run` on a clean clone at commit 4d551bb, which ended SIGNOFF PASS for all three configurations, every analog block on transistors, with the core and the trim bank extracted from their layouts and the other blocks as schematics with estimated wire loads. The corners are typical (tt, VDD 1.2 V, VDDC 0.6 V, 27 C), slow (ss, 1.08 V, 0.55 V, 0 C, passives wcs) and fast (ff, 1.32 V, 0.65 V, 85 C, passives bcs).

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| function_typ (CLK_OUT at code 8) | 2.30 to 2.50 GHz | 2.335 GHz | | | wake |
| function (CLK_OUT swing) | at least 90 % of VDD | 99.59 % | 99.20 % | 99.60 % | wake |
| wake (EN to first clean edge) | at most 1000 ns | 588.6 ns | 590.9 ns | 588.3 ns | wake |
| trim_low (code 15) | at most 2.30 GHz | 2.145 GHz | 2.049 GHz | 2.251 GHz | trim |
| trim_high (code 0) | at least 2.50 GHz | 2.635 GHz | 2.532 GHz | 2.757 GHz | trim |
| trim_step | at most 2.0 % | 1.736 % | 1.795 % | 1.694 % | trim |
| amplitude (differential, worse of codes 0 and 15) | at least 400 mV | 991 mV | 668 mV | 987 mV | tank |
| terminal_voltage | at most 1.32 V | 1.172 V | 1.073 V | 1.307 V | tank |
| core_startup (1 mV to 400 mV, worse code) | at most 100 ns | 30.5 ns | 94.3 ns | 27.9 ns | start |
| bias_startup (from EN_A) | at most 100 ns | 8.41 ns | 10.13 ns | 4.75 ns | bias |
| buffer_stability | at most 50 ns | 3.17 ns | 8.05 ns | 1.59 ns | outbuf |
| pd_current | at most 2.0 uA | | | 1.148 uA | pd |
| active_power (worse of codes 0 and 15) | at most 5.0 mW | 4.197 mW | | | power |
| duty (20 mismatch samples at each corner) | 45 to 55 % | 48.76 to 51.13 % | 46.79 to 53.24 % | 49.57 to 51.13 % | duty |
| release_pulse (narrowest pulse after READY) | at least 45 % of the period | 49.47 % | 49.08 % | 49.92 % | wake |
| pulses_before_ready, runts | none | 0, 0 | 0, 0 | 0, 0 | wake |
| phase_noise (1 MHz, worse code, estimate from the model) | at most -105 dBc/Hz | -112.1 dBc/Hz | -110.1 dBc/Hz | -105.7 dBc/Hz | model |
| phase_noise_typ (stretch, printed only) | at most -115 dBc/Hz | -112.1 dBc/Hz, missed | | | model |
| model_amplitude (model against transistors, worse code) | at most 15 % | 7.31 % | 9.26 % | 10.1 % | model |
| logic_bench (failed checks) | 0 | 0 | | | seq |
| flow_violations | 0 | 0 | | | flow |
| flow_setup, flow_hold (worse of slow and fast Liberty, 5 % derate) | at least 0 ns | 8.253 ns, 0.153 ns | | | flow |

The start figure at slow is met with little margin (6 %): on the schematic it was 51 ns, and the drawn core's added capacitance lowers the loop gain at code 15. The trim figure at the slow end, 2.532 GHz at code 0, has 1.3 % of margin. The terminal figure at fast is set by the group of gate pairs at the release of the kick. The drain peak is 1.122 V at code 0 and 1.128 V at code 15 there (tank bench at fast in the same CI run, extracted core and bank). The bank switch and footer gates run from a rail at 0.93 VDD, so no gate of a tank device sits at the limit.

The duty cycle at slow has the least margin: 46.79 % in sample 17 and 53.24 % in sample 19, sigma 1.5 % over the 20 samples of the same CI run. The first three stages of the CLK_OUT driver are twice the width that their taper asks, because their mismatch set the spread at slow (Design failures, "Duty cycle at slow under mismatch"). The active power at typical rose from 4.005 mW (CI run at 8fe6e31) to 4.196 mW with them (CI run at ee78491).

In the same CI run, code 8 reads 2.3344 GHz in the trim bench and 2.335 GHz in the wake bench at typical, which agree within 0.03 %. The power-down current fell from 1.200 to 1.148 uA when the sequencer's clock gate was mended (Design failures, "Cut clock pulses in the sequencer").

The runs kept outside CI are in Runs outside CI: `make crossings` at five crossings of the specification's ranges, `make phase-sweep` and `make reset-in-run`. At ss, 85 C with the low supplies, code 15 does not sustain oscillation. Three changes to the bias and gate rails did not mend it, and the pair's headroom at the low VDDC is the lever (Design failures, "No oscillation at slow, hot and low supply"). That case stands in `signoff/pending` (crossing_slow_hot_low) with its best figure. At ss, 0 C with the high supplies the drain peak reads 1.319 V, met by 1 mV (`make crossings` at commit 765bf1d, 5 ps steps).

Every phase-noise figure is an estimate from the phasor model, because ngspice has no periodic noise analysis. The model bench (`model`) runs at each corner inside signoff: it fits the pair's level-1 parameters over each code's own swing, its thermal noise factor and 1/f coefficients from `.noise` runs, measures the extracted tank's capacitance and loss by an AC run and the gate node's noise with the real bias, and solves amplitude and phase noise at codes 0 and 15. It then runs a short kicked tank on transistors at the same corner (trapezoidal at 6 ps, as the oscillator benches) for the model_amplitude row. The paper's divider assumption fails here, because the device loads its own source node, so n comes from the KCL at the source (Design failures, "Model amplitude with the paper's divider"). The worst phase noise, fast at code 0, meets the row by 0.7 dB. At 1 MHz the pair's 1/f noise is as large as its thermal noise. `make window` and `make model-curves` run the same code on the same netlists outside CI, and the datasheet shows the curves.

The sequencer's testbench (`seq`) compares three copies of the RTL, with different counts, against a reference model of the sequence on every edge, sweeps EN, RST_N and a stopped CLK32 through every state, and checks in real time that each pulse of the gated clock is whole. Its first run found two ways to cut a pulse of the gated CLK32, both mended in the RTL (Design failures, "Cut clock pulses in the sequencer"). The `flow` bench takes the RTL through the kit's stock OpenROAD flow with our own configuration and constraints (flow/), runs the kit's KLayout deck without its density rules on the routed block, and times the result with OpenSTA, one Liberty corner at a time. The worst setup slack is at slow and the worst hold slack at fast.

## Layout

The core and the trim bank are gdstk scripts in layout/ that place the kit's PCells, each made by KLayout one at a time (layout/pcell.py), and draw their own wiring. `make layout` writes the GDS into build/layout/. Each has its own sign-off configuration of kind analog with its locked row, and both end SIGNOFF PASS in the CI run above (core_balance and bank_dnl on the extracted blocks).

| block | size | row | tt | slow | fast |
|---|---|---|---|---|---|
| rocco_core | 82.1 x 79.1 um | core_balance, at most 1 % | 0.057 % | 0.055 % | 0.062 % |
| rocco_bank | 97.6 x 72.1 um | bank_dnl, at most 0.5 LSB, 20 samples at tt | 0.032 to 0.058 LSB | | |

The pair is one common-centroid row of 9u/0.2u units with end dummies, and the core is symmetric under a half turn about its centre, which gives both drains the same wiring without crossing the axis. The bank's 15 units form a 3 by 5 common-centroid array with the LSB at the centre and the MSB's eight units around it. The inductors stay outside the core at its pins. The drawn core adds about 31 fF to each drain and the drawn bank 36 fF differential at code 0, and the bank was centred again with those figures.

The specification asks for a script of our own that measures LU.b and the wide-metal spacing rules. Both are rules of the kit's KLayout deck that signoff's drc runs on each drawn block, and the project writes no check that signoff makes, so no such script is written. The item stands in `signoff/pending` (own_rule_scripts).

![core](doc/rocco_core_layout.png) ![bank](doc/rocco_bank_layout.png)

## Commands

```
make all           # sequencer, device tables and layouts
make test          # model, measurement, integration, testbench and gate-netlist tests
make sim           # the wake bench at tt
make window        # the model's amplitude window at each corner
make model-curves  # phase noise against offset and frequency against code, from the model
make seq-bench     # the sequencer's testbench in Icarus
make flow          # the sequencer through the stock OpenROAD flow
make datasheet RUN=build/signoff/rocco RUN_NAME="..."   # datasheet tables and plots from a run
make crossings     # outside CI: the short benches at the crossings of the ranges
make phase-sweep   # outside CI: release and stop at 8 phases of the sampling clock
make reset-in-run  # outside CI: a reset in RUN and a second wake-up
```

`.ci/run` installs the Python packages of `requirements.txt`, builds everything, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. The three configurations run side by side. The run on a clean clone at 4d551bb, with an empty HOME, took 28.8 minutes of wall time on this 8-core machine: 1.5 minutes to install, build and test, 24.8 minutes for the benches of rocco.toml, and 2.5 minutes for its three planted faults, which signoff runs once every bench has ended. rocco_core.toml and rocco_bank.toml ended within that time. The margin to 30 minutes is small. In this run and the one at ee78491, signoff started the benches in the order in which the rows of the locked limits first name them, eight runs at a time, so the power bench started 10.6 minutes in, after the wake, trim, tank, bias, start, outbuf and pd runs, and its 14.2 minutes set the length of the run.

## Sign-off

The project needs the `signoff` command, which runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met yet, and every part that is not built yet, stands in `signoff/pending` with its best figure or its reason.

## Benches

Each bench is a plain ngspice deck in benches/, run by `signoff` at each corner, with scripts from measure/ where ngspice's meas can't give the figure. Every oscillator bench uses trapezoidal integration at a fixed 6 ps step (the output block's bench at 5 ps) and the KLU solver, which tests/test_integration.py checks on a linear LC tank with a known negative conductance (within 0.1 % in frequency and 5 % in growth; 6 ps reads 0.093 % at 2.8 GHz). The bias and power-down benches read no oscillation and keep gear. The wall times below are from the CI run at 4d551bb, with the benches running in parallel on 8 cores, so a run alone is faster. Each bench's `minutes`, its time-out, is at least twice its wall time there.

| bench | what it runs | wall time in CI | minutes |
|---|---|---|---|
| wake | whole macro at code 8, sequencer in Icarus through d_cosim, 640 ns from EN | 13.0 to 17.3 min | 45 |
| tank | codes 0 and 15 through the enable, then from the end of CHARGE through the kick, a common-mode kick and shutdown | 8.1 to 9.0 min | 25 |
| trim | 16 codes, each from its own operating point and a differential charge, 16 ns | 6.8 to 8.1 min | 15 |
| start | codes 0 and 15, bias from an operating point, a 1 mV charge step, kick held off, until both pass 0.4 V (at most 150 ns) | 1.7 to 5.2 min | 20 |
| power | codes 0 and 15 from a kicked start, and the kit-cell sequencer on its own rail | 14.2 min | 30 |
| duty | code 8 from a kicked start and a differential charge with the gate released, 26 ns, 20 samples at each corner | 27 to 50 s a sample | 5 |
| pd | whole macro with the sequencer as kit cells, EN low, CLK32 running | 3.2 min | 10 |
| outbuf | output block alone, inputs AC-coupled to a quiet tank | under 1 min | 4 |
| bias | bias block alone from EN_A | under 1 min | 5 |
| model | command: device fits, `.noise`, the extracted tank by AC, the phasor solve, and a kicked tank on transistors at codes 0 and 15 | 74 to 80 s | 10 |
| seq | command: the sequencer's testbench in Icarus, no corner | 2 s | 2 |
| flow | command: the stock OpenROAD flow, the kit's DRC deck and OpenSTA at slow and fast, no corner | 2.1 min | 10 |
| core, bank | the drawn blocks' own AC benches (rocco_core.toml, rocco_bank.toml) | seconds | 5 |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the top levels, and the sequencer as kit cells (generated by `make gates`) |
| rtl/ | the sequencer in SystemVerilog, and its testbench in rtl/bench/ |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks |
| measure/ | waveform measurements run after the benches |
| model/ | the phasor solver, the model bench and its simulations, the window and the curves |
| scripts/ | device tables from ngspice sweeps, synthesis, gate-netlist export, the testbench and flow commands, datasheet tables and plots, layout pictures, the crossing run |
| layout/ | gdstk scripts of the drawn core and bank, and the PCell maker |
| crossings/, sweeps/ | configurations run outside CI |
| tests/ | tests, and tests/faults/ with the planted faults |
| signoff/ | sign-off configuration, the specification's limits, open items |
| doc/ | datasheet and its plots, design review, design failures, runs outside CI, layout pictures |
