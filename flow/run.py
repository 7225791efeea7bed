import argparse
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

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "kakora_seq.sdc"
DESIGN = "kakora_seq"
PLATFORM = "ihp-sg13g2"

# Each corner's Liberty, and the scale of its extracted wires (11% off nominal, as sign-off times IHP blocks)
CORNERS = {"slow": ("SLOW_LIB_FILES", 1.11), "fast": ("FAST_LIB_FILES", 0.89)}

# Slack beyond this is OpenSTA's stand-in for an unconstrained design
LARGEST_SLACK_NS = 1000.0


class FlowError(Exception):
    pass


def run(command, log, environment=None):
    with open(log, "w") as file:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=file, stderr=subprocess.STDOUT)
    return result.returncode


def tail(log, lines=20):
    text = Path(log).read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def required_environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def flow_command(work, *targets):
    flow_home = required_environment("FLOW_HOME")
    return ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]


# FLOW
# The flow's `make lvs` fails as installed, so the run stops at the final GDS and leaves LVS out.
def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Yosys's abc hangs where TERM is unset and TMPDIR is long, so the flow gets a short TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    log = work / "flow.log"
    if run(flow_command(work), log, environment) != 0:
        raise FlowError(f"the OpenROAD flow failed, see {log}:\n{tail(log)}")


def flow_files(work):
    names = [name for name, _ in CORNERS.values()] + ["RCX_RULES"]
    log = work / "variables.log"
    if run(flow_command(work, *[f"print-{name}" for name in names]), log) != 0:
        raise FlowError(f"the flow's Liberty and extraction files could not be listed, see {log}")
    return parse_files(log.read_text(), names, log)


def parse_files(text, names, log):
    found = re.findall(r"^([A-Z_]+): (.*)$", text, re.MULTILINE)
    files = {name: paths.split() for name, paths in found}
    if len(found) != len(names) or set(files) != set(names) or any(len(paths) != 1 for paths in files.values()):
        raise FlowError(f"expected one file for each of {', '.join(names)} in {log}")
    return {name: paths[0] for name, paths in files.items()}


# TIMING
def parse_slack(text, name, log):
    values = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one '{name}' line in {log}, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"'{name} {values[0]}' in {log} is no number") from None
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise FlowError(f"'{name} {values[0]}' in {log}: no constrained path")
    return value


def time_corner(work, results, corner, files):
    liberty, factor = CORNERS[corner]
    environment = dict(os.environ, TIMING_LIBERTY=files[liberty], TIMING_RCX_RULES=files["RCX_RULES"],
                       TIMING_RC_FACTOR=str(factor), TIMING_ODB=str(results / "6_final.odb"), TIMING_SDC=str(SDC),
                       TIMING_SPEF=str(work / f"timing_{corner}.spef"))
    log = work / f"timing_{corner}.log"
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")]
    if run(command, log, environment) != 0:
        raise FlowError(f"timing at the {corner} corner failed, see {log}:\n{tail(log)}")
    text = log.read_text()
    return parse_slack(text, "worst_setup_ns", log), parse_slack(text, "worst_hold_ns", log)


# ROUTING
def metrics(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise FlowError(f"{path} can't be read: {error}") from None


def count(values, key, path):
    value = values.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise FlowError(f"{path} has no count under {key}")
    return int(value)


# The kit's deck minus its global density rules, which a block can't meet alone: the chip's fill is checked
# on the chip. The deck's thread count comes from --density_thr, which every part of the run reads.
def kit_drc(work, gds):
    pdk_root = required_environment("PDK_ROOT")
    deck = Path(pdk_root) / PLATFORM / "libs.tech/klayout/tech/drc/run_drc.py"
    if not deck.is_file():
        raise FlowError(f"the kit has no DRC script at {deck}")
    folder = work / "drc"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    python = os.environ.get("PYTHON_EXE") or "python3"
    command = [python, str(deck), f"--path={gds}", f"--topcell={DESIGN}", f"--run_dir={folder}",
               "--mp=1", "--density_thr=1", "--no_density", "--antenna"]
    log = work / "drc.log"
    code = run(command, log)
    return drc_errors(code, log, folder / f"{gds.stem}_{DESIGN}_full.lyrdb")


# run_drc.py exits 1 for violations and for a crash alike, so every part must have finished
def drc_errors(code, log, report):
    text = log.read_text(errors="replace")
    for part in ("Antenna", "Sg13g2_maximal"):
        if f"Completed running {part} checks." not in text:
            raise FlowError(f"the kit's DRC did not finish its {part} part, see {log}:\n{tail(log)}")
    if not report.is_file():
        raise FlowError(f"the kit's DRC wrote no {report}, see {log}")
    try:
        items = ElementTree.parse(report).getroot().find("items")
    except ElementTree.ParseError as error:
        raise FlowError(f"{report} can't be read: {error}") from None
    if items is None:
        raise FlowError(f"{report} has no list of items")
    errors = len(items.findall("item"))
    if code not in (0, 1) or (code == 1) != (errors > 0):
        raise FlowError(f"the kit's DRC exited {code} with {errors} errors in {report}, see {log}")
    return errors


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer through the OpenROAD flow and time its corners.")
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()

    work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    start = time.monotonic()

    try:
        run_flow(work)
        files = flow_files(work)
        setup_slack, _ = time_corner(work, results, "slow", files)
        _, hold_slack = time_corner(work, results, "fast", files)

        route = metrics(logs / "5_2_route.json")
        router = count(route, "detailedroute__route__drc_errors", logs / "5_2_route.json")
        antenna = count(route, "detailedroute__antenna__violating__nets", logs / "5_2_route.json")
        drc = kit_drc(work, results / "6_final.gds")

        final = metrics(logs / "6_report.json")
        cells = count(final, "finish__design__instance__count__stdcell", logs / "6_report.json")
        area = final.get("finish__design__instance__area__stdcell")
        if not isinstance(area, (int, float)) or area <= 0:
            raise FlowError("the flow's final report has no cell area")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

    minutes, seconds = divmod(round(time.monotonic() - start), 60)
    print(f"flow: {cells} cells in {area:.0f} um2, fill aside, run in {minutes} min {seconds} s")
    print(f"flow: violations from the router {router}, antenna nets {antenna}, the kit's DRC {drc}")
    print(f"setup_slack_ns = {setup_slack:.3f}")
    print(f"hold_slack_ns = {hold_slack:.3f}")
    print(f"route_violations = {router + antenna + drc}")


if __name__ == "__main__":
    main()
