"""Amplitude window of the core at one corner, from the phasor solver at the
extracted core's operating point; run by make window through signoff."""

import sys

from measure.waveform import MeasureError
from model import characterise, netlist
from model.spice import SimulationError

# Window bounds of the plan (Core and tank)
MIN_AMP_DIFF_SLOW = 0.5
MAX_DRAIN_PEAK_FAST = 1.25
MIN_LOOP_GAIN = 1.2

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


def main():
    setup = characterise.from_environment()
    corner = characterise.characterise(setup)
    lines = ["| corner | code | VG (V) | f (GHz) | n | Rp (ohm) | loop gain | 2A (V) "
             "| drain peak (V) | source min (V) | core power (mW) | PN 1 MHz estimate (dBc/Hz) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    found = []
    for code in characterise.CODES:
        s = characterise.solve(corner, code)
        lines.append(f"| {setup.corner} | {code} | {corner.op['vg']:.3f} | {s.f / 1e9:.3f} | {s.n:.3f} "
                     f"| {s.rp:.0f} | {s.loop_gain:.2f} | {s.amp_diff:.3f} | {s.drain_peak:.3f} "
                     f"| {s.source_min:.3f} | {1e3 * s.power:.2f} | {s.pn_1mhz:.1f} |")
        found += checks(setup.corner, code, s)
    lines.append("")
    lines += [f"{'met ' if ok else 'MISS'} {text}" for text, ok in found]
    missed = sum(not ok for _, ok in found)
    lines.append(f"Phase noise figures are estimates from the phasor model, extracted core at {setup.corner}.")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"window_{setup.corner}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"window_missed = {missed}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, netlist.NetlistError, ValueError, RuntimeError) as error:
        sys.exit(f"window: {error}")
