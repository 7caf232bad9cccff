#!/usr/bin/env python3
"""Datasheet plot of a ramp run: output code and code error against the input, from the slices' code tables."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the ramp bench's run folder, holding slice*/codes.txt")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)

    tables = sorted(pathlib.Path(arguments.run).glob("slice*/codes.txt"))
    if not tables:
        print(f"plot_ramp: no slice*/codes.txt under {arguments.run}", file=sys.stderr)
        return 1
    rows = np.concatenate([np.loadtxt(table, ndmin=2) for table in tables])
    vin, ideal, code = 1e3 * rows[:, 1], rows[:, 2], rows[:, 3]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, height_ratios=[2, 1])
    upper.step(vin, ideal, where="post", color="0.6", label="ideal")
    upper.plot(vin, code, ".", markersize=3, label="output")
    upper.set_ylabel("code")
    upper.legend(loc="upper left")
    lower.plot(vin, code - ideal, ".", markersize=3)
    lower.axhline(1, color="red", linewidth=0.8)
    lower.axhline(-1, color="red", linewidth=0.8)
    lower.set_ylim(-2.5, 2.5)
    lower.set_ylabel("code - ideal")
    lower.set_xlabel("differential input (mV)")
    if arguments.title:
        upper.set_title(arguments.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
