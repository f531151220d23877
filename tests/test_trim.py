import numpy as np
import pytest

from measure import trim
from measure.waveform import MeasureError

VDD = 1.2
SEGMENT = 20e-9


def records(frequencies, points=40, drift=0.0):
    """One record per code: a sine of that code's frequency with its trim bits."""
    found = []
    for code, f in enumerate(frequencies):
        t = np.linspace(0, SEGMENT, int(SEGMENT * f * points), endpoint=False)
        phase = 2 * np.pi * f * (t + drift * t**2 / (2 * SEGMENT))
        bits = [np.full(len(t), VDD * ((code >> k) & 1)) for k in range(4)]
        found.append((t, np.sin(phase), bits))
    return found


def test_each_code_frequency_found():
    wanted = [2.70e9 - k * 0.035e9 for k in range(16)]
    found, drifts = trim.code_frequencies(records(wanted), VDD)
    assert found == pytest.approx(wanted, rel=1e-4)
    assert max(drifts) < 1e-4


def test_drifting_code_is_reported():
    wanted = [2.70e9 - k * 0.035e9 for k in range(16)]
    _, drifts = trim.code_frequencies(records(wanted, drift=0.01), VDD)
    assert min(drifts) == pytest.approx(0.01 * 4e-9 / SEGMENT, rel=0.2)


def test_record_of_the_wrong_code_fails():
    wanted = [2.70e9 - k * 0.035e9 for k in range(16)]
    found = records(wanted)
    found[3], found[5] = found[5], found[3]
    with pytest.raises(MeasureError, match="record 3 holds code 5"):
        trim.code_frequencies(found, VDD)


def test_bits_changing_within_a_record_fail():
    found = records([2.5e9] * 16)
    found[2][2][1][5:] = 0.0  # code 2 drops its bit 1
    with pytest.raises(MeasureError, match="change"):
        trim.code_frequencies(found, VDD)


def test_figures_of_known_codes():
    wanted = [2.70e9 - k * 0.035e9 for k in range(16)]
    wanted[8] = wanted[7] - 0.07e9  # one double step
    figures = trim.figures(wanted)
    assert figures["f_max_ghz"] == pytest.approx(2.70)
    assert figures["f_min_ghz"] == pytest.approx(wanted[15] / 1e9)
    assert figures["step_max_pct"] == pytest.approx(100 * 0.07 / (wanted[8] / 1e9))
    assert figures["step_max_code"] == 7


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_in_either_direction(order):
    steps = [1.0, 1.5][::order]
    f = [2.5e9, 2.5e9 * (1 + steps[0] / 100), 2.5e9 * (1 + steps[0] / 100) * (1 + steps[1] / 100)]
    assert trim.figures(f)["step_max_pct"] == pytest.approx(1.5, rel=1e-6)
    assert trim.figures(f[::-1])["step_max_pct"] == pytest.approx(1.5, rel=1e-6)


def test_missing_code_fails():
    wanted = [2.7e9 - k * 0.035e9 for k in range(15)]
    with pytest.raises(MeasureError, match="15"):
        trim.code_frequencies(records(wanted), VDD)
