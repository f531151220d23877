"""Amplitude window of the core at one corner, from the phasor solver at the
extracted core's operating point; run by make window and make range-window through signoff."""

import sys

from measure.waveform import MeasureError
from model import characterise, netlist, phasor, sweep
from model.spice import SimulationError

# Window bounds of the plan (Core and tank)
MIN_AMP_DIFF_SLOW = 0.5
MAX_DRAIN_PEAK_FAST = 1.25
MIN_LOOP_GAIN = 1.2

# The solver's first pass, and the relaxation of the passes that follow where
# the plain passes alternate between two swings. The fixed point is the same.
FIRST_AMPLITUDE, FIRST_N, FIRST_FREQUENCY = 0.4, 0.3, 2.4e9
RELAXATION = 0.5
DAMPED_PASSES = 40
MIN_AMPLITUDE = 0.05

OUT = characterise.ROOT / "build" / "model"


def checks(corner_name, code, solution):
    found = []
    if corner_name == "slow":
        found.append((f"slow code {code} differential amplitude >= {MIN_AMP_DIFF_SLOW} V",
                      solution.amp_diff >= MIN_AMP_DIFF_SLOW))
    if corner_name == "fast":
        found.append((f"fast code {code} drain peak <= {MAX_DRAIN_PEAK_FAST} V",
                      solution.drain_peak <= MAX_DRAIN_PEAK_FAST))
    found.append((f"{corner_name} code {code} loop gain >= {MIN_LOOP_GAIN}", solution.loop_gain >= MIN_LOOP_GAIN))
    found.append((f"{corner_name} code {code} solver residual < 1e-3", solution.residual < 1e-3))
    return found


def first_pass_gain(corner, code):
    """Loop gain at the solver's first pass, for a code whose amplitude has no solution."""
    vgs = corner.op["vg"] - corner.op["vs"]
    vds = corner.op["vd"] - corner.op["vs"]
    window = sweep.swing_window(vgs, vds, FIRST_N, FIRST_AMPLITUDE)
    fit = sweep.fit(*corner.sweep, corner.pair.width / corner.pair.length, window)
    tank = characterise.tank(corner, code, FIRST_FREQUENCY)
    return phasor.loop_gain(characterise.device(corner, fit), tank, phasor.frequency(tank))


def damped_solve(corner, code):
    """The model bench's passes (characterise.solve), each moving the swing and n
    only part of the way to the last solution."""
    vgs = corner.op["vg"] - corner.op["vs"]
    vds = corner.op["vd"] - corner.op["vs"]
    frequency, amplitude, n = FIRST_FREQUENCY, FIRST_AMPLITUDE, FIRST_N
    for _ in range(DAMPED_PASSES):
        window = sweep.swing_window(vgs, vds, n, amplitude)
        fit = sweep.fit(*corner.sweep, corner.pair.width / corner.pair.length, window)
        solution = phasor.solve(characterise.device(corner, fit), characterise.tank(corner, code, frequency))
        if abs(solution.f - frequency) < 1e6 and abs(solution.amplitude - amplitude) < 1e-3 * amplitude:
            return solution
        frequency = solution.f
        amplitude += RELAXATION * (max(solution.amplitude, MIN_AMPLITUDE) - amplitude)
        n += RELAXATION * (solution.n - n)
    raise MeasureError(f"code {code}: amplitude did not settle over {DAMPED_PASSES} damped passes")


def solve(corner, code, note):
    """A solution and how it was found (1 plain, 2 damped), or None and the loop gain."""
    try:
        return characterise.solve(corner, code), 1
    except MeasureError as error:
        note(f"{error}; passes damped by {RELAXATION}")
    except ValueError as error:
        note(f"code {code}: no amplitude solution ({' '.join(str(error).split())})")
        return None, 0
    try:
        return damped_solve(corner, code), 2
    except (MeasureError, ValueError) as error:
        note(f"code {code}: no amplitude solution ({' '.join(str(error).split())})")
        return None, 0


def main():
    setup = characterise.from_environment()
    corner = characterise.characterise(setup)
    lines = ["| corner | code | VG (V) | f (GHz) | n | Rp (ohm) | loop gain | 2A (V) "
             "| drain peak (V) | source min (V) | core power (mW) | PN 1 MHz estimate (dBc/Hz) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    found = []
    figures = {"vg_v": corner.op["vg"]}
    for code in characterise.CODES:
        s, solved = solve(corner, code, setup.note)
        if s is None:
            gain = first_pass_gain(corner, code)
            setup.note(f"code {code}: loop gain {gain:.3f} at the first pass")
            lines.append(f"| {setup.corner} | {code} | {corner.op['vg']:.3f} | | | | {gain:.2f} "
                         f"| no solution | | | | |")
            found.append((f"{setup.corner} code {code} amplitude solved", False))
            figures.update({f"solved_c{code}": 0, f"loop_gain_c{code}": gain})
            continue
        lines.append(f"| {setup.corner} | {code} | {corner.op['vg']:.3f} | {s.f / 1e9:.3f} | {s.n:.3f} "
                     f"| {s.rp:.0f} | {s.loop_gain:.2f} | {s.amp_diff:.3f} | {s.drain_peak:.3f} "
                     f"| {s.source_min:.3f} | {1e3 * s.power:.2f} | {s.pn_1mhz:.1f} |")
        found += checks(setup.corner, code, s)
        figures.update({f"solved_c{code}": solved, f"loop_gain_c{code}": s.loop_gain, f"f_c{code}_ghz": s.f / 1e9,
                        f"amp_diff_c{code}_mv": 1e3 * s.amp_diff, f"drain_peak_c{code}_v": s.drain_peak,
                        f"source_min_c{code}_v": s.source_min, f"pn_c{code}_dbc": s.pn_1mhz})
    lines.append("")
    lines += [f"{'met ' if ok else 'MISS'} {text}" for text, ok in found]
    missed = sum(not ok for _, ok in found)
    lines.append(f"Phase noise figures are estimates from the phasor model, extracted core at {setup.corner}.")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"window_{setup.corner}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"window_missed = {missed}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, netlist.NetlistError, ValueError, RuntimeError) as error:
        sys.exit(f"window: {error}")
