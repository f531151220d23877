# ROCCO datasheet

ROCCO is a 2.4 GHz clock oscillator macro for a crystal-less microcontroller on IHP SG13G2. It wakes from power-down to a clean, rail-to-rail clock in about 0.6 us. An enhanced-swing differential Colpitts core runs from its own 0.6 V rail (VDDC), and a 4-bit capacitor bank trims its frequency. A constant-gm reference with a replica of the core device sets the pair's gate bias, and an AC-coupled inverter buffer turns the tank swing into CLK_OUT on the 1.2 V rail (VDD). A sequencer clocked by the MCU's 32 MHz clock charges the bias, kicks the tank, waits for it to settle and then releases the clock, which is gated at full rate so that no runt pulse leaves the macro.

Every figure on this page comes from ngspice simulations of the macro on transistors, or from the phasor model where it says so. No silicon has been measured. The core pair and the trim bank are simulated as extracted from their layouts, and every other block as a schematic with estimated wire loads. The source of each figure is given beside it.

## Block diagram

```
               VDDC
         +------+------+
        L1p           L1n         2 x 5.85 nH, Q 10, outside the drawn core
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
  rocco_outbuf  DP, DN --Cc--> two split-gate self-biased stages -> clock stage
                -> full-rate clock gate -> driver -> CLK_OUT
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
| RST_N | input | VDD | CMOS, low active | asynchronous reset, clears every sequencer output at once; hold low until VDD is within its range |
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

The specification's ranges are wider than these corners: VDDC 0.55 to 0.65 V and VDD 1.08 to 1.32 V at any process, 0 to 85 C, with the passives at either end. Where the macro misses inside those ranges is described under Limitations.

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
Wake bench at code 8, sequencer co-simulated, extracted core and bank, CI run at 09ba25f. Times from EN rising.

| Corner | EN to READY | READY to first clean edge | EN to first clean edge | CLK_OUT frequency | narrowest pulse after READY |
|---|---|---|---|---|---|
| tt | 584.8 ns | 3.9 ns | 588.7 ns | 2.337 GHz | 50.67 % |
| slow | 584.9 ns | 5.8 ns | 590.7 ns | 2.241 GHz | 51.13 % |
| fast | 584.8 ns | 4.3 ns | 589.1 ns | 2.446 GHz | 50.85 % |
<!-- END wake -->

![Wake-up at tt](datasheet_wake.png)

The upper traces span the whole wake-up run at tt, and the lower one shows the release of CLK_OUT after READY.

When EN falls in RUN, RELEASE and READY fall once EN has passed the synchroniser, CLK_OUT stops low after a whole period, and EN_A falls two CLK32 cycles later. The analog blocks act on EN_A only after at least 3 ns, so the gate has closed before the tank stops. RST_N clears every sequencer output at once, whatever the state. The sequencer's flip-flops power up in an unknown state that only RST_N clears, so RST_N must be held low while VDD comes up. With RST_N high from power-up the macro can stay on with EN low, or not wake.

## Frequency trim

The bank adds capacitance in binary steps, so the frequency falls as the code rises. The band of 2.30 to 2.50 GHz is covered at every corner, but the code for a given frequency moves by about six codes between slow and fast, so the MCU must calibrate TRIM against a reference of its own. The worst setting error is half of the largest step between adjacent codes.

![Frequency against trim code](datasheet_trim.png)

<!-- BEGIN trim: written by scripts/datasheet_tables.py -->
Trim bench, extracted core and bank, CI run at 09ba25f. Frequencies in GHz.

| Code | tt | slow | fast |
|---|---|---|---|
| 0 | 2.6097 | 2.5187 | 2.7181 |
| 1 | 2.5690 | 2.4773 | 2.6775 |
| 2 | 2.5302 | 2.4379 | 2.6388 |
| 3 | 2.4938 | 2.4009 | 2.6024 |
| 4 | 2.4592 | 2.3659 | 2.5679 |
| 5 | 2.4260 | 2.3322 | 2.5347 |
| 6 | 2.3935 | 2.2993 | 2.5020 |
| 7 | 2.3635 | 2.2689 | 2.4720 |
| 8 | 2.3358 | 2.2407 | 2.4442 |
| 9 | 2.3071 | 2.2118 | 2.4153 |
| 10 | 2.2805 | 2.1849 | 2.3887 |
| 11 | 2.2543 | 2.1585 | 2.3623 |
| 12 | 2.2301 | 2.1340 | 2.3379 |
| 13 | 2.2058 | 2.1097 | 2.3134 |
| 14 | 2.1828 | 2.0865 | 2.2902 |
| 15 | 2.1605 | 2.0641 | 2.2677 |
| largest step | 1.585 % | 1.671 % | 1.515 % |
<!-- END trim -->

## Output

CLK_OUT comes from the tank through an AC-coupled buffer. Its first two stages are self-biased inverters with one coupling capacitor for each gate, so that each gate sits at its own bias and both devices carry enough current at the slow corner, where a plain self-biased inverter sits near threshold. A clock stage, the full-rate gate and a four-stage driver follow. The block squares a differential swing of 400 mV, the least that the amplitude limit allows, under mismatch at every corner: the rows duty_low_swing and cycles_low_swing drive it alone with a clean sine of 400 mV peak at 2.55 GHz, above the slow corner's highest frequency, through 200 ohm a side (table below). Each drain sees 8 to 13 fF and a conductance of -4 to 58 uS from the block between 2.0 and 2.6 GHz (AC runs of the schematic, Runs outside CI).

## Electrical characteristics

Min and max are the extremes over the three corners, with the corner (and mismatch sample) in parentheses, and typ is the figure at tt. A row judged at one corner only has its figure in the matching column. The margin is the distance from the worst figure to the limit, in the row's unit. The limits are those of the specification.

<!-- BEGIN characteristics: written by scripts/datasheet_tables.py -->
Figures from the CI run at 09ba25f. Where the source reads extracted, the blocks named there were simulated as extracted from their layouts and every other block as a schematic with estimated wire loads.

| Parameter | Condition | Min | Typ | Max | Limit | Margin | Unit | Source |
|---|---|---|---|---|---|---|---|---|
| CLK_OUT frequency | code 8, after wake-up |  | 2.337 |  | 2.3 to 2.5 | 0.037 | GHz | extracted core and bank |
| Highest frequency | code 0 | 2.519 (slow) | 2.61 | 2.718 (fast) | at least 2.5 | 0.019 | GHz | extracted core and bank |
| Lowest frequency | code 15 | 2.064 (slow) | 2.16 | 2.268 (fast) | at most 2.3 | 0.032 | GHz | extracted core and bank |
| Largest step between adjacent codes | over the lower frequency | 1.515 (fast) | 1.585 | 1.671 (slow) | at most 2 | 0.329 | % | extracted core and bank |
| CLK_OUT swing | share of VDD, last 20 ns of the wake-up run | 99.08 (slow) | 99.54 | 99.54 (tt) | at least 90 | 9.08 | % | extracted core and bank |
| CLK_OUT duty cycle | 20 mismatch samples, code 8 at each corner and code 15 at slow, typ is the mean of code 8 at tt | 48.17 (slow, sample 4) | 50.67 | 53.59 (slow, sample 17) | 45 to 55 | 1.41 | % | extracted core and bank |
| CLK_OUT duty cycle at the least tank swing | output block alone, 400 mV differential sine at 2.55 GHz through 200 ohm, 20 mismatch samples at each corner | 45.75 (slow, amp 0.4, freq 2.55e+09, sample 2) |  | 53.79 (slow, amp 0.4, freq 2.55e+09, sample 19) | 45 to 55 | 0.75 | % | schematic |
| CLK_OUT periods more than 10 % off | last 10 ns, drive of the row above | 0 (tt, amp 0.4, freq 2.55e+09, sample 1) |  | 0 (tt, amp 0.4, freq 2.55e+09, sample 1) | at most 0 | 0 |  | schematic |
| Narrowest CLK_OUT pulse after READY | share of the final period | 50.67 (tt) | 50.67 | 51.13 (slow) | at least 45 | 5.67 | % | extracted core and bank |
| CLK_OUT pulses before READY | whole wake-up run | 0 (tt) | 0 | 0 (tt) | at most 0 | 0 |  | extracted core and bank |
| CLK_OUT runt pulses | 10 % to 90 % of VDD, whole wake-up run | 0 (tt) | 0 | 0 (tt) | at most 0 | 0 |  | extracted core and bank |
| EN to first clean CLK_OUT edge | full swing, period within 2 % of final | 588.7 (tt) | 588.7 | 590.7 (slow) | at most 1000 | 409.3 | ns | extracted core and bank |
| Bias start-up | EN_A to reference current within 10 % | 17.42 (tt) | 17.42 | 25.47 (slow) | at most 100 | 74.53 | ns | schematic |
| Core start-up | 1 mV to 400 mV differential, kick held off, worse of codes 0 and 15 | 24.83 (fast) | 27.75 | 87 (slow) | at most 100 | 13 | ns | extracted core and bank |
| Output block settling | quiet tank, first stages within 20 mV | 1.961 (fast) | 3.185 | 5.688 (slow) | at most 50 | 44.31 | ns | schematic |
| Output block settling, second stage | quiet tank, second stages within 20 mV | 2.496 (fast) | 4.03 | 8.553 (slow) | at most 50 | 41.45 | ns | schematic |
| Differential tank amplitude | peak, settled, worse of codes 0 and 15 | 719.8 (slow) | 1013 | 1013 (tt) | at least 400 | 319.8 | mV | extracted core and bank |
| Largest terminal-pair voltage | every tank and bank device, enable to settled | 1.135 (slow) | 1.241 | 1.274 (fast) | at most 1.32 | 0.0455 | V | extracted core and bank |
| Active power | VDD and VDDC, worse of codes 0 and 15 |  | 4.726 |  | at most 5 | 0.274 | mW | extracted core and bank |
| Power-down current | VDD and VDDC, EN low, CLK32 running |  |  | 1.278 (fast) | at most 2 | 0.7221 | uA | extracted core and bank |
| Phase noise at 1 MHz offset (estimate) | worse code, worse of the phasor and quasi-static estimates | -114.3 (tt) | -114.3 | -111.7 (fast) | at most -105 | 6.7 | dBc/Hz | model |
| Phase noise at 1 MHz offset (estimate, stretch) | worse of the phasor and quasi-static estimates |  | -114.3 |  | at most -115 | -0.7 | dBc/Hz | model |
| Model amplitude against transistors | magnitude of the difference | 6.61 (slow) | 8.7 | 11.2 (fast) | at most 15 | 3.8 | % | model |
| Sequencer bench failures | self-checking bench with reset test |  | 0 |  | at most 0 | 0 |  | RTL in Icarus |
| Sequencer routing and DRC violations | stock OpenROAD flow |  | 0 |  | at most 0 | 0 |  | routed sequencer |
| Sequencer setup slack | slow and fast Liberty, 5 % derate |  | 8.253 |  | at least 0 | 8.253 | ns | routed sequencer |
| Sequencer hold slack | slow and fast Liberty, 5 % derate |  | 0.1532 |  | at least 0 | 0.1532 | ns | routed sequencer |
| Drain capacitance balance | DP against DN at 2.4 GHz, drawn core | 0.05464 (slow) | 0.0567 | 0.06199 (fast) | at most 1 | 0.938 | % | extracted core |
| Trim bank DNL | 2.4 GHz, 20 mismatch samples at tt, drawn bank | 0.04033 (tt, sample 6) | 0.04688 | 0.05692 (tt, sample 5) | at most 0.5 | 0.4431 | LSB | extracted bank |
| Trim bank drain balance | DP against DN at 2.4 GHz, codes 0 and 15, drawn bank | 1.557 (fast) | 1.66 | 1.772 (slow) | at most 6 | 4.228 | fF | extracted bank |

Smallest margins as a share of the limit, over rows with a non-zero limit: trim_high (0.8 %), trim_low (1.4 %), function_typ (1.6 %), duty_low_swing (1.7 %).

Sign-off verdicts of these run folders: rocco OPEN, rocco_core PASS, rocco_bank PASS.

Rows at points of the specification's ranges that the corners leave out:

| Parameter | Condition | Corner | Figure | Limit | Unit |
|---|---|---|---|---|---|
| Differential tank amplitude | 85 C, VDD 1.08 V, VDDC 0.55 V | slow | 31.32 | at least 400 | mV |
| Differential tank amplitude | 85 C, VDD 1.08 V, VDDC 0.55 V | tt | 573.7 | at least 400 | mV |
| Core start-up | 85 C, VDD 1.08 V, VDDC 0.55 V | slow | no figure | at most 100 | ns |
| Core start-up | 85 C, VDD 1.08 V, VDDC 0.55 V | tt | no figure | at most 100 | ns |
| Largest terminal-pair voltage | 0 C, VDD 1.32 V, VDDC 0.65 V | slow | 1.38 | at most 1.32 | V |
| Largest terminal-pair voltage | 0 C, VDD 1.32 V, VDDC 0.65 V | tt | 1.394 | at most 1.32 | V |
| Largest terminal-pair voltage | 0 C, VDD 1.32 V, VDDC 0.65 V | fast | 1.395 | at most 1.32 | V |
| Phase noise at 1 MHz offset (estimate) | VDDC 0.55 V | fast | -108.3 | at most -105 | dBc/Hz |
<!-- END characteristics -->

### Tank

<!-- BEGIN tank: written by scripts/datasheet_tables.py -->
Tank bench, extracted core and bank, CI run at 09ba25f. Settled differential amplitude (peak), highest drain voltage and lowest source voltage.

| Corner | amplitude, code 0 | amplitude, code 15 | drain peak, code 0 | drain peak, code 15 | source minimum |
|---|---|---|---|---|---|
| tt | 1366 mV | 1013 mV | 1.241 V | 1.085 V | -0.197 V |
| slow | 1236 mV | 720 mV | 1.135 V | 0.894 V | -0.166 V |
| fast | 1355 mV | 1013 mV | 1.274 V | 1.132 V | -0.190 V |
<!-- END tank -->

The terminal-voltage row also counts the gate, bulk and inner-node pairs of every device on the tank and bank nodes. At fast its worst figure is the drain peak at code 0, and each trim line's MIM holds the gate lines 23 mV over their rail at the release of the kick.

### Supply

<!-- BEGIN supply: written by scripts/datasheet_tables.py -->
Power bench at tt and power-down bench at fast, extracted core and bank, CI run at 09ba25f.

| Condition | VDD and VDDC | part |
|---|---|---|
| running, tt, code 0 | 4.726 mW | sequencer 17 uW |
| running, tt, code 15 | 4.722 mW | sequencer 17 uW |
| power-down, fast, 85 C | 1.278 uA | VDD 1.112 uA, VDDC 0.166 uA |
<!-- END supply -->

## Phase noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so every phase-noise figure of this macro is an estimate. The model bench fits the pair's level-1 parameters, its thermal noise factor and its 1/f coefficients to ngspice runs at each corner, measures the tank's capacitance and loss on the extracted core by an AC run, takes the gate node's noise from a `.noise` run of the real bias, and solves the amplitude and the phase noise at codes 0 and 15 with the phasor model. It also measures on the transistors how far the frequency moves with the gate node (26 to 186 MHz/V in the CI run), turns the gate node's noise into phase noise through that pushing, and reports the worse of the two estimates.

| Corner | Phase noise at 1 MHz, worse code | Gate node noise at 1 MHz | Model amplitude error, worse code |
|---|---|---|---|
| tt | -114.0 dBc/Hz | 7.5 nV/rtHz | 9.27 % |
| slow | -112.7 dBc/Hz | 7.2 nV/rtHz | 10.3 % |
| fast | -111.3 dBc/Hz | 8.5 nV/rtHz | 12.8 % |
| fast with VDDC 0.55 V | -107.8 dBc/Hz | 8.5 nV/rtHz | |

The figures are estimates from the model bench in the CI run on a clean clone at commit 842099d (extracted core and bank, the other blocks as schematics). The last row is the worst vertex of the range map (ff, VDD 1.32 V, VDDC 0.55 V, 85 C, bcs passives), where the swing is smallest. The stretch goal of -115 dBc/Hz at tt is missed by 1.0 dB.

![Phase noise against offset](datasheet_phase_noise.png)

The curves are drawn from `make model-curves`, which runs the phasor model at each corner outside CI, at commit c74a252. They show the phasor estimate alone, without the quasi-static gate term.

## Layout

The core pair and the trim bank are drawn by gdstk scripts that place the PDK's PCells. The pair is one common-centroid row with end dummies, symmetric under a half turn, and the bank's 15 units form a 3 by 5 common-centroid array with the LSB at the centre. Each block has its own sign-off configuration, which judges DRC and LVS (verdicts under the table above), and their own rows (drain capacitance balance and bank DNL) are in the table above.

| Block | Size | Pins |
|---|---|---|
| rocco_core | 82.1 x 79.1 um | DP, DN, SP, SN, source tap, VG, KICK, footer, VDD, VSS |
| rocco_bank | 97.6 x 66.1 um | DP, DN, four trim gates, enable, VDDC, VSS |

The sizes are the bounding boxes of the GDS built at commit c74a252.

![rocco_core layout](rocco_core_layout.png) ![rocco_bank layout](rocco_bank_layout.png)

## Limitations

- At 85 C with VDD 1.08 V and VDDC 0.55 V and the passives at wcs, code 15 does not start at ss, tt or ff (31 mV after the kick at ss in the CI run at 09ba25f). With typical passives at tt it settles at 574 mV. Codes near 15 should not be used at that end until the design for the whole range is built (Design for the whole operating range).
- At 0 C with VDDC 0.65 V the drain peak at code 0 passes the 1.32 V terminal limit at either VDD. At VDD 1.32 V it reads 1.380, 1.394 and 1.395 V at ss, tt and ff (CI run at 09ba25f). The amplitude limit that mends this is built in two cuts but not merged, because neither cut yet holds both ends of the range (Design for the whole operating range, "As built").
- The whole range is mapped by the model and the transistors' growth rate at 56 vertices (Runs outside CI). The start, tank and trim benches have not been run over the whole grid.
- Phase noise is an estimate (see Phase noise).
- An EN pulse shorter than one CLK32 period can still cut the gated CLK32 inside the sequencer. A flip-flop of the MCU on CLK32 cannot make one, and the sequencer's testbench does not drive one.
- TRIM must be static while the macro runs. After a code change the inner nodes of a unit that turns off sit below -0.05 V for 20 to 48 ns.
- The inductors are ideal inductors with a series resistance for Q = 10. A drawn inductor's own capacitance and its coupling to the core will move the band.
- Duty cycle and wake-up figures come from noiseless transients. Device noise is present only in the phase-noise estimate.

## How this page is made

The tables between the marked comments are written by `scripts/datasheet_tables.py` from a sign-off run folder, and the plots by `scripts/datasheet_plots.py`. `make datasheet RUN=build/signoff/rocco RUN_NAME="..."` rewrites both. Each table names the run that made it, and each plot names it at its foot. The phase-noise plot (datasheet_phase_noise.png) is drawn from the model's files in build/model/, and `PLOTS=trim,wake` leaves it out while they do not exist. The layout pictures are drawn by `scripts/plot_layout.py`.
