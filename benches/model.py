#!/usr/bin/env python3
"""Tildo model bench"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from command_bench import ROOT, start  # noqa: E402
from logic import LogicError, need_tool, read_figures, run_packet  # noqa: E402
from measure import (SETTLE_BAND, MeasureError, bias_startup, crossings, half_swing, need, noise,  # noqa: E402
                     noise_power, read_resistors, read_table, settle_time, wake_final, window_mean)

DECKS = ROOT / "benches" / "model"

# Levels above the leaf blocks, and the bench's own parts
LEVELS = ["cells/tildo_ldo.spice", "cells/tildo.spice", "benches/include/load.spice", "benches/include/quiet.spice"]


def rise_parameters(columns):
    """Filter, rise, settling and discharge constants of an LDO_EN step with the bias on."""
    time, vout, enable, vref, vref_f = need(columns, "time", "vout", "ldo_en", "vref_source", "vref_f")
    level = half_swing(enable)
    rises, falls = crossings(time, enable, level, True), crossings(time, enable, level, False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"LDO_EN must rise once and then fall once; it rose at {rises} and fell at {falls}")
    start, stop = rises[0], falls[0]

    # Reference filter with the bypass closed, from the reference step at the start
    reference = window_mean(time, vref_f, start - 200e-9, start)
    stepped = crossings(time, vref, half_swing(vref), True)
    charged = crossings(time, vref_f, (1 - math.exp(-1)) * reference, True)
    if len(stepped) != 1 or not stepped[0] < start:
        raise MeasureError(f"VREF must step once before LDO_EN rises; it rose at {stepped}")
    if not charged or not stepped[0] < charged[0] < start:
        raise MeasureError("VREF_F never charged before LDO_EN rose")
    tau_bypass = charged[0] - stepped[0]

    # Rise to 90%, then exponential settling to 1%
    final = window_mean(time, vout, stop - 1e-6, stop)
    if final <= 0.5:
        raise MeasureError(f"the output only reached {final:.4g} V")
    reached = [moment for moment in crossings(time, vout, 0.9 * final, True) if start < moment < stop]
    if not reached:
        raise MeasureError("the output never reached 90% of its final value")
    t_rise = reached[0] - start
    t_settle = settle_time(time, vout, start, stop, final, 0.01)
    tau_settle = max(t_settle - t_rise, 0.0) / math.log(10)

    # Discharge to 10% once LDO_EN falls
    emptied = [moment for moment in crossings(time, vout, 0.1 * final, False) if moment > stop]
    if not emptied:
        raise MeasureError("the output never discharged to 10% after LDO_EN fell")
    tau_discharge = (emptied[0] - stop) / math.log(10)

    return {"tau_bypass_us": tau_bypass * 1e6, "t_rise_us": t_rise * 1e6, "tau_settle_us": tau_settle * 1e6,
            "tau_discharge_us": tau_discharge * 1e6}


def noise_corner(columns, resistors, temperature):
    """Output noise in the band and the corner of the one-pole spectrum with the same power."""
    figures, notes = noise(columns, resistors, temperature)
    if "vn_uvrms" not in figures:
        raise MeasureError("; ".join(notes))
    frequency, power, thermal = noise_power(columns, resistors, temperature)
    floor = float(power[0] + thermal[0])
    if floor <= 0:
        raise MeasureError("the noise density at the band's start is zero")

    # A one-pole spectrum S0 / (1 + (f/fc)^2) holds S0 fc (atan(f2/fc) - atan(f1/fc)) from f1 to f2
    total = (figures["vn_uvrms"] * 1e-6) ** 2
    low, high = float(frequency[0]), float(frequency[-1])

    def band_power(corner):
        return floor * corner * (math.atan(high / corner) - math.atan(low / corner))

    if band_power(1e9) < total:
        raise MeasureError("the noise rises across the band, which a one-pole shape cannot hold")
    lower, upper = 1.0, 1e9
    for _ in range(100):
        middle = math.sqrt(lower * upper)
        lower, upper = (middle, upper) if band_power(middle) < total else (lower, middle)
    return figures["vn_uvrms"], math.sqrt(lower * upper)


def wakeup_time(columns):
    """EN to the output's last exit from its final value +-1%, searched to the end of a transistor run."""
    time, vout, enable, ready = need(columns, "time", "vout", "en", "ready")
    rises = crossings(time, enable, half_swing(enable), True)
    if len(rises) != 1:
        raise MeasureError(f"EN must rise once; it rose at {rises}")
    readies = [moment for moment in crossings(time, ready, 0.5 * float(np.max(enable)), True) if moment > rises[0]]
    if not readies:
        raise MeasureError("READY never rose")
    stop = float(time[-1])
    final = wake_final(time, vout, readies[0], stop)
    return settle_time(time, vout, rises[0], stop, final, SETTLE_BAND) * 1e6, (readies[0] - rises[0]) * 1e6


def error_pct(model, transistors):
    if transistors <= 0:
        raise MeasureError("the transistor wake-up time must be positive")
    return abs(model - transistors) / transistors * 100


def run_packet_model(folder, parameters):
    """Run the model over one packet in Icarus, and return its figures."""
    plusargs = [f"+{name}={value:.6g}" for name, value in parameters.items()]
    return run_packet(folder, plusargs, os.environ)


def main():
    try:
        for tool in ("ngspice", "iverilog", "vvp"):
            need_tool(tool)
    except LogicError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    try:
        bench, folder, temperature = start("model", DECKS, LEVELS)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        # Block runs that set the model's parameters
        parameters = read_figures(bench.spice("level")[0], ["vout_v"])
        bench.spice("noise", load="450u", start="10k", stop="1meg")
        vn, corner = noise_corner(read_table(folder / "noise.dat"), read_resistors(folder), temperature)
        parameters.update(vn_uvrms=vn, f_noise_hz=corner)
        bench.spice("bias")
        figures, notes = bias_startup(read_table(folder / "bias.dat"))
        if "t_start_us" not in figures:
            raise MeasureError("; ".join(notes))
        parameters["t_bias_us"] = figures["t_start_us"]
        bench.spice("rise")
        parameters.update(rise_parameters(read_table(folder / "rise.dat")))
        for name, value in parameters.items():
            print(f"note: parameter {name} = {value:.6g}")

        # The model over a packet
        model = run_packet_model(folder, parameters)

        # The transistors from EN to READY
        bench.spice("wakeup")
        t_wake, t_ready = wakeup_time(read_table(folder / "wakeup.dat"))
    except (MeasureError, LogicError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"note: transistors settle {t_wake:.4g} us and set READY {t_ready:.4g} us after EN; "
          f"the model sets READY after {model['t_ready_us']:.4g} us")
    print(f"wakeup_error_pct = {error_pct(model['t_wake_us'], t_wake):.6g}")
    print(f"t_wake_us = {model['t_wake_us']:.6g}")
    print(f"vout_v = {model['vout_v']:.6g}")
    print(f"vn_uvrms = {model['vn_uvrms']:.6g}")
    print(f"t_wake_transistor_us = {t_wake:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
