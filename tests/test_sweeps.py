import numpy as np
import pytest

from measure import phase, reset
from measure.waveform import MeasureError

VDD = 1.2
PERIOD = 1 / 2.4e9


def clock(time, windows, duty=0.5):
    """A clock that runs only inside the given (start, end) windows."""
    value = np.zeros_like(time)
    for start, end in windows:
        inside = (time >= start) & (time < end)
        value[inside] = np.where(((time[inside] - start) / PERIOD) % 1 < duty, VDD, 0.0)
    return value


def level(time, edges):
    """A logic level that toggles at each edge, starting low."""
    return VDD * (np.searchsorted(np.sort(edges), time, side="right") % 2)


# PHASE

def phase_record(release_at, clock_from=40e-9, end=60e-9):
    time = np.linspace(0, end, 600001)
    return time, {"clk_out": clock(time, [(clock_from, end)]), "release": level(time, [release_at])}


def test_phase_of_clean_release():
    figures = phase.figures(*phase_record(release_at=39.9e-9), VDD)
    assert figures["pulse_min_pct"] == pytest.approx(50, abs=0.5)
    assert figures["pulses_before_release"] == 0
    assert figures["runts"] == 0
    assert figures["t_first_ns"] == pytest.approx(0.1, abs=0.01)


def test_phase_counts_pulses_before_release():
    assert phase.figures(*phase_record(release_at=41.1e-9), VDD)["pulses_before_release"] == 3


def test_phase_finds_a_short_pulse():
    time, data = phase_record(release_at=39.9e-9)
    start = 40e-9 + 12 * PERIOD
    data["clk_out"][(time > start + 0.1 * PERIOD) & (time < start + 0.5 * PERIOD)] = 0
    assert phase.figures(time, data, VDD)["pulse_min_pct"] == pytest.approx(10, abs=1)


def test_phase_without_release_fails():
    time, data = phase_record(release_at=1.0)
    with pytest.raises(MeasureError, match="RELEASE rises 0"):
        phase.figures(time, data, VDD)


# RESET

def reset_record(first_ready=500e-9, second_ready=1200e-9, stale=False):
    time = np.linspace(0, 1300e-9, 2600001)
    windows = [(first_ready + 0.1e-9, 650e-9), (second_ready + 0.1e-9, 1300e-9)]
    if stale:
        windows.insert(0, (100e-9, 110e-9))
    data = {"clk_out": clock(time, windows),
            "en": level(time, [10e-9, 640e-9, 740e-9]),
            "ready": level(time, [first_ready, 640e-9, second_ready])}
    return time, data


def test_reset_of_clean_record():
    figures = reset.figures(*reset_record(), VDD)
    assert figures["pulses_before_ready"] == 0
    assert figures["pulse_min_pct"] == pytest.approx(50, abs=0.5)
    assert figures["t_ready_second_ns"] == pytest.approx(460, abs=0.1)
    assert figures["pulses_after_ready_fall"] == 24


def test_reset_counts_a_stale_enable():
    assert reset.figures(*reset_record(stale=True), VDD)["pulses_before_ready"] == 24


def test_reset_without_second_ready_fails():
    time, data = reset_record()
    data["ready"] = level(time, [500e-9, 640e-9])
    with pytest.raises(MeasureError, match="READY rises 1"):
        reset.figures(time, data, VDD)
