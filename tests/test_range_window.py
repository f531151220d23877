import pytest

from scripts import range_window
from scripts.datasheet_inputs import InputError

GOOD_MODEL = {"loop_gain": (1.9, 1.4), "amp_diff": (1100, 800), "drain_peak": (1.15, 1.10),
              "source_min": (-0.09, -0.07), "pn": (-112.0, -113.5)}
GOOD_RATES = (400.0, 120.0)


def write_vertex(run, vertex, model=GOOD_MODEL, rates=GOOD_RATES, unsolved=(), damped=()):
    folder = run / "spec" / "window" / vertex
    folder.mkdir(parents=True)
    lines = ["pair 36.00u/0.200u in 4 devices", "| a table | line |", "vg_v = 0.7"]
    for code_index, code in enumerate(range_window.CODES):
        lines.append(f"solved_c{code} = {0 if code in unsolved else 2 if code in damped else 1}")
        for name, values in model.items():
            if code not in unsolved or name == "loop_gain":
                lines.append(f"{name}_c{code}{range_window.MODEL_UNITS[name]} = {values[code_index]}")
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    folder = run / "spec" / "growth" / vertex
    folder.mkdir(parents=True)
    lines = [f"growth_c{code}_per_us = {rate}" for code, rate in zip(range_window.CODES, rates)]
    lines += [f"tau_c{code}_ns = {1e3 / rate:.4g}" for code, rate in zip(range_window.CODES, rates)]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_start_target_is_80_ns_from_1_mv_to_400_mv():
    assert 1e3 / range_window.MIN_GROWTH_PER_US == pytest.approx(13.35, abs=0.01)


def test_vertex_meeting_every_target(tmp_path):
    write_vertex(tmp_path, "tt_108_055_0_wcs")
    lines, found, failed = range_window.table(tmp_path, ["tt_108_055_0_wcs"])
    assert failed == []
    assert lines[-1].endswith("| none |")
    assert "2.5 / 8.3" in lines[-1]


def test_each_target_marked_at_its_code(tmp_path):
    model = dict(GOOD_MODEL, amp_diff=(1100, 23), drain_peak=(1.332, 1.10), pn=(-104.0, -113.5))
    write_vertex(tmp_path, "ss_108_055_85_wcs", model, rates=(400.0, -27.6))
    lines, found, _ = range_window.table(tmp_path, ["ss_108_055_85_wcs"])
    assert sorted(range_window.misses(*found["ss_108_055_85_wcs"])) == [
        ("amplitude", 15), ("drain peak", 0), ("phase noise", 0), ("start", 15)]
    assert "**-36.2**" in lines[-1]
    assert "**1.332**" in lines[-1]
    assert "**23**" in lines[-1]


def test_code_without_an_amplitude_solution_misses_amplitude(tmp_path):
    write_vertex(tmp_path, "ss_108_055_85_wcs", rates=(400.0, -27.6), unsolved=(15,))
    lines, found, failed = range_window.table(tmp_path, ["ss_108_055_85_wcs"])
    assert failed == []
    assert sorted(range_window.misses(*found["ss_108_055_85_wcs"])) == [("amplitude", 15), ("start", 15)]
    assert "1100 / **no solution**" in lines[-1]
    assert "1.90 / 1.40" in lines[-1]
    assert range_window.worst(found)["amp_diff"] == (1100, "ss_108_055_85_wcs", 0)


def test_damped_solution_is_listed(tmp_path):
    write_vertex(tmp_path, "ff_132_055_85_wcs", damped=(0,))
    _, found, failed = range_window.table(tmp_path, ["ff_132_055_85_wcs"])
    assert failed == []
    assert "solved with damped passes: ff_132_055_85_wcs code 0" in range_window.summary(found)


@pytest.mark.parametrize("spoil", [
    lambda text: text.replace("solved_c0 = 1", "solved_c0 = 3"),
    lambda text: text.replace("pn_c15_dbc = -113.5\n", ""),
    lambda text: text.replace("amp_diff_c15_mv = 800", "amp_diff_c15_mv = nan"),
    lambda text: text + "pn_c0_dbc = -90\n",
], ids=["unknown_solution_flag", "missing_figure", "garbled_figure", "figure_printed_twice"])
def test_spoiled_window_log_gives_no_figure(tmp_path, spoil):
    write_vertex(tmp_path, "tt_108_055_0_wcs")
    log = tmp_path / "spec" / "window" / "tt_108_055_0_wcs" / "command.log"
    spoiled = spoil(log.read_text())
    assert spoiled != log.read_text()
    log.write_text(spoiled)
    _, _, failed = range_window.table(tmp_path, ["tt_108_055_0_wcs"])
    assert failed == ["tt_108_055_0_wcs"]


def test_growth_just_slower_than_the_target_misses():
    slow = {0: range_window.MIN_GROWTH_PER_US * 0.99, 15: range_window.MIN_GROWTH_PER_US * 1.01}
    assert range_window.misses(None, slow) == [("start", 0)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_vertex_in_either_order(tmp_path, order):
    names = ["ff_132_065_0_wcs", "ss_108_055_85_wcs"][::order]
    write_vertex(tmp_path, "ff_132_065_0_wcs", dict(GOOD_MODEL, drain_peak=(1.33, 1.1)), rates=(400.0, 150.0))
    write_vertex(tmp_path, "ss_108_055_85_wcs", dict(GOOD_MODEL, amp_diff=(800, 23)), rates=(400.0, -27.6))
    _, found, _ = range_window.table(tmp_path, names)
    picked = range_window.worst(found)
    assert picked["growth"] == (-27.6, "ss_108_055_85_wcs", 15)
    assert picked["amp_diff"] == (23, "ss_108_055_85_wcs", 15)
    assert picked["drain_peak"] == (1.33, "ff_132_065_0_wcs", 0)


def test_missing_growth_run_gives_no_figure(tmp_path):
    write_vertex(tmp_path, "tt_108_055_0_wcs")
    (tmp_path / "spec" / "growth" / "tt_108_055_0_wcs" / "post.log").unlink()
    lines, found, failed = range_window.table(tmp_path, ["tt_108_055_0_wcs"])
    assert failed == ["tt_108_055_0_wcs"]
    assert "no figure: growth" in lines[-1]


def test_run_with_a_missing_vertex_exits_non_zero(tmp_path):
    vertices = tmp_path / "vertices.toml"
    vertices.write_text('[[corner]]\nname = "a_vertex"\nprocess = "tt"\n')
    with pytest.raises(SystemExit) as stop:
        range_window.main([str(tmp_path / "run"), "--vertices", str(vertices)])
    assert stop.value.code != 0


def test_vertex_file_without_corners_fails(tmp_path):
    vertices = tmp_path / "vertices.toml"
    vertices.write_text("# nothing\n")
    with pytest.raises(InputError):
        range_window.vertex_names(vertices)


def test_generated_vertex_file_is_up_to_date():
    from scripts import vertices
    assert vertices.OUT.read_text() == vertices.text()
    names = range_window.vertex_names(vertices.OUT)
    assert len(names) == len(set(names)) == 56
    assert "ss_108_055_85_wcs" in names and "ff_132_065_0_wcs" in names
