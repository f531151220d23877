# ROCCO datasheet

ROCCO is a 2.4 GHz clock oscillator macro for a crystal-less microcontroller on IHP SG13G2. It wakes from power-down to a clean, rail-to-rail clock in about 0.6 us. An enhanced-swing differential Colpitts core runs from its own 0.6 V rail (VDDC), and a 4-bit capacitor bank trims its frequency. A constant-gm reference with a replica of the core device sets the pair's gate bias, and an AC-coupled inverter buffer turns the tank swing into CLK_OUT on the 1.2 V rail (VDD). A sequencer clocked by the MCU's 32 MHz clock charges the bias, kicks the tank, waits for it to settle and then releases the clock, which is gated at full rate so that no runt pulse leaves the macro.

Every figure on this page comes from ngspice simulations of the macro on transistors, or from the phasor model where it says so. No silicon has been measured. The core pair and the trim bank are simulated as extracted from their layouts, and every other block as a schematic with estimated wire loads. The source of each figure is given beside it.

## Block diagram

```
               VDDC
         +------+------+
        L1p           L1n         2 x 6 nH, Q 10, outside the drawn core
         |             |
         DP --bank--- DN          rocco_bank, TRIM[3:0]
         |             |
         +--- core ----+          rocco_core: pair, C1 drain to source, C2 between
         |             |          the sources, gates through 3 kohm to VG
         SP ---------- SN
         |             |
        L2p           L2n         2 x 12 nH, Q 10, outside the drawn core
         +------+------+
                |
             footer               in rocco_core, off in power-down
                |
               VSS

  rocco_bias    constant-gm reference, replica -> VG, VG filter, fast charge, kick
  rocco_gate    rail at 0.93 VDD for the bank switch and footer gates
  rocco_seq     CLK32, EN, RST_N -> EN_A, FASTCHG, KICK, RELEASE, READY
  rocco_outbuf  DP, DN --Cc--> self-biased inverters -> full-rate clock gate -> driver -> CLK_OUT
                RELEASE -> divide-by-4 synchroniser -> two full-rate flip-flops -> gate
```

The four inductors are placed outside the drawn core and connect to its pins DP, DN, SP, SN and the two centre taps. The PDK has no inductor model, so each is simulated as an ideal inductor in series with the resistance that gives Q = 10 at 2.4 GHz.

## Pins

| Pin | Direction | Supply | Level | Function |
|---|---|---|---|---|
| VDDC | supply | | 0.55 to 0.65 V | core rail, centre tap of the drain inductors |
| VDD | supply | | 1.08 to 1.32 V | bias, output buffer and sequencer |
| VSS | ground | | 0 V | common ground |
| CLK32 | input | VDD | CMOS | MCU clock, 32 MHz, gated off inside the macro while it is off |
| RST_N | input | VDD | CMOS, low active | asynchronous reset, clears every sequencer output at once |
| EN | input | VDD | CMOS | clock request, high to run |
| TRIM[3:0] | input | VDD | CMOS, static | binary frequency trim, code 0 is the highest frequency |
| CLK_OUT | output | VDD | CMOS, rail to rail | 2.4 GHz clock, held low until released |
| READY | output | VDD | CMOS | high while CLK_OUT is released |

TRIM must be held static while the macro runs. The benches load CLK_OUT with one sg13g2_buf_4 input and 30 fF of wire, as at the MCU clock root, and READY with one sg13g2_buf_1 input.

## Operating conditions

The macro is characterised at three corners, which are also the sign-off corners.

| Corner | MOS | VDD | VDDC | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 0.6 V | 27 C | typical |
| slow | ss | 1.08 V | 0.55 V | 0 C | wcs |
| fast | ff | 1.32 V | 0.65 V | 85 C | bcs |

Runs at the crossings of these ranges are described under Limitations.

## Wake-up sequence

The sequencer steps through the states below on CLK32. Its outputs are registered, so every change comes on a CLK32 rising edge.

| State | CLK32 cycles | EN_A | FASTCHG | KICK | RELEASE, READY | What happens |
|---|---|---|---|---|---|---|
| OFF | | 0 | 0 | 0 | 0 | power-down, CLK32 gated off while EN is low |
| CHARGE | 8 | 1 | 1 | 0 | 0 | reference starts, VG is charged through the fast-charge path |
| KICK | 1 | 1 | 0 | 1 | 0 | the kick device pulls DP low, and its release rings the tank |
| SETTLE | 8 | 1 | 0 | 0 | 0 | the tank grows to its settled swing |
| RUN | while EN is high | 1 | 0 | 0 | 1 | CLK_OUT released |
| STOP | 2 | 1 | 0 | 0 | 0 | CLK_OUT stopped, then EN_A falls |

EN passes a two-flop synchroniser first. The clock gate ahead of the flip-flops opens on EN itself, so EN rising while CLK32 is high is sampled at once, and EN rising while CLK32 is low is sampled at the next CLK32 rise. CHARGE begins on the second CLK32 rise after that, and READY rises on the 19th. From the counts, EN to READY is therefore 18.5 to 19.5 CLK32 periods (578 to 609 ns) with a CLK32 of 50 % duty, depending on the phase of EN. The wake bench runs one phase, with EN rising 10 ns after a CLK32 rise, and at the latest phase the first clean edge comes about 25 ns later than in the table below, still well within the 1 us of the specification.

RELEASE reaches the full-rate clock gate through a synchroniser on the oscillator clock divided by 4 and two full-rate flip-flops, so the first CLK_OUT pulse comes a few nanoseconds after READY. The gate opens and closes only on whole periods. The first clean edge is the first CLK_OUT edge at full swing whose period is within 2 % of the final one.

<!-- BEGIN wake: written by scripts/datasheet_tables.py -->
Wake bench at code 8, sequencer co-simulated, extracted core and bank, CI run on a clean clone at commit 4d551bb. Times from EN rising.

| Corner | EN to READY | READY to first clean edge | EN to first clean edge | CLK_OUT frequency | narrowest pulse after READY |
|---|---|---|---|---|---|
| tt | 584.8 ns | 3.8 ns | 588.6 ns | 2.335 GHz | 49.47 % |
| slow | 584.9 ns | 6.0 ns | 590.9 ns | 2.235 GHz | 49.08 % |
| fast | 584.8 ns | 3.5 ns | 588.3 ns | 2.450 GHz | 49.92 % |
<!-- END wake -->

![Wake-up at tt](datasheet_wake.png)

The upper traces span the whole wake-up run at tt, and the lower one shows the release of CLK_OUT after READY.

When EN falls in RUN, RELEASE and READY fall once EN has passed the synchroniser, CLK_OUT stops low after a whole period, and EN_A falls two CLK32 cycles later. The analog blocks act on EN_A only after at least 3 ns, so the gate has closed before the tank stops. RST_N clears every sequencer output at once, whatever the state.

## Frequency trim

The bank adds capacitance in binary steps, so the frequency falls as the code rises. The band of 2.30 to 2.50 GHz is covered at every corner, but the code for a given frequency moves by about six codes between slow and fast, so the MCU must calibrate TRIM against a reference of its own. The worst setting error is half of the largest step between adjacent codes.

![Frequency against trim code](datasheet_trim.png)

<!-- BEGIN trim: written by scripts/datasheet_tables.py -->
Trim bench, extracted core and bank, CI run on a clean clone at commit 4d551bb. Frequencies in GHz.

| Code | tt | slow | fast |
|---|---|---|---|
| 0 | 2.6347 | 2.5323 | 2.7571 |
| 1 | 2.5897 | 2.4877 | 2.7111 |
| 2 | 2.5471 | 2.4454 | 2.6674 |
| 3 | 2.5070 | 2.4056 | 2.6264 |
| 4 | 2.4691 | 2.3681 | 2.5875 |
| 5 | 2.4328 | 2.3322 | 2.5501 |
| 6 | 2.3974 | 2.2973 | 2.5135 |
| 7 | 2.3647 | 2.2649 | 2.4798 |
| 8 | 2.3344 | 2.2350 | 2.4486 |
| 9 | 2.3033 | 2.2044 | 2.4163 |
| 10 | 2.2745 | 2.1760 | 2.3864 |
| 11 | 2.2462 | 2.1482 | 2.3569 |
| 12 | 2.2199 | 2.1223 | 2.3296 |
| 13 | 2.1938 | 2.0967 | 2.3023 |
| 14 | 2.1690 | 2.0722 | 2.2763 |
| 15 | 2.1450 | 2.0486 | 2.2512 |
| largest step | 1.736 % | 1.795 % | 1.694 % |
<!-- END trim -->

## Electrical characteristics

Min and max are the extremes over the three corners, with the corner (and mismatch sample) in parentheses, and typ is the figure at tt. A row judged at one corner only has its figure in the matching column. The margin is the distance from the worst figure to the limit, in the row's unit. The limits are those of the specification.

<!-- BEGIN characteristics: written by scripts/datasheet_tables.py -->
Figures from the CI run on a clean clone at commit 4d551bb. Where the source reads extracted, the blocks named there were simulated as extracted from their layouts and every other block as a schematic with estimated wire loads.

| Parameter | Condition | Min | Typ | Max | Limit | Margin | Unit | Source |
|---|---|---|---|---|---|---|---|---|
| CLK_OUT frequency | code 8, after wake-up |  | 2.335 |  | 2.3 to 2.5 | 0.035 | GHz | extracted core and bank |
| Highest frequency | code 0 | 2.532 (slow) | 2.635 | 2.757 (fast) | at least 2.5 | 0.032 | GHz | extracted core and bank |
| Lowest frequency | code 15 | 2.049 (slow) | 2.145 | 2.251 (fast) | at most 2.3 | 0.049 | GHz | extracted core and bank |
| Largest step between adjacent codes | over the lower frequency | 1.694 (fast) | 1.736 | 1.795 (slow) | at most 2 | 0.205 | % | extracted core and bank |
| CLK_OUT swing | share of VDD, last 20 ns of the wake-up run | 99.2 (slow) | 99.59 | 99.6 (fast) | at least 90 | 9.2 | % | extracted core and bank |
| CLK_OUT duty cycle | 20 mismatch samples per corner, typ is the mean at tt | 46.79 (slow, sample 17) | 49.85 | 53.24 (slow, sample 19) | 45 to 55 | 1.76 | % | extracted core and bank |
| Narrowest CLK_OUT pulse after READY | share of the final period | 49.08 (slow) | 49.47 | 49.92 (fast) | at least 45 | 4.08 | % | extracted core and bank |
| CLK_OUT pulses before READY | whole wake-up run | 0 (tt) | 0 | 0 (tt) | at most 0 | 0 |  | extracted core and bank |
| CLK_OUT runt pulses | 10 % to 90 % of VDD, whole wake-up run | 0 (tt) | 0 | 0 (tt) | at most 0 | 0 |  | extracted core and bank |
| EN to first clean CLK_OUT edge | full swing, period within 2 % of final | 588.3 (fast) | 588.6 | 590.9 (slow) | at most 1000 | 409.1 | ns | extracted core and bank |
| Bias start-up | EN_A to reference current within 10 % | 4.748 (fast) | 8.409 | 10.13 (slow) | at most 100 | 89.87 | ns | schematic |
| Core start-up | 1 mV to 400 mV differential, kick held off, worse of codes 0 and 15 | 27.91 (fast) | 30.51 | 94.29 (slow) | at most 100 | 5.711 | ns | extracted core and bank |
| Output block settling | quiet tank, first stages within 20 mV | 1.591 (fast) | 3.165 | 8.048 (slow) | at most 50 | 41.95 | ns | schematic |
| Differential tank amplitude | peak, settled, worse of codes 0 and 15 | 667.6 (slow) | 991.1 | 991.1 (tt) | at least 400 | 267.6 | mV | extracted core and bank |
| Largest terminal-pair voltage | every tank and bank device, enable to settled | 1.073 (slow) | 1.172 | 1.307 (fast) | at most 1.32 | 0.01326 | V | extracted core and bank |
| Active power | VDD and VDDC, worse of codes 0 and 15 |  | 4.197 |  | at most 5 | 0.8033 | mW | extracted core and bank |
| Power-down current | VDD and VDDC, EN low, CLK32 running |  |  | 1.148 (fast) | at most 2 | 0.8524 | uA | extracted core and bank |
| Phase noise at 1 MHz offset (estimate) | worse code, phasor model | -112.1 (tt) | -112.1 | -105.7 (fast) | at most -105 | 0.7 | dBc/Hz | model |
| Phase noise at 1 MHz offset (estimate, stretch) | phasor model |  | -112.1 |  | at most -115 | -2.9 | dBc/Hz | model |
| Model amplitude against transistors | magnitude of the difference | 7.31 (tt) | 7.31 | 10.1 (fast) | at most 15 | 4.9 | % | model |
| Sequencer bench failures | self-checking bench with reset test |  | 0 |  | at most 0 | 0 |  | RTL in Icarus |
| Sequencer routing and DRC violations | stock OpenROAD flow |  | 0 |  | at most 0 | 0 |  | routed sequencer |
| Sequencer setup slack | slow and fast Liberty, 5 % derate |  | 8.253 |  | at least 0 | 8.253 | ns | routed sequencer |
| Sequencer hold slack | slow and fast Liberty, 5 % derate |  | 0.1532 |  | at least 0 | 0.1532 | ns | routed sequencer |
| Drain capacitance balance | DP against DN at 2.4 GHz, drawn core | 0.05464 (slow) | 0.0567 | 0.06199 (fast) | at most 1 | 0.938 | % | extracted core |
| Trim bank DNL | 2.4 GHz, 20 mismatch samples at tt, drawn bank | 0.03166 (tt, sample 12) | 0.04324 | 0.05761 (tt, sample 5) | at most 0.5 | 0.4424 | LSB | extracted bank |

Smallest margins as a share of the limit, over rows with a non-zero limit: phase_noise (0.7 %), terminal_voltage (1.0 %), trim_high (1.3 %), function_typ (1.5 %).

Sign-off verdicts of these run folders: rocco PASS, rocco_core PASS, rocco_bank PASS.
<!-- END characteristics -->

### Tank

<!-- BEGIN tank: written by scripts/datasheet_tables.py -->
Tank bench, extracted core and bank, CI run on a clean clone at commit 4d551bb. Settled differential amplitude (peak), highest drain voltage and lowest source voltage.

| Corner | amplitude, code 0 | amplitude, code 15 | drain peak, code 0 | drain peak, code 15 | source minimum |
|---|---|---|---|---|---|
| tt | 1164 mV | 991 mV | 1.162 V | 1.078 V | -0.140 V |
| slow | 1081 mV | 668 mV | 1.073 V | 0.874 V | -0.128 V |
| fast | 987 mV | 994 mV | 1.122 V | 1.128 V | -0.113 V |
<!-- END tank -->

The terminal-voltage row also counts the gate, bulk and inner-node pairs of every device on the tank and bank nodes. At fast its worst figure comes from the gate pairs at the release of the kick, not from the drain peak.

### Supply

<!-- BEGIN supply: written by scripts/datasheet_tables.py -->
Power bench at tt and power-down bench at fast, extracted core and bank, CI run on a clean clone at commit 4d551bb.

| Condition | VDD and VDDC | part |
|---|---|---|
| running, tt, code 0 | 4.197 mW | sequencer 17 uW |
| running, tt, code 15 | 4.001 mW | sequencer 17 uW |
| power-down, fast, 85 C | 1.148 uA | VDD 0.982 uA, VDDC 0.165 uA |
<!-- END supply -->

## Phase noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so every phase-noise figure of this macro is an estimate from the phasor model of the voltage-biased core. The model bench fits the pair's level-1 parameters, its thermal noise factor and its 1/f coefficients to ngspice runs at each corner, measures the tank's capacitance and loss on the extracted core by an AC run, takes the gate node's noise from a `.noise` run of the real bias, and solves the amplitude and the phase noise at codes 0 and 15. The same bench runs a short kicked tank on transistors and compares the amplitudes (model amplitude row above).

| Corner | code 0 | code 15 | loop gain, code 0 / 15 | model amplitude, code 0 / 15 | transistor amplitude, code 0 / 15 |
|---|---|---|---|---|---|
| tt | -112.1 dBc/Hz | -114.2 dBc/Hz | 1.85 / 1.73 | 1086 / 951 mV | 1172 / 995 mV |
| slow | -111.7 dBc/Hz | -110.1 dBc/Hz | 1.68 / 1.34 | 1038 / 745 mV | 1086 / 681 mV |
| fast | -105.7 dBc/Hz | -108.5 dBc/Hz | 1.67 / 1.90 | 891 / 900 mV | 991 / 999 mV |

The figures are estimates at 1 MHz offset from the model bench in the CI run at commit 4d551bb (extracted core and bank, the other blocks as schematics). The worst corner, fast at code 0, meets the -105 dBc/Hz limit by 0.7 dB, and the stretch goal of -115 dBc/Hz at tt is missed by 2.9 dB. At 1 MHz the pair's 1/f noise is as large as its thermal noise (its 1/f corner is about 21 MHz at every corner), and at fast the noise of the gate node, which the bias block's replica and filter resistor set, adds about as much again.

![Phase noise against offset](datasheet_phase_noise.png)

The curves are drawn from `make model-curves`, which runs the same model code at each corner outside CI, at the working tree that became commit 4d551bb.

## Layout

The core pair and the trim bank are drawn by gdstk scripts that place the PDK's PCells. The pair is one common-centroid row with end dummies, symmetric under a half turn, and the bank's 15 units form a 3 by 5 common-centroid array with the LSB at the centre. Each block has its own sign-off configuration, which judges DRC and LVS (verdicts under the table above), and their own rows (drain capacitance balance and bank DNL) are in the table above.

| Block | Size | Pins |
|---|---|---|
| rocco_core | 82.1 x 79.1 um | DP, DN, SP, SN, source tap, VG, KICK, footer, VDD, VSS |
| rocco_bank | 97.6 x 72.1 um | DP, DN, four trim gates, enable, VDDC, VSS |

The sizes are the bounding boxes of the GDS built at commit ee78491.

![rocco_core layout](rocco_core_layout.png) ![rocco_bank layout](rocco_bank_layout.png)

## Limitations

- At ss, 85 C, VDD 1.08 V and VDDC 0.55 V with the passives at wcs, a crossing outside the three corners, code 15 does not sustain oscillation, while code 0 settles. This case is open, and the attempts to mend it are recorded in Design failures ("No oscillation at slow, hot and low supply"). The other four crossings meet every row that was run there (Runs outside CI, "Crossings of the ranges"). At ss, 0 C with VDD 1.32 V and VDDC 0.65 V, the drain peak reads 1.319 V against the 1.32 V limit.
- The crossing runs were made at commit 765bf1d, before the last changes to the integration step, the trim bench and the output driver, and were not repeated since.
- Phase noise is an estimate from the phasor model (see Phase noise), with 0.7 dB of margin at fast.
- An EN pulse shorter than one CLK32 period can still cut the gated CLK32 inside the sequencer. A flip-flop of the MCU on CLK32 cannot make one, and the sequencer's testbench does not drive one.
- The inductors are ideal inductors with a series resistance for Q = 10. A drawn inductor's own capacitance and its coupling to the core will move the band.
- Duty cycle and wake-up figures come from noiseless transients. Device noise is present only in the phase-noise estimate.

## How this page is made

The tables between the marked comments are written by `scripts/datasheet_tables.py` from a sign-off run folder, and the plots by `scripts/datasheet_plots.py`. `make datasheet RUN=build/signoff/rocco RUN_NAME="..."` rewrites both. Each table names the run that made it, and each plot names it at its foot. The phase-noise plot (datasheet_phase_noise.png) is drawn from the model's files in build/model/, and `PLOTS=trim,wake` leaves it out while they do not exist. The layout pictures are drawn by `scripts/plot_layout.py`.
