#!/usr/bin/env python3
"""Table of the model's window and the transistors' growth at every vertex of a range run."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

from scripts.datasheet_inputs import InputError, log_figures, read_figures, run_label

CODES = (0, 15)

# DESIGN TARGETS AT EVERY VERTEX
START_FROM = 1e-3
START_TO = 0.4
START_TIME = 80e-9
MIN_GROWTH_PER_US = 1e-6 * math.log(START_TO / START_FROM) / START_TIME   # 74.9 /us, 13.35 ns
MIN_AMP_DIFF_MV = 500
MAX_DRAIN_PEAK_V = 1.29
MAX_PN_DBC = -108                                                          # 3 dB inside -105

MODEL_NAMES = ["loop_gain", "amp_diff", "drain_peak", "source_min", "pn"]
MODEL_UNITS = {"loop_gain": "", "amp_diff": "_mv", "drain_peak": "_v", "source_min": "_v", "pn": "_dbc"}


def vertex_names(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: vertex file is missing")
    with path.open("rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    names = [corner.get("name") for corner in corners]
    if not names or not all(names):
        raise InputError(f"{path}: no named corners")
    return names


# FIGURES OF ONE VERTEX

def model_figures(run, vertex):
    """The window's figures by (name, code); a code whose amplitude has no solution has only its loop gain."""
    path = Path(run) / "spec" / "window" / vertex / "command.log"
    first = log_figures(path, [f"{name}_c{code}" for code in CODES for name in ("solved", "loop_gain")])
    found = {}
    for code in CODES:
        solved = first[f"solved_c{code}"]
        if solved not in (0, 1, 2):
            raise InputError(f"{path}: solved_c{code} is {solved}")
        found["solved", code] = bool(solved)
        found["damped", code] = solved == 2
        found["loop_gain", code] = first[f"loop_gain_c{code}"]
    names = [f"{name}_c{code}{MODEL_UNITS[name]}" for code in CODES if found["solved", code]
             for name in MODEL_NAMES if name != "loop_gain"]
    if names:
        rest = log_figures(path, names)
        for code in CODES:
            if found["solved", code]:
                found.update({(name, code): rest[f"{name}_c{code}{MODEL_UNITS[name]}"]
                              for name in MODEL_NAMES if name != "loop_gain"})
    return found


def growth_figures(run, vertex):
    path = Path(run) / "spec" / "growth" / vertex / "post.log"
    found = read_figures(path)
    rates = {}
    for code in CODES:
        name = f"growth_c{code}_per_us"
        if name not in found:
            raise InputError(f"{path}: {name} is missing")
        rates[code] = found[name]
    return rates


def misses(model, rates):
    """(target, code) pairs that miss, for whichever of the two parts is there."""
    found = []
    for code in CODES:
        if rates is not None and rates[code] < MIN_GROWTH_PER_US:
            found.append(("start", code))
        if model is None:
            continue
        if not model["solved", code]:
            found.append(("amplitude", code))
            continue
        if model["amp_diff", code] < MIN_AMP_DIFF_MV:
            found.append(("amplitude", code))
        if model["drain_peak", code] > MAX_DRAIN_PEAK_V:
            found.append(("drain peak", code))
        if model["pn", code] > MAX_PN_DBC:
            found.append(("phase noise", code))
    return found


# TABLE

def time_constant(rate):
    return f"{1e3 / rate:.1f}"


def cell(values, missed, form):
    """Code 0 / code 15; None stands for a code with no amplitude solution."""
    shown = []
    for value, miss in zip(values, missed):
        text = "no solution" if value is None else form(value)
        shown.append(f"**{text}**" if miss else text)
    return " / ".join(shown)


def row(vertex, model, rates, failed):
    missed = set(misses(model, rates))
    cells = [vertex]
    if model is None:
        cells += ["no figure"]
    else:
        cells.append(cell([model["loop_gain", c] for c in CODES], [False] * len(CODES), lambda v: f"{v:.2f}"))
    if rates is None:
        cells += ["no figure"]
    else:
        cells.append(cell([rates[c] for c in CODES], [("start", c) in missed for c in CODES], time_constant))
    if model is None:
        cells += ["no figure"] * 4
    else:
        for name, target, form in (("amp_diff", "amplitude", lambda v: f"{v:.0f}"),
                                   ("drain_peak", "drain peak", lambda v: f"{v:.3f}"),
                                   ("source_min", None, lambda v: f"{v:.3f}"),
                                   ("pn", "phase noise", lambda v: f"{v:.1f}")):
            cells.append(cell([model.get((name, c)) for c in CODES], [(target, c) in missed for c in CODES], form))
    named = {}
    for target, code in sorted(missed, key=lambda pair: (pair[1], pair[0])):
        named.setdefault(target, []).append(str(code))
    text = ", ".join(f"{target} ({' and '.join(codes)})" for target, codes in named.items())
    if failed:
        text = "; ".join(filter(None, [text, "no figure: " + "; ".join(failed)]))
    return "| " + " | ".join(cells + [text or "none"]) + " |"


HEADER = ["| vertex | loop gain, model | growth time constant (ns), transistors | 2A (mV), model "
          "| drain peak (V), model | source min (V), model | PN at 1 MHz (dBc/Hz), model estimate "
          "| targets missed |",
          "|---|---|---|---|---|---|---|---|"]


def table(run, vertices):
    """Markdown lines of the table, the per-vertex figures, and the vertices with a part that gave no figure."""
    lines = list(HEADER)
    found, failed_vertices = {}, []
    for vertex in vertices:
        failed, model, rates = [], None, None
        try:
            model = model_figures(run, vertex)
        except InputError as error:
            failed.append(f"window: {error}")
        try:
            rates = growth_figures(run, vertex)
        except InputError as error:
            failed.append(f"growth: {error}")
        if failed:
            failed_vertices.append(vertex)
        found[vertex] = (model, rates)
        lines.append(row(vertex, model, rates, failed))
    return lines, found, failed_vertices


def worst(found):
    """(value, vertex, code) of the worst case of each figure that has a target."""
    values = {"growth": [], "amp_diff": [], "drain_peak": [], "pn": []}
    for vertex, (model, rates) in found.items():
        for code in CODES:
            if rates is not None:
                values["growth"].append((rates[code], vertex, code))
            if model is not None and model["solved", code]:
                for name in ("amp_diff", "drain_peak", "pn"):
                    values[name].append((model[name, code], vertex, code))
    pick = {"growth": min, "amp_diff": min, "drain_peak": max, "pn": max}
    return {name: pick[name](found, key=lambda item: item[0]) for name, found in values.items() if found}


def summary(found):
    lines = []
    counts = {}
    for model, rates in found.values():
        for target in {t for t, _ in misses(model, rates)}:
            counts[target] = counts.get(target, 0) + 1
    for target in ("start", "amplitude", "drain peak", "phase noise"):
        lines.append(f"{target}: missed at {counts.get(target, 0)} of {len(found)} vertices")
    unsolved = [f"{vertex} code {code}" for vertex, (model, _) in found.items() if model is not None
                for code in CODES if not model["solved", code]]
    lines.append(f"no amplitude solution in the model: {', '.join(unsolved) or 'none'}")
    damped = [f"{vertex} code {code}" for vertex, (model, _) in found.items() if model is not None
              for code in CODES if model["damped", code]]
    lines.append(f"solved with damped passes: {', '.join(damped) or 'none'}")
    picked = worst(found)
    words = {"growth": "slowest growth", "amp_diff": "smallest 2A", "drain_peak": "highest drain peak",
             "pn": "worst phase noise"}
    for name, (value, vertex, code) in picked.items():
        if name == "growth":
            figure = f"{value:.1f} /us ({time_constant(value)} ns)"
        else:
            figure = f"{value:.4g} {dict(amp_diff='mV', drain_peak='V', pn='dBc/Hz')[name]}"
        lines.append(f"{words[name]}: {vertex} code {code}, {figure}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff sim with the window and growth benches")
    parser.add_argument("--vertices", default="crossings/vertices.toml")
    parser.add_argument("--write", help="markdown file for the table")
    args = parser.parse_args(argv)
    try:
        vertices = vertex_names(args.vertices)
        label = run_label(args.run)
    except InputError as error:
        sys.exit(f"range_window: {error}")
    lines, found, failed = table(args.run, vertices)
    lines += ["", f"Run {args.run} at {label}. Loop gain, 2A, drain peak, source minimum and phase noise "
              "come from the phasor model (phase noise an estimate), the growth time constant from the "
              "transistors (negative for a decay). Bold figures miss a design target."]
    lines += [""] + summary(found)
    text = "\n".join(lines) + "\n"
    if args.write:
        Path(args.write).write_text(text)
    print(text, end="")
    if failed:
        sys.exit(f"range_window: no figure at {len(failed)} vertices: {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
