#!/usr/bin/env python3
"""Full-scale ramp of the whole converter as side-by-side slices, each from its own warm-up.

Slice s converts ramp points 25 s to 25 s + 24 of one 100-point ramp from -FS to +FS, after
2 warm-up conversions held at its first point. The slices run as separate one-thread ngspice
jobs, and the figures are those of the whole ramp.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ramp_error  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
OWN_PARAMS = re.compile(r"(?im)^\.param\s+(period|warmup|conversions|vlow|vhigh)\s*=.*\n")
INCLUDES = re.compile(r'(?im)^\.include\s+"\.\./spice/[^"]+"\s*\n')
NGSPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=).*$|Timestep too small|simulation\(s\) aborted")


def points(total, full_scale=0.6):
    return np.linspace(-full_scale, full_scale, total)


def bench_body():
    """benches/ramp_run.inc without its includes and the parameters that a slice sets."""
    return INCLUDES.sub("", OWN_PARAMS.sub("", (ROOT / "benches/ramp_run.inc").read_text()))


def write_deck(folder, title, parameters, body):
    """A deck of the whole converter in folder, with this corner's header and cells."""
    logic = folder / "adc_logic.vvp"
    logic.unlink(missing_ok=True)
    logic.symlink_to(ROOT / "build/logic/adc_logic.vvp")   # ngspice lowers the case of sim_args
    adc = (ROOT / "spice/adc.spice").read_text().replace("$ROOT/build/logic/adc_logic.vvp", "./adc_logic.vvp")
    (folder / "adc.spice").write_text(adc)
    lines = [
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        '.include "adc.spice"',
        parameters,
        body,
        ".end",
    ]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def slice_deck(folder, period, warmup, low, high, conversions):
    """The ramp bench of benches/ramp_run.inc for one slice."""
    write_deck(folder, f"* ramp slice from {low:.6f} V to {high:.6f} V",
               f".param period={period} warmup={warmup} conversions={conversions} vlow={low:.9f} vhigh={high:.9f}",
               bench_body())


def collect(folder, returncode, warmup, conversions):
    """(inputs, ideal codes, output codes, power in mW, elapsed seconds) of one finished slice; MeasureError if it failed."""
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    found = re.search(r"(?m)^power_w\s+=\s+([-+0-9.eE]+)", text)
    if returncode or not found:
        raise ramp_error.MeasureError(f"ngspice exited {returncode}" + ("" if found else ", no power_w"))
    if error := NGSPICE_ERROR.search(text):
        raise ramp_error.MeasureError(f"ngspice: {error[0].strip()[:120]}")
    elapsed = re.findall(r"Total elapsed time \(seconds\) = +([0-9.]+)", text)
    instants, vin, ideal, code = ramp_error.ramp_errors(ramp_error.load(folder / "ramp.dat"), warmup)
    if len(code) != conversions:
        raise ramp_error.MeasureError(f"{len(code)} conversions, {conversions} wanted")
    ramp_error.write_table(folder / "codes.txt", instants, vin, ideal, code)
    return vin, ideal, code, 1e3 * float(found[1]), float(elapsed[0]) if elapsed else float("nan")


def write_decks(run_folder, period, slices, conversions, warmup):
    """Each slice's folder with its deck, in ramp order."""
    ramp = points(slices * conversions)
    folders = []
    for index in range(slices):
        folder = run_folder / f"slice{index}"
        folder.mkdir(parents=True, exist_ok=True)
        part = ramp[index * conversions:(index + 1) * conversions]
        slice_deck(folder, period, warmup, part[0], part[-1], conversions)
        folders.append(folder)
    return folders


def gather(finished, warmup, conversions):
    """(inputs, ideal codes, output codes, power in mW, longest elapsed seconds) of the whole ramp
    from (slice folder, ngspice exit code) pairs in ramp order, or MeasureError naming the slices
    that failed."""
    failed, results, power, seconds = [], [], [], []
    for folder, returncode in finished:
        try:
            *result, milliwatts, elapsed = collect(folder, returncode, warmup, conversions)
        except ramp_error.MeasureError as problem:
            failed.append(f"{folder.name} ({problem})")
            continue
        results.append(result)
        power.append(milliwatts)
        seconds.append(elapsed)
    if failed:
        raise ramp_error.MeasureError(f"failed slices: {', '.join(failed)}")
    vin, ideal, code = (np.concatenate(column) for column in zip(*results))
    return vin, ideal, code, float(np.mean(power)), max(seconds)


COUNTS = {"time_points": "Transient timepoints", "rejected": "Rejected timepoints", "iterations": "Transient iterations"}


def slice_counts(folder):
    """Elapsed seconds and ngspice's counts of one finished slice, None where its log lacks one."""
    text = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    counts = {}
    for name, label in {"elapsed_s": "Total elapsed time (seconds)", **COUNTS}.items():
        found = re.search(rf"(?m)^{re.escape(label)} = +([0-9.]+)", text)
        counts[name] = float(found[1]) if found else None
    return counts


def run_decks(folders, warmup, conversions):
    """Run the slices' decks side by side and gather the whole ramp."""
    jobs = []
    for folder in folders:
        log = open(folder / "run.log", "w")
        jobs.append((folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
    finished = []
    for folder, log, job in jobs:
        job.wait()
        log.close()
        finished.append((folder, job.returncode))
    return gather(finished, warmup, conversions)


def run_slices(run_folder, period, slices, conversions, warmup):
    """Run every slice side by side; (inputs, ideal codes, output codes, power in mW, longest
    elapsed seconds) of the whole ramp, or MeasureError naming the slices that failed."""
    return run_decks(write_decks(run_folder, period, slices, conversions, warmup), warmup, conversions)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", default="100n", help="conversion period, as ngspice reads it")
    parser.add_argument("--slices", type=int, default=4)
    parser.add_argument("--conversions", type=int, default=25, help="recorded conversions a slice")
    parser.add_argument("--warmup", type=int, default=2, help="warm-up conversions a slice")
    arguments = parser.parse_args(argv)

    run_folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/ramp_slices")).resolve()
    try:
        vin, ideal, code, power, seconds = run_slices(run_folder, arguments.period, arguments.slices,
                                                      arguments.conversions, arguments.warmup)
    except ramp_error.MeasureError as problem:
        print(f"ramp_slices: {problem}", file=sys.stderr)
        return 1

    # A slice that runs long is explained by its counts, not by its seconds alone.
    for index in range(arguments.slices):
        counts = slice_counts(run_folder / f"slice{index}")
        print(f"slice {index}: " + ", ".join(f"{name} {value:.0f}" for name, value in counts.items() if value is not None))
    ramp_error.report(vin, ideal, code)
    print(f"power_mw = {power:.4f}")
    print(f"slice_elapsed_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
