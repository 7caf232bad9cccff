#!/usr/bin/env python3
"""Model against transistors on the typical ramp.

The block simulations of model_params give the model its parameters at the corner with no
mismatch. The transistor ramp is the ramp bench's: its slices, deck for deck. Where the ramp bench
runs at the same corner in the same sign-off run, in the folder beside this bench's, and its decks
equal the ones written here (the same text, header, cells and converter), its slices are read once
they have finished, since a second simulation of the same deck gives the same codes. Otherwise the
slices run here. The model then converts the inputs that the transistors sampled, one for one.
"""
import argparse
import os
import pathlib
import re
import shutil
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import linearity  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402
import ramp_error  # noqa: E402
import ramp_slices  # noqa: E402


def differences(transistor_codes, model_codes):
    """Code differences, model minus transistors; the two lists must pair one for one."""
    transistor_codes, model_codes = np.asarray(transistor_codes), np.asarray(model_codes)
    if transistor_codes.shape != model_codes.shape or transistor_codes.size == 0:
        raise ramp_error.MeasureError(f"{model_codes.size} model codes against {transistor_codes.size} transistor codes")
    return model_codes - transistor_codes


POLLS = 720             # checks of the ramp bench's slices, one every POLL_SECONDS
POLL_SECONDS = 5
INCLUDE = re.compile(r'(?m)^\.include "([^"]+)"\s*$')
FINISHED = re.compile(r"(?m)^Total elapsed time")


def uncommented(path):
    """A SPICE file's lines without its comment lines, which signoff heads with the bench's name."""
    return [line for line in pathlib.Path(path).read_text().splitlines() if not line.startswith("*")]


def deck_parts(folder):
    """What a slice's deck simulates: its text with the header and cells it includes named by
    role, the text of both, and the converter's netlist; None if a part is missing."""
    try:
        text = (folder / "run.sp").read_text()
        included = INCLUDE.findall(text)
        if len(included) < 2:
            return None
        header, cells = included[0], included[1]
        body = text.replace(f'"{header}"', '"HEADER"').replace(f'"{cells}"', '"CELLS"')
        return body, uncommented(header), uncommented(cells), (folder / "adc.spice").read_text()
    except OSError:
        return None


def same_deck(ours, theirs):
    """True when slice folder theirs holds the deck of slice folder ours."""
    mine = deck_parts(ours)
    return mine is not None and mine == deck_parts(theirs)


def wait_for(test, polls, seconds):
    """True once test() holds, asked at most polls times, seconds apart."""
    for poll in range(polls):
        if test():
            return True
        if poll < polls - 1:
            time.sleep(seconds)
    return False


def finished(folder, polls=POLLS, seconds=POLL_SECONDS):
    """True once the slice in folder has a complete ngspice log, checked at most polls times."""
    log = folder / "run.log"
    return wait_for(lambda: log.exists() and bool(FINISHED.search(log.read_text(errors="replace"))), polls, seconds)


def ramp_bench_folders(folder, count, polls=POLLS, seconds=POLL_SECONDS):
    """The ramp bench's slice folders at this corner of this run, or None where it has none.

    The bench's folder sits beside this one (spec/ramp/CORNER beside spec/agreement/CORNER); the
    ramp bench writes all its decks as it starts, so they are waited for only if its folder is
    there already."""
    bench = folder.parent.parent / "ramp" / folder.name
    if not bench.is_dir():
        return None
    slices = [bench / f"slice{index}" for index in range(count)]
    written = wait_for(lambda: all((path / "run.sp").exists() and (path / "adc.spice").exists() for path in slices),
                       polls, seconds)
    return slices if written else None


def transistor_ramp(folder, period, count, conversions, warmup, polls=POLLS, seconds=POLL_SECONDS):
    """(inputs, ideal codes, transistor codes, longest slice seconds, where the slices ran)."""
    own = ramp_slices.write_decks(folder, period, count, conversions, warmup)
    theirs = ramp_bench_folders(folder, count, polls, seconds)
    if theirs is None or not all(same_deck(mine, other) for mine, other in zip(own, theirs)):
        vin, ideal, codes, _, elapsed = ramp_slices.run_decks(own, warmup, conversions)
        return vin, ideal, codes, elapsed, "here"
    for mine, other in zip(own, theirs):
        if not finished(other, polls, seconds):
            raise ramp_error.MeasureError(f"the ramp bench's {other.name} did not finish within {polls} checks")
        for name in ("run.log", "ramp.dat"):
            if (other / name).exists():
                shutil.copyfile(other / name, mine / name)
    vin, ideal, codes, _, elapsed = ramp_slices.gather([(mine, 0) for mine in own], warmup, conversions)
    return vin, ideal, codes, elapsed, f"in the ramp bench ({theirs[0].parent})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", default="100n")
    parser.add_argument("--slices", type=int, default=4)
    parser.add_argument("--conversions", type=int, default=25)
    parser.add_argument("--warmup", type=int, default=2)
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/agreement")).resolve()
    (folder / "blocks").mkdir(parents=True, exist_ok=True)
    try:
        # one after the other, so that the bench never holds more than four ngspice runs
        params = model_params.measure(folder / "blocks", mismatch=False, workers=2)
        vin, ideal, transistor_codes, seconds, where = transistor_ramp(folder, arguments.period, arguments.slices,
                                                                       arguments.conversions, arguments.warmup)

        binary = model_bench.compile_model(folder)
        parameter_file = folder / "model_tt.params"
        model_bench.write_parameters(parameter_file, model_bench.nominal(params))
        model_codes = model_bench.convert(binary, parameter_file, vin, folder / "model_codes.txt")
        difference = differences(transistor_codes, model_codes)
    except (ramp_error.MeasureError, model_bench.ModelError, linearity.MeasureError, OSError, KeyError, ValueError) as problem:
        print(f"agreement: {problem}", file=sys.stderr)
        return 1

    for index in np.nonzero(difference)[0]:
        print(f"sample {index}: {1e3 * vin[index]:+.2f} mV, ideal {ideal[index]}, transistors {transistor_codes[index]}, "
              f"model {model_codes[index]}")
    print(f"transistor slices: simulated {where}")
    print(f"transistor_max_error_lsb = {np.max(np.abs(transistor_codes - ideal))}")
    print(f"model_max_error_lsb = {np.max(np.abs(model_codes - ideal))}")
    print(f"differing_samples = {np.count_nonzero(difference)}")
    print(f"max_diff_lsb = {np.max(np.abs(difference))}")
    print(f"slice_elapsed_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
