"""Figures of the reset bench: two wake-ups with a reset in RUN between them."""

import numpy as np

from measure import waveform
from measure.common import report, run_dir, run_post, supply
from measure.waveform import MeasureError

FINAL_CYCLES = 20


def figures(time, data, vdd):
    clock, enable, ready = data["clk_out"], data["en"], data["ready"]
    en_rise = waveform.crossings(time, enable, vdd / 2, "rise")
    ready_rise = waveform.crossings(time, ready, vdd / 2, "rise")
    ready_fall = waveform.crossings(time, ready, vdd / 2, "fall")
    if len(en_rise) != 2:
        raise MeasureError(f"EN rises {len(en_rise)} times, expected twice")
    if len(ready_rise) != 2 or len(ready_fall) != 1:
        raise MeasureError(f"READY rises {len(ready_rise)} and falls {len(ready_fall)} times, expected 2 and 1")
    pulses = waveform.high_pulses(time, clock, vdd / 2)
    if not pulses:
        raise MeasureError("no CLK_OUT pulse")
    period = 1 / waveform.frequency(time, clock, vdd / 2, FINAL_CYCLES)
    starts = np.array([start for start, _ in pulses])
    widths = np.array([width for _, width in pulses])
    early = sum(int(np.sum((starts >= rise) & (starts < ready))) for rise, ready in zip(en_rise, ready_rise))
    second = [start for start in starts if start >= ready_rise[1]]
    if not second:
        raise MeasureError("no CLK_OUT pulse after the second READY")
    return {
        "pulse_min_pct": 100 * float(widths.min()) / period,
        "pulses_before_ready": early,
        "runts": len(waveform.runts(time, clock, 0.1 * vdd, 0.9 * vdd)),
        "t_ready_second_ns": (ready_rise[1] - en_rise[1]) * 1e9,
        "pulses_after_ready_fall": int(np.sum((starts > ready_fall[0]) & (starts < en_rise[1]))),
    }


def main():
    time, data = waveform.load(run_dir() / "reset.txt", ["clk_out", "en", "ready"])
    for name, value in figures(time, data, supply()).items():
        report(name, value)


if __name__ == "__main__":
    run_post("reset", main)
