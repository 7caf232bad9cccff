#!/usr/bin/env python3
"""Sine and over-range benches of benches/sine.toml corner by corner, with a table of their figures."""
import argparse
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_params  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "benches/sine.toml"
SINE_FIGURES = ["sinad_db", "ideal_sinad_db", "model_sinad_db", "lag_ns", "bus_gain", "code_lag_ns", "max_error_lsb",
                "conversions"]
OVERRANGE_FIGURES = ["wrong_in_range", "wrong_over_range", "conversions"]
STEP_LINE = re.compile(r"(?m)^input .*$")


def run_bench(bench, corner, out):
    """(exit code, seconds) of one signoff sim run, its output in out.log."""
    started = time.monotonic()
    with open(out.with_suffix(".log"), "w") as log:
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)],
                              cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode, time.monotonic() - started


def bench_output(out, bench, corner):
    path = out / "spec" / bench / corner / "command.log"
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise model_params.MeasureError(f"cannot read {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--overrange", nargs="+", default=["tt", "ss_cold"], help="corners of the over-range bench")
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build")
    arguments = parser.parse_args(argv)
    arguments.build.mkdir(parents=True, exist_ok=True)

    failed, rows, steps = [], [], []
    for corner in arguments.corners:
        benches = ["sine"] + (["overrange"] if corner in arguments.overrange else [])
        seconds = {}
        for bench in benches:
            out = arguments.build / (f"sine_{corner}" if bench == "sine" else f"sine_overrange_{corner}")
            returncode, seconds[bench] = run_bench(bench, corner, out)
            state = "done" if returncode == 0 else f"failed ({returncode})"
            print(f"{bench} {corner}: {state} in {seconds[bench]:.0f} s, log {out.with_suffix('.log')}", flush=True)
            try:
                if returncode:
                    raise model_params.MeasureError(f"signoff sim exited {returncode}")
                text = bench_output(out, bench, corner)
                if bench == "sine":
                    rows.append((corner, model_params.read_figures(text, SINE_FIGURES), seconds))
                else:
                    figures = model_params.read_figures(text, OVERRANGE_FIGURES)
                    steps.append((corner, STEP_LINE.findall(text), figures))
            except model_params.MeasureError as problem:
                failed.append(f"{bench} at {corner}: {problem}")

    print()
    print(f"{'corner':8} {'codes dB':>9} {'ideal dB':>9} {'model dB':>9} {'lag ns':>8} {'bus gain':>9} "
          f"{'code lag ns':>12} {'max err':>8} {'sine s':>7} {'steps s':>8} {'total s':>8}")
    for corner, figures, seconds in rows:
        overrange = seconds.get("overrange")
        print(f"{corner:8} {figures['sinad_db']:9.2f} {figures['ideal_sinad_db']:9.2f} {figures['model_sinad_db']:9.2f} "
              f"{figures['lag_ns']:8.3f} {figures['bus_gain']:9.4f} {figures['code_lag_ns']:12.3f} "
              f"{figures['max_error_lsb']:8.0f} "
              f"{seconds['sine']:7.0f} {'-' if overrange is None else f'{overrange:.0f}':>8} {sum(seconds.values()):8.0f}")
    for corner, lines, figures in steps:
        print(f"\nover-range steps at {corner}:")
        for line in lines:
            print(f"  {line}")
        print(f"  wrong in-range codes: {figures['wrong_in_range']:.0f}, wrong over-range codes: "
              f"{figures['wrong_over_range']:.0f}")
    for problem in failed:
        print(f"sine_corners: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
