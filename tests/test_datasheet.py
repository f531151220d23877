import shutil
from pathlib import Path

import numpy as np
import pytest

from scripts import datasheet_inputs as inputs
from scripts import datasheet_plots as plots
from scripts import datasheet_tables as tables
from scripts.datasheet_inputs import InputError

CASE = Path(__file__).parent / "cases" / "datasheet"
RUN = CASE / "output" / "signoff" / "rocco"
MODEL = CASE / "model"


@pytest.fixture
def case(tmp_path):
    """A writable copy of the case, with a wake-up waveform: EN at 10 ns, READY at 51 ns, a 2 GHz clock after 55 ns."""
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    run = root / "output" / "signoff" / "rocco"
    time = np.arange(0, 80e-9, 10e-12)
    en = np.where(time >= 10e-9, 1.2, 0.0)
    ready = np.where(time >= 51e-9, 1.2, 0.0)
    clock = np.where((time >= 55e-9) & (np.sin(2 * np.pi * 2e9 * (time - 55e-9)) > 0), 1.2, 0.0)
    gate = np.full_like(time, 0.7)
    columns = np.column_stack([time, clock, time, en, time, ready, time, gate])
    np.savetxt(run / "spec" / "wake" / "tt" / "wake.txt", columns, fmt="%.10e")
    return root, run


def values_in_reverse(run):
    path = run / "spec" / "values.csv"
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header, *reversed(rows)]) + "\n")


# TRIM

def test_trim_frequencies_of_each_corner():
    slow = inputs.trim_frequencies(RUN, "slow")
    assert slow[0] == pytest.approx(2.52)
    assert slow[15] == pytest.approx(2.07)
    assert np.diff(slow) == pytest.approx(np.full(15, -0.03))
    assert inputs.trim_frequencies(RUN, "fast")[8] == pytest.approx(2.46)


def test_garbled_post_log_fails(case):
    _, run = case
    path = run / "spec" / "trim" / "tt" / "post.log"
    path.write_text(path.read_text() + "Error: timestep too small\n")
    with pytest.raises(InputError, match="unparsed line"):
        inputs.trim_frequencies(run, "tt")


def test_missing_code_fails(case):
    _, run = case
    path = run / "spec" / "trim" / "tt" / "post.log"
    path.write_text("\n".join(x for x in path.read_text().splitlines() if not x.startswith("f_code7_")))
    with pytest.raises(InputError, match="f_code7_ghz is missing"):
        inputs.trim_frequencies(run, "tt")


def test_figure_that_is_not_a_number_fails(case):
    _, run = case
    path = run / "spec" / "trim" / "tt" / "post.log"
    path.write_text(path.read_text().replace("f_code3_ghz = 2.5100", "f_code3_ghz = nan"))
    with pytest.raises(InputError, match="f_code3_ghz is not finite"):
        inputs.trim_frequencies(run, "tt")


def test_missing_post_log_fails(case):
    _, run = case
    (run / "spec" / "trim" / "slow" / "post.log").unlink()
    with pytest.raises(InputError, match="file is missing"):
        inputs.trim_frequencies(run, "slow")


# WAKE-UP

def test_wake_waveform_read(case):
    _, run = case
    time, data = inputs.wake_waveform(run, "tt")
    assert time[np.argmax(data["en"] > 0.6)] == pytest.approx(10e-9)
    assert time[np.argmax(data["ready"] > 0.6)] == pytest.approx(51e-9)
    assert data["clk_out"][time < 55e-9].max() == 0


def test_garbled_wake_waveform_fails(case):
    _, run = case
    path = run / "spec" / "wake" / "tt" / "wake.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:30]
    path.write_text("\n".join(lines))
    with pytest.raises(InputError, match="wake.txt:101: unparsed line"):
        inputs.wake_waveform(run, "tt")


# MODEL

def test_model_phase_noise_by_code():
    curves = inputs.model_phase_noise(MODEL, "slow")
    assert sorted(curves) == [0, 15]
    assert dict(curves[0])[1e6] == pytest.approx(-117)
    assert dict(curves[15])[1e4] == pytest.approx(-75)


def test_garbled_model_file_fails(tmp_path):
    shutil.copytree(MODEL, tmp_path / "model")
    path = tmp_path / "model" / "pn_tt.csv"
    path.write_text(path.read_text().replace("-100", "-1OO"))
    with pytest.raises(InputError, match="unparsed line"):
        inputs.model_phase_noise(tmp_path / "model", "tt")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(InputError, match="pn_tt.csv: file is missing"):
        inputs.model_phase_noise(tmp_path, "tt")


def test_model_file_with_other_columns_fails(tmp_path):
    (tmp_path / "pn_tt.csv").write_text("offset_hz,pn_dbc_hz\n1e6,-120\n")
    with pytest.raises(InputError, match="expected columns"):
        inputs.model_phase_noise(tmp_path, "tt")


# TABLES

def characteristic_rows(run):
    text = tables.characteristics([run], "test run")
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Parameter"):
            fields = [x.strip() for x in line.strip("|").split("|")]
            rows[fields[0]] = fields
    return text, rows


@pytest.mark.parametrize("reverse", [False, True])
def test_characteristics_pick_the_worst(case, reverse):
    _, run = case
    if reverse:
        values_in_reverse(run)
    text, rows = characteristic_rows(run)
    step = rows["Largest step between adjacent codes"]
    assert step[2:8] == ["1.5 (tt)", "1.5", "1.9 (slow)", "at most 2", "0.1", "%"]
    high = rows["Highest frequency"]
    assert high[2:7] == ["2.52 (slow)", "2.6", "2.7 (fast)", "at least 2.5", "0.02"]
    duty = rows["CLK_OUT duty cycle"]
    assert duty[2:7] == ["46 (slow, sample 2)", "50", "53.5 (slow, sample 1)", "45 to 55", "1"]
    assert rows["CLK_OUT frequency"][2:5] == ["", "2.41", ""]
    assert "Phase noise at 1 MHz offset (estimate), row phase_noise, at most -105 dBc/Hz" in text


def test_joined_row_shares_the_duty_line(case):
    _, run = case
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("duty_code15,slow code=15.0 sample 2,47", "duty_code15,slow code=15.0 sample 2,44.5"))
    text, rows = characteristic_rows(run)
    duty = rows["CLK_OUT duty cycle"]
    assert duty[2:7] == ["44.5 (slow, code 15, sample 2)", "50", "53.5 (slow, sample 1)", "45 to 55", "-0.5"]
    assert "duty_code15" not in text


def test_joined_row_without_its_host_fails(case):
    root, run = case
    limits = root / "signoff" / "limits.toml"
    text = limits.read_text()
    start = text.rindex("[[spec]]", 0, text.index('name = "duty"'))
    end = text.index("[[spec]]", start + 1)
    limits.write_text(text[:start] + text[end:])
    with pytest.raises(InputError, match="joins row duty"):
        characteristic_rows(run)


def test_missed_limit_gives_a_negative_margin(case):
    _, run = case
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("duty,slow sample 1,53.5", "duty,slow sample 1,56.25"))
    _, rows = characteristic_rows(run)
    assert rows["CLK_OUT duty cycle"][6] == "-1.25"


def test_source_follows_the_bench_netlists(case):
    _, run = case
    _, rows = characteristic_rows(run)
    assert rows["Highest frequency"][8] == "extracted core"
    assert rows["Bias start-up"][8] == "schematic"


def test_row_without_a_label_fails(case):
    root, run = case
    with (root / "signoff" / "rocco.toml").open("a") as handle:
        handle.write('\n[[spec]]\nname = "noise_floor"\nfigure = "wake.floor"\nmax = 1\n')
    with pytest.raises(InputError, match="noise_floor .* has no datasheet label"):
        tables.characteristics([run], "test run")


def test_garbled_values_fail(case):
    _, run = case
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("trim_step,slow,1.9", "trim_step,slow,1.9x"))
    with pytest.raises(InputError, match="value of trim_step is not a number"):
        tables.characteristics([run], "test run")


def test_trim_table():
    text = tables.trim_table(RUN, "test run")
    assert "| 15 | 2.1500 | 2.0700 | 2.2500 |" in text
    assert "| largest step | 1.395 % | 1.449 % | 1.333 % |" in text


def test_section_without_markers_fails():
    with pytest.raises(InputError, match="exactly one"):
        tables.replace_section("# Datasheet\n", "trim", "body")


def test_section_replaced():
    begin, end = tables.BEGIN.format(name="trim"), tables.END.format(name="trim")
    text = f"before\n{begin}\nold\n{end}\nafter\n"
    assert tables.replace_section(text, "trim", "new") == f"before\n{begin}\nnew\n{end}\nafter\n"


# PLOTS

def test_plots_drawn(case, tmp_path):
    _, run = case
    out = tmp_path / "doc"
    plots.main([str(run), "--model", str(MODEL), "--out", str(out), "--run-name", "test run"])
    for name in ["trim", "wake", "phase_noise"]:
        assert (out / f"datasheet_{name}.png").stat().st_size > 5000


def test_plot_of_a_missing_input_fails(case, tmp_path):
    _, run = case
    with pytest.raises(SystemExit, match="pn_tt.csv: file is missing"):
        plots.main([str(run), "--model", str(tmp_path), "--out", str(tmp_path), "--plots", "phase_noise",
                    "--run-name", "test run"])


def test_model_trim_by_code():
    curve = inputs.model_trim(MODEL, "fast")
    assert list(curve) == list(range(16))
    assert curve[15] == pytest.approx(2.27)


def test_model_trim_of_one_corner_missing_fails(case, tmp_path):
    _, run = case
    shutil.copytree(MODEL, tmp_path / "model")
    (tmp_path / "model" / "f_code_slow.csv").unlink()
    with pytest.raises(SystemExit, match=r"f_code files of \['slow'\] are missing"):
        plots.main([str(run), "--model", str(tmp_path / "model"), "--out", str(tmp_path), "--plots", "trim",
                    "--run-name", "test run"])


def test_wake_table():
    text = tables.wake_table(RUN, "test run")
    assert "| tt | 41.0 ns | 5.0 ns | 46.0 ns | 2.410 GHz | 49.50 % |" in text
    assert "| slow | 41.2 ns | 6.3 ns | 47.5 ns | 2.310 GHz | 48.50 % |" in text


def test_tank_table_takes_the_lower_source_of_either_code():
    text = tables.tank_table(RUN, "test run")
    assert "| tt | 1100 mV | 900 mV | 1.150 V | 1.050 V | -0.140 V |" in text
    assert "| slow | 1100 mV | 900 mV | 1.150 V | 1.050 V | -0.120 V |" in text


def test_supply_table_adds_the_rails():
    text = tables.supply_table(RUN, "test run")
    assert "| running, tt, code 0 | 4.020 mW | sequencer 20 uW |" in text
    assert "| power-down, fast, 85 C | 1.750 uA | VDD 1.250 uA, VDDC 0.500 uA |" in text


def test_log_figure_missing_or_twice_fails(case):
    _, run = case
    path = run / "spec" / "tank" / "fast" / "run.log"
    text = path.read_text()
    path.write_text(text.replace("drain_peak_c15_v = 1.05\n", ""))
    with pytest.raises(InputError, match="drain_peak_c15_v missing"):
        tables.tank_table(run, "test run")
    path.write_text(text + "amp_diff_c0_mv = 1090\n")
    with pytest.raises(InputError, match="amp_diff_c0_mv printed twice"):
        tables.tank_table(run, "test run")


def test_smallest_margins_and_verdict(case):
    _, run = case
    text, _ = characteristic_rows(run)
    assert "non-zero limit: trim_high (0.8 %), duty (2.2 %), function_typ (3.6 %), trim_step (5.0 %)." in text
    assert "Sign-off verdicts of these run folders: rocco OPEN." in text


def test_run_without_a_report_fails(case):
    _, run = case
    (run / "report.json").unlink()
    with pytest.raises(InputError, match="report.json: file is missing"):
        tables.characteristics([run], "test run")


def test_rows_at_points_of_the_ranges_get_their_own_table(case):
    root, run = case
    with (root / "signoff" / "rocco.toml").open("a") as handle:
        handle.write('\n[[spec]]\nname = "amplitude_hot_low"\nfigure = "tank.amp_diff_min_mv"\nmin = 400\n'
                     'unit = "mV"\ncorners = ["slow", "tt"]\nat = {temp = 85, vdd = 1.08, vcore = 0.55}\n'
                     'reason = "test"\n')
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + "amplitude_hot_low,slow temp=85 vcore=0.55 vdd=1.08,21.5,mV,schematic\n")
    text, rows = characteristic_rows(run)
    assert "| Differential tank amplitude | 85 C, VDD 1.08 V, VDDC 0.55 V | slow | 21.5 | at least 400 | mV |" in text
    assert "| Differential tank amplitude | 85 C, VDD 1.08 V, VDDC 0.55 V | tt | no figure | at least 400 | mV |" in text


def test_row_at_bench_settings_stays_in_the_main_table(case):
    _, run = case
    text, rows = characteristic_rows(run)
    low = rows["CLK_OUT duty cycle at the least tank swing"]
    assert low[2:7] == ["48.5 (slow, amp 0.4, freq 2.55e+09, sample 1)", "", "52 (slow, amp 0.4, freq 2.55e+09, sample 2)", "45 to 55", "3"]
    assert text.count("| CLK_OUT duty cycle at the least tank swing |") == 1
    assert "Rows at points" not in text
