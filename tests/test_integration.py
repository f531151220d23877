import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import waveform

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rocco.base.toml"

# Transient benches that read no oscillation: the bias block alone and the
# powered-down macro.
NOT_OSCILLATOR = {"bias", "pd"}

FREQUENCIES = [2.1e9, 2.45e9, 2.8e9]
GROWTH_TIME = 10e-9  # about the core's small-signal growth at slow
TANK_INDUCTANCE = 6e-9
RECORD = 40e-9


# BENCH SETTINGS

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?s?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def tran_settings(deck):
    """Options lines and (tstep, tmax) of the deck's tran command."""
    options, tran = [], None
    for line in deck.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() in (".options", ".option"):
            options.append(" ".join(words[1:]))
        if words[0].lower() == "tran" and tran is None:
            values = [spice_number(word) for word in words[1:] if word.lower() != "uic"]
            step, stop = values[0], values[1]
            start = values[2] if len(values) > 2 else 0.0
            maximum = values[3] if len(values) > 3 else min(step, (stop - start) / 50)
            tran = (step, maximum)
    return options, tran


def oscillator_benches():
    config = tomllib.loads(CONFIG.read_text())
    common = config.get("spice", {}).get("options", "")
    found = []
    for bench in config["bench"]:
        if "deck" not in bench or bench["name"] in NOT_OSCILLATOR:
            continue
        options, tran = tran_settings(ROOT / bench["deck"])
        if tran is not None:
            found.append((bench["name"], [common] + options, tran))
    return found


BENCHES = oscillator_benches()


# KNOWN ANSWER

def run_tank(tmp_path, options, tran, frequency):
    """Parallel LC with a negative conductance, started by a short charge pulse.

    With sigma = -G / 2C the voltage grows as exp(sigma t) at the damped
    frequency sqrt(1/LC - sigma^2), so C is chosen for that frequency.
    """
    sigma = 1 / GROWTH_TIME
    omega = 2 * math.pi * frequency
    capacitance = 1 / (TANK_INDUCTANCE * (omega**2 + sigma**2))
    conductance = -2 * capacitance * sigma
    step, maximum = tran
    lines = ["known-answer LC tank"]
    lines += [f".options {text}" for text in options if text]
    lines += [
        f"l1 top 0 {TANK_INDUCTANCE}",
        f"c1 top 0 {capacitance}",
        f"r1 top 0 {1 / conductance}",
        "i1 0 top pwl(0 0 5p 25u 15p 25u 20p 0)",
        ".control",
        "set num_threads=1",
        f"tran {step} {RECORD} 0 {maximum}",
        "wrdata tank.txt v(top)",
        ".endc",
        ".end",
    ]
    (tmp_path / "tank.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "tank.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return waveform.load(tmp_path / "tank.txt", ["top"])


def growth_rate(time, value):
    """Slope of the log of each cycle's peak over the record after 5 ns."""
    rises = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    peaks, times = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        k = first + np.argmax(value[first:second + 1])
        peaks.append(value[k])
        times.append(time[k])
    peaks, times = np.array(peaks), np.array(times)
    keep = times > 5e-9
    return np.polyfit(times[keep], np.log(peaks[keep]), 1)[0]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("frequency", FREQUENCIES, ids=lambda f: f"{f / 1e9:.2f}GHz")
@pytest.mark.parametrize("name,options,tran", BENCHES, ids=[b[0] for b in BENCHES])
def test_bench_settings_keep_a_growing_tank(tmp_path, name, options, tran, frequency):
    time, data = run_tank(tmp_path, options, tran, frequency)
    value = data["top"]
    t, v = waveform.window(time, value, 5e-9, None)
    assert waveform.frequency(t, v, 0.0) == pytest.approx(frequency, rel=1e-3)
    assert growth_rate(time, value) == pytest.approx(1 / GROWTH_TIME, rel=0.05)


def test_every_oscillator_bench_is_checked():
    names = {b[0] for b in BENCHES}
    assert {"wake", "trim", "tank", "duty", "power", "start"} <= names


def test_second_order_gear_is_caught(tmp_path):
    time, data = run_tank(tmp_path, ["reltol=1e-4 method=gear"], (10e-12, 25e-12), 2.45e9)
    t, v = waveform.window(time, data["top"], 5e-9, None)
    assert waveform.frequency(t, v, 0.0) != pytest.approx(2.45e9, rel=1e-3)
    assert growth_rate(time, data["top"]) != pytest.approx(1 / GROWTH_TIME, rel=0.05)


def test_tran_line_read(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.options method=gear\n.control\ntran 10p 250n 0 25p\n.endc\n")
    options, tran = tran_settings(deck)
    assert options == ["method=gear"]
    assert tran == pytest.approx((10e-12, 25e-12))
    deck.write_text("title\n.control\ntran 1n 100n\n.endc\n")
    assert tran_settings(deck)[1] == pytest.approx((1e-9, 1e-9))
