import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import bist_check  # noqa: E402
import linearity  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
STEP = 1 / 256


def known_ramp(path):
    """32 hits a code, every transition 0.25 LSB low and transition 41 half an LSB high, no noise:
    DNL +0.5 at code 40 and -0.5 at 41, INL +0.5 at transition 41, offset +0.25 LSB."""
    shift = np.full(127, -0.25)
    shift[40] += 0.5
    return bist_check.quantized_ramp(path, shift=shift, sigma=0.0, hits_per_lsb=32)


def python_registers(codes):
    """What a bench that agrees exactly with linearity.py would print."""
    result = linearity.histogram_linearity(codes)
    values = {"codes_read": len(codes), "done": 1, "unknown_outputs": 0, "bench_errors": 0, "gating_errors": 0,
              "saturated": 0, "overflow": 0, "end_empty": 0, "no_hits": 0,
              "dnl_max_lsb": result.dnl_max, "dnl_min_lsb": result.dnl_min,
              "inl_max_lsb": result.inl_max, "inl_min_lsb": result.inl_min, "offset_lsb": result.offset_lsb,
              "dnl_max_code": result.dnl_max_code, "dnl_min_code": result.dnl_min_code,
              "inl_max_transition": result.inl_max_transition, "inl_min_transition": result.inl_min_transition,
              "missing_codes": len(result.missing_codes), "total_hits": len(codes),
              "inner_hits": int(result.hits[1:-1].sum())}
    return values, result


def disagreements(values, result, codes):
    return [name for name, _, _, agrees in bist_check.compare(values, result, codes) if not agrees]


@pytest.fixture(scope="module")
def bench_program(tmp_path_factory):
    return bist_check.compile_bench(tmp_path_factory.mktemp("bist"))


def test_known_ramp_through_the_bench(bench_program, tmp_path):
    path = known_ramp(tmp_path / "known.codes")
    codes = linearity.read_codes(path)
    bench = bist_check.parse(bist_check.run_bench(bench_program, path))
    bist_check.check_run(bench, codes)
    assert (bench["dnl_max_lsb"], bench["dnl_max_code"]) == (0.5, 40)
    assert (bench["dnl_min_lsb"], bench["dnl_min_code"]) == (-0.5, 41)
    assert (bench["inl_max_lsb"], bench["inl_max_transition"]) == (0.5, 41)
    assert (bench["inl_min_lsb"], bench["inl_min_transition"]) == (0.0, 1)
    assert bench["offset_lsb"] == 0.25
    assert bench["total_hits"] == len(codes) == 136 * 32
    assert bench["inner_hits"] == 126 * 32
    assert bench["missing_codes"] == 0
    result = linearity.histogram_linearity(codes)
    assert disagreements(bench, result, codes) == []


def test_garbled_bench_output_fails():
    with pytest.raises(bist_check.CheckError, match="unreadable"):
        bist_check.parse((CASES / "bist_garbled.log").read_text())


def test_missing_bench_line_fails():
    with pytest.raises(bist_check.CheckError, match="inl_max_transition"):
        bist_check.parse((CASES / "bist_missing_line.log").read_text())


def test_bench_error_fails():
    text = (CASES / "bist_missing_line.log").read_text() + "bench_error: done not raised within 2000 cycles\n"
    with pytest.raises(bist_check.CheckError, match="done not raised"):
        bist_check.parse(text)


@pytest.mark.parametrize("name, wrong", [("unknown_outputs", 1), ("done", 0), ("codes_read", 100), ("gating_errors", 1)])
def test_failed_run_fails(tmp_path, name, wrong):
    codes = linearity.read_codes(known_ramp(tmp_path / "known.codes"))
    values, _ = python_registers(codes)
    values[name] = wrong
    with pytest.raises(bist_check.CheckError, match=name.split("_")[0]):
        bist_check.check_run(values, codes)


@pytest.mark.parametrize("name", bist_check.LSB_VALUES)
@pytest.mark.parametrize("sign", [1, -1])
def test_two_steps_count_and_one_does_not(tmp_path, name, sign):
    codes = linearity.read_codes(known_ramp(tmp_path / "known.codes"))
    values, result = python_registers(codes)
    assert disagreements(values, result, codes) == []
    values[name] = values[name] + sign * STEP
    assert disagreements(values, result, codes) == []
    values[name] = values[name] + sign * STEP
    assert disagreements(values, result, codes) == [name]


def test_swapped_sign_counts(tmp_path):
    codes = linearity.read_codes(known_ramp(tmp_path / "known.codes"))
    values, result = python_registers(codes)
    values["offset_lsb"] = -values["offset_lsb"]
    values["dnl_max_lsb"], values["dnl_min_lsb"] = values["dnl_min_lsb"], values["dnl_max_lsb"]
    assert disagreements(values, result, codes) == ["dnl_max_lsb", "dnl_min_lsb", "offset_lsb"]


@pytest.mark.parametrize("name, code", [("dnl_max_code", 41), ("dnl_min_code", 40), ("inl_max_transition", 40),
                                        ("inl_min_transition", 41), ("dnl_max_code", 0), ("dnl_min_code", 127)])
def test_wrong_position_counts(tmp_path, name, code):
    codes = linearity.read_codes(known_ramp(tmp_path / "known.codes"))
    values, result = python_registers(codes)
    values[name] = code
    assert disagreements(values, result, codes) == [name]


def test_tied_position_agrees(tmp_path):
    # every inner INL but that of transition 41 is zero, so any of them is a worst minimum
    codes = linearity.read_codes(known_ramp(tmp_path / "known.codes"))
    values, result = python_registers(codes)
    values["inl_min_transition"] = 90
    assert disagreements(values, result, codes) == []


@pytest.mark.parametrize("name", ["total_hits", "inner_hits", "missing_codes", "overflow", "saturated"])
def test_count_off_by_one_counts(tmp_path, name):
    codes = linearity.read_codes(known_ramp(tmp_path / "known.codes"))
    values, result = python_registers(codes)
    values[name] += 1
    assert disagreements(values, result, codes) == [name]


def test_saturated_code_is_expected(tmp_path):
    shift = np.zeros(127)
    shift[60:] += 4.0                                  # code 60 spans 5 LSB, 320 hits
    codes = linearity.read_codes(bist_check.quantized_ramp(tmp_path / "wide.codes", shift=shift, sigma=0.0))
    values, result = python_registers(codes)
    assert [pair[2] for pair in bist_check.compare(values, result, codes) if pair[0] == "saturated"] == [1]


@pytest.mark.parametrize("case", ["linearity_garbled.codes", "linearity_empty.codes", "no_such.codes"])
def test_bad_code_file_fails_the_check(case, tmp_path, capsys):
    assert bist_check.main([str(CASES / case), "--build", str(tmp_path)]) == 1
    assert "bist_check:" in capsys.readouterr().err


def test_offset_at_the_register_limit(bench_program):
    # 20 hits of code 0, 100 of code 64 and 2000 of code 127: S = 100 and h_127 - h_0 holds at 1023
    path = CASES / "bist_clipped_offset.codes"
    bench = bist_check.parse(bist_check.run_bench(bench_program, path))
    bist_check.check_run(bench, linearity.read_codes(path))
    assert bench["offset_lsb"] == 32767 / 256
    assert bench["saturated"] == 1
    assert (bench["dnl_max_lsb"], bench["dnl_max_code"]) == (125.0, 64)
    assert (bench["inl_max_lsb"], bench["inl_max_transition"]) == (62.0, 65)
    assert (bench["inl_min_lsb"], bench["inl_min_transition"]) == (-63.0, 64)
    assert (bench["missing_codes"], bench["inner_hits"], bench["total_hits"]) == (125, 100, 2120)


def test_fast_ramp_overflows_the_cache(bench_program, tmp_path):
    path = bist_check.quantized_ramp(tmp_path / "fast.codes", sigma=0.0, hits_per_lsb=4)
    bench = bist_check.parse(bist_check.run_bench(bench_program, path))
    assert bench["overflow"] == 1
    codes = linearity.read_codes(path)
    assert "overflow" in disagreements(bench, linearity.histogram_linearity(codes), codes)
