import runpy
import sys
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from measure import waveform
from measure.waveform import MeasureError
from model import bench, characterise, level1, measure, netlist, phasor, sweep
from model.spice import SimulationError, figures, need
from tests.test_integration import CONFIG, GROWTH_TIME, growth_rate, run_tank

KT = measure.BOLTZMANN * 300.15


# DEVICE NOISE

def spectrum(gamma, gm, gds, kf, current, alpha):
    frequency = np.logspace(1, 9, 81)
    return frequency, 4 * KT * (gamma * gm + gds) + kf * current / frequency**alpha


@pytest.mark.parametrize("gamma, kf, alpha", [(0.8, 2e-12, 1.0), (1.2, 5e-13, 0.85)])
def test_noise_fit_known_answer(gamma, kf, alpha):
    frequency, psd = spectrum(gamma, 13e-3, 0.8e-3, kf, 2e-3, alpha)
    found = measure.fit_noise(frequency, psd, 13e-3, 0.8e-3, 2e-3, 27.0)
    assert found["gamma"] == pytest.approx(gamma, rel=1e-3)
    assert found["kf"] == pytest.approx(kf, rel=1e-3, abs=0)
    assert found["alpha"] == pytest.approx(alpha, rel=1e-3)


def test_noise_fit_takes_the_output_conductance_out():
    frequency, psd = spectrum(0.8, 13e-3, 0.0, 2e-12, 2e-3, 1.0)
    with_gds = measure.fit_noise(frequency, psd, 13e-3, 2e-3, 2e-3, 27.0)
    assert with_gds["gamma"] == pytest.approx(0.8 - 2e-3 / 13e-3, rel=1e-3)


@pytest.mark.parametrize("spoil", ["nan", "negative", "short", "shape", "not_power_law"])
def test_noise_fit_refuses_bad_spectra(spoil):
    frequency, psd = spectrum(0.8, 13e-3, 0.8e-3, 2e-12, 2e-3, 1.0)
    if spoil == "nan":
        psd[5] = np.nan
    elif spoil == "negative":
        psd[5] = -psd[5]
    elif spoil == "short":
        frequency, psd = frequency[:5], psd[:5]
    elif spoil == "shape":
        psd = psd[:-1]
    else:
        psd = psd * (1 + 0.5 * np.sin(np.log(frequency)))
    with pytest.raises(MeasureError):
        measure.fit_noise(frequency, psd, 13e-3, 0.8e-3, 2e-3, 27.0)


# SMALL-SIGNAL TANK

def test_admittance_known_answer():
    frequency = np.array([2e9, 2.5e9])
    current = 0.5 * (1e-3 + 2j * np.pi * frequency * 300e-15)
    capacitance, conductance = measure.admittance(current, 0.5, frequency)
    assert capacitance == pytest.approx([300e-15, 300e-15], rel=1e-9, abs=0)
    assert conductance == pytest.approx([1e-3, 1e-3], rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        measure.admittance(current, 0.0, frequency)


def test_value_between_swept_points():
    frequency = np.array([2e9, 3e9])
    assert measure.at(frequency, np.array([1.0, 2.0]), 2.5e9) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.at(frequency, np.array([1.0, 2.0]), 3.1e9)


# SETTLED SWING

def tone(amplitude, frequency=2.4e9, growth=0.0, step=6e-12, end=12e-9):
    time = np.arange(0, end, step)
    envelope = amplitude * np.exp(growth * (time - end))
    value = envelope * np.cos(2 * np.pi * frequency * time + 0.3)
    return time, value + 0.1 * envelope * np.cos(3 * (2 * np.pi * frequency * time + 0.3))


def test_swing_known_answer():
    time, value = tone(0.55)
    found = measure.settled_swing(time, value)
    assert found["amplitude"] == pytest.approx(0.55, rel=1e-3)
    assert found["frequency"] == pytest.approx(2.4e9, rel=1e-4)
    assert found["change"] < 1e-3
    assert found["halves"] == pytest.approx((2.4e9, 2.4e9), rel=1e-4)


def test_swing_sees_a_moving_envelope():
    time, value = tone(0.55, growth=1 / 20e-9)
    found = measure.settled_swing(time, value)
    assert found["change"] == pytest.approx(1 - np.exp(-10 / 2.4e9 / 20e-9), rel=0.05)


@pytest.mark.parametrize("spoil", ["nan", "short", "length"])
def test_swing_refuses_bad_records(spoil):
    time, value = tone(0.55)
    if spoil == "nan":
        value[100] = np.nan
    elif spoil == "short":
        time, value = time[:500], value[:500]
    else:
        value = value[:-1]
    with pytest.raises(MeasureError):
        measure.settled_swing(time, value)


# WORST OF THE CODES

def test_amplitude_error_picks_the_larger_magnitude_either_way():
    error, code, errors = measure.worst_error({0: 1.10, 15: 0.95}, {0: 1.0, 15: 1.0})
    assert (error, code) == (pytest.approx(10.0), 0)
    assert errors[15] == pytest.approx(-5.0)
    error, code, _ = measure.worst_error({0: 0.95, 15: 1.10}, {0: 1.0, 15: 1.0})
    assert (error, code) == (pytest.approx(10.0), 15)
    error, code, _ = measure.worst_error({0: 0.80, 15: 1.10}, {0: 1.0, 15: 1.0})
    assert (error, code) == (pytest.approx(20.0), 0)


def test_amplitude_error_refuses_missing_codes():
    with pytest.raises(MeasureError):
        measure.worst_error({0: 1.0, 15: 1.0}, {0: 1.0})
    with pytest.raises(MeasureError):
        measure.worst_error({0: 1.0}, {0: 0.0})


def test_phase_noise_picks_the_higher_either_way():
    assert measure.worst_noise({0: -112.0, 15: -115.0}) == (-112.0, 0)
    assert measure.worst_noise({0: -115.0, 15: -112.0}) == (-112.0, 15)
    with pytest.raises(MeasureError):
        measure.worst_noise({0: float("nan"), 15: -112.0})
    with pytest.raises(MeasureError):
        measure.worst_noise({})


# NETLISTS

SCHEMATIC = """
.subckt rocco_core dp dn sp sn stap vgb kick foot vdd vss
XM1 dp gate sp vss sg13_lv_nmos w=36u l=0.2u ng=4
+ as=6.75p ad=6.75p ps=46.5u pd=46.5u
XM2 dn gate sn vss sg13_lv_nmos w=36u l=0.2u ng=4 as=6.75p ad=6.75p ps=46.5u pd=46.5u $ other side
XC1P dp sp cap_cmim w=19.1u l=19.1u
.ends rocco_core
"""

EXTRACTED = """
.subckt rocco_core dp dn sp sn stap vgb kick foot vdd vss
X16 dp gate sp vss sg13_lv_nmos ad=3.06p pd=18.68u as=3.06p ps=18.68u w=18u l=0.2u
X39 sp gate dp vss sg13_lv_nmos ad=3.06p pd=18.68u as=3.06p ps=18.68u w=18u l=0.2u
X19 dn gate sn vss sg13_lv_nmos ad=3.06p pd=18.68u as=3.06p ps=18.68u w=18u l=0.2u
X37 sn gate dn vss sg13_lv_nmos ad=3.06p pd=18.68u as=3.06p ps=18.68u w=18u l=0.2u
X25 vss vss vss vss sg13_lv_nmos w=9u l=0.2u
.ends rocco_core
"""


def test_pair_from_schematic_and_extracted():
    for text in (SCHEMATIC, EXTRACTED):
        pair = netlist.pair(netlist.parse(text)["rocco_core"])
        assert pair.width == pytest.approx(36e-6, rel=1e-9, abs=0)
        assert pair.length == pytest.approx(0.2e-6, rel=1e-9, abs=0)
    pair = netlist.pair(netlist.parse(EXTRACTED)["rocco_core"])
    assert pair.lines("xm", "d", "g", "s", "b")[1].split()[:5] == ["xm1", "s", "g", "d", "b"]


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace("XM2 dn gate sn vss sg13_lv_nmos w=36u", "XM2 dn gate sn vss sg13_lv_nmos w=26u"),
    SCHEMATIC.replace("XM1 dp gate sp", "XM1 dp vgb sp"),
    EXTRACTED.replace("X39 sp gate dp vss sg13_lv_nmos ad=3.06p pd=18.68u as=3.06p ps=18.68u w=18u l=0.2u",
                      "X39 sp gate dp vss sg13_lv_nmos w=18u l=0.3u"),
    SCHEMATIC.replace(".ends rocco_core", ""),
])
def test_pair_refuses_broken_netlists(text):
    with pytest.raises(netlist.NetlistError):
        netlist.pair(netlist.parse(text)["rocco_core"])


def test_numbers():
    assert netlist.number("36u") == pytest.approx(36e-6, rel=1e-12, abs=0)
    assert netlist.number("2.4g") == pytest.approx(2.4e9)
    assert netlist.number("1meg") == pytest.approx(1e6)
    assert netlist.number("1.5e-15") == pytest.approx(1.5e-15, rel=1e-12, abs=0)
    assert netlist.number("12nH") == pytest.approx(12e-9, rel=1e-12, abs=0)
    for text in ("u36", "", "1..2"):
        with pytest.raises(netlist.NetlistError):
            netlist.number(text)


ANALOG = """
.subckt rocco_analog vddc vdd vss
XL1P vddc dp rocco_ind l=6n
XL1N vddc dn rocco_ind l=6n
XL2P sp stap rocco_ind l=12n
XL2N sn stap rocco_ind l=12n
.ends rocco_analog
.subckt rocco_ind a b
.param l=6n q=10 f0=2.4g
L1 a mid {l}
R1 mid b {6.283185*f0*l/q}
.ends rocco_ind
"""


def test_inductors_known_answer():
    cells = netlist.parse(ANALOG)
    found = netlist.inductors(cells["rocco_analog"], cells["rocco_ind"])
    assert (found.l1, found.l2, found.q, found.f_q) == pytest.approx((6e-9, 12e-9, 10, 2.4e9), rel=1e-9, abs=0)
    cells = netlist.parse(ANALOG.replace("XL2N sn stap rocco_ind l=12n", "XL2N sn stap rocco_ind l=1.2n"))
    with pytest.raises(netlist.NetlistError):
        netlist.inductors(cells["rocco_analog"], cells["rocco_ind"])


def test_the_parent_loses_only_the_tank():
    cells = netlist.read(characterise.ANALOG)
    text = "\n".join(characterise.without_tank(cells))
    assert "rocco_core" not in text and "rocco_ind" not in text
    assert "rocco_bank" in text and "rocco_outbuf" in text and "rocco_bias" in text
    assert text.startswith(".subckt model_load dp dn vddc vdd vss")


# SWEEP AND FIT

def test_level1_fit_known_answer():
    vg, vd = np.meshgrid(np.arange(0, 1.2, 0.01), np.arange(0.05, 1.25, 0.05))
    current = level1.current(vg, vd, 0.35, 216e-6 * 180, 0.2)
    found = sweep.fit(vg.ravel(), vd.ravel(), current.ravel(), 180, sweep.Window((0.45, 0.9), (0.1, 1.0)))
    assert (found["vt"], found["kp"], found["lam"]) == pytest.approx((0.35, 216e-6, 0.2), rel=1e-4, abs=0)
    with pytest.raises(ValueError):
        sweep.fit(vg.ravel(), vd.ravel(), current.ravel(), 180, sweep.Window((0.45, 0.46), (0.1, 0.12)))


def test_swing_window_follows_eq_3():
    window = sweep.swing_window(0.65, 0.53, 0.3, 0.5, margin=0.0)
    assert window.vgs == pytest.approx((0.5, 0.8))
    assert window.vds == pytest.approx((0.18, 0.88))


def test_sweep_commands_name_the_swept_terminal():
    assert sweep.commands("id.csv")[0].startswith("dc vg 0 1.2")
    source = sweep.commands("id.csv", swept="source")
    assert source[0].startswith("dc vs -0.4 0.5")
    assert "let vgs = v(g) - v(s)" in source and "let vds = v(d) - v(s)" in source
    with pytest.raises(ValueError):
        sweep.commands("id.csv", swept="drain")


def test_sweep_file_refused_when_garbled(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("v-sweep v(g) v(d) id\n0 0 0.05 nan\n" * 20)
    with pytest.raises(ValueError):
        sweep.load(path)
    path.write_text("v-sweep v(g) v(d)\n0 0 0.05\n")
    with pytest.raises(ValueError):
        sweep.load(path)
    with pytest.raises(ValueError):
        sweep.load(tmp_path / "missing.csv")


# SIMULATOR OUTPUT

def test_figures_and_missing_values():
    found = figures("op_vg = 0.698\nop_id = 2.07e-03\nnot a figure\nop_vs = nan\n")
    assert found["op_vg"] == pytest.approx(0.698)
    assert need(found, ["op_vg", "op_id"], "test") == pytest.approx([0.698, 2.07e-3], rel=1e-9, abs=0)
    with pytest.raises(SimulationError):
        need(found, ["op_vd"], "test")
    with pytest.raises(SimulationError):
        need(found, ["op_vs"], "test")


def test_runs_side_by_side_never_see_a_cut_spiceinit(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    from model import spice
    whole = spice.SPICEINIT.read_bytes()
    (tmp_path / ".spiceinit").write_text("* stale\n")
    spice.prepare(tmp_path)
    assert (tmp_path / ".spiceinit").read_bytes() == whole

    def prepare_and_read(_):
        spice.prepare(tmp_path)
        return (tmp_path / ".spiceinit").read_bytes() == whole

    with ThreadPoolExecutor(4) as pool:
        assert all(pool.map(prepare_and_read, range(200)))
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]


def test_table_refused_when_garbled(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency psd\n 1e3 2e-18\n 1e4 2e-19\n")
    table = characterise.read_table(path, ["frequency", "psd"])
    assert table["psd"] == pytest.approx([2e-18, 2e-19], rel=1e-9, abs=0)
    for text in (" frequency psd\n 1e3 2e-18\n 1e4 x\n", " frequency\n 1e3\n 1e4\n",
                 " frequency psd\n 1e3 nan\n 1e4 2e-19\n"):
        path.write_text(text)
        with pytest.raises(SimulationError):
            characterise.read_table(path, ["frequency", "psd"])
    with pytest.raises(SimulationError):
        characterise.read_table(tmp_path / "missing.txt", ["frequency", "psd"])


def test_gate_density_between_points_and_not_beyond():
    density = characterise.gate_density({"frequency": np.array([1e3, 1e5]), "psd": np.array([1e-14, 1e-16])})
    assert density(1e4) == pytest.approx(1e-15, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        density(1e6)


# TRANSISTOR RUN SETTINGS

def test_transistor_run_keeps_a_growing_tank(tmp_path):
    """The bench's step and the configuration's options on the known-answer LC tank."""
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    assert "method=trap" in options
    step = characterise.TRAN_STEP
    time, data = run_tank(tmp_path, [options], (step, step), 2.8e9)
    t, v = waveform.window(time, data["top"], 5e-9, None)
    assert waveform.frequency(t, v, 0.0) == pytest.approx(2.8e9, rel=1e-3)
    assert growth_rate(time, data["top"]) == pytest.approx(1 / GROWTH_TIME, rel=0.05)


# OPERATING POINT REUSE

def test_node_voltages_and_nodesets(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("xa.xdut.vg = 6.98e-01\nxa.xdut.dp = 5.77e-01\nxa.xdut.xcore.gate = 6.98e-01\n"
                    "l.xa.xdut.xl1p.l1#branch = 2.07e-03\nxa.en_a = 1.2\nvdd_src = 1.2\n")
    nodes = characterise.node_voltages(path)
    assert "l.xa.xdut.xl1p.l1#branch" not in nodes and nodes["xa.xdut.dp"] == pytest.approx(0.577)
    op = {"nodes": nodes}
    assert ".nodeset v(xa.xdut.vg)=0.698" in characterise.nodesets(op)
    assert not any("vdd_src" in line for line in characterise.nodesets(op))
    copy = characterise.nodesets(op, lambda name: characterise.load_node(name, "xc15."))
    assert copy == [".nodeset v(xc15.xdut.vg)=0.698", ".nodeset v(xc15.en_a)=1.2"]
    path.write_text("no operating point here\n")
    with pytest.raises(SimulationError):
        characterise.node_voltages(path)
    with pytest.raises(SimulationError):
        characterise.node_voltages(tmp_path / "missing.txt")


# CURVES FOR THE DATASHEET

def test_curve_files_keep_their_names_and_columns(tmp_path):
    from model import curves
    curves.write(tmp_path, "tt", [(1e4, 0, -55.3), (1e6, 15, -114.2)], {15: 2.1549e9, 0: 2.6774e9})
    assert (tmp_path / "pn_tt.csv").read_text().splitlines() == [
        "offset_hz,code,pn_dbc_hz", "10000,0,-55.300", "1e+06,15,-114.200"]
    assert (tmp_path / "f_code_tt.csv").read_text().splitlines() == [
        "code,f_ghz", "0,2.67740", "15,2.15490"]


# FREQUENCY PUSHING

def pushed(gate, frequency, drift=0.0):
    """A settled run's reading: halves that part by the given drift in Hz."""
    return {"gate": gate, "frequency": frequency, "halves": (frequency - drift / 2, frequency + drift / 2)}


def test_pushing_known_answer_and_sign():
    found = measure.pushing(pushed(0.695, 2.4e9), pushed(0.705, 2.4015e9))
    assert found["pushing"] == pytest.approx(150e6, rel=1e-6)
    assert found["drift"] == pytest.approx(0.0, abs=1e-12)
    assert measure.pushing(pushed(0.705, 2.4015e9), pushed(0.695, 2.4e9))["pushing"] == pytest.approx(150e6, rel=1e-6)
    assert measure.pushing(pushed(0.695, 2.4015e9), pushed(0.705, 2.4e9))["pushing"] == pytest.approx(-150e6, rel=1e-6)


def test_pushing_drift_between_halves():
    # the upper run's second half reads 30 kHz higher than its first: 2 % of a 1.5 MHz split
    found = measure.pushing(pushed(0.695, 2.4e9), pushed(0.705, 2.4015e9, drift=30e3))
    assert found["drift"] == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("spoil", ["missing", "nan", "same_gate", "same_frequency", "zero_frequency"])
def test_pushing_refuses_a_lost_reading(spoil):
    low, high = pushed(0.695, 2.4e9), pushed(0.705, 2.4015e9)
    if spoil == "missing":
        del high["frequency"]
    elif spoil == "nan":
        high["frequency"] = float("nan")
    elif spoil == "same_gate":
        high["gate"] = 0.6952
    elif spoil == "same_frequency":
        high.update(pushed(0.705, 2.4e9))
    else:
        low.update(pushed(0.695, 0.0))
    with pytest.raises(MeasureError):
        measure.pushing(low, high)


def test_worse_picks_the_higher_either_way():
    assert measure.worse(-112.0, -108.0) == (-108.0, "quasi-static gate term")
    assert measure.worse(-108.0, -112.0) == (-108.0, "phasor model")
    for pair in ((float("nan"), -108.0), (-112.0, float("inf"))):
        with pytest.raises(MeasureError):
            measure.worse(*pair)


# THE BENCH ON A STAND-IN TANK
# The transistor runs are replaced by tones whose frequency follows the gate
# node at a known pushing, so the bench's own arithmetic is run end to end.

PUSHING = 150e6
GATE_STEP = 5.6e-3


def pushed_tone(frequency, end=12e-9, step=6e-12, chirp=0.0):
    time = np.arange(0, end, step)
    phase = 2 * np.pi * (frequency * time + chirp * time**2 / 2)
    return time, 0.5 * np.cos(phase + 0.3) + 0.05 * np.cos(3 * (phase + 0.3))


def stand_in(monkeypatch, spoil=None):
    device = phasor.Device(vt=0.35, kp=216e-6, lam=0.08, w=28e-6, l=0.2e-6, gamma=0.8, kf=2e-12)
    tank = phasor.Tank(l1=6e-9, l2=12e-9, c1=0.3e-12, c2s=1.57e-12, cd=0.49e-12, vddc=0.6, vg=0.70,
                       gate_noise=lambda f: (10e-9) ** 2)
    solution = phasor.solve(device, tank)
    setup = characterise.Setup("tt", 1.2, 0.6, 27.0, None, None, None)
    corner = SimpleNamespace(setup=setup, op={}, gate_noise=tank.gate_noise, solutions={},
                             devices={}, tanks={})

    def solve(corner, code):
        corner.solutions[code], corner.devices[code], corner.tanks[code] = solution, device, tank
        return solution

    def swing(setup, op, code, record, gate_current=0.0, name=None):
        gate = 0.7 + GATE_STEP * np.sign(gate_current)
        frequency = 2.4e9 + PUSHING * (gate - 0.7)
        if spoil == "short" and gate_current > 0:
            return measure.settled_swing(*pushed_tone(frequency, end=3e-9))
        if spoil == "missing_gate" and gate_current > 0:
            gate = float("nan")
        chirp = 4e14 if spoil == "drifting" and gate_current > 0 else 0.0
        found = measure.settled_swing(*pushed_tone(frequency, end=record, chirp=chirp))
        found.update(gate=gate, record=record)
        return found

    monkeypatch.setattr(characterise, "from_environment", lambda: setup)
    monkeypatch.setattr(characterise, "characterise", lambda setup: corner)
    monkeypatch.setattr(characterise, "solve", solve)
    monkeypatch.setattr(characterise, "regulated_peak", lambda *args: None)
    monkeypatch.setattr(characterise, "has_limit", lambda cells: False)
    monkeypatch.setattr(netlist, "read", lambda *args: None)
    monkeypatch.setattr(characterise, "transistor_swing", swing)
    monkeypatch.setattr(bench, "report_corner", lambda corner: None)
    monkeypatch.setattr(bench, "report_code", lambda corner, code: None)
    return SimpleNamespace(solution=solution, device=device, tank=tank)


def with_gate_term(model, gate_term):
    """The stand-in's phasor total with its gate term replaced, worked out here."""
    s = model.solution
    terms = phasor.phase_noise_terms(s.amplitude, model.device, model.tank, 2 * np.pi * s.f, 1e6, s.n_complex)
    return phasor.power_sum([terms["thermal"], terms["flicker"], terms["tank"], gate_term])


@pytest.mark.parametrize("pushing, gate_term, setter", [
    (150e6, -119.49, "phasor model"), (1.5e9, -99.49, "quasi-static gate term")])
def test_bench_takes_the_worse_phase_noise(monkeypatch, capsys, pushing, gate_term, setter):
    """The stand-in's phasor gate term is about -115 dBc/Hz: 150 MHz/V stays under it
    and the phasor total stands; 1.5 GHz/V sets the figure through the quasi-static term."""
    monkeypatch.setattr(sys.modules[__name__], "PUSHING", pushing)
    model = stand_in(monkeypatch)
    assert bench.main() == 0
    out = capsys.readouterr().out
    found = figures(out)
    for code in characterise.CODES:
        assert found[f"kv_common_code{code}_mhz_v"] == pytest.approx(pushing / 1e6, rel=0.01)
        assert found[f"pn_gate_qs_code{code}_dbc"] == pytest.approx(gate_term, abs=0.1)
        assert found[f"pn_qs_code{code}_dbc"] == pytest.approx(with_gate_term(model, gate_term), abs=0.1)
    expected = max(model.solution.pn_1mhz, with_gate_term(model, gate_term))
    assert found["pn_1mhz_dbc"] == pytest.approx(expected, abs=0.05)
    assert f"set by the {setter}" in out


@pytest.mark.parametrize("spoil", ["short", "missing_gate", "drifting"])
def test_bench_fails_on_a_lost_frequency_read(monkeypatch, capsys, spoil):
    stand_in(monkeypatch, spoil)
    with pytest.raises(MeasureError):
        bench.main()
    assert "pn_1mhz_dbc" not in figures(capsys.readouterr().out)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_bench_exits_non_zero_on_a_failed_read(monkeypatch):
    def fail():
        raise MeasureError("swing: 3 whole periods, 20 needed")

    monkeypatch.setattr(characterise, "from_environment", fail)
    with pytest.raises(SystemExit) as stopped:
        runpy.run_module("model.bench", run_name="__main__")
    assert stopped.value.code == "model: swing: 3 whole periods, 20 needed"


# AMPLITUDE LIMIT

@pytest.mark.parametrize("order", [1, -1])
def test_limit_crossing_interpolates_in_either_order(order):
    amplitudes, currents = [0.3, 0.4, 0.5, 0.6], [3e-6, 2e-6, -2e-6, -5e-6]
    found = characterise.limit_crossing(amplitudes[::order], currents[::order])
    assert found == pytest.approx(0.45)


def test_limit_crossing_none_where_it_never_pulls_down():
    assert characterise.limit_crossing([0.3, 0.4, 0.5], [3e-6, 2e-6, 1e-6]) is None


@pytest.mark.parametrize("currents", [[-1e-6, -2e-6, -3e-6], [1e-6, float("nan"), -1e-6], [1e-6]])
def test_limit_crossing_fails_on_a_sweep_it_cannot_read(currents):
    with pytest.raises(MeasureError):
        characterise.limit_crossing([0.3, 0.4, 0.5][:len(currents)], currents)


def test_regulate_raises_the_sources_to_the_limit():
    device = phasor.Device(vt=0.35, kp=216e-6, lam=0.08, w=28e-6, l=0.2e-6)
    tank = phasor.Tank(l1=6e-9, l2=12e-9, c1=0.3e-12, c2s=1.57e-12, cd=0.49e-12, vddc=0.6, vg=0.70)
    natural = phasor.solve(device, tank)
    peak = tank.vddc + 0.7 * natural.amplitude
    solution, _, shifted, shift = characterise.regulate(tank, peak, lambda shift: (device, {}))
    assert solution.drain_peak == pytest.approx(peak, abs=1e-4)
    assert shift > 0.005
    assert shifted.vs == pytest.approx(tank.vs + shift)
    assert solution.power < natural.power


def test_limit_found_only_where_the_macro_has_one():
    cells = netlist.parse(ANALOG)
    assert not characterise.has_limit(cells)
    cells = netlist.parse(ANALOG.replace(".ends rocco_analog", "XALC dp dn stap foot vdd vss rocco_alc\n.ends rocco_analog"))
    assert characterise.has_limit(cells)
