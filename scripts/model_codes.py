#!/usr/bin/env python3
"""Slow-ramp codes of the real-number model for parameter files, as the self-test's tester would see them."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import linearity  # noqa: E402
import model_bench  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder of the code files")
    parser.add_argument("--missing", type=pathlib.Path, action="append", default=[],
                        help="a parameter file whose converter must miss a code")
    parser.add_argument("params", type=pathlib.Path, nargs="*", help="parameter files of converters without a missing code")
    arguments = parser.parse_args(argv)
    if not arguments.params and not arguments.missing:
        parser.error("no parameter file")

    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        binary = model_bench.compile_model(arguments.out)
        for path, missing in [(path, False) for path in arguments.params] + [(path, True) for path in arguments.missing]:
            if not path.is_file():
                raise model_bench.ModelError(f"no parameter file {path}")
            codes_path = arguments.out / f"{path.stem}_ramp_codes.txt"
            codes = model_bench.convert(binary, path.resolve(), model_bench.ramp_samples(), codes_path)
            found = linearity.histogram_linearity(codes).missing_codes
            if bool(found) != missing:
                raise model_bench.ModelError(f"{path.name}: missing codes {list(found)}, {'some' if missing else 'none'} expected")
            print(f"{codes_path}: missing codes {list(found)}")
    except (model_bench.ModelError, linearity.MeasureError, OSError) as problem:
        print(f"model_codes: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
