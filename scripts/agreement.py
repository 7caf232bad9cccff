#!/usr/bin/env python3
"""Model against transistors on the typical ramp.

The block simulations of model_params give the model its parameters at the corner with no
mismatch. The transistor ramp is the ramp bench's, slice for slice, simulated here. The model then
converts the inputs that the transistors sampled, one for one.
"""
import argparse
import os
import pathlib
import sys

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
        decks = ramp_slices.write_decks(folder, arguments.period, arguments.slices, arguments.conversions, arguments.warmup)
        vin, ideal, transistor_codes, _, seconds = ramp_slices.run_decks(decks, arguments.warmup, arguments.conversions)

        model_codes = model_bench.convert_nominal(folder, params, vin, "model")
        difference = differences(transistor_codes, model_codes)
    except (ramp_error.MeasureError, model_bench.ModelError, linearity.MeasureError, OSError, KeyError, ValueError) as problem:
        print(f"agreement: {problem}", file=sys.stderr)
        return 1

    for index in np.nonzero(difference)[0]:
        print(f"sample {index}: {1e3 * vin[index]:+.2f} mV, ideal {ideal[index]}, transistors {transistor_codes[index]}, "
              f"model {model_codes[index]}")
    print(f"transistor_max_error_lsb = {np.max(np.abs(transistor_codes - ideal))}")
    print(f"model_max_error_lsb = {np.max(np.abs(model_codes - ideal))}")
    print(f"differing_samples = {np.count_nonzero(difference)}")
    print(f"max_diff_lsb = {np.max(np.abs(difference))}")
    print(f"slice_elapsed_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
