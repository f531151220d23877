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

The figures below are from the schematic, every analog block on transistors, at the typical corner (tt, 1.2 V, VDDC 0.6 V, 27 C). They come from `signoff sim signoff/rocco.toml BENCH --corner tt` runs of the benches named in the table. No block is drawn yet, so no figure comes from an extracted layout.

| row | limit | figure at tt | bench |
|---|---|---|---|
| function_typ (CLK_OUT at code 8) | 2.30 to 2.50 GHz | 2.42 GHz | wake |
| function (CLK_OUT swing) | at least 90 % of VDD | 95.5 % | wake |
| wake (EN to first clean edge) | at most 1000 ns | 589.6 ns | wake |
| trim_low, trim_high | at most 2.30, at least 2.50 GHz | | trim |
| trim_step | at most 2.0 % | | trim |
| amplitude (differential, worst code) | at least 400 mV | 1052 mV | tank |
| terminal_voltage | at most 1.32 V | | tank |
| bias_startup (from EN_A) | at most 100 ns | | bias |
| pd_current (fast corner) | at most 2.0 uA | | pd |
| active_power (worst code) | at most 5.0 mW | 3.45 mW | power |
| duty | 45 to 55 % | | duty |

The phasor model's window, from `make window`, solved at the design point that sized the core before any transistor run (pair 26u/0.2u at 0.42 V overdrive, C1 0.30 pF, L1 6 nH):

| corner | code | f (GHz) | loop gain | differential amplitude (V) | drain peak (V) | core power (mW) |
|---|---|---|---|---|---|---|
| slow | 0 | 2.524 | 1.80 | 0.809 | 0.954 | 2.67 |
| slow | 15 | 2.069 | 1.31 | 0.647 | 0.873 | 2.80 |
| tt | 0 | 2.647 | 1.94 | 1.005 | 1.103 | 2.82 |
| tt | 15 | 2.170 | 1.41 | 0.858 | 1.029 | 2.97 |
| fast | 0 | 2.790 | 1.79 | 1.122 | 1.211 | 2.58 |
| fast | 15 | 2.287 | 1.31 | 0.939 | 1.119 | 2.74 |

The transistor core moved from that point after its first runs (doc/failures.md): the pair is 36u with C1 0.55 pF, because the output conductance of the short device takes about a third of the loop gain. The model has not yet been moved to these sizes. Its comparison with the transistors is a row of its own that is not built yet.

## Commands

```
make sim     # builds the sequencer and runs the wake bench at tt
make test    # solver, measurement and gate-netlist tests
```

`.ci/run` installs the Python packages of `requirements.txt`, builds everything, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met yet, and every part that is not built yet, stands in `signoff/pending` with its best figure or its reason.

## Benches

| bench | what it runs | wall time at tt | steps per cycle | minutes |
|---|---|---|---|---|
| wake | whole macro at code 8, sequencer in Icarus through d_cosim, 640 ns | | | |
| tank | codes 0 and 15 from power-down through kick, a common-mode kick and shutdown, 450 ns | | | |
| trim | 16 codes in one run, 630 ns | | | |
| bias | bias block alone from EN_A, 700 ns | | | |
| pd | whole macro with the sequencer as kit cells, EN low, CLK32 running, 412 ns | | | |
| power | codes 0 and 15 from a kicked start, and the kit-cell sequencer on its own rail, 250 ns | | | |
| duty | code 8 from a kicked start with the gate released, 250 ns, 20 mismatch samples | | | |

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
