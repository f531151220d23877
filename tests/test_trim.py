import numpy as np
import pytest

from measure import trim
from measure.waveform import MeasureError

VDD = 1.2
SEGMENT = 20e-9


def record(frequencies, points=40):
    """Sine of each code's frequency for SEGMENT, with the trim bits beside it."""
    times, diffs, bits = [], [], []
    phase = 0.0
    for code, f in enumerate(frequencies):
        t = np.linspace(0, SEGMENT, int(SEGMENT * f * points), endpoint=False)
        times.append(code * SEGMENT + t)
        diffs.append(np.sin(phase + 2 * np.pi * f * t))
        phase += 2 * np.pi * f * SEGMENT
        bits.append(np.array([[VDD * ((code >> k) & 1)] * len(t) for k in range(4)]))
    return np.concatenate(times), np.concatenate(diffs), list(np.concatenate(bits, axis=1))


def test_each_code_frequency_found():
    wanted = [2.70e9 - k * 0.035e9 for k in range(16)]
    time, diff, bits = record(wanted)
    found = trim.code_frequencies(time, diff, bits, VDD)
    assert found == pytest.approx(wanted, rel=1e-4)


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
    time, diff, bits = record(wanted)
    with pytest.raises(MeasureError, match="15"):
        trim.code_frequencies(time, diff, bits, VDD)
