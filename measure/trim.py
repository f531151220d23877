"""Figures of the trim bench: frequency of each code from the tank's differential voltage."""

import numpy as np

from measure import waveform
from measure.common import report, run_dir, run_post, supply
from measure.waveform import MeasureError

CODES = 16
MEASURE_WINDOW = 8e-9  # last half of each code's segment, after the tank settles


def code_segments(time, bits, vdd):
    """(code, start, end) of every stretch where the trim bits hold one code."""
    code = np.zeros(len(time), int)
    for weight, bit in enumerate(bits):
        code += (bit > vdd / 2).astype(int) << weight
    change = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(time)]))
    return [(int(code[s]), time[s], time[e - 1]) for s, e in zip(starts, ends)]


def code_frequencies(time, diff, bits, vdd):
    """Frequency of each code over the last MEASURE_WINDOW of its last stretch."""
    found = {}
    for code, start, end in code_segments(time, bits, vdd):
        if end - start < 1.5 * MEASURE_WINDOW:
            continue
        t, v = waveform.window(time, diff, end - MEASURE_WINDOW, end)
        found[code] = waveform.frequency(t, v, 0.0)
    missing = [c for c in range(CODES) if c not in found]
    if missing:
        raise MeasureError(f"codes {missing} have no settled stretch")
    return [found[c] for c in range(CODES)]


def figures(frequencies):
    f = np.asarray(frequencies)
    steps = np.abs(np.diff(f)) / np.minimum(f[:-1], f[1:])
    return {
        "f_min_ghz": f.min() / 1e9,
        "f_max_ghz": f.max() / 1e9,
        "step_max_pct": 100 * steps.max(),
        "step_max_code": int(np.argmax(steps)),
    }


def main():
    names = ["diff", "trim0", "trim1", "trim2", "trim3"]
    time, data = waveform.load(run_dir() / "trim.txt", names)
    bits = [data[f"trim{k}"] for k in range(4)]
    frequencies = code_frequencies(time, data["diff"], bits, supply())
    for code, value in enumerate(frequencies):
        report(f"f_code{code}_ghz", value / 1e9, digits=5)
    for name, value in figures(frequencies).items():
        report(name, value)
    code0_end = code_segments(time, bits, supply())[0][2]
    report("steps_per_cycle", waveform.steps_per_cycle(time, np.mean(frequencies), code0_end - 20e-9, time[-1]))


if __name__ == "__main__":
    run_post("trim", main)
