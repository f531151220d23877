"""Figures of the wake bench from CLK_OUT, EN, READY and VG."""

import numpy as np

from measure import waveform
from measure.common import report, run_dir, run_post, supply
from measure.waveform import MeasureError

FINAL_CYCLES = 20
SWING_WINDOW = 20e-9


def figures(time, data, vdd):
    clock, enable, ready, gate = data["clk_out"], data["en"], data["ready"], data["vg"]
    en_rise = waveform.crossings(time, enable, vdd / 2, "rise")
    if len(en_rise) != 1:
        raise MeasureError(f"EN rises {len(en_rise)} times, expected once")
    ready_rise = waveform.crossings(time, ready, vdd / 2, "rise")
    if len(ready_rise) < 1:
        raise MeasureError("READY never rises")
    edge, final = waveform.first_clean_edge(time, clock, vdd, final_cycles=FINAL_CYCLES)
    pulses = waveform.high_pulses(time, clock, vdd / 2)
    released = [w for start, w in pulses if start >= ready_rise[0]]
    if not released:
        raise MeasureError("no CLK_OUT pulse after READY")
    early = [start for start, _ in pulses if start < ready_rise[0]]
    runts = waveform.runts(time, clock, 0.1 * vdd, 0.9 * vdd)
    return {
        "f_out_ghz": waveform.frequency(time, clock, vdd / 2, FINAL_CYCLES) / 1e9,
        "swing_pct": 100 * waveform.swing(time, clock, time[-1] - SWING_WINDOW, time[-1]) / vdd,
        "t_clean_ns": (edge - en_rise[0]) * 1e9,
        "t_ready_ns": (ready_rise[0] - en_rise[0]) * 1e9,
        "pulse_min_ps": min(released) * 1e12,
        "pulse_min_pct": 100 * min(released) / final,
        "pulses_before_ready": len(early),
        "runts": len(runts),
        "steps_per_cycle": waveform.steps_per_cycle(time, 1 / final, edge, time[-1]),
        "vg_ready_v": float(np.interp(ready_rise[0], time, gate)),
        "vg_drift_mv": 1e3 * (float(np.interp(ready_rise[0], time, gate)) - gate[-1]),
    }


def main():
    time, data = waveform.load(run_dir() / "wake.txt", ["clk_out", "en", "ready", "vg"])
    for name, value in figures(time, data, supply()).items():
        report(name, value)


if __name__ == "__main__":
    run_post("wake", main)
