# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them; all are schematic runs unless they say otherwise.

## Amplitude window missed at the trim ends

The first design point (pair 28u/0.2u, overdrive 0.35 V) was solved at slow code 15 and fast code 0 as well as at code 8. Slow code 15 had a loop gain of 1.19, under the 1.2 that we require for start-up margin, and the fast code 0 drain peak was 1.255 V, over the 1.25 V of the window. The cause is the inductor's fixed series resistance, which makes Rp follow the square of the frequency, so the loop gain falls at the low end of the band and rises at the high end. We moved to a 26u pair at 0.42 V overdrive, which meets every check of `python3 -m model.window` at both trim ends.

## Constant-gm bias does not hold the overdrive constant

The window assumes the same overdrive at every corner. The constant-gm reference with the replica at a fixed current density gives VG - VT of 0.29, 0.37 and 0.48 V at slow, typical and fast (bias bench, schematic). The fast corner therefore runs the pair harder than the window assumes, and the drain peak at fast must be read from the tank bench rather than from the solver.

## Pair widened after the first transistor runs

The first core runs showed that gm/gds of the pair is only about 16 at L = 0.2 um, so the output conductance takes about a third of the loop gain. The pair went from 26u to 36u (ng 4) and C1 to 0.55 pF per side. The replica stayed at 1.4u/0.2u, so the replica ratio is 1:25.7 rather than the 1:20 of the plan, and the model's design point was not yet moved to these sizes.

## Bias block first cuts

- The first replica was oversized (VG 0.95 V, 273 uA), because the square law was used outside its range. It was resized from the gm/ID tables.
- Bias start-up took 263 ns, because the fast-charge leg's gate charge kicked the reference when FASTCHG fell. The leg became short units switched at the gate and parked at VDD.
- The reference took 40 to 66 ns to ramp. The start-up path now pulls pbias to VSS directly.
- The footer opened before VG fell below VT - 0.1 V, so the pair still conducted when its sources lost ground. The sense device was widened, its pull-up weakened and a 6 fF delay added.
- VG took 23 ns to fall at shutdown. A 2u clamp brings it to 11 ns at typical.

## Core pins crossed at the top level

In the first whole-macro run the core's kick and footer pins were swapped in the top-level instance, so the footer was driven by KICK and the kick device by the footer signal. The tank oscillated only while KICK was high and died within 5 ns of its release, and the wake bench measured the output buffer's own 405 MHz oscillation as CLK_OUT. The instance now follows the core's port order.

## Output buffer oscillating with a quiet tank

With the tank quiet (during CHARGE), the two self-biased first-stage inverters and their cross-coupling ran as a relaxation oscillator near 600 MHz. The cross-coupled inverters were a fifth of the main stage at minimum length, so the latch gain of the pair exceeded 1 and the self-bias loops only moved its trip point. The cross-coupled devices are now 0.15u/0.3u at L = 0.4 um, and the first stage settles within 8 ns with a DC input.

## Terminal voltage read during the bench's own common-mode kick

The first tank run at typical gave a largest pair voltage of 1.343 V at code 15, over the specification's 1.32 V. The peak came from the 0.4 pC common-mode kick that the bench injects into both drains to measure the common-mode decay, which lifts both drains by about 0.16 V for a few ns. A kicked start at typical with no common-mode kick peaks at 1.159 V (code 0) and at fast at 1.157 V (code 15), both from debug runs of the schematic. The kick is a stimulus of the bench, not an event of the macro, so its window is now printed apart (pair_cm_kick) and kept out of the terminal-voltage figures. The circuit was not changed.

## Trim step over 2 % at code 0

The first trim runs on the schematic (`signoff sim signoff/rocco.toml trim`, all three corners) gave a largest step of 2.15, 2.19 and 2.11 % at typical, slow and fast, each between codes 0 and 1, against the 2 % limit. The band was wider than the corners need: 2.79 to 2.17 GHz at typical, with code 0 at slow 6.6 % above 2.50 GHz while code 15 at fast sat 0.3 % under 2.30 GHz. With a binary bank of equal units, the step is largest at code 0, where the tank capacitance is smallest, and it grows with the span. The fix narrows the span to what the corners need and moves the band down: the unit MIM went from 4.65 um to 4.4 um a side (33 to 30 fF), and a fixed crossed pair of 14 fF MIMs from drain to drain was added to the bank, aiming at 2.67 to 2.16 GHz at typical and a largest step near 1.7 %.

The re-run of the trim bench on all three corners after the fix gave 2.672 to 2.168 GHz at typical, code 0 at 2.552 GHz at slow, code 15 at 2.287 GHz at fast and a largest step of 1.76 % at slow (schematic). These figures came from second-order gear at 25 ps, which reads an oscillation several per cent low (Design failures, "Integration that damped the tank"). With trapezoidal integration at 5 ps the same bank read 2.859 to 2.215 GHz at typical and a largest step of 2.22 %, over the limit, with the gate rail already in place (trim bench, schematic). The bank was centred again with the drawn blocks (Drawn bank).

## CLK_OUT swing and duty cycle at slow

The wake bench at slow (`signoff sim signoff/rocco.toml wake`, schematic) gave a CLK_OUT swing of 83.4 % of vdd against the 90 % limit, and a narrowest pulse of 56 % of the period. A bench of the output buffer alone, driven by an ideal 0.4 V sine on each side, showed the cause. At slow an FO4 delay is 140 ps against a 217 ps half period, and every full-rate stage ran at a fanout of 4 to 8: c_n swung only 69 % of vdd with 150 ps edges, and CLK_OUT had 105 ps edges, so its median high and low levels stood 0.1 V inside the rails. The duty cycle grew stage by stage (c_n 53 %, gate output 55 %, CLK_OUT 57 %), because each chain's rise and fall delays differ at slow and the gate's series PMOS path was slower than its NAND path.

The squaring stages went from 1u to 2u and 2.5u NMOS, the driver from two stages with a taper of 4 to four stages with a taper near 2.4, the gate's series PMOS from 2u to 3u, and weak cross-coupled inverters now join t_p to t_n and c_p to c_n, so that each edge of one phase is pulled onto the opposite edge of the other. On the same buffer bench CLK_OUT now swings 98.9, 99.6 and 99.8 % of vdd with a duty cycle of 50.7, 49.6 and 50.0 % at slow, typical and fast.

The same bench with a quiet tank showed that the first stage, with the old cross-coupling on its self-biased outputs, still ran as a relaxation oscillator at slow (rail to rail on c_n for the whole 40 ns), although it settled at typical. That cross-coupling was removed; the pairs on the driven t and c nodes take its place, and with a quiet tank c_n rests at a rail at all three corners.

## Terminal voltage over 1.32 V at fast

The first tank runs at all three corners (`signoff sim signoff/rocco.toml tank`, schematic) gave a largest pair voltage of 1.388 V at fast, code 15, and 1.375 V at code 0, against the 1.32 V limit; typical and slow were under it. A run of the tank bench at fast, code 15 only, with each term saved apart, found two causes, both gates driven to VDD, which at fast is the limit itself:

- The bank switches. Their gates sit at VDD, and the inner nodes of the units that are on swing with the common-mode ripple of the drains around vss, 16 mV below it in steady state and 47 mV at the kick. Gate to inner node reached 1.331 V settled and 1.35 V at the kick.
- The kick device. Its gate, driven by a kit buffer to VDD, rose to 1.38 V when the kick was released: the buffer's own kickback and the drain's fast swing coupled into it.

Fixes: the units that are on are now held at about 60 mV rather than at vss, from a 10:1 divider on vddc that the delayed enable switches, so it draws nothing in power-down. Gate to inner node then stays at 1.27 V at fast. The kick gate is set by a divider at 0.93 VDD while KICK is high, with 30 fF on the gate to hold the kickback down, and an NMOS releases it; the kick device went from 2u to 6u (with its dummy) so that the lower gate still gives a step that starts the slow tank at code 15. The tank run after these fixes (`signoff sim signoff/rocco.toml tank`, all corners, schematic) gave a largest pair voltage of 1.200, 1.080 and 1.320 V at typical, slow and fast, each equal to VDD and each in the shutdown window, and an amplitude of at least 807 mV (slow, code 15).

Two other kicks were tried on the way, and failed. An NMOS kick with its gate driven from VDDC stayed under the limit, but at slow its gate rose too slowly and it sank too little current: the tank at slow, code 15, did not start by the end of KICK. A kick through a 58 fF capacitor from the kit buffer also left the slow tank still: it gave only 10 mV of differential step, and the tank pumped the buffer's output to 1.6 V at fast. We read both runs then as showing that at slow, code 15, the tank decays from a small step and needs the kick's large-signal start, and the kick device was widened to 6u for that reason. That reading was wrong. It came from gear's own damping at 25 ps, and with trapezoidal integration at 5 ps the start bench grows the slow tank at code 15 from a 1 mV step to 400 mV in 51 ns with no kick. The two kicks may have failed for the same artefact, and they were not run again.

The first trim run after the hold level (`signoff sim signoff/rocco.toml trim`, all corners, schematic) failed at slow: the step from code 7 to code 8 was 3.5 % and codes 8 to 15 read uneven frequencies. The divider was 200 kohm with 0.3 pF. At a code change the inner nodes of the units that turn on dump their charge into hlo, which then stayed high for tens of ns; those switches stayed half on and the slow tank lost its oscillation in that gear run (the loop gain near 1 that we read then was gear's damping, so the loss may partly be the same artefact). The divider is now about 11 kohm with 1 pF, so hlo recovers within a few ns, for about 60 uA from VDDC while running (hlo 56, 61 and 68 mV at slow, typical and fast, from an operating point of the bank alone).

## Tank device gates at the terminal limit

The terminal-voltage row counts gate to bulk of every device on the tank and bank nodes. The bank switches and the footer had their gates driven to VDD, which at fast is 1.32 V, the limit itself, and a run at fast, code 15, saw the trim gate lines at 1.324 V settled and 1.337 V at the kick release from the switches' own coupling. Any ripple on a gate held at VDD fails the row. The bank switch gates and the footer gate now come from kit buffers on a rail at 0.93 VDD (rocco_gate), a switched divider with a 2 pF MIM that is on whenever the bias asks for the footer and off in power-down. An operating point of the analog macro (`signoff sim`, schematic) puts the rail at 1.114, 1.003 and 1.222 V at typical, slow and fast, and at 1 mV with EN_A low.

## Drawn core

- The C2 top plate was open at the first extraction. The kit's PCell insets TopMetal1 by 0.36 um inside a 23.4 um MIM but only 0.1 um inside a 19.1 um one, so a strap that overlapped C1's plate by 0.1 um missed C2's. The strap now reaches 0.8 um into the plate.
- DRC found pSD.b, EXTB.b, EXTB.c and Sal.b at the two-segment rhigh of the kick divider. In that PCell the segment spacing is the pitch, so 1 um left a 0.5 um gap. It is now 2 um.
- DRC found V3.b1 and V4.b1. Via arrays larger than 3 by 3 need a wider spacing, so Via2 to Via4 arrays now use 0.29 um.
- The drawn core adds about 31 fF to each drain against the schematic with no wire loads (the estimate had been 8 fF). About 12 fF is drain to own source beside C1, 8 to 9 fF drain to vss, and about 5 fF the larger drains of the single-finger pair units. The bank was re-centred with this figure in hand.
- The first planted fault, a 5 by 23 um Metal3 stub on dn, added 6.5 fF and read 1.06 % at typical, too close to the limit to be a fair test. The planted slip is now a one-sided Metal3 and Metal4 strap under C2 that adds about 20 fF.

## Drawn bank

- The first layout coupled dp to dn with 16.5 fF, because the dn strip of one column ran 2.8 um from the dp strip of the next. Mirroring the odd columns, widening the bus gap to 6 um and narrowing the dn strips where they cross the dp bus brought it to 8.0 fF.
- At the old sizes the extracted bank added 24.6 fF differential at code 0, which would have put code 0 at slow near 2.47 GHz, under the 2.50 GHz limit. The unit MIM went from 4.4 to 4.55 um a side and the fixed crossed pair from 3.0 to 1.2 um, which a trim run at fast on the extracted bank puts at 2.284 GHz for code 15 and 2.819 GHz for code 0.
- LVS found h2 shorted to t2, because the hold inverters sat under the bit lines of the first column on Metal3. They were moved between the line groups of the first two columns.
- DRC found pSD.b at the ring corners (the pSD of crossing ptap PCells ended 0.24 um apart) and an M1.b notch at a PMOS source extension. One pSD rectangle now covers each ring strip, and the extension runs into the rail.
- LVS found the hold-level switch's ptap reaching vss only through the substrate. A Metal1 line now joins it to the ring.
- DRC found TV1.d on the hlo tab, which was drawn from the bounding box of the MIM's TopMetal1, 0.045 um wider than the MIM. The tab is now drawn from the via position.

## Short last pulse when the gate closes at slow

The reset run at slow (`make reset-in-run`, schematic) gave a narrowest CLK_OUT pulse of 42.0 % of the period against the 45 % that the design review asks, where typical and fast gave 49.4 and 49.9 %. The short pulse was the last one before the gate closed after RST_N. The phase bench, extended to drop EN_A and RELEASE together at eight phases, showed it at slow at every phase (33.6 to 35.9 %, extracted core and bank). Saving the gate's nodes showed the cause. To close the gate, LS_x must rise through the set latch's transmission gate within one low phase of c_n. Fed by the retiming flip-flop's 0.3u feedback inverter through 0.5u devices, it reached only 0.6 to 0.8 V in each low phase, and the keeper pulled it back each time c_n rose. It took three low phases, and q_set then fell while c_n was high, which cut that pulse short. Opening the gate needs a falling LS_x, which the NMOS paths carry well, so the wake and phase benches had not shown it. The feedback inverter went to 0.6u and 1.2u and the transmission gate to 1u and 1.5u. The same bench at slow then gave 48.5 % at every phase.

## Integration that damped the tank

Every bench used second-order gear, whose own damping at the benches' 25 ps steps is of the order of the tank's growth rate. On a linear LC tank with a known negative conductance, gear at 25 ps read the frequency 3.2 to 5.2 % low between 2.1 and 2.8 GHz, and it slowed the growth of the slow tank at code 15 from 8.6 to 66 ns. Trapezoidal integration at a fixed 5 ps step reads that tank within 0.064 % in frequency and 0.2 % in growth rate, and every oscillator bench now uses it (tests/test_integration.py checks each bench's own options and steps). The bias and power-down benches read no oscillation and keep gear.

- The operating point of the start bench did not converge at slow with trapezoidal integration and the default tolerances: gmin stepping, source stepping and the transient fallback all failed, ending in "timestep too small". abstol of 1e-11 and vntol of 1e-5 let it converge.
- The wake bench with adaptive steps under tight truncation control ran past 45 minutes. A fixed 5 ps step takes 13.5 minutes at typical.
- A fixed 0.3 fC step charge gave a first peak of 1.14 mV at fast rather than 1 mV. The start bench now scales the charge for each code and corner from a short first run.
- Within one trim run, a code change moved the gate rail, and code 8 still read 0.43 % high 16 ns after the change. The trim bench now runs every code from its own operating point. The trim code is a static pin in use.

## Tank bench on the extracted bank

The first tank run on the extracted bank stopped at its operating point at fast with a singular matrix at xbank.b1_1. The bench probes the inner nodes of each bit's first unit by their schematic names, and the extracted netlist had only generated names for them, so each probe made a new floating node. The bank layout now labels those nodes (a0_1 to b3_1) in the top cell, as the core does for gate and kg.

## No oscillation at slow, hot and low supply

`make crossings` (extracted core and bank) found that at ss, 85 C, VDD 1.08 V, VDDC 0.55 V with the passives at wcs, code 15 does not sustain oscillation: the tank bench reads 23 mV differential 40 ns after the kick and the start bench's 1 mV step never reaches 400 mV. Code 15 has the smallest tank resistance, and there the pair's gm is lowest. The slow corner at 0 C starts in 51 ns, so temperature alone takes the loop gain under 1. More bias current cannot be the fix, because the drain peak at ss, 0 C with the high supplies already reads 1.319 V against the 1.32 V limit. This is not mended. It stands in signoff/pending.

Later runs of the start bench's deck at that crossing, cut to 40 ns with the growth of each code's swing fitted over 5 to 40 ns (extracted core and bank, 6 ps steps), put figures on the loop gain. Code 15 decays with a time constant of 36 ns there, and grows with 15.2 ns at slow (0 C). Three changes were tried:

1. A reference resistor 10 % shorter, which raises the pair's current by about 23 %: code 15 still decays, with 75 ns.
2. The bank switch and footer gate rail at 0.985 VDD rather than 0.93 VDD, for less switch resistance at code 15: it decays with 59 ns.
3. The footer gate alone at VDD: it decays with 41 ns.

VDDC at 0.65 V rather than 0.55 V, with nothing else changed, turns the decay into growth with 92 ns. The headroom of the pair at the low VDDC is therefore the strongest lever, and more current is a weak one, because it also raises the gate and the sources. The drain's DC level is VDDC less about 20 mV, the sources sit near 50 mV, and the gate at 0.72 V at that crossing. Lowering the pair's overdrive (a wider pair at the same current) or regulating the amplitude, so the bias can be raised without the cold, high-supply drain peak, would change the drawn core and the band. The row stands in signoff/pending with its best figure, a decay with 75 ns (the first change), and none of the three changes is kept.

## Runs of the first whole CI on the extracted blocks

The clean-clone CI run at 8fe6e31 (44 minutes) ended SIGNOFF FAIL for three reasons, each mended or listed:

- The start bench at slow did not finish within its 16 minutes. The bench minutes had been set from schematic runs, and the extracted core with eight or more simulations in parallel runs about twice as slow. Every long bench now has about twice its CI wall time.
- The planted outbuf fault was not counted as caught, because the outbuf measurement exited with an error when a stage never settled, and a run with no value is not a failing row. An unsettled stage is now reported as settling no earlier than the end of the record (75 ns after enable, a lower bound), so the row fails with a figure.
- The duty row at slow under mismatch failed in 5 of 20 samples. The cause and fix are in the next section.

## Duty cycle at slow under mismatch

The clean-clone CI run at 8fe6e31 read the duty cycle at slow in 20 mismatch samples (extracted core and bank) as 44.84 to 54.16 % in 16 of them, a CLK_OUT at a half or a quarter of the tank frequency in three, and no clock at all in one. Saving the tank and the buffer's nodes in sample 10 showed the first cause: the kick left 80 mV across the tank, which then grew with a time constant near 11 ns and reached the swing at which the first stage toggles the squaring stages (about 0.65 V differential at slow) only after 25 ns, so the gate had not opened by the end of the 30 ns record. The bench now starts the tank near its settled swing with a differential charge at the kick's release, and reads the last 10 ns of 26 ns.

With every sample clocking, the spread remained: 44.99 to 55.32 %, sigma 2.5 %, two samples outside the limits (`signoff sim signoff/rocco.toml duty --corner slow --samples 20`, extracted core and bank). The duty cycle at each node of the buffer over the 20 samples gave c_n 52.1 % with sigma 0.8, the gate's output the same with sigma 1.0, and CLK_OUT sigma 2.5: the driver's first three stages set most of the spread. Each takes 60 to 80 ps at slow, and in one sample the mismatch of the 0.5u/1u and 1.2u/2.4u devices made the path of a rising edge 26 ps slower than that of a falling one, 6 % of the period. The kit draws each device's threshold offset with a sigma inversely proportional to the square root of its area, and its length offset as a fixed 2 nm. Longer devices (1.5 times the length and width) left CLK_OUT at 65 % in one sample, because the ratio of the PMOS and NMOS delays moved. Twice the width in the first three stages gave sigma 1.56 %, three times 1.47 % with the mean moved to 51.5 %, and twice the width with the latch's output devices at 1.5 times gave sigma 1.48 % and 46.9 to 53.1 %. That last is the design now: the same 20 samples at slow read 46.79 to 53.24 %, sigma 1.54 % (duty bench, extracted core and bank, 6 ps steps).


## CI over 30 minutes

The clean-clone CI run at 8fe6e31 took 44 minutes, and the run at 3d39be5 35 minutes, against 30. The folders of the first run showed eight runs starting at once and the others as runs ended, in an order that is neither the configuration's nor that of the bench minutes, and that the single power run (19 minutes) started late and ended last, with the three wake runs (21 to 28 minutes each) the longest. The cost of every oscillator bench is its number of fixed time steps times the macro's size, so the changes cut steps:

- Every oscillator bench but the output block's moved from 5 to 6 ps steps. The known-answer test then reads the linear tank within 0.093 % in frequency at 2.8 GHz and 0.28 % in growth rate (within 0.1 % and 5 %), where 6.5 ps reads 0.109 %.
- The KLU solver took 31 s where the default took 36 s on the same duty run.
- The trim bench starts each code with a differential charge rather than the kick, and runs 16 ns rather than 24 ns.
- The start bench stops once both codes have passed 0.4 V, so tt and fast run about 31 ns of the 150 ns record.
- The duty bench runs 26 ns rather than 30 ns.
- The three configurations run side by side in `.ci/run`.

Single runs on the extracted core and bank, with other runs beside them: trim at slow 5 minutes (18 in the first CI run), tank at fast 7.7 minutes (15), start at slow 5 minutes (13.4 alone) and at fast 1.5 minutes, power at tt 12.5 minutes (19), wake at tt 13.1 minutes (26).

- The wake run at slow then stopped in its measurement with "time is not increasing". At the CLK32 edge at 62.5 ns, which is off the 6 ps grid, ngspice wrote seven rows with one printed time. The measurement now keeps the last row at each time and still fails if time goes back.

The whole of `.ci/run` on a clean clone at ee78491, with an empty HOME, then took 26.0 minutes: 1.7 minutes to install, build and test, 23.6 minutes for the benches of rocco.toml and 44 s for its planted fault, with rocco_core.toml and rocco_bank.toml beside it. The power run still started tenth and ended last (13.4 minutes from 10.1 minutes).

## Cut clock pulses in the sequencer

The sequencer's own testbench (`seq` bench, first run) read 1346 failed checks on the RTL that the wake bench had co-simulated until then. Two causes were found, and each fix alone left failures (982 and 364).

- The hold term of the CLK32 gate did not look at EN. A one-period EN pulse that rises in the half period after the sequencer has returned to OFF lets the gate close at the falling edge with EN high and the first synchroniser stage still 0. When EN falls a period later the gated clock is cut, and the gate opens again into a runt that clocks the second stage, so CHARGE starts a cycle early on that runt. The hold term now also requires EN low.
- The count kept its value in OFF after EN dropped early in CHARGE, KICK or SETTLE. The short pulse at the next rise of EN then decremented it, so a flip-flop other than the first synchroniser stage changed on a cut pulse. The count is now cleared whenever the next state is OFF.

The gate netlist was regenerated (69 to 72 cells). In the CI run at 4d551bb the pd bench at fast read 1.148 uA (1.200 uA at ee78491), and the wake and power figures did not move (588.6 ns and 4.197 mW at tt).

In the stock flow, `write_sdc` drops `set_disable_inferred_clock_gating` between steps, so the gating check on EN (a hold slack of -13.7 ns) came back at later steps. The constraint is a false path from EN to the gate's enable pin instead, because EN rising while CLK32 is high is the accepted short pulse and EN never falls while the gate depends on it.

## Model amplitude with the paper's divider

The first model bench solved eqs. 8, 11 and 15 as written, with the level-1 fit taken with the source at ground and n from the capacitors alone (eq. 1). Against the kicked tank on transistors at the same corner (extracted core and bank) it read 11.6 % at tt, 28.3 % at slow and 12.6 % at fast, where slow code 15 gave 875 mV against 682 mV, and the frequency came out 1.2 to 3 % low. In the transistor run n is 0.248 and 0.262 at tt (codes 0 and 15), against 0.284 and 0.311 in the model. The paper takes the source impedance of C2 as far below that of the device, but here the admittance of C2 less L2 is 17 to 25 mS against about 15 mS looking into the source, so the device loads its own divider.

1. n taken from the fundamental KCL at the source node with the device current in it, so n is complex: n and the frequency now agreed, but the amplitude error grew to about 20 % at tt and 30 % at fast, and slow code 15 found no oscillation.
2. The same, with the level-1 fit taken in the core's own terminal set-up (gate at VG, source and drain swept, bulk at ground), so the fit holds the body effect of the source swinging about ground: 7.3, 9.3 and 10.1 % at tt, slow and fast, which meets the row.

The bench still prints the eqs. 8, 11 and 15 amplitude in its log beside the loaded solve.

## Model bench traps

- With the configuration's KLU option in the header, `.noise` gave no noise vectors and no error. The noise deck sets `.options sparse` after the header.
- At slow, code 15, gmin and source stepping failed and ngspice fell back to a transient operating point. Every later deck of the bench starts from the code-0 solution as `.nodeset`.
- pytest's `approx` has an absolute tolerance of 1e-12 by default, so checks on noise densities near 1e-22 passed whatever the value. A wrong closed form for the thermal term passed this way. Every check on a small quantity now sets `abs=0`.

## Phase noise at the hot, low-VDDC vertices

The first map over every vertex (`make range-window` at 2f3b1e8, Runs outside CI) put the phase noise outside -105 dBc/Hz at five vertices, all at 85 C with VDDC 0.55 V and bcs passives, the worst -99.7 dBc/Hz at ff, VDD 1.32 V, code 0 (model estimate). The swing is smallest there (521 mV differential in the model), and two things cost it: the gate node carried the bias's noise through a 160 kHz VG filter, and at code 0 the off units' 18 kohm hold resistors took as much from each drain as the tank's own loss. The VG filter resistor is now 1 Mohm and the hold resistors about 89 kohm. The model bench at that vertex then reads -107.7 dBc/Hz, with the gate node at 8.5 nV/rtHz at 1 MHz rather than 35 (`signoff sim crossings/vertices_rocco.toml model --corner ff_132_055_85_bcs`, extracted core and bank, L1 still 6 nH). The design target of 3 dB inside the limit is still missed there by 0.3 dB.

## Hold resistors that loaded the tank

The inner nodes of every bank unit were held through 18 kohm rhigh. In an off unit they swing with the drains, so those resistors loaded each drain with 629 uS at fast, code 0 (440 uS at typical, 347 uS at slow), against 107 to 219 uS at code 15 (bank bench, extracted bank). The hold resistors are now rhigh 0.5u with six segments of 4 um (about 89 kohm), drawn partly under the unit MIMs, and the bank bench reads 126, 87 and 69 uS per drain at code 0 at fast, typical and slow, with code 15 unchanged. A longer body gains little in silicon, because the distributed capacitance of a 0.5 um rhigh sets its loss near 15 uS from about 27 um on, while the kit's model lumps that capacitance at the two ends and reads a long body's loss too low.

The change cost the band and the start at slow:

- The longer resistors carry more capacitance at the inner node, and the lower loss lets code 0 swing further. Code 0 fell from 2.532 to 2.499 GHz at slow and from 2.757 to 2.696 GHz at fast (trim bench, extracted core and bank), so trim_high missed by 1 MHz. About 0.7 % of that is the added capacitance, by the bank bench's AC figures, and the rest the larger swing. L1 is now 5.85 nH rather than 6 nH. With the inductor's series resistance set by Q at 2.4 GHz, the tank resistance at a given capacitance does not depend on L1, so this moves every code up by 1.3 % and leaves the loop gain.
- Code 15 at slow went from 94.5 to 98.6 ns in the start bench, against a limit of 100 ns. With the old bank and the new trim-line MIMs it stays at 94.5 ns, so the bank causes it, most likely through the 1.65 fF it adds at code 15. This is not isolated.
- Without the damping at code 0, the terminal figure at fast is now the drain peak at code 0 (1.297 V, where the trim-line spike had set 1.307 V), and at 0 C with the high supplies the drain reaches 1.374 to 1.387 V. That end is left to the amplitude limit of Design for the whole operating range.

## An operating point that a small change breaks

With L1 at 5.88 nH the trim bench's operating point at slow failed at code 11 (gmin stepping, source stepping and the transient fallback all ended in "timestep too small"), while 5.85, 5.9 and 6 nH converged at that code. More iterations, more gmin steps or a larger gmin did not help. We took 5.85 nH. The macro's operating point is fragile, so a failed run after any change is looked at before the change is judged.

## Bank skew from the shared diffusion

Every unit had its DP side on the switch's shared middle diffusion and its DN side on the two outer ones, and the DN strips ran on to the outer bus. The extracted bank loaded DP with 128.4 fF and DN with 149.2 fF at code 0 at typical (skew -20.7 fF, -3.3 fF at code 15). Seven units now have the middle diffusion on DN (four of the MSB, two of bit 2 and one of bit 1, each set centred on the array). Running the DP strips at full width up to the edge of the DN bus still left 2.1 fF more on DN, so the strips and buses are now drawn alike for both nets, and the buses went to the 2 um minimum because 4 um buses added 3.4 fF between DP and DN. The skew now reads -1.66 and -0.52 fF at codes 0 and 15 at typical and -1.77 fF at slow, against 6 fF in the bank_balance row. The residue at code 0 is the single LSB unit.

## Trim-line spike at the kick's release

The terminal figure at fast (1.3067 V) was trim line tg3, coupled through the switch gates that are on when the drains step at the kick's release, on a line held by one sg13g2_buf_1 with 10 fF. Each trim line now has a MIM to vss of 50 fF per switch it drives (50 fF to 0.4 pF), which holds tg3 to 1.2468 V at fast, 23 mV over the rail. A first sizing of about 110 fF per switch (0.9 pF on tg3) held it to 1.2352 V but pulled the vgl rail down 0.31 V at a code change from 7 to 8 at typical, because the rail's 2 pF charges the MIM of a line that rises. 0.4 pF on tg3 pulls it down 0.22 V (0.11 V with no MIM).

## Inner nodes after a code change

A run outside CI of the bank with the gate block, drains swinging 0.45 V at 2.4 GHz and the code stepped from 7 to 8 and back, showed the inner nodes settling within 10 % in 11 to 47 ns from fast to slow, with the old and the new hold resistors alike. A unit that turns off sits below -0.05 V for 20 to 48 ns. The hold inverters (0.5u/0.5u, the PMOS with only VDDC of gate drive) set this, not the resistors. Devices of 0.13 um length brought it to 17.5 ns at typical and 8 ns at fast but left slow at 45 ns, so they stay. This is not mended. The datasheet requires TRIM to be static while the macro runs.

## An amplitude limit that the review broke

The first plan for the cold, high-supply end (Design for the whole operating range) held the drain peak under 0.93 VDD with a loop on the footer gate. A reviewer who had no part in it showed ten faults by transistor runs (cases A1 to A10 of the design review): the footer starts fully on, so every cold wake-up passes 1.32 V for 15 to 40 ns; the peak detector carries a 54 to 103 mV offset; a VDD-based target regulates at tt and slow too and brings VDD's noise onto the frequency; the plant's envelope spans 0.59 to 5.45 ns. The plan was changed before anything was built, and the limit is not built yet.

## Model traps met on the range map

- At ss, VDD 1.08 V, VDDC 0.65 V, 0 C, wcs, the model's operating-point deck fails ("timestep too small"), so that vertex has no model figure. Not mended.
- At four vertices the model's amplitude passes alternate between two swings 0.1 to 0.4 % apart. The window retries with passes damped by one half, which reaches the same fixed point.
- Two ngspice runs side by side in one folder rewrote `.spiceinit` at the same time, and one run at fast read a cut file and loaded no device models. The file is now written under a temporary name and renamed into place.

## Start bench at fast after the 1 Mohm filter

The first clean-clone CI run with the 1 Mohm VG filter (commit 233efc3) gave no core_startup figure at fast. The start bench prints its figure only when VG sits within 1 mV of the replica, summed over both codes, to catch an operating point that failed and fell back to a transient. At fast, 85 C, leakage into VG through the 1 Mohm resistor holds VG about 2.3 mV under the replica in each macro (4.6 mV summed), where 100 kohm gave a tenth of it. The tank itself grew as before (27.9 ns). The guard now allows 10 mV, since a failed operating point leaves VG tens of mV away and still moving, which the 1 mV drift check also catches. The growth bench has the same guard.

## Operating point of the wider pair

With the pair at 72u/0.2u and the floorplan wire loads, on the schematic, the trim bench's operating point at slow failed at code 10 ("singular matrix" at dp during gmin stepping, then source stepping and the transient fallback). A run of that code's operating point alone converged with `rshunt=1e12` and failed with a nodeset on VG or with fifty gmin and source steps. The option is now in the [spice] options of rocco.base.toml. 1 Tohm on each node carries about 1 pA at 1.2 V. In the CI run at 842099d, with the 36u pair, it moved core_startup at slow from 97.46 to 97.69 ns and no other figure by more than 0.1 %.

## Floating wire loads in the model's tank

The model bench builds the tank's load from rocco_analog without the core and the inductors. Once the macro carried wire loads on the sources, the centre tap and the kick gate, those loads were left on nets that nothing else in the load reached, and the model's AC run failed in source stepping at typical. The load now leaves out a wire load whose nets the remaining blocks do not reach. The model's tank therefore lacks 8 fF on each source (0.5 % of C2's 1.64 pF per side) and the kick gate's 9 fF.

## Drawn core with the 72u pair

- DRC found TV1.d at the C2 island after the sp bus grew to 3 um. The island's TopVia1 array went from one row to three, and the TopMetal1 that stopped 0.35 um below the stack's top edge then enclosed the top row by only 0.35 um. The TopMetal1 now runs to the top edge of the stack.
- The first redraw of the planted dn strap had its Metal3 part under C2 joined to nothing, because the Via3 array sat only on the dn bus. Magic extracted it as a floating net, which still moved core_balance but not as the fault describes. The Metal3 and Metal4 under C2 are now one stack with their own Via3 array.

## C1 and C2 at the smaller sizes

- With C1 at 18.1 um and C2 at 22.2 um, a core that only changed the PCell sizes and centred each capacitor where the old one stood failed LVS and DRC (TM1.b five times, MIM.e four times). Every strap to a plate was drawn at fixed coordinates. The centred plates moved 0.5 to 0.6 um away from them, and the kit's TopMetal1 inset inside the MIM grew from 0.1 to 0.23 um on C1. The TopMetal1 straps then stopped 0.19 to 0.53 um short of the plates and 0.3 um from the MIM edge, and the Metal5 joins to the bottom plates of C1P and C1N opened too, which cut the dp and dn pins off from the pair.
- C1 is now placed by its inner edge and C2 by its top edge, which keeps the dp island, the sp tab and the sp island where they were. Each strap is drawn from the PCell's own TopMetal1 and Metal5 and ends 0.8 um inside the plate, and only the straps to the pins grow.

## Band and start of the wider pair

The 72u pair's drains and the floorplan loads narrowed the band. On the extracted core and bank with the 4.55 um bank units, code 0 at slow over code 15 at fast was 1.090, where both ends 1 % outside the band need 1.109. With 5 um units the ratio was 1.123, but code 15 at ss, 85 C, VDD 1.08 V, VDDC 0.55 V grew with a 206 ns time constant (start bench on the schematic: 87 ns, against 31 ns with 4.55 um units). With the inductors' Q fixed at 2.4 GHz the tank resistance falls with the total capacitance, and the larger units also lose more in their switches. The design now takes three smaller steps together: 4.8 um units, C1 and C2 10 % smaller at the same ratio, and a replica of 1/30 of the pair (17 % more current, which alone took that time constant from 206 to 34 ns). On the extracted core and bank the ratio is 1.118, and code 15 starts in 41.7 ns at slow and 85.9 ns at that vertex, which meets the 100 ns row but not the 80 ns target of the range.

## Amplitude limit, first cut

The first rocco_alc (peak detector on the drains, a target from the reference current, an integrator into the footer gate and an attack comparator that clamps the gate at a footer replica's level) held the settled drain peak on the schematic (1.165, 1.264 and 1.285 V at slow, tt and fast) but missed in three ways.
- At 0 C, VDD 1.32 V and VDDC 0.65 V the kick transient reached 1.374 to 1.386 V. The cold tank grows from 1.15 to 1.33 V in about 1 ns, while detector, comparator, clamp and plant need about 3 ns. A faster comparator (16.5 uA tail), a smaller hold, a larger clamp and a doubled mirror left the peak at 1.36 to 1.39 V.
- The loop rang with a period of about 12 ns and about 35 mV, and a fifth of the integrator current did not damp it. With the ring, the model bench's transistor tank was still moving by 1.09 % after its longest record at tt.
- The target rose with VDD, because the reference current grows about 20 % from 1.08 to 1.32 V, so code 0 regulated even at 85 C with the low supplies. A follower rail at 0.6 VDD to offset it clipped the hold under the target.
A rail of 32 kohm Thevenin for the follower drains sagged to 0.81 V under the crest current, and the loop never regulated until the rail was made stiffer.

## Amplitude limit, second cut

Since no feedback catches the cold tank, the second cut starts the footer limited: FASTCHG presets the footer gate to the clamp, and once running the gate rises only while the peak is under the target. On the extracted core and bank the cold, high-supply peak fell to 1.240 V at tt and 1.139 V at fast for code 0, but stayed at 1.317 V at slow. With the kick logic added for the weak tank, code 15 at ss, 85 C and the low supplies no longer reached 400 mV within the start bench's 105 ns, where the same pair without the block started in 85.9 ns. This cut is not merged.

## The wider pair without the limit

With the 72u pair, the replica at 1/25.7 and no amplitude limit, the tank bench at fast read a terminal figure of 1.482 V, code 0's drain, against 1.297 V with the 36u pair. So the wider pair cannot go in ahead of the limit, and the macro keeps the 36u pair, the 4.55 um bank units and L1 at 5.85 nH until both are ready together.

## Duty cycle at code 15 under mismatch

The duty bench at slow with code 15 in place of code 8 (`signoff sim signoff/rocco.toml duty --corner slow --at code=15 --samples 20`, extracted core and bank) put 7 of 20 samples outside 45 to 55 %. Three gave no CLK_OUT edge at all, at 429, 489 and 542 mV of differential tank swing, one ran at half the tank frequency at 596 mV, and the others read 28.3 to 55.6 %. Two faults met there. The first stage of the output block toggled the squaring stages only from about 0.6 V of differential swing at slow, while the amplitude row guarantees 400 mV. And code 15 at slow has a loop gain just above 1, so its swing falls by about 5 mV for each mV that VG loses, and the bias block's mismatch spread VG with a sigma of 12.9 mV at slow. The duty row ran code 8 alone, where the swing is about 1 V, and no bench that reached code 15 sampled mismatch, so neither showed.

Taking each group of the bias block's devices out of mismatch in turn (bias bench at slow, 20 samples) split VG's spread into the NMOS mirror of the reference (10.9 mV), its PMOS pair (7.8 mV), the replica's own threshold (6.6 mV), the replica's mirror (1.2 mV) and the reference resistor (0.4 mV). The constant-gm loop amplifies the NMOS mirror's ratio error. The reference now has three parallel cells on longer PMOS units (1.8u/0.45u), its NMOS mirror 42u/2u, and the replica three 1.4u/0.2u fingers at the same current density. VG's sigma fell to 4.3 to 4.5 mV at the three corners, and code 15's swing at slow to 591 to 709 mV over the same 20 samples. This costs about 260 uW at tt.

On the way, three attempts failed:

- Longer NMOS mirror devices moved nominal VG unevenly over the corners (4u/4u: -3, -13 and -24 mV at slow, tt and fast), because MN1 and MN2 sit at different drain voltages in weak inversion and that error grows with VDD. Longer PMOS units tilt the same way. A W/L of 7 for each NMOS cell tilts the other way, and with the reference resistor at 3.7 kohm nominal VG is within 0.5 mV of its former value at the three corners and within 2 mV at seven vertices of the ranges.
- With the wider NMOS mirror the old start-up sense device (2u/0.5u) no longer held the start node low, so the kick device kept adding to the reference current. It is now one cell of the mirror (14u/2u), and the start node sits under 10 mV at every corner.
- PMOS units at 0.6 um slowed the reference's start to 47 ns at slow, and a wider kick device made it slower still. The units are 0.45 um, and the start takes 25 ns at slow.

The output block was the larger part. A new bench drives it alone with a clean differential sine through 200 ohm a side (outbuf_sine); the runs below are at slow, 400 mV peak, without mismatch unless they say so.

- Split gates on the first stage alone (each gate on its own capacitor, biased 0.4 of the way from the output level to its rail) raised the first stage's swing, but the cross-coupled pair on the squaring stage's outputs held its state: no clock at 0.3 and 0.4 V at 2.8 GHz, with s_p swinging 0.29 to 0.80 V and c_n stuck low. Without that pair the block clocked from 0.3 V at 2.07 GHz but not at 2.75 GHz, and under mismatch one of 8 samples read 44.3 % at 2.07 GHz and all 8 failed at 2.75 GHz.
- A plain AC-coupled self-biased second stage held 48.2 to 51.1 % over 8 samples at 2.07 GHz, but gave 16 rises in 26 periods at 2.55 GHz: at its own trip point at slow it carries too little current.
- With the second stage split as well, the block clocked from 0.3 V up to 2.75 GHz, but CLK_OUT read 42.9 to 48.0 %: c_n was within 1 % of 50 %, and the driver's rising edge came about 10 ps late at slow. A wider PMOS in the driver's second stage centred it.
- Over 20 samples at 2.55 GHz the duty cycle still spread with a sigma of 2.3 %. Runs with only one group of devices in mismatch put it on the first two stages (1.4 %), the clock stage (0.9 %), the gate and latches (0.9 %) and the driver (1.6 %). Doubling the driver's first three stages brought the sigma to 1.8 %. Stronger cross-coupling on the clock stage made it worse (2.6 % over 12 samples), so it was not kept.
- That block passed the sine rows, but the start bench at slow found code 15 below 400 mV at the end of its 105 ns record. An AC run of the enabled block put 56 to 62 uS of loss on each drain at slow, against about 20 uS for the former single-gate stage: the boosted stage's gain, lagging at 2 GHz, turns its gate-drain capacitance into a conductance. Longer bias resistors raised it, and smaller coupling capacitors or a smaller first stage left 42 to 51 uS. The smallest MIM from each gate to the opposite output cancels that current, and the drains now see -4 to -2 uS at slow, and code 15 at slow starts in about 84 ns. Neutralising only the PMOS gates left 27 uS and code 15 again short of 400 mV. The neutralised stage swings less, which put the duty cycle at 400 mV and 2.55 GHz at 44.0 to 52.8 % (mean 47.8 %); a 1.5 times wider second stage and a slightly wider driver PMOS brought it back to the centre.
- In 3 of 140 runs of the whole macro under mismatch, and in the start bench at slow without mismatch once the neutralising capacitors were in, the operating point found no solution ("timestep too small"). Both self-biased stages sit at mid-rail in an operating point, so c_p and c_n can too, and at slow the transmission gates that they drive are then off. A node set on those nodes mended some failing runs and not others, and so did 200 gmin steps (3 of 6) and the default solver in place of KLU (3 of 4). Resistors across the transmission gates mended the 2 runs that they were tried on, and an ideal 1 uA into c_p the 5. A 0.15u/2u trickle into c_p with the default solver still left 2 of 16 operating points at slow without a solution; a 0.15u/0.5u trickle left none of 32, at codes 8 and 15. The clean-clone CI run at ae10df9 then met two more: the start bench at slow without mismatch, and the duty bench at tt, sample 8. The block's own node voltages at tt with the tank quiet, given to the solver as a node set inside the block, mended both, and are kept.
