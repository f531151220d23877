"""Figures of the trim bench: frequency of each code from the tank's differential voltage."""

import numpy as np

from measure import waveform
from measure.common import report, run_dir, run_post, supply
from measure.waveform import MeasureError

CODES = 16
MEASURE_WINDOW = 8e-9  # end of each code's run, once the charge start has settled


def record_code(bits, vdd):
    """The one code that the trim bits hold over a whole record."""
    code = np.zeros(len(bits[0]), int)
    for weight, bit in enumerate(bits):
        code += (bit > vdd / 2).astype(int) << weight
    held = np.unique(code)
    if len(held) != 1:
        raise MeasureError(f"trim bits change within one record: codes {list(held)}")
    return int(held[0])


def code_frequency(time, diff):
    """Frequency over the last MEASURE_WINDOW, and its drift between the window's halves."""
    end = time[-1]
    t, v = waveform.window(time, diff, end - MEASURE_WINDOW, end)
    frequency = waveform.frequency(t, v, 0.0)
    early = waveform.frequency(*waveform.window(time, diff, end - MEASURE_WINDOW, end - MEASURE_WINDOW / 2), 0.0)
    late = waveform.frequency(*waveform.window(time, diff, end - MEASURE_WINDOW / 2, end), 0.0)
    return frequency, abs(late - early) / frequency


def code_frequencies(records, vdd):
    """Frequency and drift of each code from its (time, diff, bits) record, in code order."""
    found = {}
    for number, (time, diff, bits) in enumerate(records):
        code = record_code(bits, vdd)
        if code != number:
            raise MeasureError(f"record {number} holds code {code}")
        found[code] = code_frequency(time, diff)
    missing = [c for c in range(CODES) if c not in found]
    if missing:
        raise MeasureError(f"codes {missing} have no record")
    return [found[c][0] for c in range(CODES)], [found[c][1] for c in range(CODES)]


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
    records = []
    for code in range(CODES):
        time, data = waveform.load(run_dir() / f"trim_{code}.txt", names)
        records.append((time, data["diff"], [data[f"trim{k}"] for k in range(4)]))
    frequencies, drifts = code_frequencies(records, supply())
    for code, value in enumerate(frequencies):
        report(f"f_code{code}_ghz", value / 1e9, digits=5)
    for name, value in figures(frequencies).items():
        report(name, value)
    report("drift_max_pct", 100 * max(drifts))
    time = records[8][0]
    report("steps_per_cycle", waveform.steps_per_cycle(time, frequencies[8], time[-1] - MEASURE_WINDOW, time[-1]))


if __name__ == "__main__":
    run_post("trim", main)
