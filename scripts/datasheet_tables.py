import argparse
import json
import re
import sys
from pathlib import Path

from scripts.datasheet_inputs import (
    CORNERS, TRIM_CODES, InputError, bench_figures, bench_source, config_of, log_figures, need, read_config,
    read_values, run_label, trim_frequencies)

# DATASHEET WORDING
# Row name: parameter, condition. A row missing here fails, so a new row gets its words.
LABELS = {
    "function_typ": ("CLK_OUT frequency", "code 8, after wake-up"),
    "trim_high": ("Highest frequency", "code 0"),
    "trim_low": ("Lowest frequency", "code 15"),
    "trim_step": ("Largest step between adjacent codes", "over the lower frequency"),
    "function": ("CLK_OUT swing", "share of VDD, last 20 ns of the wake-up run"),
    "duty": ("CLK_OUT duty cycle", "20 mismatch samples, code 8 at each corner and code 15 at slow, typ is the mean of code 8 at tt"),
    "duty_low_swing": ("CLK_OUT duty cycle at the least tank swing", "output block alone, 400 mV differential sine at 2.55 GHz through 200 ohm, 20 mismatch samples at each corner"),
    "cycles_low_swing": ("CLK_OUT periods more than 10 % off", "last 10 ns, drive of the row above"),
    "release_pulse": ("Narrowest CLK_OUT pulse after READY", "share of the final period"),
    "pulses_before_ready": ("CLK_OUT pulses before READY", "whole wake-up run"),
    "runts": ("CLK_OUT runt pulses", "10 % to 90 % of VDD, whole wake-up run"),
    "wake": ("EN to first clean CLK_OUT edge", "full swing, period within 2 % of final"),
    "bias_startup": ("Bias start-up", "EN_A to reference current within 10 %"),
    "core_startup": ("Core start-up", "1 mV to 400 mV differential, kick held off, worse of codes 0 and 15"),
    "buffer_stability": ("Output block settling", "quiet tank, first stages within 20 mV"),
    "second_stage_stability": ("Output block settling, second stage", "quiet tank, second stages within 20 mV"),
    "amplitude": ("Differential tank amplitude", "peak, settled, worse of codes 0 and 15"),
    "terminal_voltage": ("Largest terminal-pair voltage", "every tank and bank device, enable to settled"),
    "active_power": ("Active power", "VDD and VDDC, worse of codes 0 and 15"),
    "pd_current": ("Power-down current", "VDD and VDDC, EN low, CLK32 running"),
    "phase_noise": ("Phase noise at 1 MHz offset (estimate)", "worse code, worse of the phasor and quasi-static estimates"),
    "phase_noise_typ": ("Phase noise at 1 MHz offset (estimate, stretch)", "worse of the phasor and quasi-static estimates"),
    "model_amplitude": ("Model amplitude against transistors", "magnitude of the difference"),
    "logic_bench": ("Sequencer bench failures", "self-checking bench with reset test"),
    "flow_violations": ("Sequencer routing and DRC violations", "stock OpenROAD flow"),
    "flow_setup": ("Sequencer setup slack", "slow and fast Liberty, 5 % derate"),
    "flow_hold": ("Sequencer hold slack", "slow and fast Liberty, 5 % derate"),
    "core_balance": ("Drain capacitance balance", "DP against DN at 2.4 GHz, drawn core"),
    "bank_dnl": ("Trim bank DNL", "2.4 GHz, 20 mismatch samples at tt, drawn bank"),
    "bank_balance": ("Trim bank drain balance", "DP against DN at 2.4 GHz, codes 0 and 15, drawn bank"),
    "amplitude_hot_low": ("Differential tank amplitude", "85 C, VDD 1.08 V, VDDC 0.55 V"),
    "core_startup_hot_low": ("Core start-up", "85 C, VDD 1.08 V, VDDC 0.55 V"),
    "terminal_voltage_cold_high": ("Largest terminal-pair voltage", "0 C, VDD 1.32 V, VDDC 0.65 V"),
    "phase_noise_low_core": ("Phase noise at 1 MHz offset (estimate)", "VDDC 0.55 V"),
}
# Rows shown on another row's line, their places named with their at values
JOINED = {"duty_code15": "duty"}
SOURCES = {"model": "model", "seq": "RTL in Icarus", "flow": "routed sequencer"}
COUNT_ROWS = {"pulses_before_ready", "runts", "logic_bench", "flow_violations", "cycles_low_swing"}
# An at that moves any of these puts a row among the points of the ranges;
# one that sets only a bench's own parameters keeps it in the main table.
RANGE_SETTINGS = {"temp", "vdd", "vcore"}
TANK_FIGURES = ["amp_diff_c0_mv", "amp_diff_c15_mv", "drain_peak_c0_v", "drain_peak_c15_v",
                "source_min_c0_v", "source_min_c15_v"]
BEGIN = "<!-- BEGIN {name}: written by scripts/datasheet_tables.py -->"
END = "<!-- END {name} -->"


def number(value, count=False):
    if count:
        return f"{value:.0f}"
    return f"{value:.4g}"


# ROWS

PLACE = re.compile(r"(\w+)((?: \w+=[-+.\deE]+)*)(?: sample (\d+))?")


def corner_of(where):
    """'slow sample 17' -> ('slow', '17'); 'tt' -> ('tt', None); 'slow code=15.0 sample 3' -> ('slow', '3')."""
    match = PLACE.fullmatch(where)
    if not match:
        raise InputError(f"unparsed place {where!r} in values.csv")
    return match.group(1), match.group(3)


def settings_of(where):
    """'slow code=15.0 sample 3' -> ['code 15']; 'slow' -> []."""
    match = PLACE.fullmatch(where)
    if not match:
        raise InputError(f"unparsed place {where!r} in values.csv")
    return [f"{name} {float(value):g}" for name, value in (item.split("=") for item in match.group(2).split())]


def summarise(row, values):
    """Least and greatest (where, value) of one row and its typical value; None where the column is empty."""
    least = min(values, key=lambda item: item[1])
    greatest = max(values, key=lambda item: item[1])
    typical = [value for where, value in values if corner_of(where)[0] == "tt" and not settings_of(where)]
    typ = sum(typical) / len(typical) if typical else None
    if len(values) == 1:
        if corner_of(values[0][0])[0] == "tt":
            return None, typ, None
        if row.get("max") is not None:
            return None, None, greatest
        return least, None, None
    return least, typ, greatest


def margin(row, values):
    """Distance of the worst value inside its limit, in the row's unit (negative when missed), and that limit."""
    found = [value for _, value in values]
    margins = []
    if row.get("min") is not None:
        margins.append((min(found) - row["min"], row["min"]))
    if row.get("max") is not None:
        margins.append((row["max"] - max(found), row["max"]))
    if not margins:
        raise InputError(f"row {row['name']} has no limit")
    return min(margins)


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def source_of(run, row):
    bench = row["figure"].split(".")[0]
    return SOURCES[bench] if bench in SOURCES else bench_source(run, bench)


def where_text(item):
    corner, sample = corner_of(item[0])
    parts = [corner, *settings_of(item[0])]
    if sample is not None:
        parts.append(f"sample {sample}")
    return ", ".join(parts)


def cell(item, count=False):
    if item is None:
        return ""
    return f"{number(item[1], count)} ({where_text(item)})"


def characteristics(runs, label):
    """Markdown table of every measured row over the given run folders, and the rows that were not."""
    lines = [
        "| Parameter | Condition | Min | Typ | Max | Limit | Margin | Unit | Source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    missing, shares, verdicts, vertices = [], [], [], []
    order = list(LABELS)
    for run in runs:
        verdicts.append(f"{run.name} {verdict_of(run)}")
        rows, _ = read_config(config_of(run))
        values = read_values(run)
        names = {row["name"] for row in rows}
        for row in rows:
            if row["name"] in JOINED:
                if JOINED[row["name"]] not in names:
                    raise InputError(f"row {row['name']} joins row {JOINED[row['name']]}, which {config_of(run)} lacks")
                if row["name"] in values:
                    values.setdefault(JOINED[row["name"]], []).extend(values[row["name"]])
            elif row["name"] not in LABELS:
                raise InputError(f"row {row['name']} of {config_of(run)} has no datasheet label")
        for row in sorted((row for row in rows if row["name"] not in JOINED), key=lambda row: order.index(row["name"])):
            name = row["name"]
            parameter, condition = LABELS[name]
            if RANGE_SETTINGS & set(row.get("at", {})):
                vertices += vertex_lines(row, values.get(name, []))
                continue
            if name not in values:
                missing.append((parameter, row))
                continue
            found = values[name]
            count = name in COUNT_ROWS
            least, typ, greatest = summarise(row, found)
            distance, limit = margin(row, found)
            if limit != 0 and not row.get("stretch"):
                shares.append((distance / abs(limit), name))
            lines.append("| " + " | ".join([
                parameter + (" (stretch)" if row.get("stretch") and "stretch" not in parameter else ""),
                condition,
                cell(least, count),
                "" if typ is None else number(typ, count),
                cell(greatest, count),
                limit_text(row),
                number(margin(row, found)[0], count),
                row.get("unit", ""),
                source_of(run, row),
            ]) + " |")
    text = [f"Figures from the {label}. Where the source reads extracted, the blocks named there were simulated "
            "as extracted from their layouts and every other block as a schematic with estimated wire loads.",
            "", *lines, "",
            "Smallest margins as a share of the limit, over rows with a non-zero limit: "
            + ", ".join(f"{name} ({100 * share:.1f} %)" for share, name in sorted(shares)[:4]) + ".",
            "", "Sign-off verdicts of these run folders: " + ", ".join(verdicts) + "."]
    if vertices:
        text += ["", "Rows at points of the specification's ranges that the corners leave out:", "",
                 "| Parameter | Condition | Corner | Figure | Limit | Unit |", "|---|---|---|---|---|---|",
                 *vertices]
    if missing:
        text += ["", "Rows not measured in this run:", ""]
        text += [f"- {parameter}, row {row['name']}, {limit_text(row)} {row.get('unit', '')}".rstrip()
                 for parameter, row in missing]
    return "\n".join(text)


def vertex_lines(row, values):
    """One table line per corner of a row held at a point that `at` moves the corner to."""
    parameter, condition = LABELS[row["name"]]
    places = {where.split()[0]: value for where, value in values}
    lines = []
    for corner in row.get("corners", CORNERS):
        if corner in places:
            figure = number(places[corner], row["name"] in COUNT_ROWS)
        else:
            figure = "no figure"
        lines.append(f"| {parameter} | {condition} | {corner} | {figure} | {limit_text(row)} | {row.get('unit', '')} |")
    return lines


def verdict_of(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise InputError(f"{path}: file is missing")
    try:
        return json.loads(path.read_text())["verdict"]
    except (ValueError, KeyError):
        raise InputError(f"{path}: no verdict") from None


# TRIM AND WAKE-UP

def trim_table(run, label):
    frequencies = {c: trim_frequencies(run, c) for c in CORNERS}
    steps = {}
    for corner in CORNERS:
        where = Path(run) / "spec" / "trim" / corner / "post.log"
        steps[corner] = need(bench_figures(run, "trim", corner), "step_max_pct", where)
    lines = [f"Trim bench, {bench_source(run, 'trim')}, {label}. Frequencies in GHz.", "",
             "| Code | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for code in range(TRIM_CODES):
        lines.append(f"| {code} | " + " | ".join(f"{frequencies[c][code]:.4f}" for c in CORNERS) + " |")
    lines.append("| largest step | " + " | ".join(f"{steps[c]:.3f} %" for c in CORNERS) + " |")
    return "\n".join(lines)


def wake_table(run, label):
    lines = [f"Wake bench at code 8, sequencer co-simulated, {bench_source(run, 'wake')}, {label}. "
             "Times from EN rising.",
             "",
             "| Corner | EN to READY | READY to first clean edge | EN to first clean edge | CLK_OUT frequency "
             "| narrowest pulse after READY |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        where = Path(run) / "spec" / "wake" / corner / "post.log"
        figures = bench_figures(run, "wake", corner)
        ready, clean = need(figures, "t_ready_ns", where), need(figures, "t_clean_ns", where)
        frequency, pulse = need(figures, "f_out_ghz", where), need(figures, "pulse_min_pct", where)
        lines.append(f"| {corner} | {ready:.1f} ns | {clean - ready:.1f} ns | {clean:.1f} ns | {frequency:.3f} GHz "
                     f"| {pulse:.2f} % |")
    return "\n".join(lines)


def tank_table(run, label):
    lines = [f"Tank bench, {bench_source(run, 'tank')}, {label}. Settled differential amplitude (peak), "
             "highest drain voltage and lowest source voltage.", "",
             "| Corner | amplitude, code 0 | amplitude, code 15 | drain peak, code 0 | drain peak, code 15 | source minimum |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        tank = log_figures(Path(run) / "spec" / "tank" / corner / "run.log", TANK_FIGURES)
        source = min(tank["source_min_c0_v"], tank["source_min_c15_v"])
        lines.append(f"| {corner} | {tank['amp_diff_c0_mv']:.0f} mV | {tank['amp_diff_c15_mv']:.0f} mV | "
                     f"{tank['drain_peak_c0_v']:.3f} V | {tank['drain_peak_c15_v']:.3f} V | {source:.3f} V |")
    return "\n".join(lines)


def supply_table(run, label):
    power = log_figures(Path(run) / "spec" / "power" / "tt" / "run.log", ["p_c0_mw", "p_c15_mw", "p_seq_mw"])
    down = log_figures(Path(run) / "spec" / "pd" / "fast" / "run.log", ["i_vdd_ua", "i_vddc_ua"])
    lines = [f"Power bench at tt and power-down bench at fast, {bench_source(run, 'power')}, {label}.", "",
             "| Condition | VDD and VDDC | part |", "|---|---|---|",
             f"| running, tt, code 0 | {power['p_c0_mw'] + power['p_seq_mw']:.3f} mW | "
             f"sequencer {power['p_seq_mw'] * 1e3:.0f} uW |",
             f"| running, tt, code 15 | {power['p_c15_mw'] + power['p_seq_mw']:.3f} mW | "
             f"sequencer {power['p_seq_mw'] * 1e3:.0f} uW |",
             f"| power-down, fast, 85 C | {down['i_vdd_ua'] + down['i_vddc_ua']:.3f} uA | "
             f"VDD {down['i_vdd_ua']:.3f} uA, VDDC {down['i_vddc_ua']:.3f} uA |"]
    return "\n".join(lines)


# DOCUMENT

def replace_section(text, name, body):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise InputError(f"the document needs exactly one {begin!r} and one {end!r}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables from sign-off run folders.")
    parser.add_argument("run", nargs="?", default="build/signoff/rocco", help="run folder of signoff/rocco.toml")
    parser.add_argument("--blocks", nargs="*", default=["rocco_core", "rocco_bank"],
                        help="configurations of the drawn blocks, whose run folders sit beside RUN")
    parser.add_argument("--run-name", help="name of the run in the text (default: its commit)")
    parser.add_argument("--write", metavar="DOC", help="rewrite the marked sections of this Markdown file")
    args = parser.parse_args(argv)

    run = Path(args.run)
    try:
        if not (run / "spec").is_dir():
            raise InputError(f"{run}: not a sign-off run folder (no spec/)")
        label = args.run_name or f"signoff run at {run_label(run)}"
        runs = [run] + [run.parent / block for block in args.blocks]
        for folder in runs:
            if not (folder / "spec").is_dir():
                raise InputError(f"{folder}: run folder is missing")
        sections = {
            "characteristics": characteristics(runs, label),
            "trim": trim_table(run, label),
            "wake": wake_table(run, label),
            "tank": tank_table(run, label),
            "supply": supply_table(run, label),
        }
        if args.write:
            document = Path(args.write)
            text = document.read_text()
            for name, body in sections.items():
                text = replace_section(text, name, body)
            document.write_text(text)
            print(f"wrote {', '.join(sections)} into {document}")
        else:
            for name, body in sections.items():
                print(f"{BEGIN.format(name=name)}\n{body}\n{END.format(name=name)}\n")
    except InputError as error:
        sys.exit(f"datasheet_tables: {error}")


if __name__ == "__main__":
    main()
