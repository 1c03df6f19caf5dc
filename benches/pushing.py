#!/usr/bin/env python3
"""Tildo oscillator pushing bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from command_bench import ROOT, start  # noqa: E402
from measure import (CARRIER_OFFSET, MeasureError, carrier_noise, density_at, line,  # noqa: E402
                     operating_output, oscillation, pushing, read_resistors, read_table, report,
                     window_note)

DECKS = ROOT / "benches" / "pushing"
MODEL_DECKS = ROOT / "benches" / "model"
OSCILLATOR = ROOT / "benches" / "include" / "oscillator.spice"

# Levels above the leaf blocks, and the bench's own parts
LEVELS = ["cells/tildo_ldo.spice", "benches/include/load.spice", "benches/include/quiet.spice"]

# Oscillator supplies about its 1.2 V operating point
SUPPLIES = (1.18, 1.20, 1.22)
NOMINAL = 1.20


def run_oscillator(bench):
    """Frequency and current at each supply, or None with notes when an oscillator run shows no oscillation."""
    runs, notes = {}, []
    for supply in SUPPLIES:
        name = f"oscillator_{round(supply * 1000)}mv"
        run(bench, "oscillator", name, supply=f"{supply:.4f}", data=f"{name}.dat", oscillator=OSCILLATOR)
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
    elif window_note({"VOUT at rest": level}):
        notes.append(window_note({"VOUT at rest": level}))
    else:
        figures["vn_1mhz_nv"] = density * 1e9
        if slope is not None:
            figures["carrier_noise_dbc"] = carrier_noise(slope, density, CARRIER_OFFSET)

    # The line figure withholds itself outside the window
    if slope is not None and "vout_step_mv" in step:
        figures["carrier_line_khz"] = abs(slope) * step["vout_step_mv"] * 1e-3 / 1e3
    return figures, notes


def run(bench, template, name, **values):
    """Run one deck and note its CPU time."""
    _, seconds = bench.spice(template, name, **values)
    print(f"note: {name} took {seconds:.1f} CPU-s")


def main():
    try:
        bench, folder, temperature = start("pushing", DECKS, LEVELS)
    except MeasureError as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 1
    step, level, density = {}, None, None

    try:
        # Oscillator at three supplies
        runs, notes = run_oscillator(bench)

        # Regulator at the oscillator's current, which only a running oscillator gives
        if NOMINAL in runs:
            load = f"{runs[NOMINAL]['current_a']:.6e}"
            run(bench, "line", "line", load=load)
            step, step_notes = line(read_table(folder / "line.dat"))
            notes += step_notes
            run(bench, MODEL_DECKS / "noise", "noise", load=load, start="100k", stop="10meg")
            columns, resistors = read_table(folder / "noise.dat"), read_resistors(folder)
            level = operating_output(columns)
            density = density_at(columns, resistors, temperature, CARRIER_OFFSET)
        figures, more = carrier_figures(runs, step, level, density)
    except (MeasureError, OSError) as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 1

    report(figures, notes + more)
    return 0


if __name__ == "__main__":
    sys.exit(main())
