import numpy as np
import pytest

from measure import duty, wake
from measure.waveform import MeasureError

from tests.test_measure import square

VDD = 1.2


def tank_swing(time, amplitude):
    return amplitude * np.sin(2 * np.pi * 2.4e9 * time) + 0.02


def test_duty_figure_of_known_clock():
    time, clock = square(2.4e9, 0.47, 100)
    figures = duty.figures(time, clock, tank_swing(time, 0.4), VDD)
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.2)
    assert figures["f_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert figures["amp_diff_mv"] == pytest.approx(400, rel=1e-3)


def test_duty_figure_of_inverted_clock():
    time, clock = square(2.4e9, 0.47, 100)
    assert duty.figures(time, VDD - clock, tank_swing(time, 0.4), VDD)["duty_pct"] == pytest.approx(53.0, abs=0.2)


def test_duty_swing_reads_the_end_of_the_record():
    time, clock = square(2.4e9, 0.5, 100)
    growing = tank_swing(time, 0.8) * np.minimum(1, time / time[-1] * 2)
    assert duty.figures(time, clock, growing, VDD)["amp_diff_mv"] == pytest.approx(800, rel=1e-3)


def test_duty_swing_of_a_quiet_tank_fails():
    time, clock = square(2.4e9, 0.5, 100)
    with pytest.raises(MeasureError):
        duty.figures(time, clock, np.full_like(time, 0.3), VDD)


def test_duty_of_a_stopped_clock_is_its_level():
    time, _ = square(2.4e9, 0.5, 100)
    tank = tank_swing(time, 0.4)
    low = duty.figures(time, np.zeros_like(time), tank, VDD)
    assert low["duty_pct"] == 0 and low["clock_rises"] == 0
    assert low["f_ghz"] == pytest.approx(2.4, rel=1e-3)
    assert duty.figures(time, np.full_like(time, VDD), tank, VDD)["duty_pct"] == 100


def test_duty_of_a_single_pulse_is_not_a_duty_cycle():
    time, _ = square(2.4e9, 0.5, 100)
    clock = np.where((time > time[-1] - 3e-9) & (time < time[-1] - 2.8e-9), VDD, 0.0)
    figures = duty.figures(time, clock, tank_swing(time, 0.4), VDD)
    assert figures["clock_rises"] == 1
    assert figures["duty_pct"] == pytest.approx(2.0, abs=0.1)


def wake_record(ready_at, first_at=40e-9, end=80e-9):
    """EN at 10 ns, a clock from first_at, READY from ready_at."""
    time = np.linspace(0, end, 400001)
    period = 1 / 2.4e9
    phase = ((time - first_at) / period) % 1
    clock = np.where((time >= first_at) & (phase < 0.5), VDD, 0.0)
    enable = np.where(time >= 10e-9, VDD, 0.0)
    ready = np.where(time >= ready_at, VDD, 0.0)
    gate = 0.70 + 0.02 * np.exp(-time / 20e-9)
    return time, {"clk_out": clock, "en": enable, "ready": ready, "vg": gate}


def test_wake_figures_of_known_record():
    time, data = wake_record(ready_at=39e-9)
    figures = wake.figures(time, data, VDD)
    assert figures["f_out_ghz"] == pytest.approx(2.4, rel=1e-3)
    assert figures["t_clean_ns"] == pytest.approx(30.0, abs=0.1)
    assert figures["pulses_before_ready"] == 0
    assert figures["pulse_min_pct"] == pytest.approx(50, abs=1)
    assert figures["vg_ready_v"] == pytest.approx(0.70 + 0.02 * np.exp(-39 / 20), abs=1e-6)
    assert figures["vg_drift_mv"] == pytest.approx(20 * (np.exp(-39 / 20) - np.exp(-4)), abs=1e-3)


def test_wake_counts_pulses_before_ready():
    time, data = wake_record(ready_at=41e-9)
    assert wake.figures(time, data, VDD)["pulses_before_ready"] == 3


def test_wake_without_ready_fails():
    time, data = wake_record(ready_at=1.0)
    with pytest.raises(MeasureError, match="READY"):
        wake.figures(time, data, VDD)
