#!/usr/bin/env python3
"""Datasheet plots from a sign-off run: residue settling, loop gain, and the model's DNL, INL and spectrum."""
import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import linearity  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    return {name: rows[:, index] for index, name in enumerate(names)}


def settling(spec, output):
    """Both full-scale residues after their select, at every corner."""
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    for corner in CORNERS:
        data = table(spec / "settling" / corner / "settling.dat")
        time, residue, select = data["time"], data["res"], data["v(amps)"]
        rises = time[1:][(select[1:] > 0.9) & (select[:-1] <= 0.9)]
        for axis, start in zip(axes, rises[3:5]):
            window = (time >= start - 5e-9) & (time <= start + 60e-9)
            final = np.interp(start + 58e-9, time, residue)
            axis.plot(1e9 * (time[window] - start), 1e3 * (residue[window] - final), label=corner)
    for axis, title in zip(axes, ("+500 mV residue", "-500 mV residue")):
        axis.axvline(40, color="red", linewidth=0.8)
        axis.axhspan(-10, 10, color="0.9")
        axis.set_ylim(-60, 60)
        axis.set_xlabel("time after residue select (ns)")
        axis.set_title(title, fontsize=10)
    axes[0].set_ylabel("output - final (mV)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def loop_gain(spec, output):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        data = table(spec / "loop" / corner / "loop_gain.dat")
        magnitude.semilogx(data["frequency"], data["tdb"], label=corner)
        phase.semilogx(data["frequency"], data["tph"], label=corner)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=8)
    phase.axhline(-120, color="red", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_xlim(1e3, 1e10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def worst_model_draw(spec, figure_name, pick):
    """(corner, seed, value) of the model draw with the worst figure over every corner."""
    found = []
    for corner in CORNERS:
        results = json.loads((spec / "model" / corner / "model_results.json").read_text())["draws"]
        best = pick(results, key=lambda result: result[figure_name])
        found.append((corner, best["seed"], best[figure_name]))
    return pick(found, key=lambda item: item[2])


def model_linearity(spec, output):
    corner, seed, _ = worst_model_draw(spec, "dnl_lsb", max)
    result = linearity.histogram_linearity(linearity.read_codes(spec / "model" / corner / f"draw{seed}_ramp_codes.txt"))
    codes = np.arange(len(result.dnl))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(codes, result.dnl, drawstyle="steps-mid")
    upper.axhline(0.5, color="red", linewidth=0.8)
    upper.axhline(-0.5, color="red", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"model at {corner}, draw {seed} (worst DNL)", fontsize=10)
    lower.plot(codes, result.inl)
    lower.axhline(0.75, color="red", linewidth=0.8)
    lower.axhline(-0.75, color="red", linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def spectrum(spec, output):
    corner, seed, sndr = worst_model_draw(spec, "sndr_db", min)
    codes = linearity.read_codes(spec / "model" / corner / f"draw{seed}_sine_codes.txt").astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    frequency = np.arange(len(power)) * 10.0 / len(codes)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(frequency, 10 * np.log10(power / power.max() + 1e-20), linewidth=0.7)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"model at {corner}, draw {seed}: SNDR {sndr:.1f} dB, {len(codes)} samples at 10 MS/s", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the run's spec folder, such as build/signoff/adc/spec")
    parser.add_argument("folder", type=pathlib.Path, help="where the PNG files go")
    arguments = parser.parse_args(argv)
    arguments.folder.mkdir(parents=True, exist_ok=True)
    try:
        settling(arguments.spec, arguments.folder / "settling.png")
        loop_gain(arguments.spec, arguments.folder / "loop_gain.png")
        model_linearity(arguments.spec, arguments.folder / "model_dnl_inl.png")
        spectrum(arguments.spec, arguments.folder / "model_spectrum.png")
    except (OSError, KeyError, ValueError, linearity.MeasureError) as problem:
        print(f"plot_datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
