import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "rocco_seq"
PLATFORM = "ihp-sg13g2"
THREADS = 2

# The flow's own Liberty for its CORNERS, each timed alone
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

ROUTE_METRICS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]

STA_SCRIPT = """read_liberty {liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


# REPORTS
def worst_slack(log, kind):
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"unparsed slack {values[0]!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"worst slack {kind} is {values[0]}, so nothing is timed")
    return value


def route_violations(metrics):
    counts = []
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise FlowError(f"route metrics lack {key}")
        value = metrics[key]
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"unparsed {key}: {value!r}")
        counts.append(value)
    return sum(counts)


def drc_markers(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("DRC report has no items section")
    return len(items.findall("item"))


def check_derates(sdc):
    for kind, value in (("early", 0.95), ("late", 1.05)):
        found = [float(number) for number in re.findall(rf"^set_timing_derate -{kind} (\S+)\s*$", sdc, re.MULTILINE)]
        if found != [value]:
            raise FlowError(f"the final constraints hold {kind} derates {found}, expected [{value}]")


def worst(values):
    if set(values) != set(CORNERS):
        raise FlowError(f"slack for {sorted(values)}, expected {sorted(CORNERS)}")
    return min(values.values())


# TOOLS
def run(command, log, folder, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environment)
    return result.returncode


def run_flow(flow_home, work):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    code = run(command, work / "flow.log", work)
    if code != 0:
        raise FlowError(f"the flow exited with {code}, see {work / 'flow.log'}")


def run_drc(gds, folder):
    # The kit's own deck without its density rules, which hold for a whole
    # chip after fill and not for a block.
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    command = [sys.executable, str(deck), f"--path={gds}", f"--topcell={DESIGN}", f"--run_dir={folder}",
               "--mp=1", "--density_thr=1", "--no_density", "--run_mode=deep"]
    code = run(command, folder / "drc.log", folder)
    reports = sorted(folder.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise FlowError(f"the kit's DRC exited with {code} and wrote {len(reports)} full reports")
    markers = drc_markers(reports[0].read_text())
    if code != 0 and markers == 0:
        raise FlowError(f"the kit's DRC exited with {code} and reported no marker")
    return markers


def run_sta(corner, liberty, results, folder):
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, results=results))
    log = folder / f"sta_{corner}.log"
    code = run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)], log, folder)
    text = log.read_text()
    if code != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"OpenSTA at {corner} failed, see {log}")
    return worst_slack(text, "max"), worst_slack(text, "min")


def main():
    try:
        flow_home = Path(os.environ["FLOW_HOME"])
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
        work = folder / "orfs"
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        start = time.monotonic()
        run_flow(flow_home, work)
        flow_seconds = time.monotonic() - start
        results = work / "results" / PLATFORM / DESIGN / "base"
        metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
        routing = route_violations(json.loads(metrics.read_text()))

        check_derates((results / "6_final.sdc").read_text())

        drc_folder = folder / "drc"
        drc_folder.mkdir(exist_ok=True)
        markers = run_drc(results / "6_final.gds", drc_folder)

        setup, hold = {}, {}
        for corner, liberty in CORNERS.items():
            setup[corner], hold[corner] = run_sta(corner, flow_home / "platforms" / PLATFORM / "lib" / liberty,
                                                  results, folder)
    except (FlowError, KeyError, OSError, ValueError) as error:
        sys.exit(f"flow: {error}")

    for corner in CORNERS:
        print(f"{corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")
    print(f"routing and antenna violations {routing}, kit DRC markers {markers}")
    print(f"flow wall time {flow_seconds:.0f} s, all steps {time.monotonic() - start:.0f} s")
    print(f"violations = {routing + markers}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")


if __name__ == "__main__":
    main()
