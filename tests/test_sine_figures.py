import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ramp_error  # noqa: E402
import sine_figures  # noqa: E402
from test_ramp_error import PERIOD, synthetic  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
FREQUENCY = sine_figures.CYCLES / (sine_figures.SAMPLES * PERIOD)
SAMPLE = np.arange(sine_figures.SAMPLES)


def tone(bin_, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * SAMPLE / sine_figures.SAMPLES + phase)


# SINAD

def test_sine_with_known_distortion_and_noise():
    record = 64 + tone(19, 30, 0.3) + tone(7, 3, 1.1) + tone(5, 1.5, -0.4)
    expected = 10 * math.log10(30**2 / (3**2 + 1.5**2))                  # 19.49 dB
    assert sine_figures.sinad_db(record) == pytest.approx(expected, abs=1e-9)


def test_signal_is_taken_from_its_own_bin():
    record = tone(19, 1.0) + tone(3, 2.0)
    assert sine_figures.sinad_db(record) == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_ideal_quantizer_on_the_full_scale_sine():
    vin = sine_figures.AMPLITUDE * np.sin(2 * np.pi * sine_figures.CYCLES * SAMPLE / sine_figures.SAMPLES
                                          + sine_figures.PHASE)
    codes = ramp_error.ideal_code(vin)
    assert codes.min() == 0 and codes.max() == 127

    # the same figure from a least-squares fit of the sine in time
    angle = 2 * np.pi * sine_figures.CYCLES * SAMPLE / sine_figures.SAMPLES
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    error = codes - basis @ fit
    expected = 10 * math.log10((fit[0]**2 + fit[1]**2) / 2 / np.mean(error**2))

    assert sine_figures.sinad_db(codes) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(6.02 * 7 + 1.76, abs=1.0)


def test_incoherent_or_short_records_fail():
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.sinad_db(np.arange(76) % 7, cycles=19)
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.sinad_db([1, 2, 3], cycles=1)
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.sinad_db(tone(19, 1.0))             # no noise


# TRACKING LAG

@pytest.mark.parametrize("delay", [0.8e-9, -0.8e-9, 3.1e-9])
def test_lag_of_a_delayed_bus_either_sign(delay):
    times = SAMPLE * PERIOD + 2.4e-9
    bus = 0.97 * sine_figures.ideal_input(times - delay, sine_figures.AMPLITUDE, FREQUENCY, sine_figures.PHASE) + 2e-3
    found, gain, offset = sine_figures.tracking_lag(times, bus, sine_figures.AMPLITUDE, FREQUENCY, sine_figures.PHASE)
    assert found == pytest.approx(delay, abs=1e-15)
    assert gain == pytest.approx(0.97, abs=1e-12)
    assert offset == pytest.approx(2e-3, abs=1e-12)


def test_lag_needs_a_sine_on_the_bus():
    times = SAMPLE * PERIOD
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.tracking_lag(times, np.zeros_like(times), sine_figures.AMPLITUDE, FREQUENCY, 0.0)
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.tracking_lag(times, np.full_like(times, np.nan), sine_figures.AMPLITUDE, FREQUENCY, 0.0)
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.tracking_lag(times[:10], np.ones(9), sine_figures.AMPLITUDE, FREQUENCY, 0.0)


def test_samples_must_follow_one_another():
    times = SAMPLE * PERIOD + 3e-9
    assert np.array_equal(sine_figures.sample_numbers(times, PERIOD), SAMPLE)
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.sample_numbers(np.concatenate([times[16:32], times[:16]]), PERIOD)
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.sample_numbers(times + PERIOD, PERIOD)


# SLICE FILES

def write_slice(folder, origin="-1.345000000000e-06"):
    data = synthetic(conversions=20)
    data["bus"] = 0.5 * data["vin"]
    names = ramp_error.COLUMNS + ["bus"]
    np.savetxt(folder / "ramp.dat", np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")
    (folder / "run.log").write_text(f"sine_origin = {origin}\nTotal elapsed time (seconds) = 812.5\n")
    return data


def test_slice_gives_sine_times_and_the_bus(tmp_path):
    data = write_slice(tmp_path)
    times, vin, code, bus = sine_figures.read_slice(tmp_path / "ramp.dat", tmp_path / "run.log", 2)
    instants = np.arange(2, 20) * PERIOD + 25e-9
    instants = instants[instants + 1.25 * PERIOD <= data["time"][-1]]
    assert times == pytest.approx(instants + 1.345e-6, abs=1e-12)
    assert bus == pytest.approx(0.5 * vin, abs=1e-9)
    assert np.array_equal(code, ramp_error.ideal_code(vin))


@pytest.mark.parametrize("name", ["ramp.dat", "run.log"])
def test_missing_slice_file_fails(tmp_path, name):
    write_slice(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.read_slice(tmp_path / "ramp.dat", tmp_path / "run.log", 2)


def test_garbled_data_fails(tmp_path):
    write_slice(tmp_path)
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.read_slice(CASES / "sine_garbled.dat", tmp_path / "run.log", 2)


def test_data_without_the_bus_fails(tmp_path):
    write_slice(tmp_path)
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.read_slice(CASES / "ramp_no_supply.dat", tmp_path / "run.log", 2)
    text = (tmp_path / "ramp.dat").read_text().replace(" bus\n", " other\n", 1)
    (tmp_path / "ramp.dat").write_text(text)
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.read_slice(tmp_path / "ramp.dat", tmp_path / "run.log", 2)


@pytest.mark.parametrize("origin", ["nan", "soon", "1e-7\nsine_origin = 2e-7"])
def test_garbled_origin_fails(tmp_path, origin):
    write_slice(tmp_path, origin)
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.read_slice(tmp_path / "ramp.dat", tmp_path / "run.log", 2)


def test_log_without_origin_fails(tmp_path):
    write_slice(tmp_path)
    with pytest.raises(ramp_error.MeasureError):
        sine_figures.read_slice(tmp_path / "ramp.dat", CASES / "sine_no_origin.log", 2)
