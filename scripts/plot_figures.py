#!/usr/bin/env python3
"""Tildo plots from bench runs"""

import argparse
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

# One colour a corner
COLORS = ("tab:blue", "tab:orange", "tab:green")


def finish(figure, output, title, folders):
    runs = f"{folders[0].parent}/{', '.join(folder.name for folder in folders)}"
    figure.suptitle("\n".join(textwrap.wrap(title, 80)), fontsize=10)
    figure.text(0.01, 0.005, f"made by scripts/plot_figures.py from {runs}", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plot_figures: wrote {output}")


def read(path, *names):
    """Columns of a data file, which must hold every one of names."""
    columns = measure.read_table(path)
    try:
        measure.need(columns, *names)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return columns


def printed(measured, path, *names):
    """The figures of a measurement, which must include every one of names."""
    figures, notes = measured
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)} ({'; '.join(notes)})")
    return figures


def load_name(folder):
    found = re.search(r"iload_([0-9.]+)u", folder.name)
    return f"{found.group(1)} uA" if found else folder.name.replace("_", " ")


def run_temperature(folder):
    """Temperature in C from the .temp line of the run's deck."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise measure.MeasureError(f"{deck} is missing, so the run's temperature is unknown")
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1])
    raise measure.MeasureError(f"{deck} has no .temp line")


def wake_up(folder, output, label):
    columns = read(folder / "system.dat", "time", "vout", "en", "bypass", "ready")
    time = columns["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1.4])
    upper.plot(time, columns["vout"], color="tab:blue", label="VOUT")
    upper.axhspan(1.164, 1.236, color="tab:green", alpha=0.12, label="1.2 V within 3%")
    upper.set_ylabel("VOUT (V)")
    upper.set_ylim(-0.05, 1.35)
    upper.legend(loc="lower right", fontsize=8)
    for name, offset, colour in (("en", 0, "tab:gray"), ("bypass", 2.2, "tab:orange"), ("ready", 4.4, "tab:red")):
        lower.plot(time, columns[name] + offset, color=colour, label=name.upper())
    lower.set_yticks([])
    lower.set_ylabel("logic")
    lower.legend(loc="upper right", fontsize=7, ncol=3)
    lower.set_xlabel("time (us)")
    finish(figure, output, f"Two wake-ups of the macro, {label}", [folder])


def load_step(folder, output, label):
    columns = read(folder / "load_step.dat", "time", "vout", "iset")
    figures = printed(measure.load_step(columns), folder / "load_step.dat", "undershoot_mv", "overshoot_mv")
    time, vout, command = columns["time"] * 1e6, columns["vout"], columns["iset"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1.4])
    upper.plot(time, vout, color="tab:blue",
               label=f"VOUT, undershoot {figures['undershoot_mv']:.1f} mV, overshoot {figures['overshoot_mv']:.1f} mV")
    upper.set_ylabel("VOUT (V)")
    upper.legend(loc="lower right", fontsize=8)

    # Mark the extremes after each edge
    held = np.nonzero(command > measure.half_swing(command))[0]
    low = held[0] + np.argmin(vout[held[0]:held[-1] + 1])
    high = held[-1] + np.argmax(vout[held[-1]:])
    upper.plot(time[[low, high]], vout[[low, high]], "o", color="tab:red", markersize=4)

    lower.plot(time, command * 1e6, color="tab:gray")
    lower.set_ylabel("load (uA)")
    lower.set_xlabel("time (us)")
    finish(figure, output, f"Load step 10 to 450 uA in 1 us, {label}", [folder])


def noise_density(folder, output, label):
    columns = read(folder / "noise.dat", "frequency", "onoise_spectrum", "vout_op")
    resistors = {name: read(folder / file, "frequency", "resistor_gain", "resistor_conductance")
                 for name, file in measure.RESISTOR_FILES.items()}
    temperature = run_temperature(folder)
    frequency, circuit, thermal = measure.noise_power(columns, resistors, temperature)
    figures = printed(measure.noise(columns, resistors, temperature), folder / "noise.dat", "vn_uvrms", "vn_resistor_uvrms")
    total = np.sqrt(circuit + thermal) * 1e9
    figure, axis = plt.subplots(figsize=(7, 4.5))
    axis.loglog(frequency, total, color="tab:blue", label=f"total, {figures['vn_uvrms']:.1f} uVrms from 10 kHz to 1 MHz")
    axis.loglog(frequency, np.sqrt(circuit) * 1e9, color="tab:blue", linestyle=":", label="circuit, from .noise")
    axis.loglog(frequency, np.sqrt(thermal) * 1e9, color="tab:orange", linestyle="--",
                label=f"filter resistors R_f and the tail filter, {figures['vn_resistor_uvrms']:.1f} uVrms")

    # Read the total at both band edges
    for point in (10e3, 1e6):
        value = float(np.interp(np.log10(point), np.log10(frequency), total))
        axis.plot(point, value, "o", color="tab:red", markersize=4)
        axis.annotate(f"{value:.0f} nV/rtHz", (point, value), textcoords="offset points", xytext=(6, 6), fontsize=8)

    axis.set_ylabel("noise density (nV/sqrt(Hz))")
    axis.set_xlabel("frequency (Hz)")
    axis.grid(which="both", color="0.9", linewidth=0.5)
    axis.legend(loc="lower left", fontsize=8)
    finish(figure, output, f"Output noise density, 450 uA load, {temperature:g} C, {label}", [folder])


def loop_gain(folders, output, label):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for folder in folders:
        columns = read(folder / "stability.dat", "frequency", "loop", "vout_op")
        figures = printed(measure.stability(columns), folder / "stability.dat", "pm_deg")
        frequency, loop = columns["frequency"], columns["loop"]
        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase = phase - 360 * round(phase[0] / 360)
        if "ugf_khz" not in figures:
            raise measure.MeasureError(f"{folder}: the loop has no phase margin to show")
        crossover = figures["ugf_khz"] * 1e3
        name = f"{load_name(folder)}, PM {figures['pm_deg']:.1f} deg at {crossover / 1e6:.2f} MHz"
        line, = gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=name)
        phase_axis.semilogx(frequency, phase, color=line.get_color())

        # Draw each margin as a bar up from -180 deg
        gain_axis.plot(crossover, 0, "o", color=line.get_color(), markersize=4)
        phase_axis.plot([crossover, crossover], [-180, figures["pm_deg"] - 180], color=line.get_color(), linewidth=2.5)

    gain_axis.axhline(0, color="gray", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.legend(fontsize=7)
    phase_axis.axhline(-180, color="gray", linewidth=0.6)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    finish(figure, output, f"Loop gain broken between X and G2, {label}", folders)


def corner_name(folder):
    return folder.name.split("_iload")[0]


def psrr(folders, output, label):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for folder, color in zip(folders, COLORS):
        columns = read(folder / "psrr.dat", "frequency", "vout", "vout_op")
        frequency, vout = columns["frequency"], columns["vout"]
        if not np.iscomplexobj(vout):
            raise measure.MeasureError(f"{folder / 'psrr.dat'}: vout must be complex")
        figures = printed(measure.psrr(columns), folder / "psrr.dat", "psrr_db", "psrr_1mhz_db")
        axis.semilogx(frequency, -20 * np.log10(np.abs(vout)), color=color,
                      label=f"{corner_name(folder)}, {figures['psrr_db']:.1f} dB at 100 kHz, "
                            f"{figures['psrr_1mhz_db']:.1f} dB at 1 MHz")
        axis.plot([100e3, 1e6], [figures["psrr_db"], figures["psrr_1mhz_db"]], "o", color=color, markersize=4)
    axis.set_ylabel("supply rejection (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.grid(which="both", color="0.9", linewidth=0.5)
    axis.legend(loc="upper right", fontsize=8)
    finish(figure, output, f"Supply rejection, quiet mode, 450 uA load, {label}", folders)


def line_step(folders, output, label):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for folder, color in zip(folders, COLORS):
        columns = read(folder / "line.dat", "time", "vout", "vin")
        figures = printed(measure.line(columns), folder / "line.dat", "vout_step_mv")
        time, vout, supply = columns["time"], columns["vout"], columns["vin"]
        before = measure.window_mean(time, vout, 4e-6, 5e-6)
        axis.plot(time * 1e6, (vout - before) * 1e3, color=color,
                  label=f"{corner_name(folder)}, VIN from {supply[0]:.2f} V, {figures['vout_step_mv']:.2f} mV")
    axis.set_ylabel("VOUT change (mV)")
    axis.set_xlabel("time (us)")
    axis.grid(color="0.9", linewidth=0.5)
    axis.legend(loc="upper right", fontsize=8)
    finish(figure, output, f"VIN stepped by 100 mV with 1 us edges, 450 uA load, {label}", folders)


def output_impedance(folders, output, label):
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, height_ratios=[3, 1.4])
    corners, loads = {}, {}
    for folder in folders:
        columns = read(folder / "zout.dat", "frequency", "zout_ohm", "zout_deg", "vout_op")
        figures = printed(measure.zout(columns), folder / "zout.dat", "zout_peak_ohm", "zout_peak_khz")
        color = COLORS[corners.setdefault(corner_name(folder), len(corners)) % len(COLORS)]
        style = ("-", "--", ":")[loads.setdefault(load_name(folder), len(loads)) % 3]
        frequency, phase = columns["frequency"], columns["zout_deg"]
        phase = phase - 360 * round(phase[0] / 360)
        magnitude_axis.loglog(frequency, columns["zout_ohm"], color=color, linestyle=style,
                              label=f"{corner_name(folder)}, {load_name(folder)}, peak {figures['zout_peak_ohm']:.0f} Ohm "
                                    f"at {figures['zout_peak_khz'] / 1e3:.2f} MHz")
        magnitude_axis.plot(figures["zout_peak_khz"] * 1e3, figures["zout_peak_ohm"], "o", color=color, markersize=4)
        phase_axis.semilogx(frequency, phase, color=color, linestyle=style)
    magnitude_axis.set_ylabel("|Z| (Ohm)")
    magnitude_axis.grid(which="both", color="0.9", linewidth=0.5)
    magnitude_axis.legend(loc="upper left", fontsize=7)
    phase_axis.axhline(0, color="gray", linewidth=0.6)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(which="both", color="0.9", linewidth=0.5)
    finish(figure, output, f"Output impedance, quiet mode, {label}", folders)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--system", type=Path, help="run folder of the system bench")
    parser.add_argument("--load-step", type=Path, help="run folder of the load_step bench")
    parser.add_argument("--noise", type=Path, help="run folder of the noise bench")
    parser.add_argument("--stability", type=Path, nargs="*", default=[], help="run folders of the stability bench")
    parser.add_argument("--psrr", type=Path, nargs="*", default=[], help="run folders of the psrr bench, one a corner")
    parser.add_argument("--line", type=Path, nargs="*", default=[], help="run folders of the line bench, one a corner")
    parser.add_argument("--zout", type=Path, nargs="*", default=[],
                        help="run folders of the zout bench, one a corner and load")
    parser.add_argument("--label", required=True, help="the run that made the data")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        if args.system:
            wake_up(args.system, args.out / "wake_up.png", args.label)
        if args.load_step:
            load_step(args.load_step, args.out / "load_step.png", args.label)
        if args.noise:
            noise_density(args.noise, args.out / "noise_density.png", args.label)
        if args.stability:
            loop_gain(args.stability, args.out / "loop_gain.png", args.label)
        if args.psrr:
            psrr(args.psrr, args.out / "psrr.png", args.label)
        if args.line:
            line_step(args.line, args.out / "line_step.png", args.label)
        if args.zout:
            output_impedance(args.zout, args.out / "output_impedance.png", args.label)
    except (measure.MeasureError, ValueError) as error:
        sys.exit(f"plot_figures: {error}")


if __name__ == "__main__":
    main()
