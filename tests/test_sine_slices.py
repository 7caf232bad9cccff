import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import ramp_error  # noqa: E402
import ramp_slices  # noqa: E402
import sine_slices  # noqa: E402


@pytest.fixture
def signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")


def test_sine_slice_deck(tmp_path, signoff):
    sine_slices.sine_deck(tmp_path, 100e-9, 2, 32, 16, 4)
    deck = (tmp_path / "run.sp").read_text()
    assert deck.startswith("* sine slice 3 of 4, samples 32 to 47\n")
    assert ".param period=1e-07 warmup=2 conversions=16 first_sample=32" in deck
    assert "sine_amplitude=0.595312500 sine_frequency=2968750 sine_phase=2.8125" in deck
    assert ".param sine_origin={tstart - first_sample*period}" in deck
    assert re.findall(r"(?m)^vramp .*$", deck) == [
        "vramp vramp 0 sin(0 {sine_amplitude} {sine_frequency} 0 0 {sine_phase - 360*sine_frequency*sine_origin})"]
    assert "Held at -FS" not in deck
    assert re.search(r"(?m)^save .* xdut\.busp xdut\.busn$", deck)
    assert re.search(r"(?m)^wrdata ramp\.dat .* bus$", deck)
    assert "print sine_origin" in deck
    assert "../spice/" not in deck and '.include "/run/cells.spice"' in deck


def test_over_range_inputs_each_followed_by_a_code_centre():
    levels = sine_slices.overrange_levels()
    assert levels[0::2] == [0.62, -0.62, 0.75, -0.75, 0.9, -0.9]
    inside = np.array(levels[1::2])
    assert np.all(np.abs(inside) < 0.6)
    assert np.array_equal(ramp_error.ideal_code(inside), sine_slices.FOLLOWERS)
    assert np.array_equal(ramp_error.ideal_code(inside + 0.49 * ramp_error.LSB), sine_slices.FOLLOWERS)
    assert np.array_equal(ramp_error.ideal_code(inside - 0.49 * ramp_error.LSB), sine_slices.FOLLOWERS)


def test_steps_fall_in_the_amp_phase_before_their_conversion():
    source = sine_slices.step_source([0.0, 0.0, 0.62, -0.2])
    assert source == ("vramp vramp 0 pwl(0 0.000000000 {tsample+1.3*period} 0.000000000 {tsample+1.3*period+1n} "
                      "0.620000000 {tsample+2.3*period} 0.620000000 {tsample+2.3*period+1n} -0.200000000 "
                      "{tstop} -0.200000000)")


def test_over_range_deck(tmp_path, signoff):
    sine_slices.overrange_deck(tmp_path, 100e-9, 2, [0.9, 0.0046875])
    deck = (tmp_path / "run.sp").read_text()
    assert ".param period=1e-07 warmup=2 conversions=2" in deck
    assert "{tsample+2.3*period+1n} 0.004687500" in deck


def test_a_changed_ramp_bench_is_refused(monkeypatch):
    monkeypatch.setattr(ramp_slices, "bench_body", lambda: "vdd vdd 0 {vdd}\n")
    with pytest.raises(ramp_error.MeasureError):
        sine_slices.sine_deck(pathlib.Path("/nonexistent"), 100e-9, 2, 0, 16, 4)


def test_slices_must_split_the_record(tmp_path):
    with pytest.raises(ramp_error.MeasureError):
        sine_slices.sine(tmp_path, 100e-9, 3, 2)
