"""Figures of the outbuf_sine bench: CLK_OUT from a clean sine of a set swing."""

import numpy as np

from measure import waveform
from measure.common import report, run_dir, run_post, supply

WINDOW = 10e-9  # end of the run, long after the release


def figures(time, clock, drive, vdd):
    t, v = waveform.window(time, clock, time[-1] - WINDOW, time[-1])
    _, swing = waveform.window(time, drive, time[-1] - WINDOW, time[-1])
    rises = waveform.crossings(t, v, vdd / 2, "rise")
    period = 1 / waveform.frequency(t, swing, 0.0)
    # Each CLK_OUT period should be one period of the drive. A period more
    # than 10 % off is an error, and a clock with fewer than two rises counts
    # every period of the window.
    if len(rises) < 2:
        errors = int(WINDOW / period)
    else:
        errors = int(np.sum(np.abs(np.diff(rises) / period - 1) > 0.1))
    found = {
        "amp_diff_mv": 1e3 * waveform.amplitude(t, swing),
        "clock_rises": len(rises),
        "cycle_errors": errors,
    }
    if len(rises) < 2:
        found["duty_pct"] = 100 * float(np.mean(v > vdd / 2))
    else:
        found["duty_pct"] = 100 * waveform.duty(t, v, vdd / 2)
    return found


def main():
    time, data = waveform.load(run_dir() / "outbuf_sine.txt", ["clk_out", "s_p", "s_n", "c_n", "dp", "dn"])
    for name, value in figures(time, data["clk_out"], data["dp"] - data["dn"], supply()).items():
        report(name, value)


if __name__ == "__main__":
    run_post("outbuf_sine", main)
