#!/usr/bin/env python3
"""Tildo plots from bench runs"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def finish(figure, output, title, bench):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.005, f"made by scripts/plot_figures.py from the {bench} bench", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plot_figures: wrote {output}")


def wake_up(folder, output, label):
    columns = measure.read_table(folder / "system.dat")
    time = columns["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1.4])
    upper.plot(time, columns["vout"], color="tab:blue", label="VOUT")
    upper.axhspan(1.164, 1.236, color="tab:green", alpha=0.12, label="1.2 V within 3%")
    upper.set_ylabel("V")
    upper.set_ylim(-0.05, 1.35)
    upper.legend(loc="lower right", fontsize=8)
    for name, offset, colour in (("en", 0, "tab:gray"), ("bypass", 2.2, "tab:orange"), ("ready", 4.4, "tab:red")):
        lower.plot(time, columns[name] + offset, color=colour, label=name.upper())
    lower.set_yticks([])
    lower.legend(loc="upper right", fontsize=7, ncol=3)
    lower.set_xlabel("time (us)")
    finish(figure, output, f"Two wake-ups of the macro, {label}", "system")


def loop_gain(folders, output, label):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for folder in folders:
        columns = measure.read_table(folder / "stability.dat")
        frequency, loop = columns["frequency"], columns["loop"]
        name = folder.name.replace("_", " ")
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=name)
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), label=name)
    gain_axis.axhline(0, color="gray", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.legend(fontsize=7)
    phase_axis.axhline(-180, color="gray", linewidth=0.6)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    finish(figure, output, f"Loop gain broken between X and G2, {label}", "stability")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--system", type=Path, help="run folder of the system bench")
    parser.add_argument("--stability", type=Path, nargs="*", default=[], help="run folders of the stability bench")
    parser.add_argument("--label", required=True, help="the run that made the data")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        if args.system:
            wake_up(args.system, args.out / "wake_up.png", args.label)
        if args.stability:
            loop_gain(args.stability, args.out / "loop_gain.png", args.label)
    except measure.MeasureError as error:
        sys.exit(f"plot_figures: {error}")


if __name__ == "__main__":
    main()
