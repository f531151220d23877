"""Figures of the phase bench: CLK_OUT after RELEASE rises at a given phase of the tank."""

from measure import waveform
from measure.common import report, run_dir, run_post, supply
from measure.waveform import MeasureError

FINAL_CYCLES = 20


def figures(time, data, vdd):
    clock, release = data["clk_out"], data["release"]
    release_rise = waveform.crossings(time, release, vdd / 2, "rise")
    if len(release_rise) != 1:
        raise MeasureError(f"RELEASE rises {len(release_rise)} times, expected once")
    pulses = waveform.high_pulses(time, clock, vdd / 2)
    released = [width for start, width in pulses if start >= release_rise[0]]
    if len(released) < FINAL_CYCLES:
        raise MeasureError(f"{len(released)} CLK_OUT pulses after RELEASE, {FINAL_CYCLES} needed")
    period = 1 / waveform.frequency(time, clock, vdd / 2, FINAL_CYCLES)
    first = [start for start, _ in pulses if start >= release_rise[0]][0]
    return {
        "pulse_min_pct": 100 * min(released) / period,
        "pulses_before_release": sum(start < release_rise[0] for start, _ in pulses),
        "runts": len(waveform.runts(time, clock, 0.1 * vdd, 0.9 * vdd)),
        "t_first_ns": (first - release_rise[0]) * 1e9,
    }


def main():
    time, data = waveform.load(run_dir() / "phase.txt", ["clk_out", "release"])
    for name, value in figures(time, data, supply()).items():
        report(name, value)


if __name__ == "__main__":
    run_post("phase", main)
