#!/usr/bin/env python3
# Sequencer place and route

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("flow/tildo_seq/config.mk")
SDC = Path("flow/tildo_seq/constraint.sdc")
TIMING_TCL = Path("flow/tildo_seq/corner_timing.tcl")
PLATFORM = "sky130hd"
DESIGN = "tildo_seq"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
OUTPUTS = ["logs", "objects", "reports", "results", "timing"]

SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
DRC_TYPE = re.compile(r"violation type: \S.*")
DRC_SOURCES = re.compile(r"srcs:.*")
DRC_BOX = re.compile(
    r"bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


# The routed netlist that make seq turns into the clocked testbenches' sequencer
SIMULATED = Path("build/flow/results") / PLATFORM / DESIGN / "base" / "6_final.v"


class FlowError(Exception):
    pass


def worst_slacks(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"line {number} is not a worst slack: {line.strip()!r}")
        if match[1] in found:
            raise FlowError(f"the worst {match[1]} slack is given twice")
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"line {number} has no number: {line.strip()!r}") from None
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise FlowError(f"no constrained path for the worst {match[1]} slack")
        found[match[1]] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the worst {kind} slack is missing")
    return {"setup": found["max"], "hold": found["min"]}


def worst_slack(text):
    """Worse of the setup and hold slack in ns."""
    return min(worst_slacks(text).values())


def drc_violations(text):
    """Violations listed in the detailed router's DRC report."""
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if len(lines) % 3:
        raise FlowError("the DRC report ends inside a violation")
    patterns = [DRC_TYPE, DRC_SOURCES, DRC_BOX]
    for index, (number, line) in enumerate(lines):
        if not patterns[index % 3].fullmatch(line):
            raise FlowError(f"line {number} of the DRC report is not understood: {line!r}")
    return len(lines) // 3


def router_violations(log):
    """Violations that the detailed router counted last."""
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    return int(counts[-1])


def antenna_violations(log):
    """Nets that check_antennas found in violation."""
    counts = ANTENNA_COUNT.findall(log)
    if len(counts) != 1:
        raise FlowError(f"the timing log gives {len(counts)} antenna counts, not one")
    return int(counts[0])


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def stage_dirs(work):
    variant = Path(PLATFORM) / DESIGN / "base"
    return {kind: work / kind / variant for kind in ("logs", "reports", "results")}


def figures(work):
    """The three figures from the reports of one run."""
    dirs = stage_dirs(work)
    slacks = {corner: worst_slack(read(work / "timing" / f"{corner}.rpt")) for corner in CORNERS}

    drc = drc_violations(read(dirs["reports"] / "5_route_drc.rpt"))
    logged = router_violations(read(dirs["logs"] / "5_2_route.log"))
    if drc != logged:
        raise FlowError(f"the DRC report lists {drc} violations but the router counted {logged}")
    antennas = antenna_violations(read(work / "timing" / f"{CORNERS[0]}.log"))

    # Hold the clocked testbenches to the block that this run routed
    if work.resolve() != (ROOT / "build" / "flow").resolve():
        if read(dirs["results"] / "6_final.v") != read(ROOT / SIMULATED):
            raise FlowError(f"the routed netlist differs from {SIMULATED}, which the clocked testbenches simulate")

    return {
        "slack_slow_ns": slacks["slow"],
        "slack_fast_ns": slacks["fast"],
        "violations": drc + antennas,
    }


def check_tools():
    missing = [tool for tool in ("make", "openroad", "yosys") if not shutil.which(tool)]
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        missing.append("OpenROAD-flow-scripts under $FLOW_HOME")
    elif not (Path(flow_home) / "platforms" / PLATFORM / "config.mk").is_file():
        missing.append(f"the {PLATFORM} platform of the flow")
    if not os.environ.get("PDK_ROOT"):
        missing.append("the kit under $PDK_ROOT")
    if missing:
        raise FlowError("missing: " + ", ".join(missing))

    # Check for the slang front end that config.mk selects
    probe = subprocess.run(["yosys", "-q", "-p", "help read_slang"], capture_output=True, text=True)
    if probe.returncode:
        raise FlowError("yosys has no read_slang")


def make_command(work, *targets):
    return [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1",
        f"OPENROAD_EXE={shutil.which('openroad')}", f"YOSYS_EXE={shutil.which('yosys')}",
        *targets,
    ]


def run_logged(command, log, env=None):
    with open(log, "a") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode:
        tail = read(log).splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{' '.join(command[:2])} ... failed with exit code {result.returncode}, see {log}")


def corner_libs(work):
    """Liberty file of each corner, as the flow's configuration gives it."""
    names = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(work, "-s", *names), capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"the flow's configuration cannot be read: {result.stderr.strip()}")
    libs = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(":")
        libs[name.strip()] = value.split()
    found = {}
    for corner in CORNERS:
        files = libs.get(f"{corner.upper()}_LIB_FILES", [])
        if len(files) != 1 or not Path(files[0]).is_file():
            raise FlowError(f"the {corner} corner needs exactly one Liberty file that exists, not {files}")
        found[corner] = files[0]
    return found


def run_flow(work):
    # Start afresh, so that make rebuilds every stage
    for folder in OUTPUTS:
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "timing").mkdir(parents=True)
    log = work / "flow.log"
    log.unlink(missing_ok=True)

    # Run the stock flow stage by stage
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        run_logged(make_command(work, stage), log)

    # Time each corner in a session of its own
    results = stage_dirs(work)["results"]
    for corner, lib in corner_libs(work).items():
        print(f"flow: timing at the {corner} corner", flush=True)
        env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIB=lib, FLOW_SDC=str(SDC),
                   FLOW_REPORT=str(work / "timing" / f"{corner}.rpt"),
                   FLOW_PATHS=str(work / "timing" / f"{corner}_paths.rpt"))
        if corner == CORNERS[0]:
            env["FLOW_ANTENNA_REPORT"] = str(work / "timing" / "antennas.rpt")
        command = ["openroad", "-no_init", "-exit", "-threads", "1", str(TIMING_TCL)]
        run_logged(command, work / "timing" / f"{corner}.log", env)


def work_folder(given=None):
    if given:
        base = given
    elif os.environ.get("SIGNOFF_DIR"):
        base = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        base = ROOT / "build" / "flow"
    return Path(os.path.relpath(base.resolve(), ROOT))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route tildo_seq with the kit's stock flow and "
                                     "print its slack at the slow and fast corners and its violations.")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run again")
    parser.add_argument("--work", type=Path, help="flow folder (default $SIGNOFF_DIR/flow, else build/flow)")
    args = parser.parse_args(argv)

    work = work_folder(args.work)
    os.chdir(ROOT)
    try:
        if not args.reports_only:
            check_tools()
            run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
