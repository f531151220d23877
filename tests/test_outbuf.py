import numpy as np
import pytest

from measure import outbuf
from measure.waveform import MeasureError

VDD = 1.2
ENABLE = 5e-9


def record(response_p, response_n, end=80e-9):
    time = np.linspace(0, end, 16001)
    enable = np.where(time >= ENABLE, VDD, 0.0)
    return time, {"s_p": response_p(time), "s_n": response_n(time), "en_a": enable}


def settling(tau, level=0.6):
    """From vss at the enable towards level with time constant tau."""
    return lambda t: np.where(t < ENABLE, 0.0, level * (1 - np.exp(-(t - ENABLE) / tau)))


def test_settling_time_of_known_exponential():
    time, data = record(settling(1e-9), settling(1e-9))
    figures = outbuf.figures(time, data, VDD)
    assert figures["t_settle_ns"] == pytest.approx(np.log(0.6 / 0.02), abs=0.02)
    assert figures["s_p_final_v"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_slower_output_sets_the_figure_in_either_order(order):
    responses = [settling(1e-9), settling(2e-9)][::order]
    time, data = record(*responses)
    assert outbuf.figures(time, data, VDD)["t_settle_ns"] == pytest.approx(2 * np.log(0.6 / 0.02), abs=0.02)


def test_ringing_to_the_end_reads_the_whole_record():
    ring = lambda t: 0.6 + 0.1 * np.sin(2 * np.pi * 370e6 * t)
    time, data = record(ring, settling(1e-9))
    figures = outbuf.figures(time, data, VDD)
    assert figures["unsettled"] == 1
    assert figures["t_settle_ns"] == pytest.approx(75.0, abs=0.01)


def test_short_record_fails():
    time, data = record(settling(1e-9), settling(1e-9), end=50e-9)
    with pytest.raises(MeasureError, match="needed"):
        outbuf.figures(time, data, VDD)


def test_late_relaxation_reads_the_whole_record():
    late = lambda t: np.where(t < 70e-9, 0.6, 0.2)
    time, data = record(settling(1e-9), late)
    figures = outbuf.figures(time, data, VDD)
    assert figures["unsettled"] == 1
    assert figures["t_settle_ns"] == pytest.approx(75.0, abs=0.01)


def test_missing_enable_fails():
    time, data = record(settling(1e-9), settling(1e-9))
    data["en_a"] = np.zeros_like(time)
    with pytest.raises(MeasureError, match="en_a"):
        outbuf.figures(time, data, VDD)


def test_second_stage_has_its_own_figure():
    time, data = record(settling(1e-9), settling(1e-9))
    data["t_p"] = settling(3e-9)(time)
    data["t_n"] = settling(1e-9)(time)
    figures = outbuf.figures(time, data, VDD)
    assert figures["t_settle_ns"] == pytest.approx(np.log(0.6 / 0.02), abs=0.02)
    assert figures["second_settle_ns"] == pytest.approx(3 * np.log(0.6 / 0.02), abs=0.05)
    assert figures["unsettled"] == 0
