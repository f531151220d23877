"""Figure of the duty bench: CLK_OUT high share at its load."""

import sys

from measure import waveform
from measure.common import report, run_dir, supply
from measure.waveform import MeasureError

WINDOW = 30e-9  # end of the run, well after release


def figures(time, clock, vdd):
    t, v = waveform.window(time, clock, time[-1] - WINDOW, time[-1])
    return {
        "duty_pct": 100 * waveform.duty(t, v, vdd / 2),
        "f_ghz": waveform.frequency(t, v, vdd / 2) / 1e9,
    }


def main():
    time, data = waveform.load(run_dir() / "duty.txt", ["clk_out"])
    for name, value in figures(time, data["clk_out"], supply()).items():
        report(name, value)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"duty: {error}")
