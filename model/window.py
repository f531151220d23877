"""Amplitude window of the core per corner, from the phasor solver.

Reads the level-1 fits that scripts/tables.py writes (build/tables/CORNER/
level1.json) and solves the design point of model/design.py at trim codes 0
and 15. The MIM capacitors take the corner's 10 % shift; device and wire
capacitance are lumped with them, which overstates the shift a little.
"""

import argparse
import json
import sys
from pathlib import Path

from model import design
from model.phasor import solve

ROOT = Path(__file__).resolve().parent.parent

# Window bounds of the plan (Core and tank)
MIN_AMP_DIFF_SLOW = 0.5
MAX_DRAIN_PEAK_FAST = 1.25
MIN_LOOP_GAIN = 1.2


def load_fit(tables, corner):
    path = tables / corner / "level1.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run python3 scripts/tables.py first")
    return json.loads(path.read_text())


def window(tables):
    rows = []
    for corner in design.CORNERS:
        fit = load_fit(tables, corner)
        for code in (0, 15):
            s = solve(design.device(fit), design.tank(fit, corner, code))
            rows.append({"corner": corner, "code": code, "vg": fit["vt"] + design.OVERDRIVE,
                         "f_ghz": s.f / 1e9, "n": s.n, "rp": s.rp, "loop_gain": s.loop_gain,
                         "amp_diff": s.amp_diff, "drain_peak": s.drain_peak,
                         "source_min": s.source_min, "power_mw": s.power * 1e3,
                         "pn_1mhz": s.pn_1mhz, "residual": s.residual})
    return rows


def checks(rows):
    found = []
    for r in rows:
        if r["corner"] == "slow":
            found.append((f"slow code {r['code']} differential amplitude >= {MIN_AMP_DIFF_SLOW} V",
                          r["amp_diff"] >= MIN_AMP_DIFF_SLOW))
        if r["corner"] == "fast":
            found.append((f"fast code {r['code']} drain peak <= {MAX_DRAIN_PEAK_FAST} V",
                          r["drain_peak"] <= MAX_DRAIN_PEAK_FAST))
        found.append((f"{r['corner']} code {r['code']} loop gain >= {MIN_LOOP_GAIN}",
                      r["loop_gain"] >= MIN_LOOP_GAIN))
        found.append((f"{r['corner']} code {r['code']} solver residual < 1e-3",
                      r["residual"] < 1e-3))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=ROOT / "build" / "tables")
    args = parser.parse_args()

    rows = window(args.tables)
    print("| corner | code | VG (V) | f (GHz) | n | Rp (ohm) | loop gain | 2A (V) "
          "| drain peak (V) | source min (V) | core power (mW) | PN 1 MHz estimate (dBc/Hz) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r in rows:
        print(f"| {r['corner']} | {r['code']} | {r['vg']:.3f} | {r['f_ghz']:.3f} | {r['n']:.3f} "
              f"| {r['rp']:.0f} | {r['loop_gain']:.2f} | {r['amp_diff']:.3f} | {r['drain_peak']:.3f} "
              f"| {r['source_min']:.3f} | {r['power_mw']:.2f} | {r['pn_1mhz']:.1f} |")
    print()
    failed = 0
    for text, ok in checks(rows):
        print(f"{'met ' if ok else 'MISS'} {text}")
        failed += not ok
    print(f"window: {failed} of the checks missed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
