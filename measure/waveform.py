"""Edge, period and duty measurements on ngspice wrdata output."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# READING

def load(path, names):
    """Read a wrdata file of len(names) vectors; returns time and a dict of arrays.

    wrdata writes a time column before every vector, so a file of k vectors
    has 2k columns, and every time column must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line: {line[:60]!r}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than 3 samples")
    widths = {len(r) for r in rows}
    if widths != {2 * len(names)}:
        raise MeasureError(f"{path}: expected {2 * len(names)} columns for {names}, found {sorted(widths)}")
    data = np.array(rows)
    time = data[:, 0]
    for k in range(1, len(names)):
        if not np.allclose(data[:, 2 * k], time, rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: time column of {names[k]} differs")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    # At a source's breakpoint off the step grid ngspice may take steps
    # shorter than the printed precision, so a few rows share one time.
    # The last row at each time stands for it.
    last = np.append(np.diff(time) > 0, True)
    data, time = data[last], time[last]
    if len(time) < 3:
        raise MeasureError(f"{path}: fewer than 3 distinct times")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def window(time, value, start=None, end=None):
    keep = np.ones(len(time), bool)
    if start is not None:
        keep &= time >= start
    if end is not None:
        keep &= time <= end
    if keep.sum() < 3:
        raise MeasureError(f"fewer than 3 samples between {start} and {end}")
    return time[keep], value[keep]


# EDGES

def crossings(time, value, level, direction):
    """Linearly interpolated times where value crosses level; direction 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(time, value, level):
    rises = crossings(time, value, level, "rise")
    return rises, np.diff(rises)


def frequency(time, value, level, cycles=None):
    """Mean frequency over the last `cycles` whole periods (all when None)."""
    rises, period = periods(time, value, level)
    if len(period) < 1:
        raise MeasureError("no whole period found")
    if cycles is not None:
        if len(period) < cycles:
            raise MeasureError(f"{len(period)} periods found, {cycles} needed")
        period = period[-cycles:]
    return 1 / float(np.mean(period))


def high_pulses(time, value, level):
    """(start, width) of every high pulse that both rises and falls inside the record."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pulses.append((float(rise), float(later[0] - rise)))
    return pulses


def runts(time, value, low, high):
    """Start times of excursions that rise past `low` but fall back before reaching `high`."""
    found = []
    start, peak = None, None
    for t, v in zip(time, value):
        if start is None:
            if v > low:
                start, peak = t, v
        else:
            peak = max(peak, v)
            if v < low:
                if peak < high:
                    found.append(float(start))
                start = None
    return found


def duty(time, value, level):
    """High share of the whole periods from the first rise to the last rise."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if len(rises) < 2:
        raise MeasureError("duty needs at least one whole period")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasureError(f"period at {first:.4g} s has {len(inside)} falling edges")
        high += inside[0] - first
    return float(high / (rises[-1] - rises[0]))


def first_clean_edge(time, value, vdd, tolerance=0.02, final_cycles=20):
    """First rising edge of full swing whose period is within `tolerance` of the final period.

    Full swing: the low before the edge is under 10 % of vdd and the high after
    it above 90 %. The final period is the median of the last `final_cycles`.
    """
    rises, period = periods(time, value, vdd / 2)
    if len(period) < final_cycles:
        raise MeasureError(f"{len(period)} periods found, {final_cycles} needed for the final period")
    final = float(np.median(period[-final_cycles:]))
    falls = crossings(time, value, vdd / 2, "fall")
    for k, rise in enumerate(rises[:-1]):
        before = falls[falls < rise]
        after = falls[falls > rise]
        if not len(after):
            continue
        low_start = before[-1] if len(before) else time[0]
        low_part = value[(time >= low_start) & (time <= rise)]
        high_part = value[(time >= rise) & (time <= after[0])]
        full = (low_part.size and low_part.min() < 0.1 * vdd
                and high_part.size and high_part.max() > 0.9 * vdd)
        if full and abs(period[k] - final) <= tolerance * final:
            return float(rise), final
    raise MeasureError("no clean edge found")


def swing(time, value, start, end, step=1e-12):
    """High level minus low level between start and end.

    The levels are the medians of the waveform, resampled on a uniform grid,
    above and below its mid-point, so that short overshoots and the edges
    do not count.
    """
    t, v = window(time, value, start, end)
    grid = np.arange(t[0], t[-1], step)
    resampled = np.interp(grid, t, v)
    mid = (resampled.max() + resampled.min()) / 2
    high = resampled[resampled > mid]
    low = resampled[resampled < mid]
    if len(high) < 0.1 * len(grid) or len(low) < 0.1 * len(grid):
        raise MeasureError(f"no clock between {start} and {end}: one level holds under 10 % of the time")
    return float(np.median(high) - np.median(low))


# SIMULATOR COST

def amplitude(time, value, cycles=3):
    """Half the peak-to-peak of a periodic signal, which must cross its middle `cycles` times upward."""
    if len(value) < 2:
        raise MeasureError("no samples for an amplitude")
    middle = (np.max(value) + np.min(value)) / 2
    if len(crossings(time, value, middle, "rise")) < cycles:
        raise MeasureError(f"fewer than {cycles} cycles for an amplitude")
    return (np.max(value) - np.min(value)) / 2


def steps_per_cycle(time, frequency, start, end):
    """Simulator time points per oscillation cycle between start and end."""
    if frequency <= 0 or end <= start:
        raise MeasureError(f"no cycles between {start} and {end} at {frequency} Hz")
    t, _ = window(time, time, start, end)
    return len(t) / ((end - start) * frequency)
