import csv
import math
import re
import subprocess
import tomllib
from pathlib import Path

from measure import waveform
from measure.waveform import MeasureError

CORNERS = ["tt", "slow", "fast"]
TRIM_CODES = 16
DRAWN_ORDER = ["rocco_core", "rocco_bank"]
MODEL_PN_COLUMNS = ["offset_hz", "code", "pn_dbc_hz"]
MODEL_TRIM_COLUMNS = ["code", "f_ghz"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


# BENCH FIGURES

def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise InputError(f"{where} is not finite")
    return value


def read_figures(path):
    """The name = number lines of a post script's log; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise InputError(f"{path}:{number}: unparsed line: {line[:60]!r}")
        name, text = match.groups()
        value = finite(text, f"{path}:{number}: {name}")
        if name in figures:
            raise InputError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    if not figures:
        raise InputError(f"{path}: no figures")
    return figures


def log_figures(path, names):
    """Named figures from a simulator log, which holds other lines too; each must appear exactly once."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise InputError(f"{path}:{number}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise InputError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(found[name]):
            raise InputError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: {', '.join(missing)} missing")
    return found


def bench_figures(run, bench, corner):
    return read_figures(Path(run) / "spec" / bench / corner / "post.log")


def need(figures, name, where):
    if name not in figures:
        raise InputError(f"{where}: {name} is missing")
    return figures[name]


def trim_frequencies(run, corner):
    """Frequency of each trim code in GHz, code 0 first."""
    path = Path(run) / "spec" / "trim" / corner / "post.log"
    figures = read_figures(path)
    return [need(figures, f"f_code{code}_ghz", path) for code in range(TRIM_CODES)]


def wake_waveform(run, corner):
    """Time and the CLK_OUT, EN, READY and VG voltages of the wake-up run."""
    path = Path(run) / "spec" / "wake" / corner / "wake.txt"
    try:
        return waveform.load(path, ["clk_out", "en", "ready", "vg"])
    except MeasureError as error:
        raise InputError(str(error)) from None


# SIGN-OFF TABLES

def read_values(run):
    """values.csv as a dict of row name to a list of (where, value)."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"{path}: file is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: unexpected header {header}")
        values = {}
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != 5:
                raise InputError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
            row, where, text = fields[:3]
            value = finite(text, f"{path}:{number}: value of {row}")
            values.setdefault(row, []).append((where, value))
    return values


def read_config(path):
    """Rows and corners of a sign-off configuration, its includes followed."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: configuration is missing")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    rows, corners = [], []
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = read_config(root_of(path) / name)
        rows += more_rows
        corners += more_corners
    rows += config.get("spec", [])
    corners += config.get("corner", [])
    return rows, corners


def config_of(run):
    """The configuration that made a run folder, read from the clone that holds it."""
    path = Path(run).resolve().parents[2] / "signoff" / f"{Path(run).name}.toml"
    if not path.is_file():
        raise InputError(f"{path}: configuration of the run is missing")
    return path


def limit(rows, name, side):
    """A row's min or max from the configuration's rows."""
    found = [row for row in rows if row["name"] == name]
    if len(found) != 1 or found[0].get(side) is None:
        raise InputError(f"the configuration has no single row {name} with a {side}")
    return found[0][side]


def root_of(config_path):
    """The project's root, which configuration paths are relative to."""
    return Path(config_path).resolve().parent.parent


def extracted_cells(run):
    """Cells whose netlist in the run is an extraction rather than the schematic."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise InputError(f"{folder}: folder is missing")
    return {p.name[: -len(".spice")] for p in folder.glob("*.spice") if not p.name.endswith(".schematic.spice")}


def bench_cells(run, bench):
    """Subcircuits that a bench's first run folder defines."""
    folders = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not folders:
        raise InputError(f"{Path(run) / 'spec' / bench}: no run with a cells.spice")
    text = folders[0].read_text()
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


def bench_source(run, bench):
    """'schematic', or the blocks that the bench simulated as extracted from their layouts."""
    drawn = extracted_cells(run) & bench_cells(run, bench)
    if not drawn:
        return "schematic"
    order = sorted(drawn, key=lambda name: (DRAWN_ORDER.index(name) if name in DRAWN_ORDER else len(DRAWN_ORDER), name))
    return "extracted " + " and ".join(name.removeprefix("rocco_") for name in order)


def run_label(run):
    """'commit abc1234' from the clone that holds the run folder."""
    run = Path(run)
    try:
        commit = subprocess.run(["git", "-C", str(run), "log", "-1", "--format=%h"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(run), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise InputError(f"{run}: not inside a git clone, so give the run's name") from None
    if not commit:
        raise InputError(f"{run}: the clone has no commit, so give the run's name")
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


# MODEL

def read_table(path, columns):
    """A CSV file with exactly these columns, every field a finite number."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = [name.strip() for name in next(reader, [])]
        if header != columns:
            raise InputError(f"{path}: expected columns {columns}, found {header}")
        rows = []
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(columns):
                raise InputError(f"{path}:{number}: expected {len(columns)} fields, found {len(fields)}")
            try:
                row = [float(x) for x in fields]
            except ValueError:
                raise InputError(f"{path}:{number}: unparsed line: {','.join(fields)[:60]!r}") from None
            if not all(math.isfinite(x) for x in row):
                raise InputError(f"{path}:{number}: value is not finite")
            rows.append(row)
    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


def model_phase_noise(model, corner):
    """Offsets in Hz and phase noise in dBc/Hz of each code, from the model's CSV."""
    path = Path(model) / f"pn_{corner}.csv"
    curves = {}
    for offset, code, noise in read_table(path, MODEL_PN_COLUMNS):
        if offset <= 0 or code != int(code):
            raise InputError(f"{path}: offset {offset} or code {code} is not valid")
        curves.setdefault(int(code), []).append((offset, noise))
    for code, points in curves.items():
        points.sort()
        if len(points) < 2:
            raise InputError(f"{path}: code {code} has fewer than 2 offsets")
    return curves


def model_trim(model, corner):
    """The model's frequency in GHz by trim code."""
    path = Path(model) / f"f_code_{corner}.csv"
    found = {}
    for code, frequency in read_table(path, MODEL_TRIM_COLUMNS):
        if code != int(code) or not 0 <= code < TRIM_CODES or int(code) in found:
            raise InputError(f"{path}: code {code} is not valid or repeated")
        found[int(code)] = frequency
    if len(found) < 2:
        raise InputError(f"{path}: fewer than 2 codes")
    return dict(sorted(found.items()))
