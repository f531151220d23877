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
   SP----------------------------- SN          | footer drive, EN_A delay    |
   |                               |           +-----------------------------+
 L2p  L2n  2 x 12 nH, Q 10         |
   +-----+-----+-------------------+            rocco_seq (SystemVerilog, CLK32)
         | footer (rocco_core)                   EN, RST_N -> EN_A FASTCHG KICK RELEASE READY
        VSS
   DP, DN --Cc--> rocco_outbuf: self-biased inverters, weakly cross-coupled
                  -> full-rate clock gate on both phases -> driver -> CLK_OUT
                  RELEASE -> divide-by-4 synchroniser -> two full-rate flip-flops -> gate enable
```

## Results

Every figure below is from the schematic, every analog block on transistors, at the specification's corners: typical (tt, VDD 1.2 V, VDDC 0.6 V, 27 C), slow (ss, 1.08 V, 0.55 V, 0 C, passives wcs) and fast (ff, 1.32 V, 0.65 V, 85 C, passives bcs). They come from the `signoff run` of `.ci/run` on a clean clone, except the duty cycle at slow and fast, which the specification judges over mismatch samples at typical only, from `signoff sim signoff/rocco.toml duty --samples 0`. No block is drawn yet, so no figure comes from an extracted layout.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| function_typ (CLK_OUT at code 8) | 2.30 to 2.50 GHz | 2.377 GHz | | | wake |
| function (CLK_OUT swing) | at least 90 % of VDD | 99.5 % | 98.8 % | 99.6 % | wake |
| wake (EN to first clean edge) | at most 1000 ns | 588.5 ns | 590.4 ns | 588.5 ns | wake |
| trim_low (lowest code 15) | at most 2.30 GHz | 2.168 GHz | 2.063 GHz | 2.286 GHz | trim |
| trim_high (highest code 0) | at least 2.50 GHz | 2.669 GHz | 2.546 GHz | 2.812 GHz | trim |
| trim_step | at most 2.0 % | 1.72 % | 1.76 % | 1.68 % | trim |
| amplitude (differential, worst of codes 0 and 15) | at least 400 mV | 1054 mV | 807 mV | 956 mV | tank |
| terminal_voltage | at most 1.32 V | 1.200 V | 1.080 V | 1.320 V | tank |
| bias_startup (from EN_A) | at most 100 ns | 8.4 ns | 10.1 ns | 4.7 ns | bias |
| pd_current | at most 2.0 uA | | | 1.15 uA | pd |
| active_power (worst of codes 0 and 15) | at most 5.0 mW | 4.04 mW | | | power |
| duty | 45 to 55 % | 20 mismatch samples, 47.6 to 51.0 % | 49.4 % | 50.1 % | duty |
| release_pulse (narrowest pulse after READY) | at least 45 % of the period | 49.6 % | 47.9 % | 50.0 % | wake |
| pulses_before_ready, runts | none | 0, 0 | 0, 0 | 0, 0 | wake |

At every corner the largest terminal pair voltage equals VDD to within 0.2 mV and falls in the tank bench's shutdown window; which pair sets it was not isolated. The limit is VDD at fast. The figure leaves out gate to bulk of the bank switches and the footer, whose gates sit at VDD; that gap stands in `signoff/pending` (gate_bulk_pairs). The last two lines of the table (three rows) are the project's own, from the design review (Design review, in doc/). The rows of the phasor model and of the sequencer's own bench and flow are not built yet and stand in `signoff/pending`.

The phasor model's window, from `make window`, solved at the design point that sized the core before any transistor run (pair 26u/0.2u at 0.42 V overdrive, C1 0.30 pF, L1 6 nH), beside the transistors' figures at typical:

| corner | code | f (GHz) | loop gain | differential amplitude (V) | drain peak (V) | core power (mW) |
|---|---|---|---|---|---|---|
| slow | 0 | 2.524 | 1.80 | 0.809 | 0.954 | 2.67 |
| slow | 15 | 2.069 | 1.31 | 0.647 | 0.873 | 2.80 |
| tt | 0 | 2.647 | 1.94 | 1.005 | 1.103 | 2.82 |
| tt | 15 | 2.170 | 1.41 | 0.858 | 1.029 | 2.97 |
| fast | 0 | 2.790 | 1.79 | 1.122 | 1.211 | 2.58 |
| fast | 15 | 2.287 | 1.31 | 0.939 | 1.119 | 2.74 |
| tt, transistors | 0 | 2.669 | | 1.153 | 1.145 (whole run) | |
| tt, transistors | 15 | 2.168 | | 1.054 | 1.104 (whole run) | |

The transistor core moved from the model's point after its first runs (Design failures, "Pair widened after the first transistor runs"): the pair is 36u with C1 0.55 pF, and the trim bank was later narrowed and moved down. The model has not yet been moved to these sizes, so the two halves of the table are not a comparison; that comparison is the model_amplitude row, which is not built yet. The transistor rows come from the trim bench (frequency) and the tank bench (amplitude, drain peak); in the power bench at typical the analog part draws 4.02 mW at code 0 and 3.83 mW at code 15, VDD and VDDC together, and the sequencer 0.017 mW, so 4.04 mW in all at the worst code.

## Commands

```
make sim     # builds the sequencer and runs the wake bench at tt
make test    # solver, measurement and gate-netlist tests
```

`.ci/run` installs the Python packages of `requirements.txt`, builds everything, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. On this machine the whole of it takes 25 to 27 minutes, most of it the benches running in parallel.

## Sign-off

The project needs the `signoff` command, which runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met yet, and every part that is not built yet, stands in `signoff/pending` with its best figure or its reason.

## Benches

Each bench is a plain ngspice deck in benches/, run by `signoff` at each corner, with scripts from measure/ where ngspice's meas can't give the figure. The wall times are from `signoff sim` runs of this project on this machine with 6 to 10 simulations running at once, so a run alone is faster; steps per cycle are ngspice's accepted time points per oscillator period, over the window that the bench measures, at typical. Each bench's `minutes` in signoff/rocco.toml is about twice its wall time under that load or more.

| bench | what it runs | wall time | steps per cycle | minutes |
|---|---|---|---|---|
| wake | whole macro at code 8, sequencer in Icarus through d_cosim, 640 ns | 19 min | 135 | 45 |
| tank | codes 0 and 15 from power-down through kick, a common-mode kick and shutdown, 450 ns | 16 min | 39,500 time points in 450 ns, both codes in one run; not counted per cycle | 40 |
| trim | 16 codes in one run, 630 ns | 7 to 11 min | 40 | 25 |
| bias | bias block alone from EN_A, 700 ns | under 1 min | no oscillator | 5 |
| pd | whole macro with the sequencer as kit cells, EN low, CLK32 running, 412 ns | 3 to 4 min | no oscillator | 10 |
| power | codes 0 and 15 from a kicked start, and the kit-cell sequencer on its own rail, 250 ns | 17 to 19 min | 20,900 time points in 250 ns, two macros in one run; not counted per cycle | 45 |
| duty | code 8 from a kicked start with the gate released, 250 ns, 20 mismatch samples at typical | 3 min a sample | 67 | 10 |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the top levels, and the sequencer as kit cells (generated by `make gates`) |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks |
| measure/ | waveform measurements run after the benches |
| model/ | the phasor solver and the amplitude window |
| scripts/ | device tables from ngspice sweeps, synthesis, gate-netlist export |
| signoff/ | sign-off configuration, the specification's limits, open items |
| doc/ | design review, design failures |
