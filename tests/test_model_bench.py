import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402

IDEAL_TAPS = list(0.6 + 0.01875 * np.arange(33))


def parameters(**changes):
    params = {
        "taps_v": IDEAL_TAPS, "flash_taps_v": IDEAL_TAPS, "segment_sigma": 0.0, "flash_segment_sigma": 0.0,
        "residue": [{"gain": 4.0, "offset_v": 0.0, "settling_error": 0.0} for _ in range(8)],
        "residue_gain_sigma": 0.0, "residue_offset_common_sigma_v": 0.0, "residue_offset_range_sigma_v": 0.0,
        "comparator_offset_v": 0.0, "comparator_offset_sigma_v": 0.0,
        "sampled_noise_v": 0.0, "ra_noise_v": 0.0, "comparator_noise_v": 0.0,
    }
    params.update(changes)
    return params


def test_ladder_keeps_its_ends_and_moves_by_the_running_sum():
    rng = np.random.default_rng(1)
    taps = model_bench.ladder(IDEAL_TAPS, 0.01 * rng.standard_normal(32))
    assert taps[0] == pytest.approx(0.6) and taps[-1] == pytest.approx(1.2)
    assert np.all(np.diff(taps) > 0)
    assert np.std(np.diff(taps)) / 0.01875 == pytest.approx(0.01, rel=0.35)
    assert np.allclose(model_bench.ladder(IDEAL_TAPS, np.zeros(32)), IDEAL_TAPS)


def test_sigma_sets_the_spread_of_the_offsets():
    offsets = np.concatenate([model_bench.draw(parameters(comparator_offset_sigma_v=2e-3), seed)["fine_offset"]
                              for seed in range(40)])
    assert np.std(offsets) == pytest.approx(2e-3, rel=0.1)


def test_common_offset_moves_every_range_alike():
    values = model_bench.draw(parameters(residue_offset_common_sigma_v=0.02), 5)
    assert np.ptp(values["offset"]) == pytest.approx(0.0, abs=1e-12) and abs(values["offset"][0]) > 1e-4
    values = model_bench.draw(parameters(residue_offset_range_sigma_v=0.02), 5)
    assert np.ptp(values["offset"]) > 1e-3


def test_term_left_out_is_ideal():
    values = model_bench.draw(parameters(comparator_offset_v=5e-3, residue_gain_sigma=0.01), 3, terms=("systematic",))
    assert np.allclose(values["gain"], 4.0) and np.allclose(values["offset"], 0.0)
    assert np.allclose(values["fine_offset"], 5e-3)
    values = model_bench.draw(parameters(comparator_offset_v=5e-3), 3, terms=("residue",))
    assert np.allclose(values["fine_offset"], 0.0)


def test_a_seed_gives_the_same_mismatch_whatever_the_terms():
    params = parameters(comparator_offset_sigma_v=2e-3, segment_sigma=0.01)
    alone = model_bench.draw(params, 7, terms=("comparator",))
    together = model_bench.draw(params, 7)
    assert np.allclose(alone["fine_offset"], together["fine_offset"])


def test_worst_picks_either_order():
    first = {"seed": 1, "dnl_lsb": 0.2, "inl_lsb": 0.5, "sndr_db": 43.0}
    second = {"seed": 2, "dnl_lsb": 0.4, "inl_lsb": 0.3, "sndr_db": 41.0}
    for results in ([first, second], [second, first]):
        worst = model_bench.worst(results)
        assert (worst["dnl_lsb"], worst["dnl_seed"]) == (0.4, 2)
        assert (worst["inl_lsb"], worst["inl_seed"]) == (0.5, 1)
        assert (worst["sndr_db"], worst["sndr_seed"]) == (41.0, 2)


def test_non_finite_parameter_fails(tmp_path):
    values = model_bench.draw(parameters(), 1)
    values["gain"] = np.array([4.0] * 7 + [np.nan])
    with pytest.raises(model_bench.ModelError):
        model_bench.write_parameters(tmp_path / "bad.params", values)


def test_inputs_are_symmetric_and_coherent():
    ramp = model_bench.ramp_samples()
    assert ramp[0] == pytest.approx(-ramp[-1]) and ramp[-1] > 0.6
    sine = model_bench.sine_samples()
    spectrum = np.abs(np.fft.rfft(sine))
    assert np.argmax(spectrum) == 1229
    assert 1229 / 4096 * 10e6 == pytest.approx(3.0e6, rel=1e-3)


def test_ideal_model_is_an_ideal_quantizer(tmp_path):
    binary = model_bench.compile_model(tmp_path)
    result = model_bench.run_draw(binary, tmp_path, parameters(), 1)
    assert result["dnl_lsb"] < 0.05 and result["inl_lsb"] < 0.05 and result["missing_codes"] == 0
    assert result["sndr_db"] == pytest.approx(6.02 * 7 + 1.76, abs=0.3)


def test_gain_error_shows_in_dnl(tmp_path):
    binary = model_bench.compile_model(tmp_path)
    low_gain = [{"gain": 4.0 * 50 / 60, "offset_v": 0.0, "settling_error": 0.0} for _ in range(8)]
    result = model_bench.run_draw(binary, tmp_path, parameters(residue=low_gain), 1)
    assert result["dnl_lsb"] > 0.99 and result["missing_codes"] > 0     # codes lost at each range boundary


def test_missing_parameter_file_fails(tmp_path):
    binary = model_bench.compile_model(tmp_path)
    with pytest.raises(model_bench.ModelError):
        model_bench.convert(binary, tmp_path / "absent.params", [0.0, 0.1], tmp_path / "codes.txt")


def test_model_codes_holds_to_the_missing_code_it_was_told(tmp_path):
    import model_codes
    ideal = tmp_path / "ideal.params"
    model_bench.write_parameters(ideal, model_bench.draw(parameters(), 1))
    assert model_codes.main(["--out", str(tmp_path / "codes"), str(ideal)]) == 0
    assert model_codes.main(["--out", str(tmp_path / "codes"), "--missing", str(ideal)]) == 1
    assert model_codes.main(["--out", str(tmp_path / "codes"), str(tmp_path / "absent.params")]) == 1


def test_end_transition_pulled_past_two_lsb_is_measured(tmp_path):
    """A low residue gain with an RA offset of -60 mV at its output leaves code 127 short of a
    2 LSB over-range; the model bench's wider ramp still reaches it, and the figures show the fault."""
    binary = model_bench.compile_model(tmp_path)
    faulty = [{"gain": 4.0 * 50 / 60, "offset_v": -0.06, "settling_error": 0.0} for _ in range(8)]
    short = model_bench.convert(binary, None, model_bench.ramp_samples(), tmp_path / "short.txt")
    assert short.max() == 127                                     # the ideal model reaches it
    values = model_bench.draw(parameters(residue=faulty), 1)
    model_bench.write_parameters(tmp_path / "faulty.params", values)
    short = model_bench.convert(binary, tmp_path / "faulty.params", model_bench.ramp_samples(), tmp_path / "short.txt")
    assert short.max() < 127
    result = model_bench.run_draw(binary, tmp_path, parameters(residue=faulty), 1)
    assert result["dnl_lsb"] > 0.99 and result["inl_lsb"] > 0.75 and result["missing_codes"] > 0
