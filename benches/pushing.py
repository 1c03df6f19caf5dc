#!/usr/bin/env python3
"""Tildo oscillator pushing bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (CARRIER_OFFSET, VOUT_HIGH, VOUT_LOW, MeasureError, carrier_noise, density_at, line,  # noqa: E402
                     need, operating_output, oscillation, pushing, read_resistors, read_table)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "pushing"
MODEL_DECKS = ROOT / "benches" / "model"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OSCILLATOR = ROOT / "benches" / "include" / "oscillator.spice"

# Levels above the leaf blocks, and the bench's own parts
LEVELS = ["cells/tildo_ldo.spice", "benches/include/load.spice", "benches/include/quiet.spice"]

# Oscillator supplies about its 1.2 V operating point
SUPPLIES = (1.18, 1.20, 1.22)
NOMINAL = 1.20

# ngspice lines that void a run
FAILED = re.compile(r"^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE)


class Bench:
    def __init__(self, folder, header, netlist, kit):
        self.folder = folder
        self.tokens = {"@HEADER@": header, "@NETLIST@": netlist, "@OSCILLATOR@": OSCILLATOR,
                       "@CELLS@": folder / "pushing_cells.spice"}
        lines = [f".include {kit / KIT_CELLS}"] + [f".include {ROOT / level}" for level in LEVELS]
        self.tokens["@CELLS@"].write_text("* Tildo levels and bench parts\n" + "\n".join(lines) + "\n")

    def spice(self, template, name, **values):
        """Run one deck as name.sp, and return its CPU time in seconds."""
        text = (DECKS / f"{template}.sp").read_text()
        for token, value in {**self.tokens, **{f"@{key.upper()}@": item for key, item in values.items()}}.items():
            text = text.replace(token, str(value))
        (self.folder / f"{name}.sp").write_text(text)
        print(f"pushing: ngspice {name}", file=sys.stderr, flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        failed = [line for line in log.splitlines() if FAILED.match(line)]
        if result.returncode != 0 or failed:
            raise MeasureError(f"ngspice {name} failed ({result.returncode}): {'; '.join(failed[:3])}")
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        print(f"note: {name} took {seconds:.1f} CPU-s")
        return seconds


def run_oscillator(bench):
    """Frequency and current at each supply, or None with notes when an oscillator run shows no oscillation."""
    runs, notes = {}, []
    for supply in SUPPLIES:
        name = f"oscillator_{round(supply * 1000)}mv"
        bench.spice("oscillator", name, supply=f"{supply:.4f}", data=f"{name}.dat")
        result, reasons = oscillation(read_table(bench.folder / f"{name}.dat"))
        if result is None:
            notes += [f"at {supply:.3f} V {reason}" for reason in reasons]
            continue
        runs[supply] = result
        notes.append(f"at {supply:.3f} V the oscillator runs at {result['frequency_hz'] / 1e9:.6f} GHz, "
                     f"{result['swing_v'] * 1e3:.4g} mV peak across the tank, {result['current_a'] * 1e6:.4g} uA, "
                     f"settled from {result['settled_s'] * 1e9:.3g} ns")
    return runs, notes


def carrier_figures(runs, step, level, density):
    """Figures of the oscillator and of the carrier, each printed only from a working circuit.

    runs holds the oscillator's results by supply, step the line step's figures, level the output at rest
    and density its noise at the carrier offset. level and density are None when the regulator was not run.
    """
    figures, notes = {}, []
    if NOMINAL in runs:
        figures["f_osc_ghz"] = runs[NOMINAL]["frequency_hz"] / 1e9
        figures["iosc_ua"] = runs[NOMINAL]["current_a"] * 1e6
    slope = None
    if set(runs) == set(SUPPLIES):
        slope = pushing(list(runs), [run["frequency_hz"] for run in runs.values()])
        figures["pushing_mhz_per_v"] = slope / 1e6
    else:
        notes.append(f"no pushing figure, because the oscillator ran at {len(runs)} of {len(SUPPLIES)} supplies")
    figures.update(step)

    # Noise only from an output in its window
    if level is None:
        notes.append("no regulator figure, because the regulator was not run")
    elif VOUT_LOW <= level <= VOUT_HIGH:
        figures["vn_1mhz_nv"] = density * 1e9
        if slope is not None:
            figures["carrier_noise_dbc"] = carrier_noise(slope, density, CARRIER_OFFSET)
    else:
        notes.append(f"VOUT at rest is {level:.4f} V, outside {VOUT_LOW} to {VOUT_HIGH} V")

    # The line figure withholds itself outside the window
    if slope is not None and "vout_step_mv" in step:
        figures["carrier_line_khz"] = abs(slope) * step["vout_step_mv"] * 1e-3 / 1e3
    return figures, notes


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        kit = Path(os.environ["PDK_ROOT"])
    except (KeyError, ValueError) as error:
        print(f"pushing: the environment lacks {error}", file=sys.stderr)
        return 1
    bench = Bench(folder, header, netlist, kit)
    step, level, density = {}, None, None

    try:
        # Oscillator at three supplies
        runs, notes = run_oscillator(bench)

        # Regulator at the oscillator's current, which only a running oscillator gives
        if NOMINAL in runs:
            load = f"{runs[NOMINAL]['current_a']:.6e}"
            bench.spice("line", "line", load=load)
            step, step_notes = line(read_table(folder / "line.dat"))
            notes += step_notes
            bench.spice(MODEL_DECKS / "noise", "noise", load=load, start="100k", stop="10meg")
            columns, resistors = read_table(folder / "noise.dat"), read_resistors(folder)
            level = operating_output(columns)
            density = density_at(columns, resistors, temperature, CARRIER_OFFSET)
        figures, more = carrier_figures(runs, step, level, density)
    except (MeasureError, OSError) as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 1

    for note in notes + more:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
