import numpy as np
import pytest

from measure import waveform
from measure.waveform import MeasureError


def square(freq, duty, cycles, vdd=1.2, points=200, delay=0.0):
    """Trapezoid clock, 5 % edges, high share `duty` at the half-swing level."""
    period = 1 / freq
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = ((time - delay) / period) % 1
    edge = 0.05
    value = np.interp(phase, [0, edge, duty, duty + edge, 1],
                      [0, vdd, vdd, 0, 0])
    # the half-swing points sit half an edge in from each corner
    return time, value


# EDGES AND PERIODS

def test_frequency_known():
    t, v = square(2.4e9, 0.5, 30)
    assert waveform.frequency(t, v, 0.6) == pytest.approx(2.4e9, rel=1e-6)


def test_frequency_of_half_rate_clock_is_not_the_full_rate():
    t, v = square(1.2e9, 0.5, 30)
    assert waveform.frequency(t, v, 0.6) == pytest.approx(1.2e9, rel=1e-6)


def test_duty_tells_high_from_low():
    t, v = square(2.4e9, 0.3, 20)
    assert waveform.duty(t, v, 0.6) == pytest.approx(0.3, abs=1e-3)
    assert waveform.duty(t, 1.2 - v, 0.6) == pytest.approx(0.7, abs=1e-3)


def test_crossing_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert waveform.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert waveform.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(ValueError):
        waveform.crossings(t, v, 0.5, "up")


# WORST CASES IN BOTH ORDERS

@pytest.mark.parametrize("widths", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_narrowest_pulse_in_either_order(widths):
    time = np.linspace(0, 2e-9, 20001)
    value = np.zeros_like(time)
    for start, width in zip((0.3e-9, 1.2e-9), widths):
        value[(time >= start) & (time < start + width)] = 1.2
    pulses = waveform.high_pulses(time, value, 0.6)
    assert min(w for _, w in pulses) == pytest.approx(100e-12, abs=0.2e-12)


@pytest.mark.parametrize("peaks", [(0.4, 1.2), (1.2, 0.4)])
def test_runt_found_in_either_order(peaks):
    time = np.linspace(0, 2e-9, 2001)
    value = np.zeros_like(time)
    starts = (0.3e-9, 1.2e-9)
    for start, peak in zip(starts, peaks):
        value[(time >= start) & (time < start + 0.2e-9)] = peak
    found = waveform.runts(time, value, 0.12, 1.08)
    runt_start = starts[peaks.index(0.4)]
    assert found == [pytest.approx(runt_start, abs=2e-12)]


# FIRST CLEAN EDGE

def test_first_clean_edge_skips_small_and_slow_cycles():
    vdd = 1.2
    freq = 2.4e9
    t, v = square(freq, 0.5, 60, vdd)
    period = 1 / freq
    # first 10 cycles short of full swing, the next 5 stretched by 5 %
    v = np.where(t < 10 * period, 0.5 * v + 0.1, v)
    stretched = (t >= 10 * period) & (t < 15 * period)
    t = np.where(t >= 10 * period, t + 0.05 * np.clip(t - 10 * period, 0, 5 * period), t)
    edge, final = waveform.first_clean_edge(t, v, vdd)
    assert final == pytest.approx(period, rel=1e-3)
    assert edge == pytest.approx(15.25 * period + 0.05 * 5 * period - 0.25 * period + 0.025 * period, rel=2e-3)
    assert stretched.any()


def test_first_clean_edge_needs_a_final_period():
    t, v = square(2.4e9, 0.5, 5)
    with pytest.raises(MeasureError, match="needed"):
        waveform.first_clean_edge(t, v, 1.2)


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        waveform.load(tmp_path / "none.txt", ["v"])


def test_garbled_line(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n1e-9 0.5\n2e-9 oops\n3e-9 1\n")
    with pytest.raises(MeasureError, match="unparsed"):
        waveform.load(path, ["v"])


def test_wrong_column_count(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n1e-9 0.5\n2e-9 1\n")
    with pytest.raises(MeasureError, match="columns"):
        waveform.load(path, ["a", "b"])


def test_load_two_vectors(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n2e-9 5 2e-9 6\n")
    time, data = waveform.load(path, ["a", "b"])
    assert list(data["a"]) == [1, 3, 5] and list(data["b"]) == [2, 4, 6]


def test_rows_at_one_time_keep_the_last(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-9 2\n1e-9 3\n1e-9 4\n2e-9 5\n")
    time, data = waveform.load(path, ["v"])
    assert list(time) == [0, 1e-9, 2e-9] and list(data["v"]) == [1, 4, 5]


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n2e-9 2\n1e-9 3\n3e-9 4\n")
    with pytest.raises(MeasureError, match="not increasing"):
        waveform.load(path, ["v"])


def test_duty_without_a_period():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        waveform.duty(t, np.zeros_like(t), 0.6)


# SWING

def test_swing_ignores_overshoot():
    t, v = square(2.4e9, 0.5, 40)
    spikes = ((t * 2.4e9) % 1 > 0.05) & ((t * 2.4e9) % 1 < 0.08)
    v = np.where(spikes, v + 0.15, v)
    assert waveform.swing(t, v, 0, t[-1]) == pytest.approx(1.2, rel=1e-3)


def test_swing_of_half_swing_clock():
    t, v = square(2.4e9, 0.5, 40)
    assert waveform.swing(t, 0.5 * v + 0.3, 0, t[-1]) == pytest.approx(0.6, rel=1e-3)


def test_swing_needs_a_clock():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError, match="no clock"):
        waveform.swing(t, np.full_like(t, 1.2), 0, t[-1])


# SIMULATOR COST

def test_steps_per_cycle_known():
    t = np.linspace(0, 100e-9, 10001)
    assert waveform.steps_per_cycle(t, 1e9, 50e-9, 100e-9) == pytest.approx(100, rel=1e-2)


def test_steps_per_cycle_needs_cycles():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        waveform.steps_per_cycle(t, 1e9, 60e-9, 50e-9)


# AMPLITUDE

def test_amplitude_of_a_sine_with_offset():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.35 * np.sin(2 * np.pi * 2.4e9 * t) + 0.6
    assert waveform.amplitude(t, v) == pytest.approx(0.35, rel=1e-3)
    assert waveform.amplitude(t, 2 * v) == pytest.approx(0.70, rel=1e-3)


def test_amplitude_needs_cycles():
    t = np.linspace(0, 0.5e-9, 1001)
    with pytest.raises(MeasureError):
        waveform.amplitude(t, np.sin(2 * np.pi * 2.4e9 * t))
    with pytest.raises(MeasureError):
        waveform.amplitude(t[:1], t[:1])
