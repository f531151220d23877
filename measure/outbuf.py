"""Figures of the outbuf bench: settling of the two self-biased stages after enable."""

import numpy as np

from measure import waveform
from measure.common import report, run_dir, run_post, supply
from measure.waveform import MeasureError

TOLERANCE = 0.02
FINAL_WINDOW = 2e-9  # the final level is the median over the end of the record
HOLD = 20e-9  # a stage still moving this close to the end has not settled
MIN_RECORD = 60e-9  # after enable; an unsettled stage is then reported as settling no earlier than the end


def settle_time(time, value, tolerance=TOLERANCE, hold=HOLD):
    """Time from which value stays within tolerance of its final level, and that level."""
    _, tail = waveform.window(time, value, time[-1] - FINAL_WINDOW, None)
    final = float(np.median(tail))
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if not len(outside):
        return float(time[0]), final
    last = outside[-1]
    if last + 1 >= len(time):
        return None, final
    settled = float(time[last + 1])
    if time[-1] - settled < hold:
        return None, final
    return settled, final


def figures(time, data, vdd):
    rises = waveform.crossings(time, data["en_a"], vdd / 2, "rise")
    if len(rises) != 1:
        raise MeasureError(f"en_a rises {len(rises)} times, expected once")
    # A stage that still moves near the end of the record has not settled.
    # Its time is reported as the whole record after enable, a lower bound,
    # so the figure fails rather than going missing.
    if time[-1] - rises[0] < MIN_RECORD:
        raise MeasureError(f"record ends {(time[-1] - rises[0]) * 1e9:.1f} ns after enable, {MIN_RECORD * 1e9:.0f} ns needed")
    found = {"unsettled": 0}
    # The first stage sets the locked figure; the second self-biased stage,
    # where the record has it, its own.
    stages = [("t_settle_ns", ("s_p", "s_n"))]
    if "t_p" in data:
        stages.append(("second_settle_ns", ("t_p", "t_n")))
    for figure, names in stages:
        for name in names:
            settled, final = settle_time(time, data[name])
            if settled is None:
                found["unsettled"] += 1
                settled = float(time[-1])
            found[f"{name}_final_v"] = final
            found[f"{name}_settle_ns"] = (settled - rises[0]) * 1e9
        found[figure] = max(found[f"{name}_settle_ns"] for name in names)
    return found


def main():
    time, data = waveform.load(run_dir() / "outbuf.txt", ["s_p", "s_n", "en_a", "t_p", "t_n"])
    for name, value in figures(time, data, supply()).items():
        report(name, value)


if __name__ == "__main__":
    run_post("outbuf", main)
