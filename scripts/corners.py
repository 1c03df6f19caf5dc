#!/usr/bin/env python3
"""Tildo corner crossings"""

import argparse
import csv
import datetime
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

CONFIG = "corners/tildo_corners.toml"

CROSSINGS = ["ss_cold_198", "ss_hot_162", "ff_cold_198", "ff_hot_162", "ss_hot_198", "ff_cold_162", "ss_cold_rc_low",
             "ff_hot_rc_high", "sf_27", "fs_27"]

BENCHES = ["stability", "accuracy", "load_step", "bias_startup", "noise", "filter_wakeup", "filter_release",
           "discharge", "discharge_leakage"]

# Table columns: row, heading, unit
COLUMNS = [
    ("phase_margin", "Phase margin", "deg"),
    ("output_level", "Output level", "V"),
    ("undershoot", "Undershoot", "mV"),
    ("noise", "Noise", "uVrms"),
    ("bias_startup", "Bias start-up", "us"),
    ("filter_settle", "Filter settling", "us"),
    ("filter_release_step", "Filter release step", "uV"),
    ("discharge_time", "Discharge time", "us"),
    ("discharge_leakage", "Discharge leakage", "nA"),
]

ROW_LINE = re.compile(r"^row (\w+), (.*)$")


def run_crossing(corner, folder, cores):
    """One signoff sim of every bench at one corner; returns its exit code and its row lines."""
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0", "-j", str(cores),
               "--out", str(folder)]
    print("corners: " + " ".join(command), flush=True)
    environment = dict(os.environ, PYTHONUNBUFFERED="1")
    rows = {}
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment) as process:
        for line in process.stdout:
            print(f"  {line.rstrip()}", flush=True)
            found = ROW_LINE.match(line.strip())
            if found:
                rows[found.group(1)] = found.group(2)
    return process.returncode, rows


def read_values(folder):
    """Every value that the run judged, by row."""
    path = folder / "spec" / "values.csv"
    values = {}
    if path.is_file():
        with path.open() as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append(float(record["value"]))
    return values


def cell(row, verdicts, values):
    """Figure and verdict of one row at one corner, as signoff printed them."""
    verdict = verdicts.get(row)
    if verdict is None:
        return "not run"
    status, _, detail = verdict.partition(":")
    try:
        figure = f"{float(detail.split()[0]):.5g}"
    except (IndexError, ValueError):
        return f"**{status}**"
    if "at least" in detail and "at most" in detail and len(set(values.get(row, []))) > 1:
        figure = f"{min(values[row]):.5g} to {max(values[row]):.5g}"
    return figure if status.startswith("met") else f"**{figure}, missed**"


def write_table(path, results, label):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {heading} ({unit})" for _, heading, unit in COLUMNS]
    for corner, (verdicts, values) in results.items():
        lines.append(f"   * - {corner}")
        lines += [f"     - {cell(row, verdicts, values)}" for row, _, _ in COLUMNS]
    path.write_text(f"{label}\n\n" + "\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CROSSINGS), help="corners, with commas between them")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--out", type=Path, default=Path("build/corners"))
    args = parser.parse_args()
    corners = args.corners.split(",")

    # Run each corner in a folder of its own
    results, failed = {}, []
    for index, corner in enumerate(corners, 1):
        print(f"corners: {index} of {len(corners)}, {corner}", flush=True)
        folder = args.out / corner
        code, verdicts = run_crossing(corner, folder, args.cores)
        results[corner] = (verdicts, read_values(folder))
        missed = [row for row, verdict in verdicts.items() if not verdict.startswith("met")]
        if code != 0 or missed:
            failed.append(corner)
        print(f"corners: {corner} done, {len(verdicts) - len(missed)} rows met, missed: {', '.join(missed) or 'none'}",
              flush=True)

    # Write the table for the documents
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    command = "make corners" if corners == CROSSINGS else f"scripts/corners.py --corners {args.corners}"
    label = f"``{command}``, {datetime.date.today().isoformat()}, extracted core with the other blocks as schematics, {minutes:.1f} CPU-minutes"
    args.out.mkdir(parents=True, exist_ok=True)
    table = args.out / "table.rst"
    write_table(table, results, label)
    print(f"corners: wrote {table}")
    print(f"corners: {len(corners) - len(failed)} of {len(corners)} corners met every row, "
          f"{minutes:.1f} CPU-minutes; with a miss or a failed run: {', '.join(failed) or 'none'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
