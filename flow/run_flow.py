#!/usr/bin/env python3
# Flow of the self-test logic

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "duiker_bist"
PLATFORM = "ihp-sg13g2"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK_LINE = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$", re.MULTILINE)
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.MULTILINE)


class FlowError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_drc_count(path):
    """Records in the detailed router's DRC report, which is empty when clean."""
    count = 0
    for line in read_report(path).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and (not line[0].isspace() or count == 0):
            raise FlowError(f"{path}: unexpected line {line!r}")
    return count


def antenna_count(path):
    """Nets that break the antenna rule at the router's last check."""
    found = ANTENNA_LINE.findall(read_report(path))
    if not found:
        raise FlowError(f"{path}: no antenna check")
    return int(found[-1])


def klayout_count(path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_report(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database")
    if any(child.tag != "item" for child in items):
        raise FlowError(f"{path}: unknown entry in items")
    return len(items)


def corner_slack(path):
    """Worst setup and hold slack in ns from one corner's OpenSTA report."""
    text = read_report(path)
    found = SLACK_LINE.findall(text)
    lines = [line for line in text.splitlines() if line.startswith("worst slack")]
    if len(lines) != 2 or sorted(kind for kind, _ in found) != ["max", "min"]:
        raise FlowError(f"{path}: expected one worst setup and one worst hold slack")
    slack = dict(found)
    return float(slack["max"]), float(slack["min"])


def worst_slack(paths):
    """Worst of setup and hold slack over the corners' reports."""
    if not paths:
        raise FlowError("no corner reports")
    return min(min(corner_slack(path)) for path in paths)


def run(command, log, environment, cwd, check=True):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=cwd)
    if check and result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed with code {result.returncode}, see {log}")
    return result.returncode


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    cores = os.environ.get("NUM_CORES", "2")
    if not cores.isdigit() or int(cores) < 1:
        raise FlowError(f"NUM_CORES must be a count, not {cores!r}")

    environment = dict(os.environ, PDK="ihp-sg13g2", NUM_CORES=cores, TMPDIR="/tmp")
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    liberty = Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

    # Start from an empty work folder
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # Run the stock flow stage by stage
    make = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        run(make + [stage], WORK / f"{stage}.log", environment, WORK)

    # Time each corner alone on the routed layout
    corner_reports = []
    for corner, library in LIBERTY.items():
        print(f"flow: OpenSTA at the {corner} corner", flush=True)
        report = WORK / f"sta_{corner}.log"
        corner_environment = dict(environment, CORNER_LIBERTY=str(liberty / library),
                                  FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW / "duiker_bist.sdc"))
        run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "corner_sta.tcl")],
            report, corner_environment, WORK)
        setup, hold = corner_slack(report)
        print(f"flow: {corner} corner setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
        corner_reports.append(report)

    # Check the final GDS with the kit's DRC deck
    # Density rules judge a whole die, so they are left out for this block.
    # run_drc.py exits with 1 on markers and on failures alike, so its code
    # must agree with its report.
    print("flow: KLayout DRC of 6_final.gds", flush=True)
    drc_folder = WORK / "klayout_drc"
    drc_script = Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    drc_log = WORK / "klayout_drc.log"
    code = run([sys.executable, str(drc_script), f"--path={results / '6_final.gds'}", f"--topcell={DESIGN}",
                f"--run_dir={drc_folder}", f"--mp={cores}", "--no_density", "--disable_extra_rules"],
               drc_log, environment, WORK, check=False)
    markers = klayout_count(drc_folder / f"6_final_{DESIGN}_full.lyrdb")
    if (code == 0) != (markers == 0):
        raise FlowError(f"KLayout DRC exited with code {code} and {markers} markers, see {drc_log}")

    # Count violations
    routing = route_drc_count(reports / "5_route_drc.rpt")
    antennas = antenna_count(logs / "5_2_route.log")
    try:
        metrics = json.loads(read_report(logs / "6_report.json"))
        cells = int(metrics["finish__design__instance__count"])
        area = float(metrics["finish__design__instance__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"6_report.json: no cell count and area ({error})") from None
    print(f"flow: {routing} routing DRC, {antennas} antenna and {markers} KLayout DRC violations", flush=True)
    print(f"flow: {cells} cells with {area:.0f} um2 of cell area, fill cells aside", flush=True)

    print(f"violations = {routing + antennas + markers}")
    print(f"worst_slack_ns = {worst_slack(corner_reports):.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        # A quoted report line may hold an equals sign, which would read as a figure.
        print(f"flow: {error}".replace(" = ", " is "), file=sys.stderr)
        sys.exit(1)
