"""Figures of the duty bench: CLK_OUT high share at its load, and the tank swing under mismatch."""

import numpy as np

from measure import waveform
from measure.common import report, run_dir, run_post, supply

WINDOW = 10e-9  # end of the run, once the gate is open and the amplitude settled


def figures(time, clock, tank, vdd):
    t, v = waveform.window(time, clock, time[-1] - WINDOW, time[-1])
    _, swing = waveform.window(time, tank, time[-1] - WINDOW, time[-1])
    rises = waveform.crossings(t, v, vdd / 2, "rise")
    found = {"amp_diff_mv": 1e3 * waveform.amplitude(t, swing), "clock_rises": len(rises)}

    # A CLK_OUT that stops is a figure, not a failed measurement: its high
    # share over the window is 0 or 100 %, which fails the duty limits plainly.
    # The frequency then comes from the tank.
    if len(rises) < 2:
        found["duty_pct"] = 100 * float(np.mean(v > vdd / 2))
        frequency = waveform.frequency(t, swing, 0.0)
    else:
        found["duty_pct"] = 100 * waveform.duty(t, v, vdd / 2)
        frequency = waveform.frequency(t, v, vdd / 2)
    found["f_ghz"] = frequency / 1e9
    found["steps_per_cycle"] = waveform.steps_per_cycle(time, frequency, t[0], t[-1])
    return found


def main():
    time, data = waveform.load(run_dir() / "duty.txt", ["clk_out", "dp", "dn"])
    tank = data["dp"] - data["dn"]
    for name, value in figures(time, data["clk_out"], tank, supply()).items():
        report(name, value)


if __name__ == "__main__":
    run_post("duty", main)
