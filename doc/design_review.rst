Design review
=============

The plan was reviewed before any design work, by reading and by hand calculation, and a second reading of the plan and the specification added cases S1 to S4. Cases C1 to C12 come from a review of the first circuit: its netlists, its benches, the logs of a whole CI run, and runs of the analog macro at the three corners with and without the kick. Every finding below changed the plan or the circuit. The last column names the bench or test that covers the case, or says plainly that it is not built yet. Open items stand in ``signoff/pending`` under the key given.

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
