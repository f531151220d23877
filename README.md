# ROCCO

ROCCO is a 2.4 GHz clock oscillator macro for a crystal-less microcontroller on the IHP SG13G2 process. An enhanced-swing differential Colpitts core runs from a 0.6 V rail, a gate-bias block sets its operating point, and an AC-coupled inverter buffer turns the tank swing into a rail-to-rail clock on the 1.2 V rail. A sequencer clocked by the MCU's 32 MHz clock takes the macro from power-down to a released clock (CLK_OUT with READY) in under 1 us. A 4-bit capacitor bank trims the frequency over 2.30 to 2.50 GHz.

```
 VDDC 0.6 V                                          VDD 1.2 V
   |                                                   |
 L1p L1n  2 x 5.85 nH, Q 10 (rocco_ind, off the core)  |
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
   DP, DN --Cc--> rocco_outbuf: two split-gate self-biased stages, clock stage
                  weakly cross-coupled -> full-rate clock gate on both phases
                  -> driver -> CLK_OUT
                  RELEASE -> divide-by-4 synchroniser -> two full-rate flip-flops -> gate enable
```

The core (rocco_core) and the trim bank (rocco_bank) are drawn, and every macro bench simulates their extracted netlists. The other blocks are schematics with estimated wire loads.

The datasheet (doc/datasheet.md) gives the pins, the wake-up timing, the electrical characteristics per corner, the trim table and the main curves.

## Results

Every figure in this table comes from the `signoff run` of `.ci/run` on a clean clone at commit 09ba25f, every analog block on transistors, with the core and the trim bank extracted from their layouts and the other blocks as schematics with estimated wire loads. The corners are typical (tt, VDD 1.2 V, VDDC 0.6 V, 27 C), slow (ss, 1.08 V, 0.55 V, 0 C, passives wcs) and fast (ff, 1.32 V, 0.65 V, 85 C, passives bcs). rocco.toml ended SIGNOFF OPEN: every locked row is met, and the rows that miss are the rows of our own at the vertices of the ranges, which stand in `signoff/pending`. rocco_core.toml and rocco_bank.toml ended SIGNOFF PASS.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| function_typ (CLK_OUT at code 8) | 2.30 to 2.50 GHz | 2.337 GHz | | | wake |
| function (CLK_OUT swing) | at least 90 % of VDD | 99.54 % | 99.08 % | 99.51 % | wake |
| wake (EN to first clean edge) | at most 1000 ns | 588.7 ns | 590.7 ns | 589.1 ns | wake |
| trim_low (code 15) | at most 2.30 GHz | 2.160 GHz | 2.064 GHz | 2.268 GHz | trim |
| trim_high (code 0) | at least 2.50 GHz | 2.610 GHz | 2.519 GHz | 2.718 GHz | trim |
| trim_step | at most 2.0 % | 1.585 % | 1.671 % | 1.515 % | trim |
| amplitude (differential, worse of codes 0 and 15) | at least 400 mV | 1013 mV | 720 mV | 1013 mV | tank |
| terminal_voltage | at most 1.32 V | 1.241 V | 1.135 V | 1.274 V | tank |
| core_startup (1 mV to 400 mV, worse code) | at most 100 ns | 27.8 ns | 87.0 ns | 24.8 ns | start |
| bias_startup (from EN_A) | at most 100 ns | 17.42 ns | 25.47 ns | 20.37 ns | bias |
| buffer_stability | at most 50 ns | 3.19 ns | 5.69 ns | 1.96 ns | outbuf |
| second_stage_stability (our own) | at most 50 ns | 4.03 ns | 8.55 ns | 2.50 ns | outbuf |
| pd_current | at most 2.0 uA | | | 1.278 uA | pd |
| active_power (worse of codes 0 and 15) | at most 5.0 mW | 4.726 mW | | | power |
| duty (20 mismatch samples at each corner, code 8) | 45 to 55 % | 48.95 to 52.15 % | 48.17 to 53.59 % | 49.65 to 52.11 % | duty |
| duty_code15 (our own, 20 samples at code 15) | 45 to 55 % | | 48.61 to 52.83 % | | duty |
| duty_low_swing (our own, block alone, 400 mV at 2.55 GHz, 20 samples) | 45 to 55 % | 48.64 to 51.91 % | 45.75 to 53.79 % | 49.26 to 52.29 % | outbuf_sine |
| cycles_low_swing (our own, same drive) | none | 0 | 0 | 0 | outbuf_sine |
| release_pulse (narrowest pulse after READY) | at least 45 % of the period | 50.67 % | 51.13 % | 50.85 % | wake |
| pulses_before_ready, runts | none | 0, 0 | 0, 0 | 0, 0 | wake |
| phase_noise (1 MHz, worse code, estimate from the model) | at most -105 dBc/Hz | -114.3 dBc/Hz | -113.0 dBc/Hz | -111.7 dBc/Hz | model |
| phase_noise_typ (stretch, printed only) | at most -115 dBc/Hz | -114.3 dBc/Hz, missed | | | model |
| model_amplitude (model against transistors, worse code) | at most 15 % | 8.70 % | 6.61 % | 11.2 % | model |
| logic_bench (failed checks) | 0 | 0 | | | seq |
| flow_violations | 0 | 0 | | | flow |
| flow_setup, flow_hold (worse of slow and fast Liberty, 5 % derate) | at least 0 ns | 8.253 ns, 0.153 ns | | | flow |

The rows of our own at the vertices of the specification's ranges run the same benches through `at` on the locked corners, which moves temperature and supplies but not the passives:

| row | limit | vertex | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| amplitude_hot_low | at least 400 mV | 85 C, VDD 1.08 V, VDDC 0.55 V | 574 mV | 31 mV | | missed at slow, pending |
| core_startup_hot_low | at most 100 ns | 85 C, VDD 1.08 V, VDDC 0.55 V | over 105 ns | no growth | | missed, pending |
| terminal_voltage_cold_high | at most 1.32 V | 0 C, VDD 1.32 V, VDDC 0.65 V | 1.394 V | 1.380 V | 1.395 V | missed, pending |
| phase_noise_low_core | at most -105 dBc/Hz | VDDC 0.55 V | | | -108.3 dBc/Hz | met |

The design closed at its corners does not hold over the whole range. Code 15 does not start at 85 C with the low supplies and wcs passives, and the drain passes 1.32 V at 0 C with VDDC 0.65 V at either VDD. `make range-window` maps the model and the transistors' growth rate over all 56 vertices (Runs outside CI, "Window over the whole range"). The change that mends both ends, a wider pair for more gm at the same current and an amplitude limit acting on the footer, is written in Design for the whole operating range. A reviewer who had no part in it broke the first version of the amplitude limit with ten cases (design review A1 to A10). The wider pair and two cuts of the limit are now built but not merged (Design for the whole operating range, "As built"): the pair alone passes 1.32 V at fast, and the limit does not yet hold the cold end at slow or let code 15 start at the hot end. The three vertex rows stand in `signoff/pending`.

The repairs from the review of the design closed at its corners that are built change these figures against the CI run at 4d551bb:

- The VG filter resistor is 1 Mohm (16 kHz) rather than 100 kohm. The gate node's noise at 1 MHz falls from 35 to 8.5 nV/rtHz at fast, and VG at READY is within 0.05 mV of its value at the end of the wake run at every corner.
- The off units' hold resistors are about 89 kohm rather than 18 kohm, which takes the bank's loss at fast, code 0 from 629 to 126 uS per drain. With the 1 Mohm filter, phase noise at fast moved from -105.7 to -111.4 dBc/Hz, and at the worst vertex of the range map (ff, VDD 1.32 V, VDDC 0.55 V, 85 C, bcs) from -99.7 to -107.8 dBc/Hz. Without the hold damping, code 0 swings further, so the terminal figure at fast is now the drain peak at code 0 (1.297 V), and code 15 at slow starts in 97.5 ns rather than 94.3 ns (Design failures, "Hold resistors that loaded the tank").
- The larger swing and the longer resistors took code 0 at slow to 2.499 GHz, so L1 is now 5.85 nH rather than 6 nH, which raises every code by 1.3 % without moving the loop gain.
- Each trim line is decoupled by a MIM of 50 fF per switch, which removed the trim-line spike that set the terminal figure at fast.
- The bank's DP and DN loads differ by 1.66 fF at code 0 at tt (20.7 fF before), held by the bank_balance row.
- The model bench measures the frequency pushing of the gate node on the transistors and takes the worse of the phasor estimate and the quasi-static one. Every phase-noise figure is an estimate, because ngspice has no periodic noise analysis.
- The duty bench prints the settled differential amplitude of each mismatch sample, which holds the replica's mismatch against the pair: 1195 to 1203 mV at tt, 1016 to 1035 mV at slow and 1182 to 1212 mV at fast over the 20 samples at code 8, and 656 to 754 mV at slow, code 15 (CI run at 09ba25f).

The thinnest locked margins are trim_high at slow (2.519 GHz against 2.50 GHz), active_power (4.726 mW against 5.0 mW) and core_startup at slow (87.0 ns against 100 ns); of our own rows, duty_low_swing at slow reads 45.75 % in one sample. The active power fell from 4.197 to 4.018 mW with the new power bench, which reads the tank 12 to 22 ns after a differential charge near the settled swing. A run of the same deck to 56 ns at tt, with L1 at 6 nH, read the analog part within 0.05 % between 16 to 26 ns and 46 to 56 ns.

The model bench (`model`) runs at each corner inside signoff: it fits the pair's level-1 parameters over each code's own swing, its thermal noise factor and 1/f coefficients from `.noise` runs, measures the extracted tank's capacitance and loss by an AC run and the gate node's noise with the real bias, and solves amplitude and phase noise at codes 0 and 15. Where the macro holds an amplitude limit, it drives that block and its bias with sines at the drains, finds the drain peak at which the block's current into the footer gate changes sign, and raises the sources of the phasor solution until its peak meets it. It then runs a short kicked tank on transistors at the same corner (trapezoidal at 6 ps, as the oscillator benches) for the model_amplitude row, and the same tank with 50 nA into and out of the gate node for the pushing. The paper's divider assumption fails here, because the device loads its own source node, so n comes from the KCL at the source (Design failures, "Model amplitude with the paper's divider"). `make window` and `make model-curves` run the same fits on the same netlists outside CI.

The sequencer's testbench (`seq`) compares three copies of the RTL, with different counts, against a reference model of the sequence on every edge, sweeps EN, RST_N and a stopped CLK32 through every state, and checks in real time that each pulse of the gated clock is whole. The `flow` bench takes the RTL through the kit's stock OpenROAD flow with our own configuration and constraints (flow/), runs the kit's KLayout deck without its density rules on the routed block, and times the result with OpenSTA, one Liberty corner at a time.

The runs kept outside CI are in Runs outside CI: `make range-window` over the vertex grid, `make crossings` at five crossings (and with `GRID=vertices` over the grid), `make phase-sweep` and `make reset-in-run`. The crossing, phase and reset tables were recorded before this round of changes and were not run again.

## Layout

The core and the trim bank are gdstk scripts in layout/ that place the kit's PCells, each made by KLayout one at a time (layout/pcell.py), and draw their own wiring. `make layout` writes the GDS into build/layout/. Each has its own sign-off configuration of kind analog with its locked row, and both end SIGNOFF PASS in the CI run above (core_balance and bank_dnl on the extracted blocks).

| block | size | row | tt | slow | fast |
|---|---|---|---|---|---|
| rocco_core | 82.1 x 79.1 um | core_balance, at most 1 % | 0.057 % | 0.055 % | 0.062 % |
| rocco_bank | 97.6 x 66.1 um | bank_dnl, at most 0.5 LSB, 20 samples at tt | 0.040 to 0.057 LSB | | |
| rocco_bank | | bank_balance (our own), DP/DN skew at codes 0 and 15, at most 6 fF | 1.66 fF | 1.77 fF | 1.56 fF |

The pair is one common-centroid row of 9u/0.2u units with end dummies, and the core is symmetric under a half turn about its centre, which gives both drains the same wiring without crossing the axis. The bank's 15 units form a 3 by 5 common-centroid array with the LSB at the centre and the MSB's eight units around it. Seven units have the switch's middle diffusion on DN and the others on DP, and the DP and DN strips and buses are drawn alike, so both drains see the same load. The inductors stay outside the core at its pins. The drawn core adds about 31 fF to each drain and the drawn bank 36 fF differential at code 0, and the bank was centred again with those figures.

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
make range-window # outside CI: the model and the transistors' growth at all 56 vertices of the ranges
make crossings     # outside CI: the short benches at the crossings of the ranges (GRID=vertices: every vertex)
make phase-sweep   # outside CI: release and stop at 8 phases of the sampling clock
make reset-in-run  # outside CI: a reset in RUN and a second wake-up
```

`.ci/run` installs the Python packages of `requirements.txt`, builds everything, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. The macro's cells, benches and drawn blocks are in signoff/rocco.base.toml, which rocco.toml and the configurations outside CI include, so those run no vertex rows at their own corners. The three configurations run side by side. The run on a clean clone at 09ba25f, with an empty HOME and the machine to itself, took 60.6 minutes of wall time on this 8-core machine, with 80 runs of the duty bench and 60 of outbuf_sine; the run at c74a252 took 31.6 minutes. This misses the 30-minute aim, which stands in `signoff/pending` (ci_time). signoff starts the rows' runs at the vertices (five tank and two start runs, 5 to 9 minutes each) only after every corner run has started, so they and the three planted faults, which run once every bench has ended, set its end.

## Sign-off

The project needs the `signoff` command, which runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met yet, and every part that is not built yet, stands in `signoff/pending` with its best figure or its reason.

## Benches

Each bench is a plain ngspice deck in benches/, run by `signoff` at each corner, with scripts from measure/ where ngspice's meas can't give the figure. Every oscillator bench uses trapezoidal integration at a fixed 6 ps step (the output block's benches at 5 and 4 ps) and ngspice's default solver, which tests/test_integration.py checks on a linear LC tank with a known negative conductance (within 0.1 % in frequency and 5 % in growth; 6 ps reads 0.093 % at 2.8 GHz). The bias and power-down benches read no oscillation and keep gear. The wall times below are from the CI run at c74a252 (duty and outbuf_sine from the run at 09ba25f, read from their run folders), with the benches running in parallel on 8 cores, so a run alone is faster. Each bench's `minutes`, its time-out, is at least twice its wall time there.

| bench | what it runs | wall time in CI | minutes |
|---|---|---|---|
| wake | whole macro at code 8, sequencer in Icarus through d_cosim, 640 ns from EN | 10.6 to 16.3 min | 45 |
| tank | codes 0 and 15 through the enable, then from the end of CHARGE through the kick, a common-mode kick and shutdown | 6.5 to 8.4 min | 25 |
| trim | 16 codes, each from its own operating point and a differential charge, 16 ns | 5.6 to 5.8 min | 15 |
| start | codes 0 and 15, bias from an operating point, a 1 mV charge step, kick held off, until both pass 0.4 V (at most 105 ns) | 1.4 to 4.5 min | 20 |
| power | codes 0 and 15 from a kicked start and a differential charge, 26 ns, then the kit-cell sequencer alone on its own rail with the analog macros unpowered | 5.3 min | 30 |
| duty | code 8 from a kicked start and a differential charge with the gate released, 26 ns, 20 samples at each corner, and code 15 at slow (duty_code15) | 39 to 77 s a sample | 5 |
| pd | whole macro with the sequencer as kit cells, EN low, CLK32 running | 2.5 min | 10 |
| outbuf | output block alone, inputs AC-coupled to a quiet tank, both self-biased stages | under 1 min | 4 |
| outbuf_sine | output block alone, a clean differential sine of 400 mV at 2.55 GHz through 200 ohm a side, gate released, 36 ns, 20 samples at each corner | 35 to 52 s a sample | 3 |
| bias | bias block alone from EN_A | under 1 min | 5 |
| model | command: device fits, `.noise`, the extracted tank by AC, the phasor solve, a kicked tank on transistors at codes 0 and 15, and the same tank with the gate node pushed | 109 to 144 s | 10 |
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
| crossings/, sweeps/ | configurations run outside CI, and the vertex grid of the ranges (generated by scripts/vertices.py) |
| tests/ | tests, and tests/faults/ with the planted faults |
| signoff/ | sign-off configuration, the specification's limits, open items |
| doc/ | datasheet and its plots, design review, design failures, runs outside CI, design for the whole operating range, layout pictures |
