#!/usr/bin/env python3
"""Real-number model of the converter at one corner.

The block simulations of model_params give the nominal parameters and the mismatch sigmas at
the corner that signoff sets. Each fixed-seed draw perturbs them, the SystemVerilog model
converts a slow ramp and a coherent sine in Icarus, and linearity measures the codes.
"""
import argparse
import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import linearity  # noqa: E402
import model_params  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/adc_logic.sv", "model/adc_model.sv", "model/model_tb.sv"]
LSB = 1.2 / 128
SAMPLE_RATE = 10e6
MODEL_OVERRANGE = 8         # LSB of the model bench's ramp beyond each end of the full scale

# error terms that a draw can carry, for the budget runs: the corner's nominal errors, then the
# random parts of each source
TERMS = ("systematic", "ladder", "comparator", "residue", "noise")


class ModelError(Exception):
    pass


# INPUTS

def ramp_samples(hits_per_code=64, overrange_codes=2):
    """A slow ramp over the full scale and overrange_codes beyond each end, symmetric about zero.

    The self-test's tester ramp (model_codes) over-ranges by 2 LSB. The model bench's ramp takes
    MODEL_OVERRANGE, so that a converter whose residue gain or RA offset pulls its end
    transitions inwards by more than 2 LSB still reaches both end codes and is measured, not
    refused."""
    span = 0.6 + overrange_codes * LSB
    count = hits_per_code * (128 + 2 * overrange_codes)
    return np.linspace(-span, span, count)


def sine_samples(count=4096, cycles=1229, amplitude=0.6 - LSB / 2):
    """Coherent sine: cycles is prime, so every sample falls on its own phase (1229 of 4096 at 10 MS/s is 3.0 MHz)."""
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.1)


# PARAMETERS

def ladder(taps, errors):
    """Taps of a resistor string whose segments carry the given relative errors.

    The ends stay where the references hold them, and every segment keeps its nominal drop
    apart from its own error, so the taps move as the running sum of the errors.
    """
    taps = np.asarray(taps, dtype=float)
    drops = np.diff(taps) * (1 + np.asarray(errors))
    return taps[0] + (taps[-1] - taps[0]) * np.concatenate([[0.0], np.cumsum(drops)]) / drops.sum()


def draw(params, seed, terms=TERMS):
    """One converter: the corner's nominal errors and the random parts of the terms listed.

    Every draw takes its random numbers in the same order, so that a seed gives the same
    mismatch whichever terms it carries. A term left out is ideal.
    """
    rng = np.random.default_rng(seed)
    segments = rng.standard_normal(32)
    flash_segments = rng.standard_normal(32)
    coarse, fine = rng.standard_normal(7), rng.standard_normal(31)
    gains, common, offsets = rng.standard_normal(8), rng.standard_normal(), rng.standard_normal(8)
    residue = params["residue"]
    systematic = "systematic" in terms
    values = {"seed": [seed]}

    # ladders
    taps = np.array(params["taps_v"]) if systematic else 0.6 + 0.01875 * np.arange(33)
    flash_taps = np.array(params["flash_taps_v"]) if systematic else 0.6 + 0.01875 * np.arange(33)
    if "ladder" in terms:
        taps = ladder(taps, params["segment_sigma"] * segments)
        flash_taps = ladder(flash_taps, params["flash_segment_sigma"] * flash_segments)
    values["tap"], values["flash_tap"] = taps, flash_taps

    # comparators
    offset = params["comparator_offset_v"] if systematic else 0.0
    sigma = params["comparator_offset_sigma_v"] if "comparator" in terms else 0.0
    values["coarse_offset"] = offset + sigma * coarse
    values["fine_offset"] = offset + sigma * fine

    # residue: the RA's own offset is common to every range, the subtractors' parts are not
    gain = np.array([r["gain"] for r in residue]) if systematic else np.full(8, 4.0)
    residue_offset = np.array([r["offset_v"] for r in residue]) if systematic else np.zeros(8)
    if "residue" in terms:
        gain = gain * (1 + params["residue_gain_sigma"] * gains)
        residue_offset = (residue_offset + params["residue_offset_common_sigma_v"] * common
                          + params["residue_offset_range_sigma_v"] * offsets)
    values["gain"], values["offset"] = gain, residue_offset
    values["settling"] = np.array([r["settling_error"] for r in residue]) if systematic else np.zeros(8)

    noise = "noise" in terms
    values["sampled_noise"] = [params["sampled_noise_v"] if noise else 0.0]
    values["ra_noise"] = [params["ra_noise_v"] if noise else 0.0]
    values["comparator_noise"] = [params["comparator_noise_v"] if noise else 0.0]
    return values


def nominal(params, seed=1):
    """The converter at the corner with no mismatch: every sigma taken as zero."""
    sigmas = ("segment_sigma", "flash_segment_sigma", "residue_gain_sigma", "residue_offset_common_sigma_v",
              "residue_offset_range_sigma_v", "comparator_offset_sigma_v")
    return draw({**params, **{name: 0.0 for name in sigmas}}, seed)


def write_parameters(path, values, comment=""):
    """The model's parameter file: one 'name index value' a line, after comment lines from '#'."""
    first = {"coarse_offset": 1, "fine_offset": 1}
    lines = [f"# {line}" for line in comment.splitlines()]
    for name, array in values.items():
        for offset, value in enumerate(np.atleast_1d(array)):
            index = first.get(name, 0) + offset
            if not np.isfinite(value):
                raise ModelError(f"{name}[{index}] is {value}")
            lines.append(f"{name} {index} {value:.9g}")
    path.write_text("\n".join(lines) + "\n")


# MODEL RUNS

def compile_model(folder):
    binary = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in SOURCES)],
                          capture_output=True, text=True)
    if done.returncode or not binary.exists():
        raise ModelError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return binary


def convert(binary, parameter_file, samples, codes_path):
    """Codes of the model for these input samples, also left in codes_path."""
    inputs = codes_path.with_name(codes_path.stem + "_input.txt")
    np.savetxt(inputs, samples, fmt="%.9f")
    codes_path.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(binary), f"+input={inputs}", f"+codes={codes_path}"]
    if parameter_file is not None:
        arguments.append(f"+params={parameter_file}")
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode or "$finish called" not in done.stdout + done.stderr or not codes_path.exists():
        raise ModelError(f"model run {codes_path.name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    codes = linearity.read_codes(codes_path)
    if len(codes) != len(samples):
        raise ModelError(f"{codes_path.name}: {len(codes)} codes for {len(samples)} samples")
    return codes


def convert_nominal(folder, params, samples, name):
    """Codes of the model at params with no mismatch for these input samples, its files in folder
    under name (name.params, name_codes.txt)."""
    binary = compile_model(folder)
    parameter_file = folder / f"{name}.params"
    write_parameters(parameter_file, nominal(params))
    return convert(binary, parameter_file, samples, folder / f"{name}_codes.txt")


def run_draw(binary, folder, params, seed, terms=TERMS, tag="draw"):
    """(DNL, INL, SNDR, offset, missing codes) of one draw."""
    parameter_file = folder / f"{tag}{seed}.params"
    write_parameters(parameter_file, draw(params, seed, terms))
    ramp = convert(binary, parameter_file, ramp_samples(overrange_codes=MODEL_OVERRANGE),
                   folder / f"{tag}{seed}_ramp_codes.txt")
    sine = convert(binary, parameter_file, sine_samples(), folder / f"{tag}{seed}_sine_codes.txt")
    static = linearity.histogram_linearity(ramp)
    return {"seed": seed, "dnl_lsb": static.dnl_lsb, "inl_lsb": static.inl_lsb,
            "offset_lsb": static.offset_lsb, "missing_codes": len(static.missing_codes),
            "sndr_db": linearity.sndr_db(sine)}


def run_draws(binary, folder, params, seeds, terms=TERMS, tag="draw", workers=2):
    """The draws' results in seed order, workers at once and more on the cores idle as they start."""
    workers = max(workers, min(model_params.MAX_WORKERS, workers + model_params.idle_cores()))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda seed: run_draw(binary, folder, params, seed, terms, tag), seeds))


def worst(results):
    """Worst DNL, INL and SNDR over the draws, each with the seed that gave it."""
    dnl = max(results, key=lambda r: r["dnl_lsb"])
    inl = max(results, key=lambda r: r["inl_lsb"])
    sndr = min(results, key=lambda r: r["sndr_db"])
    return {"dnl_lsb": dnl["dnl_lsb"], "dnl_seed": dnl["seed"], "inl_lsb": inl["inl_lsb"], "inl_seed": inl["seed"],
            "sndr_db": sndr["sndr_db"], "sndr_seed": sndr["seed"]}


def simulation_workers(asked, memory_per_run_gb=1.0, corners=3, spare_gb=4.0):
    """Runs side by side: twice those asked where the memory is free for them at every corner.

    Every block run holds about 1 GB for the kit's models, and the sign-off may start this bench at
    its three corners at once and beside the whole-converter runs. The figures do not depend on the
    count, only the time does.
    """
    free_gb = model_params.free_memory_gb()
    if free_gb is None:
        return asked
    return 2 * asked if free_gb >= corners * 2 * asked * memory_per_run_gb + spare_gb else asked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=30, help="fixed-seed mismatch draws")
    parser.add_argument("--workers", type=int, default=4, help="simulations side by side")
    parser.add_argument("--params", type=pathlib.Path, help="parameters measured before, instead of the block runs")
    parser.add_argument("--budget", action="store_true", help="also each error term alone, for the error budget")
    parser.add_argument("--nominal-out", type=pathlib.Path, help="only write the nominal parameter file of --params")
    arguments = parser.parse_args(argv)

    if arguments.nominal_out:
        if not arguments.params:
            parser.error("--nominal-out needs --params")
        params = json.loads(arguments.params.read_text())
        command = " ".join(["python3 scripts/model_bench.py", *(argv if argv is not None else sys.argv[1:])])
        write_parameters(arguments.nominal_out, nominal(params),
                         f"Nominal model parameters at {params.get('corner', 'an unnamed corner')}, no mismatch.\n"
                         f"Generated by: {command}")
        return 0

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    workers = simulation_workers(arguments.workers)
    try:
        if arguments.params:
            params = json.loads(arguments.params.read_text())
        else:
            params = model_params.measure(folder, mismatch=True, workers=workers)
        binary = compile_model(folder)
        seeds = [1000 + index for index in range(arguments.draws)]
        results = run_draws(binary, folder, params, seeds, workers=workers)
        budget = {term: worst(run_draws(binary, folder, params, seeds, (term,), term, workers))
                  for term in TERMS} if arguments.budget else {}
    except (ModelError, linearity.MeasureError, OSError, KeyError, ValueError) as problem:
        print(f"model_bench: {problem}", file=sys.stderr)
        return 1

    (folder / "model_results.json").write_text(json.dumps({"draws": results, "budget": budget}, indent=1))
    for result in results:
        print(f"draw {result['seed']}: dnl {result['dnl_lsb']:.3f} inl {result['inl_lsb']:.3f} "
              f"sndr {result['sndr_db']:.2f} offset {result['offset_lsb']:+.3f} missing {result['missing_codes']}")
    for term, figures in budget.items():
        print(f"budget {term}: dnl {figures['dnl_lsb']:.3f} inl {figures['inl_lsb']:.3f} sndr {figures['sndr_db']:.2f}")
    seeds = params.get("mismatch_seeds", {})
    samples = {
        "segment": len(seeds.get("ladder", [])) * model_params.TAPS,
        "comparator_offset": len(seeds.get("offset", [])) * len(model_params.OFFSET_PAIRS),
        "residue_offset_common": len(seeds.get("residue", [])),
        "residue_offset_range": len(seeds.get("residue", [])),
        "residue_gain": len(seeds.get("residue", [])) * sum(map(len, model_params.RESIDUE_SEED_GROUPS)),
    }
    for name, count in samples.items():
        print(f"{name}_samples = {count}")
    if params.get("residue_offset_common_sigma_v") is not None:
        print(f"ra_offset_sigma_mv = {1e3 * params['residue_offset_common_sigma_v']:.3f}")
    figures = worst(results)
    print(f"draws = {len(results)}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"inl_lsb = {figures['inl_lsb']:.4f}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"missing_codes = {max(r['missing_codes'] for r in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
