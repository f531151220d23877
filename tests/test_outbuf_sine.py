import numpy as np
import pytest

from measure import outbuf_sine

VDD = 1.2
F = 2.5e9


def record(clock, end=36e-9, points=36001):
    time = np.linspace(0, end, points)
    drive = 0.4 * np.sin(2 * np.pi * F * time)
    return time, clock(time), drive


def square(frequency, high_share):
    return lambda t: np.where((t * frequency) % 1.0 < high_share, VDD, 0.0)


def test_clean_clock_reads_its_duty_and_no_errors():
    figures = outbuf_sine.figures(*record(square(F, 0.47)), VDD)
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.3)
    assert figures["cycle_errors"] == 0
    assert figures["amp_diff_mv"] == pytest.approx(400, rel=0.01)


def test_stopped_clock_counts_every_period():
    figures = outbuf_sine.figures(*record(lambda t: np.zeros_like(t)), VDD)
    assert figures["duty_pct"] == 0
    assert figures["cycle_errors"] == int(outbuf_sine.WINDOW * F)


def test_half_rate_clock_with_even_duty_is_an_error():
    figures = outbuf_sine.figures(*record(square(F / 2, 0.5)), VDD)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.2)
    assert figures["cycle_errors"] == figures["clock_rises"] - 1
