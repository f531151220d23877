"""Figures of the duty bench: CLK_OUT high share at its load, and the tank swing under mismatch."""

from measure import waveform
from measure.common import report, run_dir, run_post, supply

WINDOW = 10e-9  # end of the run, once the gate is open and the amplitude settled


def figures(time, clock, tank, vdd):
    t, v = waveform.window(time, clock, time[-1] - WINDOW, time[-1])
    _, swing = waveform.window(time, tank, time[-1] - WINDOW, time[-1])
    frequency = waveform.frequency(t, v, vdd / 2)
    return {
        "amp_diff_mv": 1e3 * waveform.amplitude(t, swing),
        "duty_pct": 100 * waveform.duty(t, v, vdd / 2),
        "f_ghz": frequency / 1e9,
        "steps_per_cycle": waveform.steps_per_cycle(time, frequency, t[0], t[-1]),
    }


def main():
    time, data = waveform.load(run_dir() / "duty.txt", ["clk_out", "dp", "dn"])
    tank = data["dp"] - data["dn"]
    for name, value in figures(time, data["clk_out"], tank, supply()).items():
        report(name, value)


if __name__ == "__main__":
    run_post("duty", main)
