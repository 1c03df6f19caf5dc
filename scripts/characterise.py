#!/usr/bin/env python3
"""Tildo characterisation table from signoff sim runs"""

import argparse
import csv
import dataclasses
import io
import re
import statistics
import sys
from pathlib import Path

CONFIG = "signoff/tildo.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
# Units by the last word of a figure's name
UNITS = {"mv": "mV", "v": "V", "ohm": "Ohm", "khz": "kHz", "deg": "deg", "ua": "uA", "us": "us"}
# A plain number as signoff reads one from --at
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacteriseError(Exception):
    """A run or a figure that the table needs is missing."""


@dataclasses.dataclass(frozen=True)
class Run:
    bench: str
    at: dict
    figures: tuple
    samples: int = 0

    def command(self):
        words = ["signoff sim", CONFIG, self.bench, "--corner", ",".join(CORNERS)]
        words += [f"--at {name}={','.join(values)}" for name, values in self.at.items()]
        words += [f"--samples {self.samples}"] * bool(self.samples)
        return " ".join(words)

    def conditions(self):
        """Each combination of the run's parameters, as (name, value) pairs in signoff's order."""
        combinations = [()]
        for name in sorted(self.at):
            combinations = [done + ((name, value),) for done in combinations for value in self.at[name]]
        return combinations


# Runs of make characterise, and the figures taken from each
RUNS = (
    Run("dropout", {"iload": ["450u"]}, ("dropout_mv", "vin_dropout_v")),
    Run("zout", {"iload": ["10u", "450u"]},
        ("zout_1khz_ohm", "zout_100khz_ohm", "zout_1mhz_ohm", "zout_peak_ohm", "zout_peak_khz")),
    Run("load_step", {"iload": ["10u"], "iload_high": ["450u"], "t_edge": ["100n"]},
        ("undershoot_mv", "overshoot_mv", "vout_max_v")),
    Run("stability", {"iload": ["10u"]}, ("pm_deg",), samples=30),
    Run("power_down", {"clock_stop": ["0", "1"]}, ("ipd_settled_ua", "t_pd_settle_us")),
)


def point_folder(run, corner, condition, sample=None):
    """The folder of one run point, named as signoff names it. A plain number on the command line is read as a float."""
    words = [corner] + [f"{name}={float(value) if re.fullmatch(NUMBER, value) else value}" for name, value in condition]
    words += [f"sample {sample}"] * bool(sample)
    return Path("spec", run.bench, re.sub(r"[^\w.+-]", "_", " ".join(words)))


def printed(path):
    """The figures that a post measure printed as "name = number", and its notes."""
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing")
    figures, notes = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("note: "):
            notes.append(line[6:])
            continue
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not found:
            continue
        name, word = found.groups()
        if name in figures:
            raise CharacteriseError(f"{path} prints {name} twice")
        try:
            figures[name] = float(word)
        except ValueError:
            raise CharacteriseError(f"{path}: {name} = {word} is no number") from None
    return figures, notes


def unit(figure):
    suffix = figure.rsplit("_", 1)[-1]
    if suffix not in UNITS:
        raise CharacteriseError(f"{figure} names no unit that the table knows")
    return UNITS[suffix]


def collect(run, folder):
    """Table rows of one run: (figure, conditions, statistic, unit, one value a corner)."""
    if not (folder / "spec" / "values.csv").is_file():
        raise CharacteriseError(f"{folder} holds no finished run; make it with: {run.command()}")
    rows = []
    for condition in run.conditions():
        words = " ".join(f"{name}={value}" for name, value in condition)
        values = {corner: {} for corner in CORNERS}
        for corner in CORNERS:
            samples = [None] + list(range(1, run.samples + 1))
            for sample in samples:
                path = folder / point_folder(run, corner, condition, sample) / "post.log"
                if not path.is_file():
                    raise CharacteriseError(f"{path} is missing; make it with: {run.command()}")
                figures, notes = printed(path)
                lacking = [name for name in run.figures if name not in figures]
                if lacking:
                    said = f" ({'; '.join(notes)})" if notes else ""
                    raise CharacteriseError(f"{path} gives no {', '.join(lacking)}{said}")
                for name in run.figures:
                    values[corner].setdefault(name, []).append(figures[name])
        for name in run.figures:
            if not run.samples:
                rows.append((name, words, "", unit(name), [values[corner][name][0] for corner in CORNERS]))
                continue
            drawn = {corner: values[corner][name][1:] for corner in CORNERS}
            rows.append((name, words, "nominal", unit(name), [values[corner][name][0] for corner in CORNERS]))
            for statistic, function in (("least", min), ("mean", statistics.fmean), ("greatest", max), ("sigma", statistics.stdev)):
                rows.append((name, words, f"{statistic} of {run.samples} samples", unit(name),
                             [function(drawn[corner]) for corner in CORNERS]))
    return rows


def table(runs, root, label):
    """The CSV text, or CharacteriseError naming every missing run and figure."""
    rows, problems = [], []
    for run in runs:
        folder = root / f"tildo.sim.{run.bench}"
        try:
            print(f"characterise: {run.bench} from {folder}")
            rows += [(run.bench, *row) for row in collect(run, folder)]
        except CharacteriseError as error:
            problems.append(str(error))
    if problems:
        raise CharacteriseError("\n".join(problems))
    stream = io.StringIO()
    made = f" ({label})" if label else ""
    stream.write(f"# Generated by scripts/characterise.py from the runs{made}: {'; '.join(run.command() for run in runs)}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["bench", "figure", "conditions", "statistic", "unit", *CORNERS])
    for bench, name, words, statistic, units, numbers in rows:
        writer.writerow([bench, name, words, statistic, units, *(f"{number:.4g}" for number in numbers)])
    return stream.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/signoff"), help="folder that holds the signoff sim runs")
    parser.add_argument("--out", type=Path, default=Path("doc/characterisation.csv"))
    parser.add_argument("--label", default="", help="what made the runs, for the first line")
    parser.add_argument("--commands", action="store_true", help="print the signoff sim commands and stop")
    args = parser.parse_args(argv)
    if args.commands:
        print("\n".join(run.command() for run in RUNS))
        return 0
    try:
        text = table(RUNS, args.runs, args.label)
    except CharacteriseError as error:
        print(f"characterise: the table is not written, because:\n{error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"characterise: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
