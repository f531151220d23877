import numpy as np
import pytest

from measure import growth, waveform
from measure.waveform import MeasureError

STEP = 6e-12
RECORD = 40e-9


def ring(tau, frequency=2.4e9, first=1e-3, offset=0.0):
    """A tank ring from a step at time zero, envelope first * exp(t / tau), about `offset`."""
    time = np.arange(0, RECORD + STEP / 2, STEP)
    value = offset + first * np.exp(time / tau) * np.sin(2 * np.pi * frequency * time)
    return time, value


def saturating(tau, limit):
    """A ring that grows with tau until its envelope levels off at limit."""
    time = np.arange(0, RECORD + STEP / 2, STEP)
    grown = 1e-3 * np.exp(time / tau)
    envelope = grown / (1 + grown / limit)
    return time, envelope * np.sin(2 * np.pi * 2.4e9 * time)


# KNOWN ENVELOPES

@pytest.mark.parametrize("tau", [2e-9, 8e-9, 15.2e-9, -36e-9, -12e-9])
def test_growth_and_decay_rates_known(tau):
    fit = growth.growth(*ring(tau))
    assert fit["rate"] == pytest.approx(1 / tau, rel=0.01)
    assert fit["frequency"] == pytest.approx(2.4e9, rel=0.002)


def test_factor_of_two_is_caught():
    slow = growth.growth(*ring(20e-9))["rate"]
    fast = growth.growth(*ring(10e-9))["rate"]
    assert fast / slow == pytest.approx(2, rel=0.02)


def test_decay_reads_negative():
    assert growth.growth(*ring(-30e-9))["rate"] < 0
    assert growth.growth(*ring(30e-9))["rate"] > 0


def test_operating_point_offset_does_not_move_the_rate():
    fit = growth.growth(*ring(-20e-9, offset=0.4e-3))
    assert fit["rate"] == pytest.approx(-1 / 20e-9, rel=0.01)


def test_fit_stops_where_the_pair_compresses():
    fit = growth.growth(*saturating(4e-9, 0.4))
    assert fit["rate"] == pytest.approx(1 / 4e-9, rel=0.1)
    assert fit["span"] < 12e-9


# FIGURES AND THE WORSE CODE

@pytest.mark.parametrize("taus", [(8e-9, -36e-9), (-36e-9, 8e-9)])
def test_worse_code_in_either_order(taus):
    fits = {code: growth.growth(*ring(tau)) for code, tau in zip((0, 15), taus)}
    found = growth.figures(fits)
    worse = (0, 15)[taus.index(-36e-9)]
    assert found["growth_code"] == worse
    assert found["tau_ns"] == pytest.approx(-36, rel=0.01)
    assert found["growth_per_us"] == pytest.approx(-1e3 / 36, rel=0.01)
    assert found[f"growth_c{15 - worse}_per_us"] == pytest.approx(125, rel=0.01)


# BAD INPUT

def test_no_ring_fails():
    time = np.arange(0, RECORD, STEP)
    with pytest.raises(MeasureError):
        growth.growth(time, np.full(len(time), 1e-3))


def test_ring_too_fast_to_fit_fails():
    with pytest.raises(MeasureError, match="half cycles"):
        growth.growth(*ring(0.7e-9))


def test_envelope_that_is_no_exponential_fails():
    time, value = ring(1e9)
    value *= 1 + 0.5 * np.sin(2 * np.pi * 0.1e9 * time)
    with pytest.raises(MeasureError, match="no exponential"):
        growth.growth(time, value)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        growth.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, value = ring(10e-9)
    rows = [f"{t:.9e} {v:.9e} {t:.9e} {v:.9e}" for t, v in zip(time, value)]
    rows[100] = rows[100].replace("e", "x", 1)
    (tmp_path / "growth.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="unparsed"):
        growth.main()


def test_record_with_one_code_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, value = ring(10e-9)
    (tmp_path / "growth.txt").write_text("\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, value)) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        growth.main()


def test_whole_record_read_and_reported(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, grow = ring(10e-9)
    _, decay = ring(-25e-9, frequency=2.1e9)
    rows = [f"{t:.9e} {a:.9e} {t:.9e} {b:.9e}" for t, a, b in zip(time, grow, decay)]
    (tmp_path / "growth.txt").write_text("\n".join(rows) + "\n")
    growth.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tau_c0_ns"]) == pytest.approx(10, rel=0.01)
    assert float(printed["tau_c15_ns"]) == pytest.approx(-25, rel=0.01)
    assert float(printed["f_c15_ghz"]) == pytest.approx(2.1, rel=0.002)
    assert float(printed["growth_code"]) == 15
