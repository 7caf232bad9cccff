import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import ramp_error  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 100e-9
VDD = 1.8


def synthetic(conversions=30, offset=None, step=0.25e-9, sample_at=25e-9, slope=None):
    """A ramp run whose words are the ideal codes, plus offset[k] for conversion k."""
    time = np.arange(0, (conversions + 2) * PERIOD, step)
    slope = slope if slope is not None else 1.2 / (conversions * PERIOD)
    start = -0.6 + 0.37 * ramp_error.LSB   # keeps every instant off a code edge
    vin = start + slope * time
    edge = VDD * np.clip((sample_at - time % PERIOD) / 1e-9 + 0.5, 0.0, 1.0)   # 1 ns fall centred on the instant
    ph1e = np.where(time < conversions * PERIOD, edge, 0.0)
    instants = np.arange(conversions) * PERIOD + sample_at
    codes = ramp_error.ideal_code(start + slope * instants)
    if offset is not None:
        codes = np.clip(codes + np.asarray(offset), 0, 127)
    word = np.zeros_like(time, dtype=int)
    for instant, code in zip(instants, codes):
        word[(time >= instant + 0.75 * PERIOD) & (time < instant + 1.75 * PERIOD)] = code
    data = {"time": time, "vin": vin, "ph1e": ph1e, "supply": np.full_like(time, VDD)}
    for bit in range(7):
        data[f"d{bit}"] = VDD * ((word >> bit) & 1)
    return data


def write(path, data):
    names = ramp_error.COLUMNS
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")


def test_ideal_codes_at_the_ends_and_a_known_point():
    assert list(ramp_error.ideal_code(np.array([-0.7, -0.6, -0.6 + 1.5 * ramp_error.LSB, 0.0, 0.5999, 0.7]))) == [0, 0, 1, 64, 127, 127]


def test_perfect_ramp_has_no_error():
    _, _, ideal, code = ramp_error.ramp_errors(synthetic(), warmup=2)
    assert len(code) == 28
    assert np.array_equal(ideal, code)


@pytest.mark.parametrize("shift", [1, -2])
def test_error_keeps_its_size_either_sign(shift):
    offset = np.zeros(30, dtype=int)
    offset[12] = shift
    _, _, ideal, code = ramp_error.ramp_errors(synthetic(offset=offset), warmup=2)
    assert np.max(np.abs(code - ideal)) == abs(shift)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_worst_is_found_in_either_order(order, tmp_path, capsys):
    offset = np.zeros(30, dtype=int)
    offset[8], offset[20] = order
    write(tmp_path / "ramp.dat", synthetic(offset=offset))
    assert ramp_error.main([str(tmp_path / "ramp.dat"), "--warmup", "2", "--conversions", "25"]) == 0
    assert "max_error_lsb = 3" in capsys.readouterr().out


def test_sampling_on_the_falling_edge():
    # The input moves 4 LSB during the track phase, so a rising-edge instant would be off by 4 codes.
    slope = 4 * ramp_error.LSB / 25e-9
    data = synthetic(conversions=6, slope=slope)
    instants, _, ideal, code = ramp_error.ramp_errors(data, warmup=0)
    assert np.allclose(instants % PERIOD, 25e-9, atol=0.5e-9)
    assert np.array_equal(ideal, code)


def test_lsb_is_the_full_scale_over_128():
    assert ramp_error.LSB == pytest.approx(9.375e-3)
    assert ramp_error.ideal_code(np.array([-0.6 + 64.5 * 9.375e-3]))[0] == 64


def test_too_few_conversions_fail(tmp_path):
    write(tmp_path / "ramp.dat", synthetic(conversions=30))
    assert ramp_error.main([str(tmp_path / "ramp.dat"), "--warmup", "2", "--conversions", "100"]) == 1


def test_missing_file_fails(tmp_path):
    assert ramp_error.main([str(tmp_path / "absent.dat")]) == 1


@pytest.mark.parametrize("case", ["ramp_garbled.dat", "ramp_no_supply.dat"])
def test_bad_files_fail(case):
    with pytest.raises(ramp_error.MeasureError):
        ramp_error.load(CASES / case)
    assert ramp_error.main([str(CASES / case)]) == 1


@pytest.mark.parametrize("error, expected", [
    ([3, 2, 0, 0, 1, 0, 0, 0], 2),
    ([0, 3, 0, 0, 0, 0, 0, 0], 2),
    ([0, 0, 0, 0, 0, 0, 0, 0], 0),
    ([0, 0, 0, 0, 0, 0, 0, 2], 8),
    ([2, 0, 0, 0, 0, 0, 0, 0, 2, 0, 0], 11),
])
def test_conversions_to_valid(error, expected):
    assert ramp_error.conversions_to_valid(error) == expected


def test_startup_figure_printed(tmp_path, capsys):
    offset = np.zeros(30, dtype=int)
    offset[:4] = [5, -3, 2, 0]
    write(tmp_path / "startup.dat", synthetic(offset=offset))
    assert ramp_error.main([str(tmp_path / "startup.dat"), "--warmup", "0", "--conversions", "20", "--startup"]) == 0
    assert "conversions_to_valid = 3" in capsys.readouterr().out


def inside(code, fraction):
    """An input that sits the given fraction of an LSB above the lower edge of code."""
    return -0.6 + (code + fraction) * ramp_error.LSB


def test_transition_shift_of_a_word_one_code_low_and_one_high():
    # 0.375 LSB inside code 64: reading 63 moves the 63/64 edge up by at least 0.375,
    # reading 65 moves the 64/65 edge down by at least 0.625
    vin = np.array([inside(64, 0.375), inside(64, 0.375), inside(64, 0.375)])
    shift = ramp_error.transition_shift(vin, np.array([63, 64, 65]))
    assert shift == pytest.approx([0.375, 0.0, 0.625])


def test_transition_shift_of_a_word_two_codes_off():
    shift = ramp_error.transition_shift(np.array([inside(20, 0.25)]), np.array([18]))
    assert shift == pytest.approx([1.25])


@pytest.mark.parametrize("order", [(63, 65), (65, 63)])
def test_worst_transition_shift_in_either_order(order, capsys):
    vin = np.array([inside(64, 0.1), inside(40, 0.5), inside(64, 0.1)])
    code = np.array([order[0], 40, order[1]])
    ramp_error.report(vin, ramp_error.ideal_code(vin), code)
    assert "transition_shift_lsb = 0.900" in capsys.readouterr().out


def test_transition_shift_needs_one_code_an_input():
    with pytest.raises(ramp_error.MeasureError):
        ramp_error.transition_shift(np.zeros(3), np.zeros(2, dtype=int))
