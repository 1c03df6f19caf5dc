#!/usr/bin/env python3
"""Tildo bench figures"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# Output window of a working circuit
VOUT_LOW = 1.164
VOUT_HIGH = 1.236

# Resistors that .noise leaves out, and the files that their runs write
RESISTOR_FILES = {"R_f": "noise_resistor.dat", "the tail filter": "noise_tail.dat"}

# Final value of a wake-up and the band that it settles into
FINAL_SPAN = 1e-6
SETTLE_BAND = 0.01

# Bounds of a working oscillator load
OSCILLATOR_BAND = (2.0e9, 2.8e9)
OSCILLATOR_SWING = 0.05
SETTLED_SHARE = 0.02
SETTLED_CYCLES = 20

# Band that the filtered reference settles into
FILTER_BAND = 1e-3

# Window of the power-off current, and what shows the macro off and clocked
OFF_SPAN = 2e-6
OFF_VOUT = 0.01
OFF_CLOCK_FF = 1.0

# Clock period of the clocked testbenches, and the power-down windows in whole periods
CLOCK_PERIOD = 62.5e-9
SETTLED_SPAN = 32 * CLOCK_PERIOD
SLIDING_SPAN = 16 * CLOCK_PERIOD
SETTLED_DRIFT = 0.05
POWER_DOWN_BAND = 0.1

# Offset of the carrier noise figure
CARRIER_OFFSET = 1e6

# Fall of VOUT that marks dropout
DROPOUT_FALL = 0.01

# Top of an impedance run, where the decoupling sets VOUT's impedance
ZOUT_TOP = 100e6


class MeasureError(Exception):
    """The data cannot give the figure."""


class NeverSettles(MeasureError):
    """The output is still outside its band at the end of the search."""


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
    if len(times) < 2:
        raise MeasureError(f"too few samples from {start:.4g} to {stop:.4g} s to settle in")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(values) - 1:
        raise NeverSettles(f"the output never settles within {tolerance:.0%} of {final:.4g} by {stop:.4g} s")
    edge = final + band if values[k] > final else final - band
    share = (edge - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + share * (times[k + 1] - times[k]) - start)


def half_swing(value):
    return 0.5 * (float(np.min(value)) + float(np.max(value)))


def wake_final(time, vout, ready, stop):
    """Final value of a wake-up, the mean output over the 1 us after READY rises.

    stop is the end of the wake-up's record (EN falling, or the end of the run).
    """
    if ready + FINAL_SPAN > stop:
        raise MeasureError(f"the wake-up's record ends {(stop - ready) * 1e6:.3g} us after READY, "
                           f"short of the {FINAL_SPAN * 1e6:g} us final window")
    return window_mean(time, vout, ready, ready + FINAL_SPAN)


def window_note(levels):
    """A note naming each output level (label: volts) outside the window, or None when all lie inside."""
    outside = [f"{label} {value:.4f} V" for label, value in levels.items() if not VOUT_LOW <= value <= VOUT_HIGH]
    if not outside:
        return None
    return f"{' and '.join(outside)} outside {VOUT_LOW} to {VOUT_HIGH} V, so no figure is printed"


def guarded(figures, notes, levels):
    """The figures, or none of them and a note when an output level lies outside the window."""
    note = window_note(levels)
    if note:
        return {}, notes + [note]
    return figures, notes


def operating_output(columns):
    """Operating point of VOUT, which an AC or noise deck writes as a constant column."""
    level, = need(columns, "vout_op")
    if np.iscomplexobj(level) or float(np.ptp(level)) > 1e-9:
        raise MeasureError("vout_op must hold the one operating point of VOUT")
    return float(level[0])


def system(columns):
    """Two wake-ups of the whole macro, both judged against the final value of the first."""
    time, vout, enable, ready, bypass, supply, load = need(columns, "time", "vout", "en", "ready", "bypass", "ivin", "iload")
    level = half_swing(enable)
    rises, falls = crossings(time, enable, level, True), crossings(time, enable, level, False)
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"EN must rise, fall and rise again; it rose at {rises} and fell at {falls}")
    cycles = [(rises[0], falls[0]), (rises[1], float(time[-1]))]
    notes = []

    # READY in each wake-up, with room for the final value after it
    ready_level = 0.5 * float(np.max(enable))
    readies = []
    for start, stop in cycles:
        edges = [moment for moment in crossings(time, ready, ready_level, True) if start < moment < stop]
        if not edges:
            notes.append(f"READY never rose between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
        elif edges[0] + FINAL_SPAN > stop:
            notes.append(f"READY rose at {edges[0] * 1e6:.3f} us, less than {FINAL_SPAN * 1e6:g} us before "
                         f"the wake-up's record ends at {stop * 1e6:.3f} us")
        else:
            readies.append(edges[0])
    if len(readies) != 2:
        return {}, notes
    wakes = [(start, moment, stop) for (start, stop), moment in zip(cycles, readies)]

    # Final values, both inside the window
    finals = [wake_final(time, vout, moment, stop) for _, moment, stop in wakes]
    note = window_note({"the first wake-up's final value": finals[0], "the second's": finals[1]})
    if note:
        return {}, notes + [note]
    final = finals[0]
    figures = {"vout_final_v": final}

    # Settling, the worse wake-up
    times = []
    for number, (start, _, stop) in enumerate(wakes, 1):
        try:
            times.append(settle_time(time, vout, start, stop, final, SETTLE_BAND))
        except NeverSettles:
            notes.append(f"wake-up {number} never settles within {SETTLE_BAND:.0%} of {final:.4f} V before {stop * 1e6:.3f} us")
    if len(times) == 2:
        figures["t_settle_us"] = max(times) * 1e6

    # Error from READY on, the worse wake-up
    figures["ready_error_pct"] = max(float(np.max(np.abs(window(time, vout, moment, stop) - final)))
                                     for _, moment, stop in wakes) / final * 100

    # EN to READY, the later and the earlier wake-up
    delays = [moment - start for start, moment, _ in wakes]
    figures["t_ready_us"] = max(delays) * 1e6
    figures["t_ready_early_us"] = min(delays) * 1e6

    # Peak from the first enable on
    figures["vout_peak_v"] = float(np.max(window(time, vout, rises[0], time[-1])))

    # Release step of the first wake-up, against its last 1 us
    releases = [moment for moment in crossings(time, bypass, half_swing(bypass), False) if cycles[0][0] < moment < cycles[0][1]]
    if releases:
        settled = window_mean(time, vout, cycles[0][1] - 1e-6, cycles[0][1])
        before = window_mean(time, vout, releases[0] - 1e-6, releases[0])
        figures["release_step_mv"] = abs(settled - before) * 1e3
    else:
        notes.append("the bypass never opened in the first wake-up")

    # Quiescent current over the last 2 us of the first wake-up
    stop = cycles[0][1]
    figures["iq_ua"] = (window_mean(time, -supply, stop - 2e-6, stop) - window_mean(time, load, stop - 2e-6, stop)) * 1e6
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
    level = operating_output(columns)
    if not np.iscomplexobj(loop):
        raise MeasureError("the loop gain must be complex")
    return guarded(*loop_margins(frequency, loop), {"the operating output": level})


def schmitt_cycles(value, band):
    """Full swings of value through a band of +/- band about zero."""
    state, turns = 0, 0
    for sample in value:
        side = 1 if sample > band else -1 if sample < -band else 0
        if side and side != state:
            turns += bool(state)
            state = side
    return turns // 2


def step_edges(time, value, what):
    """Start and end of the rising and of the falling edge of one step up and back down, at 1% and 99%."""
    low, high = float(np.min(value)), float(np.max(value))
    rises = crossings(time, value, low + 0.01 * (high - low), True)
    tops = crossings(time, value, high - 0.01 * (high - low), True)
    falls = crossings(time, value, high - 0.01 * (high - low), False)
    bottoms = crossings(time, value, low + 0.01 * (high - low), False)
    if not (len(rises) == len(tops) == len(falls) == len(bottoms) == 1 and rises[0] < tops[0] < falls[0] < bottoms[0]):
        raise MeasureError(f"{what} must step up once and back down once")
    return rises, tops, falls, bottoms


def report(figures, notes):
    """Print the notes and then the figures, as signoff reads them."""
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def load_step(columns):
    """Undershoot, overshoot, ringing and the highest output for a load step up and back down."""
    time, vout, command = need(columns, "time", "vout", "iset")
    low, high = float(np.min(command)), float(np.max(command))
    if high - low <= 0.1 * high:
        raise MeasureError("the load current never steps")
    rises, tops, falls, bottoms = step_edges(time, command, "the load")
    start, stop = float(time[0]), float(time[-1])
    before = window_mean(time, vout, max(start, rises[0] - 1e-6), rises[0])
    held = window_mean(time, vout, falls[0] - 1e-6, falls[0])
    after = window_mean(time, vout, stop - 1e-6, stop)
    note = window_note({"the output before the step": before, "the output at the end": after})
    if note:
        return {}, [note]
    highest = float(np.max(window(time, vout, falls[0], stop)))
    figures = {
        "undershoot_mv": (before - float(np.min(window(time, vout, rises[0], falls[0])))) * 1e3,
        "overshoot_mv": (highest - after) * 1e3,
        "vout_max_v": highest,
    }
    band = max(0.5e-3, 0.02 * figures["undershoot_mv"] * 1e-3)
    figures["ring_cycles"] = schmitt_cycles(window(time, vout, tops[0], falls[0]) - held, band)
    figures["ring_cycles_release"] = schmitt_cycles(window(time, vout, bottoms[0], stop) - after, band)
    return figures, []


def noise_power(columns, resistors, temperature):
    """Frequency and output noise power (V^2/Hz) of the circuit and of the resistors that .noise leaves out.

    resistors maps a name to a table of that resistor's current-to-output gain and its conductance, on the
    same frequencies as the noise run.
    """
    frequency, density = need(columns, "frequency", "onoise_spectrum")
    if not resistors:
        raise MeasureError("the noise figure needs the resistors that .noise leaves out")
    if not -60 <= temperature <= 200:
        raise MeasureError(f"{temperature} C is no temperature for this bench")
    thermal = np.zeros_like(frequency)
    for name, resistor in resistors.items():
        also, gain, conductance = need(resistor, "frequency", "resistor_gain", "resistor_conductance")
        if len(also) != len(frequency) or not np.allclose(also, frequency, rtol=1e-6):
            raise MeasureError(f"the noise run and the run of {name} must share their frequencies")
        thermal = thermal + 4 * BOLTZMANN * (temperature + 273.15) * conductance * np.abs(gain) ** 2
    return frequency, density ** 2, thermal


def read_resistors(folder):
    """The tables of the resistors that .noise leaves out, from the files that a noise deck writes."""
    return {name: read_table(Path(folder) / file) for name, file in RESISTOR_FILES.items()}


def noise(columns, resistors, temperature):
    """Output noise from 10 kHz to 1 MHz, with the thermal noise of the filter resistors added."""
    frequency, power, thermal = noise_power(columns, resistors, temperature)
    level = operating_output(columns)
    if frequency[0] > 10e3 * (1 + 1e-9) or frequency[-1] < 1e6 * (1 - 1e-9):
        raise MeasureError("the noise run must span 10 kHz to 1 MHz")
    chosen = (frequency >= 10e3 * (1 - 1e-9)) & (frequency <= 1e6 * (1 + 1e-9))
    circuit = np.trapezoid(power[chosen], frequency[chosen])
    added = np.trapezoid(thermal[chosen], frequency[chosen])
    figures = {"vn_uvrms": math.sqrt(circuit + added) * 1e6, "vn_resistor_uvrms": math.sqrt(added) * 1e6}
    notes = []
    for name, resistor in resistors.items():
        _, _, alone = noise_power(columns, {name: resistor}, temperature)
        share = math.sqrt(np.trapezoid(alone[chosen], frequency[chosen])) * 1e6
        resistance = 1 / float(np.mean(resistor["resistor_conductance"]))
        notes.append(f"{name} of {resistance / 1e6:.3g} MOhm adds {share:.3g} uVrms")
    return guarded(figures, notes, {"the operating output": level})


def psrr(columns):
    """Supply rejection at 100 kHz and at 1 MHz."""
    frequency, vout = need(columns, "frequency", "vout")
    level = operating_output(columns)
    if not (frequency[0] <= 100e3 and 1e6 <= frequency[-1]):
        raise MeasureError("the supply run must span 100 kHz to 1 MHz")
    gain_db = 20 * np.log10(np.abs(vout))
    figures = {}
    for name, point in (("psrr_db", 100e3), ("psrr_1mhz_db", 1e6)):
        figures[name] = -float(np.interp(math.log10(point), np.log10(frequency), gain_db))
    return guarded(figures, [], {"the operating output": level})


def line(columns):
    """Largest output excursion from its value before a supply step up and back down."""
    time, vout, supply = need(columns, "time", "vout", "vin")
    low, high = float(np.min(supply)), float(np.max(supply))
    if high - low < 0.01:
        raise MeasureError("the supply never steps")

    rises, tops, falls, bottoms = step_edges(time, supply, "the supply")

    # Judge the excursion against the output before the first edge
    before = window_mean(time, vout, max(float(time[0]), rises[0] - 1e-6), rises[0])
    note = window_note({"the output before the step": before})
    if note:
        return {}, [note]
    rising = np.abs(window(time, vout, rises[0], falls[0]) - before)
    falling = np.abs(window(time, vout, falls[0], float(time[-1])) - before)
    figures = {"vout_step_mv": max(float(np.max(rising)), float(np.max(falling))) * 1e3}
    notes = [f"VOUT {before:.5f} V before a {(high - low) * 1e3:.4g} mV step, moves {np.max(rising) * 1e3:.4g} mV "
             f"on the way up and {np.max(falling) * 1e3:.4g} mV on the way down"]
    return figures, notes


def dropout(columns):
    """VIN minus VOUT where VOUT, with VIN swept down, first falls 1% below its value at the top of the sweep."""
    supply, vout = need(columns, "vin", "vout")
    if len(supply) < 3 or not np.all(np.diff(supply) < 0):
        raise MeasureError("VIN must fall from each point of the sweep to the next")
    top = float(vout[0])
    note = window_note({"VOUT at the top of the sweep": top})
    if note:
        return {}, [note]

    # First fall through 99% of the top value, with VIN as the axis
    level = (1 - DROPOUT_FALL) * top
    falls = crossings(supply, vout, level, False)
    if not falls:
        return {}, [f"VOUT never fell {DROPOUT_FALL:.0%} below {top:.4f} V from VIN {supply[0]:.3f} down to {supply[-1]:.3f} V"]
    edge = float(falls[0])
    notes = [f"VOUT {top:.5f} V at VIN {supply[0]:.3f} V falls to {level:.5f} V at VIN {edge:.4f} V"]
    return {"dropout_mv": (edge - level) * 1e3, "vin_dropout_v": edge}, notes


def zout(columns):
    """Output impedance at 1 kHz, 100 kHz and 1 MHz, and its peak, from the response to 1 A into VOUT."""
    frequency, magnitude, phase = need(columns, "frequency", "zout_ohm", "zout_deg")
    level = operating_output(columns)
    if np.iscomplexobj(magnitude) or np.iscomplexobj(phase) or np.any(magnitude <= 0):
        raise MeasureError("zout_ohm must hold the positive magnitude and zout_deg the phase of the impedance")
    if not (frequency[0] <= 1e3 * (1 + 1e-9) and frequency[-1] >= ZOUT_TOP * (1 - 1e-9)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"the impedance run must rise in frequency from 1 kHz to {ZOUT_TOP / 1e6:g} MHz")

    # Take the sign of the test current from the top of the run, where the decoupling makes VOUT capacitive.
    # The low end can't tell, because the loop may leave a negative output resistance there.
    highest, lowest = ((float(phase[index]) + 180) % 360 - 180 for index in (-1, 0))
    if not -180 < highest < 0:
        raise MeasureError(f"the impedance has a phase of {highest:.0f} deg at {frequency[-1]:.3g} Hz, where the "
                           "decoupling makes it capacitive, so the test current flows out of VOUT")
    notes = []
    if abs(lowest) > 90:
        notes.append(f"the impedance has a phase of {lowest:.0f} deg at {frequency[0]:.3g} Hz, so VOUT rises with "
                     "the load current there")

    axis, decibels = np.log10(frequency), 20 * np.log10(magnitude)
    figures = {name: float(10 ** (np.interp(math.log10(point), axis, decibels) / 20))
               for name, point in (("zout_1khz_ohm", 1e3), ("zout_100khz_ohm", 100e3), ("zout_1mhz_ohm", 1e6))}

    # Peak, refined by a parabola through the highest sample and its neighbours
    top = int(np.argmax(magnitude))
    if 0 < top < len(magnitude) - 1:
        left, middle, right = decibels[top - 1:top + 2]
        bend = left - 2 * middle + right
        shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
        step = 0.5 * (axis[top + 1] - axis[top - 1])
        figures["zout_peak_ohm"] = float(10 ** ((middle - 0.25 * (left - right) * shift) / 20))
        figures["zout_peak_khz"] = float(10 ** (axis[top] + shift * step)) / 1e3
    else:
        notes.append(f"|Z| is highest at an end of the run ({frequency[top]:.4g} Hz), so it shows no peak")
    return guarded(figures, notes, {"the operating output": level})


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


def density_at(columns, resistors, temperature, point):
    """Output noise density (V/sqrt(Hz)) at one frequency, with the resistors that .noise leaves out."""
    frequency, power, thermal = noise_power(columns, resistors, temperature)
    if not frequency[0] * (1 - 1e-9) <= point <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the noise run must reach {point:.4g} Hz")
    total = np.interp(math.log10(point), np.log10(frequency), np.log10(power + thermal))
    return math.sqrt(10 ** total)


def carrier_noise(slope, density, offset):
    """Phase noise (dBc/Hz) at an offset from a supply noise density (V/sqrt(Hz)) through a pushing slope (Hz/V)."""
    if not slope or density <= 0 or offset <= 0:
        raise MeasureError("the carrier noise needs a pushing slope, a noise density and an offset")
    return 10 * math.log10((slope * density) ** 2 / (2 * offset ** 2))


def sliding_mean(time, value, span, start, stop):
    """Centres and means of a window of span slid from start to stop, one for each sample in reach."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    centres = time[(time >= start + span / 2) & (time <= stop - span / 2)]
    if len(centres) < 2:
        raise MeasureError(f"too few samples from {start:.4g} to {stop:.4g} s to slide a {span:.4g} s window")
    means = (np.interp(centres + span / 2, time, charge) - np.interp(centres - span / 2, time, charge)) / span
    return centres, means


def power_down_settling(time, current, fall):
    """Settled input current after EN fell, and the time until the current stays within 10% of it.

    X's clamp charges the Miller capacitor with a current that falls as 1/t, so two windows side by side
    agree long before it ends. The settled current is the mean over the last 2 us, and it counts only when
    the 2 us ending halfway from EN's fall to the end of the run lie within 5% of it. Halfway back, a 1/t
    tail stands above the end by what is left of it at the end, and a faster decay by more.
    """
    stop = float(time[-1])
    halfway = 0.5 * (fall + stop)
    if stop - halfway < SETTLED_SPAN:
        return {}, [f"the run ends {(stop - fall) * 1e6:.3g} us after EN fell, too soon to judge the settled current"]
    final = window_mean(time, current, stop - SETTLED_SPAN, stop)
    earlier = window_mean(time, current, halfway - SETTLED_SPAN, halfway)
    span_us = SETTLED_SPAN * 1e6
    note = (f"VIN carried {final * 1e6:.4g} uA over the last {span_us:g} us and {earlier * 1e6:.4g} uA over the "
            f"{span_us:g} us to {halfway * 1e6:.4g} us")
    if abs(earlier - final) > SETTLED_DRIFT * abs(final):
        return {}, [f"{note}, more than {SETTLED_DRIFT:.0%} apart, so the current has not settled and no settled "
                    f"figure is printed"]
    figures = {"ipd_settled_ua": final * 1e6}

    # Time into the band, on whole-period means
    centres, means = sliding_mean(time, current, SLIDING_SPAN, fall, stop)
    try:
        figures["t_pd_settle_us"] = settle_time(centres, means, fall, stop, final, POWER_DOWN_BAND) * 1e6
    except NeverSettles:
        return figures, [note, f"the {SLIDING_SPAN * 1e6:g} us mean never stays within {POWER_DOWN_BAND:.0%} of "
                               f"the settled current"]
    return figures, [note]


def power_down(columns):
    """Input current from 18 to 20 us and once settled, printed only after a wake-up that reached READY and the window."""
    time, supply, vout, enable, ready = need(columns, "time", "ivin", "vout", "en", "ready")
    level = half_swing(enable)
    rises, falls = crossings(time, enable, level, True), crossings(time, enable, level, False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0] < 18e-6:
        raise MeasureError(f"EN must rise once and fall once before 18 us; it rose at {rises} and fell at {falls}")

    # Wake-up before the power-down
    readies = [moment for moment in crossings(time, ready, 0.5 * float(np.max(enable)), True) if rises[0] < moment < falls[0]]
    if not readies:
        return {}, ["READY never rose while EN was high, so no power-down current is printed"]
    before = window_mean(time, vout, falls[0] - 1e-6, falls[0])

    # Current in the row's window, and once settled
    figures = {"ipd_ua": window_mean(time, -supply, 18e-6, 20e-6) * 1e6}
    settled, notes = power_down_settling(time, -supply, falls[0])
    return guarded({**figures, **settled}, notes, {"the output over the 1 us before EN fell": before})


def power_off(columns):
    """Input current over the last 2 us with EN held low, printed only when the macro is off and clocked.

    A macro whose output still stands, whose READY is high, or whose clock pin takes no charge is not
    held off by its sequencer, so it gets no figure.
    """
    time, supply, vout, ready, clock, clock_current = need(columns, "time", "ivin", "vout", "ready", "clk", "iclk")
    stop = float(time[-1])
    start = stop - OFF_SPAN
    swing = float(np.max(clock) - np.min(clock))
    rises = [moment for moment in crossings(time, clock, half_swing(clock), True) if start <= moment <= stop]
    if swing <= 0 or len(rises) < 2:
        raise MeasureError(f"the clock must toggle over the last {OFF_SPAN * 1e6:g} us; it rose at {rises}")
    chosen = (time >= start) & (time <= stop)
    charge = float(np.trapezoid(np.clip(clock_current[chosen], 0, None), time[chosen]))
    clock_ff = charge / len(rises) / swing * 1e15
    notes = []
    if clock_ff < OFF_CLOCK_FF:
        notes.append(f"the clock pin took {clock_ff:.3g} fF a cycle, so no clock reaches the sequencer")
    if float(np.max(np.abs(window(time, vout, start, stop)))) > OFF_VOUT:
        notes.append(f"the output stood above {OFF_VOUT * 1e3:g} mV, so the macro is not off")
    if float(np.max(window(time, ready, start, stop))) > 0.1 * swing:
        notes.append("READY was high with EN low")
    if notes:
        return {}, notes
    return {"ipd_ua": window_mean(time, -supply, start, stop) * 1e6, "clock_pin_ff": clock_ff}, []


def discharge(columns):
    """LDO_EN falling to VOUT below 10 mV, printed only when VOUT lay in its window before the edge."""
    time, vout, enable = need(columns, "time", "vout", "ldo_en")
    falls = crossings(time, enable, half_swing(enable), False)
    if len(falls) != 1:
        raise MeasureError(f"LDO_EN must fall once; it fell at {falls}")
    before = window_mean(time, vout, falls[0] - 1e-6, falls[0])
    note = window_note({"the output over the 1 us before LDO_EN fell": before})
    if note:
        return {}, [note]
    emptied = [moment for moment in crossings(time, vout, 0.01, False) if moment > falls[0]]
    if not emptied:
        return {}, [f"the output never fell below 10 mV after LDO_EN fell at {falls[0] * 1e6:.3f} us"]
    return {"discharge_us": (emptied[0] - falls[0]) * 1e6}, []


def filter_settle(columns):
    """Reference step to VREF_F within 0.1% of its final value for good, printed only near the reference."""
    time, filtered, source = need(columns, "time", "vref_f", "vref_source")
    rises = crossings(time, source, half_swing(source), True)
    if len(rises) != 1:
        raise MeasureError(f"the reference must step up once; it rose at {rises}")
    stop = float(time[-1])
    final = window_mean(time, filtered, stop - FINAL_SPAN, stop)
    level = float(source[-1])
    if abs(final - level) > SETTLE_BAND * level:
        return {}, [f"VREF_F settles at {final:.4g} V, outside 1% of the reference's {level:.4g} V"]
    return {"t_settle_us": settle_time(time, filtered, rises[0], stop, final, FILTER_BAND) * 1e6}, []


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
    return noise(columns, read_resistors(folder), float(temperature))


BENCHES = {"bias_startup": bias_startup, "system": system, "stability": stability, "load_step": load_step, "noise": noise,
           "psrr": psrr, "power_down": power_down, "line": line, "discharge": discharge, "power_off": power_off,
           "filter_settle": filter_settle, "dropout": dropout, "zout": zout}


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
    report(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
