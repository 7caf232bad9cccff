#!/usr/bin/env python3
"""Worst code error of a ramp run, read from the wrdata file that the ramp decks write."""
import argparse
import math
import os
import sys

import numpy as np

LSB = 1.2 / 128
BITS = 7
COLUMNS = ["time", "vin", "ph1e", "supply"] + [f"d{bit}" for bit in range(BITS)]


class MeasureError(Exception):
    pass


def load(path, columns=COLUMNS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = [name.lower().removeprefix("v(").removesuffix(")") for name in handle.readline().split()]
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if rows.size == 0 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1] if rows.size else 0} columns of data under {len(names)} names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")
    return {name: rows[:, names.index(name)] for name in columns}


def falling_edges(time, wave, level):
    """Times at which wave falls through level, by linear interpolation."""
    above = wave > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (wave[index] - level) / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def ideal_code(vin):
    return np.clip(np.floor((vin + 0.6) / LSB), 0, 2**BITS - 1).astype(int)


def output_code(data, times):
    """The output word at each time, each bit judged at half the supply."""
    code = np.zeros(len(times), dtype=int)
    for bit in range(BITS):
        level = np.interp(times, data["time"], data[f"d{bit}"]) > 0.5 * np.interp(times, data["time"], data["supply"])
        code += level.astype(int) << bit
    return code


def ramp_errors(data, warmup):
    """(sampling instants, input, ideal code, output code) of every recorded conversion.

    A conversion sampled at t is registered 0.875 periods later and held for one period,
    so its word is read 1.25 periods after the sampling instant.
    """
    supply = float(np.median(data["supply"]))
    instants = falling_edges(data["time"], data["ph1e"], 0.5 * supply)
    instants = instants[np.interp(instants, data["time"], data["supply"]) > 0.95 * supply]   # none while the supply ramps
    if len(instants) < warmup + 2:
        raise MeasureError(f"only {len(instants)} sampling instants, {warmup} of them warm-up")
    period = float(np.median(np.diff(instants)))
    instants = instants[warmup:]
    instants = instants[instants + 1.25 * period <= data["time"][-1]]
    vin = np.interp(instants, data["time"], data["vin"])
    return instants, vin, ideal_code(vin), output_code(data, instants + 1.25 * period)


def transition_shift(vin, code):
    """For each conversion, the least distance in LSB that some code transition must have moved
    from its ideal place for the word to read as it does; 0 where the word is the ideal code.

    A word c below the ideal code puts the transition into c + 1 above the input, and a word above
    it puts the transition into c at or below the input.
    """
    vin, code = np.asarray(vin, dtype=float), np.asarray(code, dtype=int)
    if vin.shape != code.shape:
        raise MeasureError(f"{vin.size} inputs for {code.size} codes")
    edge = lambda k: -0.6 + k * LSB   # noqa: E731
    ideal = ideal_code(vin)
    low = np.where(code < ideal, (vin - edge(code + 1)) / LSB, 0.0)
    high = np.where(code > ideal, (edge(code) - vin) / LSB, 0.0)
    return np.maximum(low, high)


def write_table(path, instants, vin, ideal, code):
    np.savetxt(path, np.column_stack([instants, vin, ideal, code]), fmt=["%.4e", "%.6f", "%d", "%d"],
               header="instant_s vin_v ideal code")


def report(vin, ideal, code):
    """Print the figures of a set of conversions."""
    error = np.abs(np.asarray(code) - np.asarray(ideal))
    print(f"conversions = {len(error)}")
    print(f"max_error_lsb = {int(np.max(error))}")
    print(f"codes_in_error = {int(np.count_nonzero(error))}")
    print(f"transition_shift_lsb = {float(np.max(transition_shift(vin, code))):.3f}")
    return error


def conversions_to_valid(error, trailing=5):
    """Conversions before the first one from which every code is within 1 LSB, with at least
    trailing conversions after it; all of them where that never happens."""
    bad = np.nonzero(np.asarray(error) > 1)[0]
    first = int(bad[-1]) + 1 if len(bad) else 0
    return first if len(error) - first >= trailing else len(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ramp.dat"))
    parser.add_argument("--warmup", type=int, default=10, help="conversions discarded at the start")
    parser.add_argument("--conversions", type=int, default=100, help="recorded conversions the run must hold")
    parser.add_argument("--startup", action="store_true", help="also print the conversions until every code is within 1 LSB")
    parser.add_argument("--table", help="write instant, input, ideal and output code of each conversion here")
    arguments = parser.parse_args(argv)
    try:
        instants, vin, ideal, code = ramp_errors(load(arguments.data), arguments.warmup)
        if len(instants) < arguments.conversions:
            raise MeasureError(f"{len(instants)} recorded conversions, {arguments.conversions} wanted")
    except MeasureError as error:
        print(f"ramp_error: {error}", file=sys.stderr)
        return 1
    if arguments.table:
        write_table(arguments.table, instants, vin, ideal, code)
    error = report(vin, ideal, code)
    worst = int(np.argmax(error))
    if arguments.startup:
        print(f"conversions_to_valid = {conversions_to_valid(error)}")
    print(f"worst_input_mv = {1e3 * vin[worst]:.3f}")
    print(f"distinct_codes = {len(np.unique(code))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
