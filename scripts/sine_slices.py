#!/usr/bin/env python3
"""Coherent full-scale sine and over-range steps on the whole converter, as side-by-side slices."""
import argparse
import os
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import linearity  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402
import ramp_error  # noqa: E402
import ramp_slices  # noqa: E402
import sine_figures  # noqa: E402

LSB = ramp_error.LSB
# the ramp source with the comment lines above it, but not its section head
INPUT_SOURCE = re.compile(r"(?m)^(?:\*[^\n]*[a-z][^\n]*\n)*vramp\s[^\n]*$")
SAVE = re.compile(r"(?m)^save\s[^\n]*$")
WRITE = re.compile(r"(?m)^wrdata ramp\.dat\s[^\n]*$")
THREADS = re.compile(r"(?m)^set num_threads=1$")
STEP_AT = 0.3           # of a period after a sampling instant, in AMP, where an input step goes
OVERRANGE = [0.62, -0.62, 0.75, -0.75, 0.9, -0.9]
FOLLOWERS = [10, 117, 40, 87, 64, 63]     # codes whose centres follow each over-range input
WARMUP_CODE = 64


def code_centre(code):
    return -0.6 + (code + 0.5) * LSB


def substitute(pattern, replacement, text, what):
    text, count = pattern.subn(replacement, text)
    if count != 1:
        raise ramp_error.MeasureError(f"benches/ramp_run.inc has {count} {what}, not one")
    return text


# DECKS

def sine_deck(folder, period, warmup, first, conversions, slices):
    """A slice of the sine: samples first .. first + conversions - 1 after warmup conversions.

    The deck prints the sine's time origin, the instant at which sample 0 would be taken, so that
    every slice measures its instants against the same sine.
    """
    body = substitute(INPUT_SOURCE, "\n".join([
        "* One coherent sine, its origin set so that the first recorded conversion takes sample first_sample.",
        ".param sine_origin={tstart - first_sample*period}",
        ".csparam sine_origin={sine_origin}",
        "vramp vramp 0 sin(0 {sine_amplitude} {sine_frequency} 0 0 {sine_phase - 360*sine_frequency*sine_origin})",
    ]), ramp_slices.bench_body(), "input sources")
    body = substitute(SAVE, lambda found: found[0] + " xdut.busp xdut.busn", body, "save lines")
    body = substitute(WRITE, lambda found: "let bus = v(xdut.busp) - v(xdut.busn)\n" + found[0] + " bus", body,
                      "wrdata lines")
    body = substitute(THREADS, lambda found: found[0] + "\nset numdgt=12\nprint sine_origin", body, "thread settings")
    frequency = sine_figures.CYCLES / (sine_figures.SAMPLES * period)
    ramp_slices.write_deck(
        folder, f"* sine slice {first // conversions + 1} of {slices}, samples {first} to {first + conversions - 1}",
        f".param period={period:.9g} warmup={warmup} conversions={conversions} first_sample={first}\n"
        f".param sine_amplitude={sine_figures.AMPLITUDE:.9f} sine_frequency={frequency:.9g} "
        f"sine_phase={np.degrees(sine_figures.PHASE):.9g}",
        body)


def step_source(levels):
    """PWL input that holds levels[j] through conversion j, stepping in the AMP phase before it."""
    points = [f"0 {levels[0]:.9f}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = f"tsample+{index - 1 + STEP_AT:g}*period"
            points += [f"{{{at}}} {levels[index - 1]:.9f}", f"{{{at}+1n}} {levels[index]:.9f}"]
    points.append(f"{{tstop}} {levels[-1]:.9f}")
    return f"vramp vramp 0 pwl({' '.join(points)})"


def overrange_deck(folder, period, warmup, levels):
    body = substitute(INPUT_SOURCE, "* Steps between conversions, each held through its own.\n" + step_source(
        [code_centre(WARMUP_CODE)] * warmup + list(levels)), ramp_slices.bench_body(), "input sources")
    ramp_slices.write_deck(folder, f"* over-range steps {' '.join(f'{level:+.3f}' for level in levels)}",
                           f".param period={period:.9g} warmup={warmup} conversions={len(levels)}", body)


def overrange_levels():
    """Each over-range input with the in-range code centre that follows it."""
    return [level for pair in zip(OVERRANGE, (code_centre(code) for code in FOLLOWERS)) for level in pair]


# BENCHES

def model_codes(folder, vin):
    """Codes of the real-number model at this corner's parameters, with no mismatch.

    The block runs take at most four cores and no idle ones, so that the bench never holds more
    than four ngspice runs.
    """
    params = model_params.measure(folder / "blocks", mismatch=False, workers=4, idle=lambda: 0)
    return model_bench.convert_nominal(folder, params, vin, "model")


def sine(folder, period, slices, warmup):
    if sine_figures.SAMPLES % slices:
        raise ramp_error.MeasureError(f"{sine_figures.SAMPLES} samples do not split into {slices} slices")
    conversions = sine_figures.SAMPLES // slices
    started = time.monotonic()
    folders = []
    for index in range(slices):
        path = folder / f"slice{index}"
        path.mkdir(parents=True, exist_ok=True)
        sine_deck(path, period, warmup, index * conversions, conversions, slices)
        folders.append(path)
    _, _, _, _, slice_seconds = ramp_slices.run_decks(folders, warmup, conversions)
    parts = [sine_figures.read_slice(path / "ramp.dat", path / "run.log", warmup) for path in folders]
    times, vin, code, bus = (np.concatenate(column) for column in zip(*parts))
    sine_figures.sample_numbers(times, period)
    simulated = time.monotonic() - started

    ideal = ramp_error.ideal_code(vin)
    model = model_codes(folder, vin)
    frequency = sine_figures.CYCLES / (sine_figures.SAMPLES * period)
    delay, gain, offset = sine_figures.tracking_lag(times, bus, sine_figures.AMPLITUDE, frequency, sine_figures.PHASE)
    code_delay, _, _ = sine_figures.tracking_lag(times, code * LSB, sine_figures.AMPLITUDE, frequency, sine_figures.PHASE)
    figures = [
        ("conversions", f"{len(code)}"),
        ("sinad_db", f"{sine_figures.sinad_db(code):.3f}"),
        ("ideal_sinad_db", f"{sine_figures.sinad_db(ideal):.3f}"),
        ("model_sinad_db", f"{sine_figures.sinad_db(model):.3f}"),
        ("lag_ns", f"{1e9 * delay:.4f}"),
        ("bus_gain", f"{gain:.5f}"),
        ("bus_offset_mv", f"{1e3 * offset:.3f}"),
        ("code_lag_ns", f"{1e9 * code_delay:.4f}"),
        ("max_error_lsb", f"{int(np.max(np.abs(code - ideal)))}"),
        ("slice_elapsed_s", f"{slice_seconds:.0f}"),
        ("slices_wall_s", f"{simulated:.0f}"),
        ("model_wall_s", f"{time.monotonic() - started - simulated:.0f}"),
    ]
    np.savetxt(folder / "sine.txt", np.column_stack([times, vin, bus, ideal, code, model]),
               fmt=["%.6e", "%.6f", "%.6f", "%d", "%d", "%d"], header="sine_time_s vin_v bus_v ideal code model")
    for name, value in figures:
        print(f"{name} = {value}")


def overrange(folder, period, warmup, pairs_per_deck=2):
    levels = overrange_levels()
    per_deck = 2 * pairs_per_deck
    folders = []
    for index in range(0, len(levels), per_deck):
        path = folder / f"steps{index // per_deck}"
        path.mkdir(parents=True, exist_ok=True)
        overrange_deck(path, period, warmup, levels[index:index + per_deck])
        folders.append(path)
    vin, ideal, code, _, seconds = ramp_slices.run_decks(folders, warmup, per_deck)

    inside = np.abs(vin) < 0.6
    for value, expected, found, within in zip(vin, ideal, code, inside):
        print(f"input {1e3 * value:+8.2f} mV ({'in range' if within else 'over range'}): ideal {expected:3d}, code {found:3d}")
    print(f"conversions = {len(code)}")
    print(f"wrong_in_range = {int(np.count_nonzero(inside & (code != ideal)))}")
    print(f"wrong_over_range = {int(np.count_nonzero(~inside & (code != ideal)))}")
    print(f"slice_elapsed_s = {seconds:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sine", "overrange"])
    parser.add_argument("--period", type=float, default=100e-9, help="conversion period in seconds")
    parser.add_argument("--slices", type=int, choices=[1, 2, 4], default=4, help="sine slices side by side")
    parser.add_argument("--warmup", type=int, default=2, help="warm-up conversions a slice")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", f"build/{arguments.bench}_slices")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.bench == "sine":
            sine(folder, arguments.period, arguments.slices, arguments.warmup)
        else:
            overrange(folder, arguments.period, arguments.warmup)
    except (ramp_error.MeasureError, linearity.MeasureError, model_params.MeasureError, model_bench.ModelError,
            OSError, KeyError, ValueError) as problem:
        print(f"sine_slices: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
