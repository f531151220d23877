"""Figures of the growth bench: small-signal growth or decay rate of each code's tank swing."""

import numpy as np

from measure import waveform
from measure.common import report, run_dir, run_post
from measure.waveform import MeasureError

CODES = (0, 15)
FIT_START = 5e-9
FIT_END = 40e-9
EARLIEST = 1e-9        # a fast code reaches the linear limit within a few ns
WANTED_SPAN = 5e-9
LINEAR_LIMIT = 0.05    # differential peak; the pair compresses above it
MIN_PEAKS = 10
MIN_SPAN = 3e-9
MAX_RMS = 0.05         # of the log envelope about the fitted line


# ENVELOPE

def half_cycle_peaks(time, value, level):
    """Time and height above or below level of the largest excursion in each whole half cycle.

    The peak of each half cycle is refined by a parabola through its sample
    and the two beside it.
    """
    swing = value - level
    sign = np.signbit(swing)
    edges = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} crossings of the operating point, no whole half cycle")
    times, heights = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        segment = np.abs(swing[first:last])
        k = first + int(np.argmax(segment))
        if first < k < last - 1:
            y0, y1, y2 = np.abs(swing[k - 1:k + 2])
            bend = y0 - 2 * y1 + y2
            shift = 0.5 * (y0 - y2) / bend if bend < 0 else 0.0
            step = 0.5 * (time[k + 1] - time[k - 1])
            times.append(time[k] + shift * step)
            heights.append(y1 - 0.25 * (y0 - y2) * shift)
        else:
            times.append(time[k])
            heights.append(abs(swing[k]))
    return np.array(times), np.array(heights), time[edges]


def growth(time, value, start=FIT_START, end=FIT_END, limit=LINEAR_LIMIT):
    """Exponential rate of the envelope (1/s, negative for a decay) fitted from start to end.

    The fit stops at the first half cycle whose peak passes limit, so only the
    small-signal part counts, and starts earlier (not before EARLIEST) where
    that leaves less than WANTED_SPAN. The level is the operating point at time zero.
    """
    times, heights, crossings = half_cycle_peaks(time, value, value[0])
    past = np.nonzero((times >= EARLIEST) & (heights > limit))[0]
    if len(past):
        start = max(EARLIEST, min(start, times[past[0]] - WANTED_SPAN))
    keep = (times >= start) & (times <= end)
    if len(past):
        keep &= np.arange(len(times)) < past[0]
    t, h = times[keep], heights[keep]
    if len(t) < MIN_PEAKS or t[-1] - t[0] < MIN_SPAN:
        raise MeasureError(f"{len(t)} half cycles over {1e9 * (t[-1] - t[0]) if len(t) else 0:.2f} ns "
                           f"under {1e3 * limit:g} mV between {1e9 * start:g} and {1e9 * end:g} ns, "
                           f"{MIN_PEAKS} over {1e9 * MIN_SPAN:g} ns needed")
    if np.any(h <= 0):
        raise MeasureError("a half cycle with no excursion")
    slope, intercept = np.polyfit(t, np.log(h), 1)
    rms = float(np.sqrt(np.mean((np.log(h) - (slope * t + intercept)) ** 2)))
    if rms > MAX_RMS:
        raise MeasureError(f"envelope is no exponential: {100 * rms:.1f} % rms about the fit")
    inside = crossings[(crossings >= t[0]) & (crossings <= t[-1])]
    frequency = (len(inside) - 1) / (2 * (inside[-1] - inside[0]))
    return {"rate": float(slope), "rms": rms, "span": float(t[-1] - t[0]), "peaks": len(t),
            "frequency": float(frequency)}


# FIGURES

def figures(fits):
    """Per-code figures and the worse code's, from a dict of code to growth() results."""
    found = {}
    for code, fit in sorted(fits.items()):
        rate = fit["rate"] * 1e-6
        found[f"growth_c{code}_per_us"] = rate
        found[f"tau_c{code}_ns"] = 1e3 / rate
        found[f"f_c{code}_ghz"] = fit["frequency"] / 1e9
        found[f"fit_span_c{code}_ns"] = fit["span"] * 1e9
        found[f"fit_rms_c{code}_pct"] = 100 * fit["rms"]
    worse = min(fits, key=lambda code: fits[code]["rate"])
    found["growth_per_us"] = found[f"growth_c{worse}_per_us"]
    found["tau_ns"] = found[f"tau_c{worse}_ns"]
    found["growth_code"] = worse
    return found


def main():
    time, data = waveform.load(run_dir() / "growth.txt", [f"diff{code}" for code in CODES])
    fits = {code: growth(time, data[f"diff{code}"]) for code in CODES}
    for name, value in figures(fits).items():
        report(name, value)


if __name__ == "__main__":
    run_post("growth", main)
