Design review
=============

The plan was reviewed before any design work, by reading and by hand calculation, and a second reading of the plan and the specification added cases S1 to S4. Cases C1 to C12 come from a review of the first circuit: its netlists, its benches, the logs of a whole CI run, and runs of the analog macro at the three corners with and without the kick. Cases V1 to V10 come from a review of the design closed at its corners, which ran the tank and start benches at vertices of the specification's ranges that the sign-off corners leave out. Cases W1 to W5 come from a reading of the plan for the whole range, and cases A1 to A10 from transistor runs of the change in Design for the whole operating range by a reviewer who had no part in it. Cases U1 and U2 come from runs of the built macro as a user would set it. Every finding below changed the plan, the circuit or its documents. The last column names the bench or test that covers the case, or says plainly that it is not built yet. Open items stand in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A voltage-biased pair at a small overdrive and large n settles far above the planned amplitude. The drain peak reaches 1.45 to 1.73 V against the 1.32 V terminal limit, the sources and bank inner nodes are forward-biased, and the core takes about 4 mW. Lowering VG does not bring the amplitude down before oscillation stops.
     - high
     - Smaller n, larger overdrive and L1 = 6 nH, with the window checked by the phasor solver before sizing.
     - ``tank`` bench at every corner, codes 0 and 15 (largest terminal pair voltage with drain-bulk, kick drain-gate, source and bank inner minima). ``power`` bench at typical. ``make window`` prints the solver's window per corner, and the ``model`` bench compares the solver's amplitude with a kicked tank on transistors at every corner (row ``model_amplitude``).
   * - R2
     - In power-down, both buffer inputs pulled to VSS make the cross-coupling inverters fight the main inverters, tens of uA at fast, 85 C.
     - high
     - The first-stage inputs are parked at opposite rails, in the state that the cross-coupled pair holds.
     - ``pd`` bench at every corner, current per rail and both first-stage output levels.
   * - R3
     - Kit flip-flops and the kit clock gate cannot retime a 2.4 GHz clock at slow, and a single-ended gate skews the duty cycle.
     - high
     - Full-rate transistor-level gate on both phases ahead of the single-ended point, RELEASE synchronised by kit flip-flops on a divide-by-4 clock, driver with balanced edges.
     - ``wake`` bench at every corner: the narrowest CLK_OUT pulse after READY (row ``release_pulse``, at least 45 % of the period), runt pulses (row ``runts``, none) and the swing (row ``function``). ``duty`` bench at every corner and 20 mismatch samples. ``make phase-sweep`` (outside CI, results in Runs outside CI) releases the clock at 8 phases of the divide-by-4 sampling clock and stops it at the same phases.
   * - R4
     - The trim range has no corner margin. Code 0 falls under 2.50 GHz at slow and code 15 sits 2 MHz from 2.30 GHz at fast.
     - high
     - Code 0 at least 2.65 GHz and code 15 at most 2.16 GHz at typical with every parasitic included, LSB about 20 fF per side.
     - ``trim`` bench at every corner, 16 codes, on the extracted core and bank. ``make crossings`` runs the passives against the transistors outside CI (the crossing table in Runs outside CI).
   * - R5
     - In power-down, CLK32 keeps toggling the sequencer's flip-flops, 6 to 12 uA against 2 uA.
     - high
     - CLK32 is gated ahead of every flip-flop while the sequencer is in OFF.
     - ``pd`` bench at fast, 85 C, with CLK32 at 32 MHz with real edges, averaged over ten periods.
   * - R6
     - A reset in RUN stops the tank mid-period and the last gated pulse is a runt, and oscillator-domain flip-flops in an unknown state can open the gate before READY.
     - high
     - RST_N clears RELEASE at once, the analog blocks act on EN_A after at least 3 ns, the oscillator-domain synchroniser is cleared while EN_A is low and the gated clock rests low.
     - ``wake`` bench at every corner counts the CLK_OUT pulses before READY (row ``pulses_before_ready``, none). ``make reset-in-run`` (outside CI, results in Runs outside CI) runs the whole macro with the oscillator-domain flip-flops set at the start, RST_N and EN dropped in RUN and EN raised again 100 ns later.
   * - R7
     - Four CHARGE cycles cannot start the reference and charge VG at slow, so the kick fires with the pair off and the first clean edge comes after 1 us.
     - high
     - CHARGE of 8 cycles with a larger fast-charge leg, SETTLE of 8 cycles.
     - ``bias`` bench at every corner prints VG at the end of CHARGE and its distance from the final value. ``wake`` bench at slow.
   * - R8
     - C1 from drain to source forms a common-mode Colpitts near 5.7 GHz against the source capacitance while the gates sit on the VG capacitor.
     - medium
     - Both gates reach the VG capacitor through one kit resistor of about 3 kohm at the pair.
     - ``tank`` bench applies a common-mode kick to both codes and prints the common-mode decay at every corner, on the extracted core and bank.
   * - R9
     - The CI time was asserted, not computed. A 1.2 us wake run could reach the 30-minute time-out.
     - medium
     - Wake run from EN at 10 ns to 40 cycles after the first clean edge, duty from a kicked start, each bench's minutes set from a measured wall time.
     - The timed ``signoff run`` of CI. Wall times and steps per cycle are recorded in the README.
   * - R10
     - The bias start-up row was defined from EN while its bench runs the bias block alone from EN_A.
     - low
     - The figure is measured from EN_A.
     - ``bias`` bench.
   * - S1
     - The gate enable comes from a kit flip-flop on the divide-by-4 clock and reaches the full-rate latches at a phase that moves with the corner, so the first CLK_OUT pulse can be a runt. A fall of EN_A in RUN does the same.
     - high
     - Two full-rate transistor flip-flops on the rising edge of c_n retime the enable after the kit flip-flops. They are cleared by the delayed enable, so a fall of EN_A also passes through them.
     - ``wake`` bench at every corner, row ``release_pulse``: the narrowest CLK_OUT pulse after release as a share of the final period, at least 45 %. ``make reset-in-run`` and ``make phase-sweep`` cover the stop after a reset.
   * - S2
     - Gating CLK32 with the raw EN sends cut pulses to state flip-flops that are changing, when EN falls after the synchroniser has loaded ones or when STOP moves to OFF.
     - high
     - The gate stays open until the state is OFF and both synchroniser flip-flops are 0. That hold term is registered on the falling edge of the gated clock and set by RST_N.
     - Row ``logic_bench`` (``seq`` bench): every high pulse of the gated clock must start on a CLK32 rise and end on a CLK32 fall, except the pulse that EN's rise starts, on which only the first synchroniser stage may change. The bench found two more ways to cut a pulse (Design failures, "Cut clock pulses in the sequencer"), both mended in the RTL. The ``wake`` and ``pd`` benches run the changed sequencer.
   * - S3
     - The amplitude window holds only at 2.4 GHz. The inductor's fixed series resistance makes Rp follow the square of the frequency, so slow code 15 may not start and fast code 0 passes the voltage limit.
     - high
     - The window is solved at slow code 15 and fast code 0 with a loop gain of at least 1.2 at both, and the design point was moved.
     - ``make window`` at both trim ends, on the extracted core with the model bench's own fits. ``tank`` and ``trim`` benches at every corner on the transistors.
   * - S4
     - Opening the footer at shutdown while the tank still swings can push the drains above 1.32 V, and the tank row covered only enable to settled.
     - medium
     - At shutdown VG ramps down over about 11 ns and the footer opens only after VG is below VT - 0.1 V.
     - ``tank`` bench runs through the fall of EN_A, prints the shutdown peak (``pair_shutdown``) and includes it in ``v_pair_max_v``.
   * - C1
     - Second-order gear at the benches' steps damps and slows an oscillation: a 2.06 GHz tank at 25 ps decays with 11.5 ns, frequencies read 0.3 to 0.7 % low, and the tank at slow, code 15, seemed not to start by itself.
     - high
     - Every oscillator bench uses trapezoidal integration at a fixed 6 ps step (5 ps for the output block's bench), proven on a linear LC tank with a known negative conductance.
     - ``tests/test_integration.py`` runs that tank from 2.1 to 2.8 GHz with each oscillator bench's own options and steps, read from the deck and the configuration: frequency within 0.1 %, growth rate within 5 %.
   * - C2
     - A start-up bench can measure the simulator: a step through ``.ic`` loads the inductors, and a bias settled by a CHARGE transient lets its residue grow first.
     - high
     - The bias comes from a checked operating point and the step is a 20 ps charge pulse into the drains with no inductor current. Its first peak is printed.
     - Row ``core_startup`` (``start`` bench), codes 0 and 15 at every corner.
   * - C3
     - The duty row sampled mismatch at typical only, and the added benches would take CI past 30 minutes.
     - high
     - Duty runs 20 samples at each corner. The power, duty, tank, start, trim and phase benches start from an operating point. The duty and trim benches start the tank near its settled swing with a differential charge, the start bench stops once both codes have passed 0.4 V, the benches use 6 ps steps and the KLU solver, and the three configurations run side by side. At slow under mismatch the duty cycle then read 44.99 to 55.32 %, set by the mismatch of the driver's first stages; they were doubled in width.
     - Row ``duty`` at every corner. The timed ``.ci/run``, with each bench's wall time in the README.
   * - C4
     - Gate to bulk of the bank switches, the footer and the kick device was left out of the terminal figure, and the trim gate lines reached 1.337 V at fast.
     - high
     - The bank switch and footer gates run from a rail at 0.93 VDD (``rocco_gate``). The kick gate was already at 0.93 VDD.
     - Row ``terminal_voltage`` (``tank`` bench) counts those pairs and prints the group that sets the figure.
   * - C5
     - The self-biased first stage once rang at 370 MHz and once ran as a relaxation oscillator at slow with a quiet tank, and no row showed its stability.
     - medium
     - A short bench of the output block alone.
     - Row ``buffer_stability`` (``outbuf`` bench) at every corner, and the planted fault ``outbuf_strong_cross_coupling``.
   * - C6
     - The generated gate netlist joined two outputs through a 0 V source.
     - low
     - Synthesis buffers an output that shares a net with another with a kit buffer, and the generator refuses joined ports.
     - ``tests/test_gates.py`` and ``make check-gates``.
   * - C7
     - The pair that sets the terminal figure and the drain peaks were not reported.
     - low
     - Print them.
     - ``tank`` bench.
   * - C8
     - The drawn core and bank add capacitance to a band whose fast end sat about 0.1 % from 2.30 GHz.
     - high
     - The extracted capacitance of both blocks was measured and the bank re-centred (unit MIM 4.55 um, fixed pair 1.2 um).
     - Rows ``trim_low``, ``trim_high`` and ``trim_step`` on the extracted core and bank at every corner, and ``make crossings`` with the passives against the transistors.
   * - C9
     - The crossings of the specification's ranges were never run.
     - medium
     - ``make crossings`` runs each block's shortest bench at five crossing corners outside CI.
     - Runs outside CI, crossing table.
   * - C10
     - The trim and wake benches differed by 0.6 % at code 8, because of gear's phase error.
     - medium
     - C1.
     - Code 8 from the trim, duty and wake benches, compared in the README.
   * - C11
     - The tank bench's minima read the zero mask, so a forward-biased inner node would not show.
     - medium
     - Minima and maxima are taken over the kept windows only.
     - ``tank`` bench.
   * - C12
     - The first wording of core_balance measured through the source inductors, where the drain admittance crosses zero near the operating gm.
     - medium
     - Both sources and the gate node are held at their operating points, which leaves a mean near 0.6 pF.
     - Row ``core_balance`` (``core`` bench, signoff/rocco_core.toml) and the planted fault ``core_dn_strap``, about 20 fF on dn.
   * - V1
     - At 85 C with VDD 1.08 V, VDDC 0.55 V and wcs passives, code 15 does not start at ss, tt or ff (23, 79 and 173 mV after the kick), and at 0 C with VDD 1.32 V and VDDC 0.65 V the drain reaches 1.332 V (ff, wcs) and 1.321 V (tt). More reference current does not start the hot end and raises the cold end.
     - high
     - The window is mapped over every vertex with the model and the transistors' growth rate (``make range-window``). The change is a wider pair for the hot end and an amplitude limit acting on the footer for the cold end (Design for the whole operating range). The wider pair is built and starts code 15 at that hot vertex in 85.9 ns on the extracted core and bank, and the limit is built in two cuts, but neither is merged, because the pair alone passes 1.32 V at fast and the limit does not yet hold the cold end at slow.
     - ``make range-window`` and ``make crossings`` (Runs outside CI). Rows ``amplitude_hot_low``, ``core_startup_hot_low`` and ``terminal_voltage_cold_high`` of signoff/rocco.toml, listed in ``signoff/pending`` where they miss.
   * - V2
     - The macro level has no wire load on DP, DN, SP, SN, VG, the kick gate, the trim lines, the footer gate or EN_D. 10 fF per drain at slow takes code 0 from 2.532 to 2.514 GHz and code 15's start to 108 ns.
     - high
     - Loads from a stated floorplan (Design for the whole operating range, section Floorplan wire loads), added together with the change, because without the wider pair they fail core_startup at slow.
     - Built with the wider pair, not merged (``macro_wire_loads`` in ``signoff/pending``). Once merged, rows ``trim_high``, ``trim_low`` and ``core_startup`` at every corner.
   * - V3
     - The gate node's noise at fast is 35.6 nV/rtHz at 1 MHz, 82 % of it the reference loop's 1/f, which the 160 kHz VG filter barely attenuates, so phase_noise keeps 0.7 dB.
     - medium
     - The VG filter resistor is 1 Mohm (16 kHz corner) with the fast-charge bypass kept, and the model bench prints the gate node's noise.
     - ``model`` bench at every corner prints ``gate_noise_nv_rthz``. The ``bias`` bench prints VG at the end of CHARGE, and the ``wake`` bench VG at READY and its drift to the end of the run.
   * - V4
     - The off units' hold resistors load each drain with 742 uS at fast, code 0, close to the tank's own loss.
     - medium
     - The hold resistors are about 89 kohm (rhigh in six segments under the unit MIMs): 126 uS per drain at fast, code 0. L1 went to 5.85 nH to give back the band that their capacitance and the larger swing took.
     - The ``bank`` bench prints the bank's conductance per drain at codes 0 and 15, and the ``model`` bench the tank's loss.
   * - V5
     - The terminal figure at fast (1.3067 V) is trim line tg3 at the kick's release, coupled through the switch gates onto a line with one sg13g2_buf_1 and 10 fF.
     - medium
     - Each trim line has a MIM of 50 fF per switch in rocco_gate, which holds tg3 at 1.2468 V at fast.
     - Row ``terminal_voltage`` (``tank`` bench) with the group that sets it printed.
   * - V6
     - The extracted bank loads DN with 143.7 fF and DP with 123.5 fF at code 0, because every unit's DP side is the shared middle diffusion.
     - medium
     - Seven units have the middle diffusion on DN, and the strips and buses are drawn alike for both nets: the skew is -1.66 fF at code 0 at typical.
     - Row ``bank_balance`` of signoff/rocco_bank.toml, codes 0 and 15, extracted bank.
   * - V7
     - An EN pulse shorter than one CLK32 period cuts the sequencer's gated clock.
     - medium
     - Not mended yet. A latch-based clock gate and sub-period EN pulses at every phase in the testbench are planned with the integration work.
     - Not built yet (``seq_short_en_pulse`` in ``signoff/pending``).
   * - V8
     - No figure covers the mismatch between the bias replica and the pair.
     - low
     - The duty bench's samples draw the mismatch of every device, the replica included, and print the settled differential amplitude of each sample.
     - ``duty`` bench, ``amp_diff_mv`` over the 20 samples at each corner.
   * - V9
     - On a fresh clone ``make sim`` fails until the layouts are built, the README has no set-up section, and ``.ci/run`` stops on a Python that refuses system-wide installs.
     - low
     - Not mended yet.
     - Not built yet (``fresh_machine_setup`` in ``signoff/pending``).
   * - V10
     - The model's split of the 1 MHz noise is wrong at tt. A quasi-static estimate on the transistors puts most of it in the gate node's noise through a frequency pushing of 75 to 165 MHz/V, where the phasor's gate term nearly vanishes.
     - medium
     - The model bench measures the pushing on the transistors (the kicked tank with 50 nA into and out of the gate node) and takes the worse of the phasor total and the total with the quasi-static gate term.
     - ``model`` bench at every corner prints ``kv_common_codeN_mhz_v``, both gate terms and both totals. The planted fault ``bias_filter_cap`` still fails ``phase_noise`` at slow and fast.
   * - W1
     - Bias current cannot start the hot, low-supply vertex, and the model's loop gain over-reads the transistors (1.34 against about 1.08 at slow, code 15).
     - high
     - The hot end gets gm from a wider pair at the same current. The map prints the transistors' growth time constant beside the model's loop gain, and the start criterion is that growth.
     - ``make range-window`` with the 40 ns growth runs. Row ``core_startup_hot_low`` at slow and tt.
   * - W2
     - A loop on VG either settles behind the VG filter or puts its own noise on VG.
     - high
     - The amplitude limit acts on the footer gate, not on VG, and VG keeps its filter.
     - Built, not merged (``amplitude_limit`` in ``signoff/pending``).
   * - W3
     - One amplitude target at every vertex puts the settled cold end near the edge of oscillation, and the plant gain spreads 13:1.
     - high
     - The limit regulates the drain peak only where the swing passes it, at a settled loop gain of at least 1.15, and its stability is to be shown at the cold and hot vertices.
     - Built, not merged: the loop bench (VDDC step and target step at both vertices) showed a 12 ns ring on the first cut (``amplitude_limit`` in ``signoff/pending``).
   * - W4
     - A loop that the operating point does not settle forces every settled bench to simulate its settling.
     - high
     - The operating point is the loop's start state, and the limit acquires within about 20 ns of the swing reaching its target. The second cut presets the footer gate to its current limit while FASTCHG is high, which the tank bench's kick run starts from.
     - Built, not merged (``amplitude_limit`` in ``signoff/pending``). The timed ``.ci/run``.
   * - W5
     - ``at`` cannot move the passives, so the worst cold vertex (ff, wcs) is out of CI's reach, and the tank bench's own common-mode kick adds to the terminal figure.
     - medium
     - A terminal row at slow with the cold, high-supply ``at`` as well, and ``make crossings`` over the whole grid on every change to the core, the bank or the bias.
     - Row ``terminal_voltage_cold_high`` at slow, tt and fast. ``make crossings``.
   * - A1
     - At 0 C with VDD 1.32 V and VDDC 0.65 V every wake-up passes 1.32 V: with the footer fully on at the kick, code 0 reaches 1.32 V within 0.74 ns (0.40 ns at ff, wcs) and 1.369 V settled, and the peak falls under 1.32 V only once the footer gate is under about 0.69 V, so a loop starting from its high rail leaves 15 to 40 ns above the limit.
     - high
     - A fast-attack path from the detector that pulls the footer gate down within about a nanosecond once the peak passes the target plus a margin, with the slow integrator behind it. Built: the cold tank grows from 1.15 to 1.33 V in about 1 ns, faster than detector, comparator and clamp (about 3 ns), and the kick transient still reached 1.374 to 1.386 V. The second cut presets the footer gate to its current limit during CHARGE and reached 1.240 V at tt and 1.317 V at slow (Design failures).
     - Not merged (``amplitude_limit``). Row ``terminal_voltage_cold_high`` on the tank bench, kick through settle.
   * - A2
     - The drain followers conduct only at the crest while the target follower carries DC, so the hold node sits 54 to 103 mV under the target follower's output for a crest exactly at the target (0 and 85 C, several sizes and currents), and the loop would settle at 1.28 to 1.33 V.
     - high
     - The detector offset is budgeted over PVT and amplitude and taken off the target, or the target follower runs at the crest current.
     - Built, not merged: benches/alc.sp drives the block alone with anti-phase sines at 2.1, 2.4 and 2.7 GHz and prints the offset at four amplitudes (-133 to -37 mV over the corners on the first cut). Mismatch samples not run.
   * - A3
     - A target of 0.93 VDD makes the loop regulate almost everywhere (1.116 V at tt against natural peaks of 1.225 and 1.191 V), and at ss, 85 C, VDD 1.08 V, VDDC 0.65 V, wcs, code 15 it would regulate at a loop gain of about 1.08, under the 1.15 of the plan.
     - high
     - The target is a fixed level near 1.2 V taken from the bias reference, independent of VDD, so the loop acts only where the natural peak is high.
     - Built, not met: the first cut's target rose about 20 % with VDD through the reference current, and code 0 regulated at 85 C with the low supplies (``amplitude_limit``).
   * - A4
     - The plant varies from 3.4 V/V with a 0.59 ns envelope (tt, 0 C, high supplies, code 0) to 4.7 V/V with 5.45 ns (ss, 85 C, VDD 1.08 V, VDDC 0.65 V, wcs, code 15), so an integrator tuned on a 1.2 ns envelope has about 19 degrees of margin at the slow plant, and one with 45 degrees there is too slow at the cold end.
     - high
     - Stability checked at the measured plant extremes, with the fast-attack path of A1 and the fixed target of A3, which removes the slow plant near onset.
     - Built, not merged: benches/alc_loop.sp prints the settling time, the overshoot and the smallest swing after the VDDC and target steps at both vertices. The first cut rang (12 ns period, about 35 mV) and did not settle.
   * - A5
     - A 40 mV VDDC step at the settled cold end raises the drain peak by 87 mV within 2 ns, 2.2 times the step, before the loop can act.
     - high
     - The regulated peak, with offset and mismatch, at or under about 1.23 V.
     - Built, not merged: the VDDC step of benches/alc_loop.sp.
   * - A6
     - The drain troughs reach -0.04 to -0.19 V, so followers with their drains on VDD see 1.36 to 1.51 V from gate to drain.
     - high
     - The follower drains sit on a rail at or under about 1.1 V, and the new devices join the tank bench's terminal groups.
     - Built, not merged: the followers' drains sit at 0.8 VDD (1.06 V at 1.32 V) and their pairs are in the tank bench's edge group on the branch. Row ``terminal_voltage``.
   * - A7
     - With the replica at 2.8u and the fast-charge replica left at 2.8u, VG ends CHARGE 42 to 67 mV high and keeps it through the 10 us filter.
     - medium
     - The fast-charge replica is two units of the main replica (4.8u with the 2.4u replica of the pair at 1/30).
     - Built with the wider pair, not merged. The ``bias`` bench's VG error at the end of CHARGE.
   * - A8
     - The model solves the voltage-biased amplitude, so where the loop regulates it would read 27 to 33 % high against the transistors.
     - medium
     - The model takes the smaller of its natural amplitude and the regulated one, with the footer as a current limit, and computes the phase noise there.
     - Built: the model bench drives the block with its bias by sines at the drains, finds the drain peak where its current into the footer gate changes sign, and raises the sources until the solution meets it (1.128 V in a run at tt on the schematic of the branch alc, early in its second cut, with code 0 held from 1392 to 1104 mV). It runs only where the macro holds the block. Row ``model_amplitude`` at every corner, and tests of the crossing and of the raised sources in tests/test_model_bench.py.
   * - A9
     - A target of 0.93 VDD with the loop's bandwidth above 1 MHz gives a VDD pushing of 22 to 44 MHz/V, so 300 nV/rtHz on VDD costs -107 to -101 dBc/Hz at 1 MHz.
     - medium
     - The target comes from a VDD-independent node filtered at about 10 kHz, and the model bench prints the VDD pushing.
     - Not met yet: the first cut's target rises with VDD (A3). ``model`` bench at every corner.
   * - A10
     - Where the loop regulates, the trim (16 ns), duty (26 ns) and power records end before a 20 to 60 ns acquisition, and longer records break the CI time.
     - medium
     - Fast acquisition through the A1 path, or the settled benches start the footer gate at its regulated value found by a short first run in the same bench.
     - Built, not merged: the preset of W4 starts the settled benches near the regulated state. The timed ``.ci/run`` and settled-swing checks in the trim and duty benches.
   * - U1
     - The cold drain miss was given at VDD 1.32 V only, though 1.08 V fails too, and RST_N had no power-up rule, though the sequencer's flip-flops power up in any state.
     - medium
     - Datasheet and open items corrected.
     - Datasheet, RST_N and Limitations.
   * - U2
     - Slow, code 15, mismatch: CLK_OUT stopped or left 45 to 55 % in 7 of 20 samples; the buffer needed 0.6 V, mismatch left 429 mV.
     - high
     - Split-gate first two stages; larger bias reference and replica.
     - Rows ``duty_code15``, ``duty_low_swing``, ``cycles_low_swing``, ``second_stage_stability``.
