#!/usr/bin/env python3
"""Tildo bench figures"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# Output window for a figure that rests on the end value
VOUT_LOW = 1.164
VOUT_HIGH = 1.236

# Bounds of a working oscillator load
OSCILLATOR_BAND = (2.0e9, 2.8e9)
OSCILLATOR_SWING = 0.05
SETTLED_SHARE = 0.02
SETTLED_CYCLES = 20

# Offset of the carrier noise figure
CARRIER_OFFSET = 1e6


class MeasureError(Exception):
    """The data cannot give the figure."""


def read_table(path):
    """Columns of an ngspice wrdata file with wr_singlescale and wr_vecnames, by name.

    A complex vector is written as two columns under one name, and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().strip().split("\n")
    names = lines[0].split()
    if len(lines) < 3 or not names:
        raise MeasureError(f"{path} holds no data")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    return columns


def need(columns, *names):
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"the data lack {', '.join(missing)} (it has {', '.join(columns)})")
    return [columns[name] for name in names]


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level, upward or downward."""
    above = value > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for k in steps:
        if bool(above[k + 1]) != rising:
            continue
        share = (level - value[k]) / (value[k + 1] - value[k])
        found.append(time[k] + share * (time[k + 1] - time[k]))
    return found


def window_mean(time, value, start, stop):
    """Time-weighted mean of value from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def window(time, value, start, stop):
    chosen = (time >= start) & (time <= stop)
    if not np.any(chosen):
        raise MeasureError(f"no sample from {start:.4g} to {stop:.4g} s")
    return value[chosen]


def settle_time(time, value, start, stop, final, tolerance):
    """Time from start until value stays within tolerance (a share) of final, up to stop."""
    band = tolerance * abs(final)
    chosen = (time >= start) & (time <= stop)
    times, values = time[chosen], value[chosen]
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(values) - 1:
        raise MeasureError("the output never settles within the window")
    edge = final + band if values[k] > final else final - band
    share = (edge - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + share * (times[k + 1] - times[k]) - start)


def half_swing(value):
    return 0.5 * (float(np.min(value)) + float(np.max(value)))


def system(columns):
    """Two wake-ups of the whole macro."""
    time, vout, enable, ready, bypass, supply, load = need(columns, "time", "vout", "en", "ready", "bypass", "ivin", "iload")
    level = half_swing(enable)
    rises, falls = crossings(time, enable, level, True), crossings(time, enable, level, False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"EN must rise, fall and rise again; it rose at {rises} and fell at {falls}")
    cycles = [(rises[0], falls[0]), (rises[1], float(time[-1]))]
    figures, notes = {}, []

    # End values, one a wake-up
    ends = [window_mean(time, vout, stop - 1e-6, stop) for _, stop in cycles]
    inside = all(VOUT_LOW <= end <= VOUT_HIGH for end in ends)
    if not inside:
        notes.append(f"end values {ends[0]:.4f} V and {ends[1]:.4f} V lie outside {VOUT_LOW} to {VOUT_HIGH} V")

    # Settling, the worse wake-up
    if inside:
        figures["t_settle_us"] = max(settle_time(time, vout, start, stop, end, 0.01) for (start, stop), end in zip(cycles, ends)) * 1e6

    # Error from READY on, the worse wake-up
    ready_level = 0.5 * float(np.max(enable))
    ready_times, errors = [], []
    for (start, stop), end in zip(cycles, ends):
        edges = [moment for moment in crossings(time, ready, ready_level, True) if start < moment < stop]
        if not edges:
            notes.append(f"READY never rose between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
            continue
        ready_times.append(edges[0] - start)
        errors.append(float(np.max(np.abs(window(time, vout, edges[0], stop) - end))) / end * 100)
    if inside and len(errors) == 2:
        figures["ready_error_pct"] = max(errors)
    if len(ready_times) == 2:
        figures["t_ready_us"] = max(ready_times) * 1e6

    # Peak from the first enable on
    figures["vout_peak_v"] = float(np.max(window(time, vout, rises[0], time[-1])))

    # Release step of the first wake-up
    releases = [moment for moment in crossings(time, bypass, half_swing(bypass), False) if cycles[0][0] < moment < cycles[0][1]]
    if releases:
        before = window_mean(time, vout, releases[0] - 1e-6, releases[0])
        figures["release_step_mv"] = abs(ends[0] - before) * 1e3
    else:
        notes.append("the bypass never opened in the first wake-up")

    # Quiescent current over the last 2 us of the first wake-up
    stop = cycles[0][1]
    figures["iq_ua"] = (window_mean(time, -supply, stop - 2e-6, stop) - window_mean(time, load, stop - 2e-6, stop)) * 1e6
    figures["vout_end_v"] = ends[0]
    return figures, notes


def loop_margins(frequency, loop):
    """Phase margin (worst 0 dB crossing), gain margin and unity-gain frequency of a return ratio."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    figures, notes = {}, []
    if abs(phase[0]) > 90:
        phase = phase - 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        notes.append(f"the loop phase at {frequency[0]:.3g} Hz is {phase[0]:.0f} deg, so the feedback is positive there")
        figures["pm_deg"] = -180.0
        return figures, notes
    downward = crossings(np.log10(frequency), magnitude, 0.0, False)
    upward = crossings(np.log10(frequency), magnitude, 0.0, True)
    if not downward:
        raise MeasureError("the loop gain never falls through 0 dB")
    margins = [180 + float(np.interp(point, np.log10(frequency), phase)) for point in downward + upward]
    figures["pm_deg"] = min(margins)
    figures["ugf_khz"] = 10 ** downward[-1] / 1e3
    turns = crossings(np.log10(frequency), phase, -180.0, False) + crossings(np.log10(frequency), phase, -180.0, True)
    gains = [float(np.interp(point, np.log10(frequency), magnitude)) for point in turns]
    gains = [gain for gain in gains if gain < 0]
    if gains:
        figures["gm_db"] = -max(gains)
    else:
        notes.append("the loop phase never reaches -180 deg below 0 dB")
    if upward:
        notes.append(f"the loop gain crosses 0 dB {len(downward) + len(upward)} times")
    return figures, notes


def stability(columns):
    frequency, loop = need(columns, "frequency", "loop")
    if not np.iscomplexobj(loop):
        raise MeasureError("the loop gain must be complex")
    return loop_margins(frequency, loop)


def schmitt_cycles(value, band):
    """Full swings of value through a band of +/- band about zero."""
    state, turns = 0, 0
    for sample in value:
        side = 1 if sample > band else -1 if sample < -band else 0
        if side and side != state:
            turns += bool(state)
            state = side
    return turns // 2


def load_step(columns):
    """Undershoot, overshoot and ringing for a load step up and back down."""
    time, vout, command = need(columns, "time", "vout", "iset")
    low, high = float(np.min(command)), float(np.max(command))
    if high - low <= 0.1 * high:
        raise MeasureError("the load current never steps")
    rises = crossings(time, command, low + 0.01 * (high - low), True)
    tops = crossings(time, command, high - 0.01 * (high - low), True)
    falls = crossings(time, command, high - 0.01 * (high - low), False)
    bottoms = crossings(time, command, low + 0.01 * (high - low), False)
    if not (len(rises) == len(tops) == len(falls) == len(bottoms) == 1 and rises[0] < tops[0] < falls[0] < bottoms[0]):
        raise MeasureError("the load must step up once and back down once")
    start, stop = float(time[0]), float(time[-1])
    before = window_mean(time, vout, max(start, rises[0] - 1e-6), rises[0])
    held = window_mean(time, vout, falls[0] - 1e-6, falls[0])
    after = window_mean(time, vout, stop - 1e-6, stop)
    figures = {
        "undershoot_mv": (before - float(np.min(window(time, vout, rises[0], falls[0])))) * 1e3,
        "overshoot_mv": (float(np.max(window(time, vout, falls[0], stop))) - after) * 1e3,
    }
    band = max(0.5e-3, 0.02 * figures["undershoot_mv"] * 1e-3)
    figures["ring_cycles"] = max(schmitt_cycles(window(time, vout, tops[0], falls[0]) - held, band),
                                 schmitt_cycles(window(time, vout, bottoms[0], stop) - after, band))
    return figures, []


def noise_power(columns, resistor, temperature):
    """Frequency and output noise power (V^2/Hz) of the circuit and of a resistor that .noise leaves out.

    resistor holds that resistor's current-to-output gain and its conductance, on the same frequencies.
    """
    frequency, density = need(columns, "frequency", "onoise_spectrum")
    also, gain, conductance = need(resistor, "frequency", "resistor_gain", "resistor_conductance")
    if len(also) != len(frequency) or not np.allclose(also, frequency, rtol=1e-6):
        raise MeasureError("the noise and resistor runs must share their frequencies")
    if not -60 <= temperature <= 200:
        raise MeasureError(f"{temperature} C is no temperature for this bench")
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * conductance * np.abs(gain) ** 2
    return frequency, density ** 2, thermal


def noise(columns, resistor, temperature):
    """Output noise from 10 kHz to 1 MHz, with the thermal noise of the filter resistor added."""
    frequency, power, thermal = noise_power(columns, resistor, temperature)
    conductance = resistor["resistor_conductance"]
    if frequency[0] > 10e3 * (1 + 1e-9) or frequency[-1] < 1e6 * (1 - 1e-9):
        raise MeasureError("the noise run must span 10 kHz to 1 MHz")
    chosen = (frequency >= 10e3 * (1 - 1e-9)) & (frequency <= 1e6 * (1 + 1e-9))
    circuit = np.trapezoid(power[chosen], frequency[chosen])
    added = np.trapezoid(thermal[chosen], frequency[chosen])
    figures = {"vn_uvrms": math.sqrt(circuit + added) * 1e6, "vn_resistor_uvrms": math.sqrt(added) * 1e6}
    return figures, [f"R_f of {1 / float(np.mean(conductance)) / 1e6:.3g} MOhm adds {math.sqrt(added) * 1e6:.3g} uVrms"]


def psrr(columns):
    """Supply rejection at 100 kHz and at 1 MHz."""
    frequency, vout = need(columns, "frequency", "vout")
    if not (frequency[0] <= 100e3 and 1e6 <= frequency[-1]):
        raise MeasureError("the supply run must span 100 kHz to 1 MHz")
    gain_db = 20 * np.log10(np.abs(vout))
    figures = {}
    for name, point in (("psrr_db", 100e3), ("psrr_1mhz_db", 1e6)):
        figures[name] = -float(np.interp(math.log10(point), np.log10(frequency), gain_db))
    return figures, []


def line(columns):
    """Largest output excursion from its value before a supply step up and back down."""
    time, vout, supply = need(columns, "time", "vout", "vin")
    low, high = float(np.min(supply)), float(np.max(supply))
    if high - low < 0.01:
        raise MeasureError("the supply never steps")

    # Find the four corners of the step
    rises = crossings(time, supply, low + 0.01 * (high - low), True)
    tops = crossings(time, supply, high - 0.01 * (high - low), True)
    falls = crossings(time, supply, high - 0.01 * (high - low), False)
    bottoms = crossings(time, supply, low + 0.01 * (high - low), False)
    if not (len(rises) == len(tops) == len(falls) == len(bottoms) == 1 and rises[0] < tops[0] < falls[0] < bottoms[0]):
        raise MeasureError("the supply must step up once and back down once")

    # Judge the excursion against the output before the first edge
    before = window_mean(time, vout, max(float(time[0]), rises[0] - 1e-6), rises[0])
    if not VOUT_LOW <= before <= VOUT_HIGH:
        return {}, [f"VOUT before the step is {before:.4f} V, outside {VOUT_LOW} to {VOUT_HIGH} V"]
    rising = np.abs(window(time, vout, rises[0], falls[0]) - before)
    falling = np.abs(window(time, vout, falls[0], float(time[-1])) - before)
    figures = {"vout_step_mv": max(float(np.max(rising)), float(np.max(falling))) * 1e3}
    notes = [f"VOUT {before:.5f} V before a {(high - low) * 1e3:.4g} mV step, moves {np.max(rising) * 1e3:.4g} mV "
             f"on the way up and {np.max(falling) * 1e3:.4g} mV on the way down"]
    return figures, notes


def oscillation(columns):
    """Frequency, swing and supply current of an oscillator once its swing has settled.

    Returns None, with the reason among the notes, when the run shows no settled oscillation.
    """
    time, positive, negative, current = need(columns, "time", "outp", "outn", "isupply")
    swing = positive - negative
    edges = np.array(crossings(time, swing, 0.0, True))
    if len(edges) < SETTLED_CYCLES + 2:
        return None, [f"the oscillator crossed zero upward {len(edges)} times"]

    # Take the peak of each cycle, and start where every later peak lies near the last
    peaks = np.array([float(np.max(np.abs(window(time, swing, start, stop)))) for start, stop in zip(edges[:-1], edges[1:])])
    final = float(np.median(peaks[-5:]))
    astray = np.nonzero(np.abs(peaks - final) > SETTLED_SHARE * final)[0]
    first = 0 if len(astray) == 0 else int(astray[-1]) + 1
    settled = edges[first:]
    if len(settled) < SETTLED_CYCLES + 1:
        return None, [f"the oscillator swing settles only {len(settled) - 1} cycles before the end of the run"]

    # Fit the period over the settled cycles
    period = float(np.polyfit(np.arange(len(settled)), settled, 1)[0])
    result = {"frequency_hz": 1 / period, "swing_v": final,
              "current_a": window_mean(time, current, float(settled[0]), float(settled[-1])),
              "settled_s": float(settled[0])}
    low, high = OSCILLATOR_BAND
    if final < OSCILLATOR_SWING or not low <= result["frequency_hz"] <= high:
        return None, [f"the oscillator runs at {result['frequency_hz'] / 1e9:.4g} GHz with {final * 1e3:.4g} mV peak, "
                      f"outside {low / 1e9:.3g} to {high / 1e9:.3g} GHz or below {OSCILLATOR_SWING * 1e3:.3g} mV"]
    return result, []


def pushing(supplies, frequencies):
    """Slope of frequency against supply by a straight-line fit, in Hz/V."""
    supplies, frequencies = np.asarray(supplies, dtype=float), np.asarray(frequencies, dtype=float)
    if supplies.shape != frequencies.shape or supplies.ndim != 1:
        raise MeasureError("each supply needs exactly one frequency")
    if len(np.unique(supplies)) < 2 or not np.all(np.isfinite(supplies)) or not np.all(np.isfinite(frequencies)):
        raise MeasureError("the fit needs finite frequencies at two supplies or more")
    return float(np.polyfit(supplies, frequencies, 1)[0])


def density_at(columns, resistor, temperature, point):
    """Output noise density (V/sqrt(Hz)) at one frequency, with the resistor that .noise leaves out."""
    frequency, power, thermal = noise_power(columns, resistor, temperature)
    if not frequency[0] * (1 - 1e-9) <= point <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the noise run must reach {point:.4g} Hz")
    total = np.interp(math.log10(point), np.log10(frequency), np.log10(power + thermal))
    return math.sqrt(10 ** total)


def carrier_noise(slope, density, offset):
    """Phase noise (dBc/Hz) at an offset from a supply noise density (V/sqrt(Hz)) through a pushing slope (Hz/V)."""
    if not slope or density <= 0 or offset <= 0:
        raise MeasureError("the carrier noise needs a pushing slope, a noise density and an offset")
    return 10 * math.log10((slope * density) ** 2 / (2 * offset ** 2))


def power_down(columns):
    time, supply = need(columns, "time", "ivin")
    return {"ipd_ua": window_mean(time, -supply, 18e-6, 20e-6) * 1e6}, []


def bias_startup(columns):
    """Start-up time of the bias, printed only when its final current is near the design value."""
    time, current, enable, design = need(columns, "time", "ibias", "enable", "design")
    target = float(design[0])
    if target <= 0:
        raise MeasureError("the deck states no design current")
    rises = crossings(time, enable, half_swing(enable), True)
    if len(rises) != 1:
        raise MeasureError(f"the bias enable must rise once; it rose at {rises}")
    stop = float(time[-1])
    final = window_mean(time, current, stop - 200e-9, stop)
    figures, notes = {"ibias_ua": final * 1e6}, []
    if 0.5 * target <= final <= 2 * target:
        figures["t_start_us"] = settle_time(time, current, rises[0], stop, final, 0.1) * 1e6
    else:
        notes.append(f"the final current {final * 1e6:.4g} uA lies outside half and twice {target * 1e6:.4g} uA")
    return figures, notes


def from_folder(bench, folder, temperature):
    """The figures of one run, from the data files that its deck wrote in folder."""
    columns = read_table(folder / f"{bench}.dat")
    if bench != "noise":
        return BENCHES[bench](columns)
    if temperature is None:
        raise MeasureError("the noise figure needs the run's temperature (--temp or $SIGNOFF_TEMP)")
    return noise(columns, read_table(folder / "noise_resistor.dat"), float(temperature))


BENCHES = {"bias_startup": bias_startup, "system": system, "stability": stability, "load_step": load_step, "noise": noise,
           "psrr": psrr, "power_down": power_down, "line": line}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=Path, help="where the run wrote BENCH.dat (default: $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="the run's temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"measure: {args.bench} from {folder}", file=sys.stderr)
    temperature = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    try:
        figures, notes = from_folder(args.bench, folder, temperature)
    except (MeasureError, ValueError) as error:
        print(f"measure: {args.bench}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
