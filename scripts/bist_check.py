#!/usr/bin/env python3
"""Runs the self-test's testbench in Icarus on code files and compares its registers with linearity.py."""
import argparse
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import linearity  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/adc_logic.sv", "rtl/adc_bist.sv", "rtl/adc_digital.sv", "benches/bist_tb.sv"]
STEP = 1 / 256                      # one step of the fixed-point registers, in LSB
TOTAL_FULL = 2**16 - 1
HIT_FULL = 255
END_FULL = 1023

LSB_VALUES = ["dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "offset_lsb"]
POSITIONS = ["dnl_max_code", "dnl_min_code", "inl_max_transition", "inl_min_transition"]
COUNTS = ["missing_codes", "total_hits", "inner_hits"]
FLAGS = ["saturated", "overflow", "end_empty", "no_hits"]
RUN_CHECKS = ["codes_read", "done", "unknown_outputs", "bench_errors", "gating_errors"]
NAMES = RUN_CHECKS + FLAGS + LSB_VALUES + POSITIONS + COUNTS
LINE = re.compile(r"([a-z_]+) = (-?[0-9]+(?:\.[0-9]+)?)")


class CheckError(Exception):
    pass


def compile_bench(build):
    build.mkdir(parents=True, exist_ok=True)
    program = build / "bist_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(program)] + [str(ROOT / source) for source in SOURCES]
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"cannot run iverilog: {error}") from None
    if run.returncode != 0:
        raise CheckError(f"iverilog failed:\n{run.stdout}{run.stderr}")
    return program


def run_bench(program, code_file):
    try:
        run = subprocess.run(["vvp", "-n", str(program), f"+codes={code_file}"], capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"cannot run vvp: {error}") from None
    if run.returncode != 0:
        raise CheckError(f"vvp exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def parse(text):
    """Registers that the bench printed, each once; a bench error or a missing line fails."""
    values = {}
    for line in text.splitlines():
        if line.startswith("bench_error:") or line.startswith("UNKNOWN"):
            raise CheckError(f"bench reported: {line}")
        if " = " not in line:
            continue
        match = LINE.fullmatch(line.strip())
        if not match or match.group(1) not in NAMES:
            raise CheckError(f"unreadable bench line: {line!r}")
        name, value = match.groups()
        if name in values:
            raise CheckError(f"{name} printed twice")
        values[name] = float(value) if name in LSB_VALUES else int(value)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise CheckError(f"bench printed no {', '.join(missing)}")
    return values


def check_run(bench, codes):
    if bench["codes_read"] != len(codes):
        raise CheckError(f"bench read {bench['codes_read']} codes of {len(codes)}")
    for name, wanted in [("done", 1), ("unknown_outputs", 0), ("bench_errors", 0), ("gating_errors", 0)]:
        if bench[name] != wanted:
            raise CheckError(f"{name} = {bench[name]}, expected {wanted}")


def compare(bench, result, codes):
    """(name, bist, python, agrees) for every register. A value agrees within one step of its
    format. A position agrees where its own value is within one step of the worst, so that a
    tie can go either way. Counts and flags must be equal."""
    hits = result.hits
    inner = int(hits[1:-1].sum())
    expected = {
        "dnl_max_lsb": result.dnl_max,
        "dnl_min_lsb": result.dnl_min,
        "inl_max_lsb": result.inl_max,
        "inl_min_lsb": result.inl_min,
        "offset_lsb": result.offset_lsb,
        "dnl_max_code": result.dnl_max_code,
        "dnl_min_code": result.dnl_min_code,
        "inl_max_transition": result.inl_max_transition,
        "inl_min_transition": result.inl_min_transition,
        "missing_codes": len(result.missing_codes),
        "total_hits": min(len(codes), TOTAL_FULL),
        "inner_hits": inner,
        "saturated": int(hits[1:-1].max() > HIT_FULL or abs(int(hits[-1]) - int(hits[0])) > END_FULL),
        "overflow": 0,
        "end_empty": 0,
        "no_hits": 0,
    }
    curves = {"dnl_max_code": (result.dnl, result.dnl_max), "dnl_min_code": (result.dnl, result.dnl_min),
              "inl_max_transition": (result.inl, result.inl_max), "inl_min_transition": (result.inl, result.inl_min)}
    pairs = []
    for name in LSB_VALUES + POSITIONS + COUNTS + FLAGS:
        value = bench[name]
        if name in LSB_VALUES:
            agrees = abs(value - expected[name]) <= STEP * (1 + 1e-9)
        elif name in POSITIONS:
            curve, worst = curves[name]
            agrees = 0 < value < len(curve) and not math.isnan(curve[value]) and abs(curve[value] - worst) <= STEP * (1 + 1e-9)
        else:
            agrees = value == expected[name]
        pairs.append((name, value, expected[name], agrees))
    return pairs


def check_file(program, code_file):
    codes = linearity.read_codes(code_file)
    result = linearity.histogram_linearity(codes)
    bench = parse(run_bench(program, code_file))
    check_run(bench, codes)
    return compare(bench, result, codes)


def quantized_ramp(path, shift=None, sigma=0.1, seed=1, hits_per_lsb=64, over_range=4):
    """Code file of a slow ramp through a 7-bit quantizer with transition k at k + shift[k - 1]
    and Gaussian input noise of sigma LSB, from a fixed seed."""
    generator = np.random.default_rng(seed)
    thresholds = np.arange(1, 128, dtype=float) + (0 if shift is None else np.asarray(shift))
    count = (128 + 2 * over_range) * hits_per_lsb
    ramp = -over_range + (np.arange(count) + 0.5) / hits_per_lsb + generator.normal(0, sigma, count)
    codes = np.searchsorted(thresholds, ramp, side="right")
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def write_examples(folder):
    folder.mkdir(parents=True, exist_ok=True)
    missing = np.zeros(127)
    missing[50] = -1.0                                # transition 51 onto 50: code 50 is missing
    mismatch = 0.3 + np.random.default_rng(7).normal(0, 0.15, 127)
    return [quantized_ramp(folder / "ideal.codes"),
            quantized_ramp(folder / "missing_code.codes", shift=missing, seed=2),
            quantized_ramp(folder / "mismatch.codes", shift=mismatch, seed=3)]


def format_value(name, value):
    return f"{value:.6f}" if name in LSB_VALUES else f"{value}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("code_files", nargs="*", type=pathlib.Path)
    parser.add_argument("--examples", type=pathlib.Path, metavar="FOLDER",
                        help="write quantized ramps into FOLDER and check them too")
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build" / "bist")
    args = parser.parse_args(argv)
    files = list(args.code_files)
    if args.examples:
        files += write_examples(args.examples)
    if not files:
        parser.error("no code file")

    failed = 0
    try:
        program = compile_bench(args.build)
    except CheckError as error:
        print(f"bist_check: {error}", file=sys.stderr)
        return 1
    for code_file in files:
        print(f"file = {code_file}")
        try:
            pairs = check_file(program, code_file)
        except (CheckError, linearity.MeasureError) as error:
            print(f"bist_check: {code_file}: {error}", file=sys.stderr)
            failed += 1
            continue
        for name, bist, python, agrees in pairs:
            print(f"  {name:20s} bist {format_value(name, bist):>12s}  python {format_value(name, python):>12s}"
                  + ("" if agrees else "  disagrees"))
        print(f"bist_disagreements = {sum(not agrees for *_, agrees in pairs)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
