# Design for the whole operating range

The design closed at the three sign-off corners fails at two ends of the specification's ranges. Code 15 does not start at 85 C with VDD 1.08 V, VDDC 0.55 V and wcs passives, at any process, and the drain passes 1.32 V at 0 C with VDDC 0.65 V (tt and ff). These runs used the tank and start benches on the extracted core and bank at commit 2f3b1e8, 6 ps trapezoidal steps:

| vertex (process, VDD, VDDC, temperature, passives) | amplitude, code 0 / 15 | largest terminal pair | core start, worse code |
|---|---|---|---|
| ss, 1.08, 0.55, 85 C, wcs | 786 / 23 mV | 1.027 V | no growth to 400 mV in 150 ns |
| tt, 1.08, 0.55, 85 C, wcs | 803 / 79 mV | 1.038 V | no growth in 150 ns |
| ff, 1.08, 0.55, 85 C, wcs | 805 / 173 mV | 1.049 V | no growth in 150 ns |
| tt, 1.08, 0.55, 85 C, typical | 772 / 514 mV | 1.037 V | 101.6 ns |
| ff, 1.32, 0.65, 0 C, wcs | 1401 / 1152 mV | 1.332 V (drain, code 0) | |
| tt, 1.32, 0.65, 0 C, typical | 1388 / 1225 mV | 1.321 V (drain, code 0) | |
| ff, 1.32, 0.65, 0 C, bcs | 1340 / 1284 mV | 1.325 V | |

A fixed bias cannot serve both ends. At the hot, low-supply end, more reference current does not start code 15 (Design failures, "No oscillation at slow, hot and low supply"), and at the cold, high-supply end today's current already passes the limit.

## Levers measured on the transistors

We ran the start bench's deck for 40 ns at ss, 85 C, VDD 1.08 V, VDDC 0.55 V, wcs passives (the hot, low-supply vertex) and a settled-tank deck at the two cold, high-supply vertices, with the core and bank as schematics and 55 fF of estimated wire load on each drain. Both decks were copies of the start bench with the sizes as parameters, run once from commit 2f3b1e8 (6 ps trapezoidal steps) and not kept in the project. On the extracted core and bank the same hot vertex decays with 36 ns, and the schematic with 55 fF reads 46 ns, so that load stands in for the drawn blocks. The growth time constant is fitted to the envelope between 20 and 40 ns (negative for a decay). The peaks are the settled drain peaks of the kicked tank, which read about 30 mV under the tank bench's enable-to-settled figure.

| change (everything else as drawn) | code 15 growth, hot low | drain peak code 0, tt cold high | drain peak code 0, ff cold high wcs |
|---|---|---|---|
| none | -46 ns | 1.292 V | 1.306 V |
| L1 8 nH | -32 ns | | |
| C1 0.70 pF per side rather than 0.55 pF | +26 ns | | |
| pair 54u/0.3u at the same current | +85 ns | | |
| pair 72u/0.2u at the same current (replica 2.8u) | +7.6 ns | 1.365 V | 1.380 V |
| pair 72u/0.2u and C1 0.70 pF | +6.7 ns | | |
| pair 72u/0.2u, VG 51 mV lower (replica 4.2u) | | 1.346 V | 1.359 V |
| pair 72u/0.2u, VG 84 mV lower (replica 5.6u) | | 1.325 V | |
| pair 72u/0.2u, footer gate held at 0.55 V (tail limited) | -33 ns | 1.125 V | 1.273 V |
| pair 72u/0.2u, footer gate held at 0.50 V | no oscillation | no oscillation | 1.161 V |

With the inductor's fixed series resistance, the tank resistance at a given frequency does not depend on L1 when the capacitance stays, so L1 is no lever on its own. The pair's gm at a fixed current is the strong lever at the hot end. At 72 um and the same current the overdrive falls by about 100 mV, gm/ID rises and gds stays, so code 15 grows with 7.6 ns where it decayed with 46 ns. The same change raises the cold drain peak by about 73 mV, because the lower gate moves the triode edge of the drain trough down.

At the cold end, VG is a weak lever: 84 mV less VG lowers the peak by only 40 mV, since the trough that ends the swing is VG - VT and falls with it. Limiting the pair's DC current at the tail is a strong lever (1.97 mA in place of 3.99 mA takes the peak from 1.364 to 1.125 V at tt, cold, high supply), but a fixed limit costs the hot end its headroom (a footer at 0.55 V raises the sources from 42 to 111 mV there and code 15 decays). So the limit must act only where the swing is large.

## The change

1. **Pair at a lower overdrive.** The pair becomes 72u/0.2u (ng 8) and the replica 2.8u/0.2u, with the same reference and mirror, so the pair's current stays near 2 mA per side at tt and its overdrive falls by about 100 mV. The drawn core is redrawn with the same point-symmetric array of 9 um units, twice as many.
2. **Amplitude limit on the footer.** A new schematic block, rocco_alc, holds the drain peak under a target (0.93 VDD in this first plan, 1.228 V at VDD 1.32 V, changed after the review) by acting on the footer gate, and sits idle with the footer fully on wherever the swing is smaller. The footer then limits the pair's DC current only at the cold, high-supply end.
3. **Band re-centred** for the pair's added drain capacitance, by C1, C2 and the bank's unit and fixed sides, with the wire loads of the floorplan below.

### rocco_alc

| pin | direction | function |
|---|---|---|
| dp, dn | input | tank drains, sensed by two NMOS source followers into a hold node |
| vgl | input | rail at 0.93 VDD from rocco_gate, the target |
| foot_req | input | the bias block's footer request; low clamps the footer gate to VSS |
| foot | output | footer gate |
| vdd, vss | supply | |

- Peak detector: two source followers with their gates on DP and DN and their sources on one hold capacitor with a small bleed current. Its output sits one Vgs under the larger drain peak.
- Target: a third follower of the same size and current, gate on vgl. The difference between the two follower outputs is the drain peak's excess over 0.93 VDD, and the Vgs of the followers cancels to their mismatch.
- Error amplifier: a transconductance stage from the two follower outputs into the footer gate node, whose own capacitance (and a small added MIM) is the loop's integrator. The stage runs from a rail at or under 0.93 VDD, so the footer gate never sits at the terminal limit, and its highest output turns the footer fully on, as the buffer of rocco_gate does today.
- Power-down: foot_req low pulls the footer gate to VSS and turns off the followers' and the amplifier's currents, so the footer opens only after VG has fallen, as today (design review S4).

A decoupling MIM of about 2 pF is added from the source tap (stap) to VSS, so that the pair's even-harmonic current still has a path when the footer runs as a current source.

### Operation

In the operating point and at the start of every wake-up the tank is quiet, so the detector sits far under the target, the amplifier is at its high rail and the footer is fully on: the start-up state is the one of today's design with the wider pair. When the swing passes the target, the amplifier lowers the footer gate until the footer's saturation current limits the pair's DC current. At the hot, low-supply end the swing stays under the target, so the loop stays saturated and costs no headroom.

| quantity | target |
|---|---|
| regulated drain peak | 0.93 VDD, at most 1.25 V at every vertex with the follower mismatch included |
| smallest regulated differential amplitude | at least 500 mV (VDD 1.08 V, VDDC 0.65 V: peak 1.004 V, about 0.70 V differential) |
| acquisition | within 20 ns of the swing reaching the target, so the settled benches read a settled tank |
| loop stability | phase margin at least 45 degrees at the cold, high-supply vertex and at the lowest plant gain where it regulates, with the tank's envelope (about 1.2 ns) and the detector inside the loop |
| settled small-signal loop gain of the tank where the loop regulates | at least 1.15 |
| current | under 50 uA from VDD while enabled, none in power-down |

### Wake-up

The sequence does not change. CHARGE (8 CLK32 cycles) charges VG with the footer request high and the footer fully on, KICK starts the tank, and SETTLE (8 cycles, 250 ns) leaves the loop ten times its acquisition time before RELEASE.

### Noise

VG keeps its filter, and the new block puts nothing on VG. Where the loop regulates, the footer gate carries the amplifier's and the reference divider's noise inside the loop's bandwidth. The footer then runs as a tail current source, so its low-frequency noise modulates the amplitude and, through the sources' DC level, the frequency. The model bench measures the frequency pushing of VG and of the footer gate on the transistors and takes the worse of its phasor and quasi-static estimates, so this term is printed at every corner.

### Cost in CI

Every bench that reads a settled figure starts from the operating point with the footer fully on. Where the loop regulates, the tank first grows past the target and is pulled back within about 20 ns, inside the records of the trim (16 ns from a charge start near the settled swing), duty (26 ns), tank (70 to 85 ns after the kick) and power benches. The trim record may need a few ns more at the cold corners that CI does not reach. The new block adds about 20 devices to each macro, a few percent of the step cost.

### Budgets

| budget | before | with the change |
|---|---|---|
| active power, typical | 4.20 mW | about 4.3 mW (wider replica's share, the block's 50 uA) |
| power-down current, fast, 85 C | 1.148 uA | plus the leakage of the block and the wider pair, about 0.1 uA |
| drain peak, every vertex | 1.332 V | at most 1.25 V |
| code 15 growth, hot low supply | -36 ns (decay) | under 13 ns (start within 80 ns) |

## After the review

A reviewer who had no part in the plan worked cases through it on a copy of the circuits with the wider pair, the 2 pF on stap and 55 fF on each drain (cases A1 to A10 of the design review). The wider pair holds at the hot end: code 15 grows with 6.9 ns at ss, 85 C, VDD 1.08 V, VDDC 0.55 V, wcs, and with 7.5 ns with the floorplan loads. The amplitude limit as written above does not. The plan is changed as follows before anything is built:

- The target is a fixed level near 1.2 V from the bias reference, filtered as VG is, not 0.93 VDD. With 0.93 VDD the loop regulated at tt and at the slow corner, at a loop gain near 1.08 at the hot end with VDDC 0.65 V, and put VDD's noise on the frequency (A3, A9).
- The regulated peak, offset and mismatch included, stays at or under 1.23 V, because a 40 mV VDDC step raises the settled cold peak by 87 mV before the loop acts (A5). The drain followers conduct only at the crest, which leaves a 54 to 103 mV offset against a DC-biased target follower, so that offset is budgeted over PVT and amplitude (A2).
- A fast-attack path pulls the footer gate down within about a nanosecond once the peak passes the target by a margin, with the slow integrator behind it. Without it the footer starts fully on and the cold tank passes 1.32 V for 15 to 40 ns after every kick (A1), and no single integrator serves both the 0.59 ns and the 5.45 ns envelope that the plant shows (A4).
- The follower drains sit on a rail at or under about 1.1 V, since the drain troughs reach -0.19 V (A6). The fast-charge replica goes to 5.6u with the main one (A7).
- The model takes the smaller of its natural amplitude and the regulated one (A8), and the settled benches either acquire within their records through the fast path or start the footer gate at its regulated value (A10).

## As built

The wider pair and the amplitude limit are built but not merged into the macro, which keeps the 36u pair. They live on the branches whole-range (pair, band, floorplan loads, drawn core) and alc (the limit on top of it).

The pair went in with the floorplan loads. On the extracted core and bank it narrowed the band, since its drains and the loads add fixed capacitance, so three steps came with it: bank units of 4.8 um, C1 and C2 10 % smaller at the same ratio, and a replica of 1/30 of the pair (17 % more current). With the inductors' Q fixed at 2.4 GHz the tank resistance falls with the total capacitance, so larger bank units alone (5 um) stopped the hot end again. With L1 at 5.59 nH, the trim bench read code 0 at 2.539 GHz at slow and code 15 at 2.279 GHz at fast, and the start bench, run with L1 at 5.22 nH before the band was centred, 41.7 ns at slow and 85.9 ns at slow with 85 C and the low supplies (extracted core and bank, runs outside CI).

The limit's first cut held the settled peak but could not catch the cold tank after the kick and rang with a 12 ns period. The second cut presets the footer gate to a current limit while FASTCHG is high. It held the cold, high-supply peak to 1.240 V at tt and 1.139 V at fast but left 1.317 V at slow, and its kick logic stopped code 15 from starting at the hot, low-supply vertex (Design failures). Without the limit the wider pair reads 1.482 V at fast, so neither can be merged alone.

The model bench already takes the limit where the macro holds it (A8). It drives the block and its bias with sines at the drains, finds the drain peak at which the block's current into the footer gate changes sign, and raises the sources of the phasor solution until its peak meets that level.

## Floorplan wire loads

The macro level carries wire loads from this placement: the drawn core in the middle, the bank on its drain side, the four inductors around them, the output block beside the bank, the bias, gate drive and the new block on the other side. Each net's load is its length times 0.15 fF/um (Metal3 to Metal5 over the substrate, with neighbours).

| net | run | load |
|---|---|---|
| DP, DN | core to bank and to L1, about 70 um each | 10 fF each |
| SP, SN | core to L2, about 50 um | 8 fF each |
| stap | L2 centre tap to the core's footer, about 50 um | 8 fF |
| VG | bias to the core's gate resistor, about 100 um | 15 fF |
| kick gate | driver to the core, about 60 um | 9 fF |
| TRIM lines | gate drive to the bank, about 100 um | 15 fF each (10 fF already in rocco_gate) |
| footer gate | rocco_alc to the core, about 60 um | 9 fF |
| EN_D | bias to the bank, the output block and the gate drive, about 200 um | 30 fF |
