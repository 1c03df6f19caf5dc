#!/usr/bin/env python3
# Tildo logic testbenches in Icarus

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

DESIGN = ["model/tildo_model.sv", "rtl/tildo_seq.sv"]
KIT_FILES = ["primitives.v", "sky130_fd_sc_hd.v"]
# The kit's cells are read as functional models, and no cell that uses UNIT_DELAY is instantiated.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
BENCHES = [
    (["tests/logic/tildo_logic_tb.sv"], "tildo_logic_tb", ["failures"]),
    (["tests/logic/tildo_reset_tb.sv"], "tildo_reset_tb", ["unknown_outputs"]),
]
PACKET_FIGURES = ["vout_v", "vn_uvrms", "t_ready_us", "vout_off_v"]
PACKET = (["model/tildo_packet.sv"], "tildo_packet", PACKET_FIGURES)
WAKE_FILE = "tildo_packet_wake.dat"
COMPILE_SECONDS = 300
RUN_SECONDS = 600


class LogicError(Exception):
    pass


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def kit_files(environ):
    root = environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / name for name in KIT_FILES]
    for path in files:
        if not path.is_file():
            raise LogicError(f"the kit's cell model {path} is missing")
    return files


def read_figures(text, names):
    """Each named figure from a testbench log, which must print it exactly once as a finite number."""
    figures = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.MULTILINE)
        if not values:
            raise LogicError(f"the log has no line {name} = N")
        if len(values) > 1:
            raise LogicError(f"the log gives {name} {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise LogicError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise LogicError(f"{name} = {values[0]} is not finite")
        figures[name] = value
    return figures


def compile_bench(bench, top, output, environ):
    sources = [ROOT / path for path in [*bench, *DESIGN]] + kit_files(environ)
    for path in sources:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    command = [need_tool("iverilog"), "-g2012", *DEFINES, "-s", top, "-o", str(output), *map(str, sources)]
    print(f"compiling {top}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"compiling {top} took more than {COMPILE_SECONDS} s") from None
    if result.returncode != 0:
        print(result.stdout + result.stderr, end="", file=sys.stderr)
        raise LogicError(f"compiling {top} failed")


def run_bench(program, top, plusargs, log):
    command = [need_tool("vvp"), "-n", str(program), *plusargs]
    print(f"running {top} {' '.join(plusargs)}".rstrip(), flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{top} ran for more than {RUN_SECONDS} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        print(text, end="", file=sys.stderr)
        raise LogicError(f"{top} stopped with exit code {result.returncode}")
    return text


def echo(text, names):
    """Repeat a testbench's progress, leaving its figure lines to the summary."""
    figure = re.compile(rf"^\s*({'|'.join(map(re.escape, names))})\s*=")
    for line in text.splitlines():
        if not figure.match(line):
            print(f"  {line}")


def simulate(jobs, work, plusargs, environ):
    figures = {}
    for bench, top, names in jobs:
        program = work / f"{top}.vvp"
        compile_bench(bench, top, program, environ)
        text = run_bench(program, top, plusargs, work / f"{top}.log")
        echo(text, names)
        figures.update(read_figures(text, names))
    return figures


def first_row(time, chosen, what):
    rows = np.nonzero(chosen)[0]
    if len(rows) == 0:
        raise measure.MeasureError(f"the wake-up record has no {what}")
    return float(time[rows[0]])


def wake_time(path):
    """EN to the last exit from the final value +-1%, from the wake-up record that the packet writes.

    The record runs from EN's rise to its fall and holds a row at each edge with the new level.
    """
    columns = measure.read_table(path)
    time, vout, enable, ready = measure.need(columns, "time", "vout", "en", "ready")
    if not (np.all(np.isin(enable, (0, 1))) and np.all(np.isin(ready, (0, 1)))):
        raise measure.MeasureError("en and ready must hold 0 or 1")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("the times must not fall")
    rise = first_row(time, enable == 1, "row with EN high")
    fall = first_row(time, (enable == 0) & (time > rise), "fall of EN")
    ready_at = first_row(time, (ready == 1) & (time >= rise) & (time < fall), "rise of READY while EN is high")
    final = measure.wake_final(time, vout, ready_at, fall)
    return measure.settle_time(time, vout, rise, fall, final, measure.SETTLE_BAND) * 1e6


def packet_figures(text, wake):
    """The packet's figures from its log, with t_wake_us from its wake-up record."""
    figures = read_figures(text, PACKET_FIGURES)
    try:
        return {"t_wake_us": wake_time(wake), **figures}
    except measure.MeasureError as error:
        raise LogicError(f"{wake}: {error}") from None


def run_packet(work, plusargs, environ):
    """The model over one packet in Icarus."""
    bench, top, names = PACKET
    program = work / f"{top}.vvp"
    wake = work / WAKE_FILE
    wake.unlink(missing_ok=True)
    compile_bench(bench, top, program, environ)
    text = run_bench(program, top, [*plusargs, f"+wake_file={wake}"], work / f"{top}.log")
    echo(text, names)
    return packet_figures(text, wake)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic testbenches, or the model over one packet.")
    parser.add_argument("--packet", action="store_true", help="run the model over one packet")
    parser.add_argument("plusargs", nargs="*", help="model parameters for the packet, as +name=value")
    arguments = parser.parse_args(argv)
    if arguments.plusargs and not arguments.packet:
        parser.error("parameters are taken only with --packet")
    for plusarg in arguments.plusargs:
        if not plusarg.startswith("+") or "=" not in plusarg:
            parser.error(f"{plusarg} is not of the form +name=value")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.packet:
            figures = run_packet(work, arguments.plusargs, os.environ)
        else:
            figures = simulate(BENCHES, work, [], os.environ)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print the figures only once every testbench has given its own
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
