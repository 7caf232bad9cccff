import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import linearity  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
TOP = 127
IDEAL_SNDR = 6.02 * 7 + 1.76


def ramp_codes(shift=None, hits_per_lsb=64, over_range=4):
    """Codes of a ramp in LSB from -over_range to 128 + over_range through a quantizer whose
    transition into code k sits at k + shift[k]."""
    thresholds = np.arange(1, TOP + 1, dtype=float)
    for code, amount in (shift or {}).items():
        thresholds[code - 1] += amount
    count = (TOP + 1 + 2 * over_range) * hits_per_lsb
    ramp = -over_range + (np.arange(count) + 0.5) / hits_per_lsb
    return np.searchsorted(thresholds, ramp, side="right")


def sine_codes(amplitude=63.999, count=8192, cycles=383):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.1
    return np.clip(np.floor(64 + amplitude * np.sin(phase)), 0, TOP).astype(int)


def write(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


# RAMP

def test_ideal_ramp_is_flat():
    result = linearity.histogram_linearity(ramp_codes())
    assert result.mean_hits == 64
    assert result.dnl_lsb < 1 / 64
    assert result.inl_lsb < 1 / 64
    assert result.offset_lsb == 0
    assert result.missing_codes == []
    assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[TOP])
    assert result.inl[1] == 0 and result.inl[TOP] == 0


def test_half_lsb_wider_code_and_its_neighbour():
    result = linearity.histogram_linearity(ramp_codes({41: 0.5}))
    assert result.dnl[40] == pytest.approx(0.5, abs=1e-9)
    assert result.dnl[41] == pytest.approx(-0.5, abs=1e-9)
    assert result.inl[41] == pytest.approx(0.5, abs=1e-9)
    assert result.inl[40] == pytest.approx(0.0, abs=1e-9)
    assert result.inl[42] == pytest.approx(0.0, abs=1e-9)
    assert (result.dnl_max_code, result.dnl_min_code, result.inl_max_transition) == (40, 41, 41)


def test_half_lsb_wider_code_shifts_the_inl_above_it():
    # transitions 41 and up move by half an LSB, so the inner codes span 126.5 LSB
    result = linearity.histogram_linearity(ramp_codes({k: 0.5 for k in range(41, TOP + 1)}))
    mean = 64 * 126.5 / 126
    assert result.dnl[40] == pytest.approx(96 / mean - 1, abs=1e-9)
    assert result.dnl[40] == pytest.approx(0.494, abs=0.001)
    assert result.inl[41] == pytest.approx(96 / mean - 1 - 39 * (1 - 64 / mean), abs=1e-9)
    assert result.inl[TOP] == 0
    assert result.dnl_max_code == 40


@pytest.mark.parametrize("shift, offset", [(-0.25, 0.25), (0.5, -0.5)])
def test_offset_sign_and_size(shift, offset):
    result = linearity.histogram_linearity(ramp_codes({k: shift for k in range(1, TOP + 1)}))
    assert result.offset_lsb == pytest.approx(offset, abs=1e-9)
    assert result.dnl_lsb < 1e-9


@pytest.mark.parametrize("wide, narrow", [(20, 90), (90, 20)])
def test_unequal_dnl_worsts_either_order(wide, narrow):
    # 1.3 and 0.6 LSB codes and a third at 1.1 keep the mean at one LSB
    widths = np.ones(TOP + 1)
    widths[wide], widths[narrow], widths[60] = 1.3, 0.6, 1.1
    thresholds = 1 + np.concatenate([[0.0], np.cumsum(widths[1:TOP])])
    shift = {k: thresholds[k - 1] - k for k in range(1, TOP + 1)}
    result = linearity.histogram_linearity(ramp_codes(shift, hits_per_lsb=100))
    assert result.dnl_max == pytest.approx(0.3, abs=1e-9)
    assert result.dnl_min == pytest.approx(-0.4, abs=1e-9)
    assert (result.dnl_max_code, result.dnl_min_code) == (wide, narrow)
    assert result.dnl_lsb == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("high, low", [(30, 100), (100, 30)])
def test_unequal_inl_worsts_either_order(high, low):
    result = linearity.histogram_linearity(ramp_codes({high: 0.3, low: -0.4}, hits_per_lsb=100))
    assert result.inl_max == pytest.approx(0.3, abs=1e-9)
    assert result.inl_min == pytest.approx(-0.4, abs=1e-9)
    assert (result.inl_max_transition, result.inl_min_transition) == (high, low)
    assert result.inl_lsb == pytest.approx(0.4, abs=1e-9)


def test_missing_code():
    result = linearity.histogram_linearity(ramp_codes({51: -1.0}))
    assert result.missing_codes == [50]
    assert result.dnl[50] == -1
    assert result.dnl_min_code == 50


def test_ramp_short_of_an_end_fails():
    codes = ramp_codes()
    with pytest.raises(linearity.MeasureError, match="over-range"):
        linearity.histogram_linearity(codes[codes < TOP])


# SINE

def test_ideal_full_scale_sine():
    assert linearity.sndr_db(sine_codes()) == pytest.approx(IDEAL_SNDR, abs=0.2)


def test_half_scale_sine_loses_six_db():
    assert linearity.sndr_db(sine_codes(amplitude=32)) == pytest.approx(IDEAL_SNDR - 6.02, abs=0.3)


def test_known_harmonic_and_nyquist_tone():
    index = np.arange(4096)
    carrier = np.sin(2 * np.pi * 101 * index / 4096)
    assert linearity.sndr_db(carrier + 0.01 * np.sin(2 * np.pi * 303 * index / 4096)) == pytest.approx(40.0, abs=1e-6)
    # a tone at Nyquist holds its whole power in one bin
    assert linearity.sndr_db(carrier + 0.01 * (-1.0) ** index) == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=1e-6)


def test_given_signal_bin():
    index = np.arange(1024)
    record = np.sin(2 * np.pi * 37 * index / 1024) + 0.1 * np.sin(2 * np.pi * 111 * index / 1024)
    assert linearity.sndr_db(record) == pytest.approx(20.0, abs=1e-6)
    assert linearity.sndr_db(record, signal_bin=111) == pytest.approx(-20.0, abs=1e-6)


# CODE FILES AND COMMAND LINE

def test_command_line_ramp(tmp_path, capsys):
    path = write(tmp_path / "ramp.codes", ramp_codes({41: 0.5, 51: -1.0}))
    assert linearity.main(["ramp", str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "dnl_lsb = 1.0000", "inl_lsb = 1.0000", "offset_lsb = 0.0000", "missing_codes = 1"]


def test_command_line_sine(tmp_path, capsys):
    path = write(tmp_path / "sine.codes", sine_codes())
    assert linearity.main(["sine", str(path)]) == 0
    (line,) = capsys.readouterr().out.splitlines()
    name, value = line.split(" = ")
    assert name == "sndr_db" and float(value) == pytest.approx(IDEAL_SNDR, abs=0.2)


@pytest.mark.parametrize("case", ["linearity_empty.codes", "linearity_garbled.codes",
                                  "linearity_out_of_range.codes", "linearity_blank_line.codes",
                                  "linearity_missing.codes"])
def test_bad_code_file_fails(case, capsys):
    path = CASES / case
    assert path.exists() or case == "linearity_missing.codes"
    with pytest.raises(linearity.MeasureError):
        linearity.read_codes(path)
    assert linearity.main(["ramp", str(path)]) == 1
    assert "linearity:" in capsys.readouterr().err
