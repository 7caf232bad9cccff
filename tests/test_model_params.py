import math
import os
import pathlib
import stat
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import model_params  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
IDEAL_TAPS = [0.6 + k * 0.6 / 32 for k in range(33)]


def residue_log(name="model_params_residue.log"):
    return (CASES / name).read_text()


# LOG PARSING

def test_figures_of_a_residue_log():
    figures = model_params.read_run(residue_log(), 0, model_params.residue_names((0, 1)))
    assert figures["tap_30"] == pytest.approx(1.1625)
    assert figures["out_0"] == pytest.approx(-0.2412)
    assert figures["vin_3"] == pytest.approx(-0.31875)


def test_residue_ranges_from_a_log():
    figures = model_params.read_run(residue_log(), 0, model_params.residue_names((0, 1)))
    results = model_params.residue_results(figures, (0, 1), IDEAL_TAPS)
    assert results[0]["gain"] == pytest.approx(4.0)
    assert results[1]["gain"] == pytest.approx(3.96)
    assert results[0]["offset_v"] == pytest.approx(-0.0162)
    assert results[1]["offset_v"] == pytest.approx(-0.2262 + 3.96 * 0.05625)
    assert results[0]["settling_error"] == pytest.approx(0.002, rel=1e-3)
    assert results[1]["settling_error"] == pytest.approx(0.003, rel=1e-3)
    # the run's own taps are the ideal ones here
    assert model_params.residue_results(figures, (0, 1))[1]["offset_v"] == pytest.approx(-0.00345)


def test_a_garbled_value_fails():
    with pytest.raises(model_params.MeasureError, match="out_2"):
        model_params.read_run(residue_log("model_params_garbled.log"), 0, model_params.residue_names((0, 1)))


@pytest.mark.parametrize("text", [
    "out_0 = \n",
    "out_0 = nan\n",
    "out_0 = inf\n",
    "tap_2 = 0.6375\n",
])
def test_a_missing_or_non_finite_value_fails(text):
    with pytest.raises(model_params.MeasureError):
        model_params.read_figures(text, ["out_0"])


@pytest.mark.parametrize("line", [
    "Error: measure  out_2  find(AT) : out of interval",
    " meas tran tsel_3 when v(amps)=0.9000 rise=1 td=300.0n failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-07, timestep = 1.25e-18: trouble with node xres.sump",
    "noise simulation(s) aborted",
])
def test_an_ngspice_error_line_fails(line):
    with pytest.raises(model_params.MeasureError):
        model_params.read_run(residue_log() + line + "\n", 0, model_params.residue_names((0, 1)))


def test_a_failed_exit_fails():
    with pytest.raises(model_params.MeasureError, match="exited 1"):
        model_params.read_run(residue_log(), 1, model_params.residue_names((0, 1)))


# STATISTICS

def test_pooled_sigma_of_known_sets():
    assert model_params.pooled_sigma([[2, 4, 4, 4, 5, 5, 7, 9]]) == pytest.approx(math.sqrt(32 / 7))
    # each group about its own mean: two groups of squares 2 and 2 over 2 + 1 degrees of freedom
    assert model_params.pooled_sigma([[1, 2, 3], [10, 12]]) == pytest.approx(math.sqrt(4 / 3))
    with pytest.raises(model_params.MeasureError):
        model_params.pooled_sigma([[1.0]])


def test_rms_deviation_about_nominal():
    assert model_params.rms_deviation([1, -1, 3], 0) == pytest.approx(math.sqrt(11 / 3))
    assert model_params.rms_deviation([2.0, 4.0], [1.0, 5.0]) == pytest.approx(1.0)
    with pytest.raises(model_params.MeasureError):
        model_params.rms_deviation([], 0)


def test_segment_sigma_ignores_the_ladder_current():
    pattern = np.resize([1.01, 0.99], 32)
    sets = []
    for scale in (1.0, 1.1, 0.95):
        drops = 0.6 / 32 * scale * pattern
        sets.append(np.concatenate([[0.6], 0.6 + np.cumsum(drops)]))
    assert model_params.segment_sigma(sets, IDEAL_TAPS) == pytest.approx(0.01 * math.sqrt(32 / 31))
    with pytest.raises(model_params.MeasureError):
        model_params.segment_sigma([IDEAL_TAPS[:-1]], IDEAL_TAPS)


def test_segment_sigma_takes_each_segment_against_its_nominal_size():
    sizes = np.ones(32)
    sizes[[0, 1, 30, 31]] = 0.94                        # end segments drawn apart
    nominal = np.concatenate([[0.6], 0.6 + np.cumsum(0.6 / sizes.sum() * sizes)])
    pattern = np.resize([1.01, 0.99], 32)
    sets = [np.concatenate([[0.6], 0.6 + np.cumsum(0.6 / (sizes * pattern).sum() * sizes * pattern)])]
    sets.append(np.concatenate([[0.6], 0.6 + np.cumsum(0.6 / (sizes / pattern).sum() * sizes / pattern)]))
    assert model_params.segment_sigma(sets, nominal) == pytest.approx(0.01, rel=0.05)


def test_range_centres_and_inputs():
    assert model_params.range_centre(IDEAL_TAPS, 0) == pytest.approx(-0.525)
    assert model_params.range_centre(IDEAL_TAPS, 7) == pytest.approx(0.525)
    assert model_params.input_level(0, -1) == pytest.approx(-0.58125)
    assert model_params.input_level(7, 1) == pytest.approx(0.58125)


def test_residue_range_in_either_order():
    centre = 0.075
    low, high = centre - 0.05625, centre + 0.05625
    conversions = [(vin, 0.003 + 3.96 * (vin - centre)) for vin in (low, high)]
    low_point, high_point = [(vin, out, out * 0.998) for vin, out in conversions]
    for first, second in ((low_point, high_point), (high_point, low_point)):
        result = model_params.residue_range(first, second, centre)
        assert result["gain"] == pytest.approx(3.96)
        assert result["offset_v"] == pytest.approx(0.003)
        assert result["settling_error"] == pytest.approx(0.002)


def test_check_finite_finds_a_nested_nan():
    model_params.check_finite({"residue": [{"gain": 4.0}], "sigma": None})
    with pytest.raises(model_params.MeasureError, match="residue"):
        model_params.check_finite({"residue": [{"gain": float("nan")}]})


# HEADERS, DECKS AND STATES

def test_mismatch_header_sets_the_switch_and_seed():
    header = (CASES / "model_params_header.spice").read_text()
    text = model_params.mismatch_header(header, 1003)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_MM_SWITCH=0" not in text
    assert ".option seed=1003 reltol=1e-3 klu" in text
    assert ".param MC_PR_SWITCH=0" in text
    with pytest.raises(model_params.MeasureError):
        model_params.mismatch_header(header.replace("MC_MM_SWITCH", "MC_OTHER"), 1003)


def test_noise_header_replaces_klu():
    header = (CASES / "model_params_header.spice").read_text()
    text = model_params.noise_header(header)
    assert ".option seed=1 reltol=1e-3 sparse xtrtol=7" in text and "klu" not in text
    assert "sparse" in model_params.noise_header(header.replace(" klu", ""))
    assert model_params.header_param(header, "vdd") == pytest.approx(1.62)
    assert model_params.header_temperature(header) == pytest.approx(-20)


def test_residue_deck_selects_and_inputs(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    sequence = model_params.residue_levels(model_params.residue_sequence((0, 7), warmup=0))
    deck = model_params.residue_deck("/run/header.spice", sequence, 1.8, state="/run/settle/state.ic", previous=3)
    assert '.include "/run/header.spice"' in deck and '.include "/run/cells.spice"' in deck
    assert '.include "/run/settle/state.ic"' in deck and "../spice/" not in deck
    assert "vsel3 selin3 0 pwl(0.0000n {vdd} 0.2000n 0)" in deck
    assert "vsel0 selin0 0 pwl(0.0000n 0 37.5000n 0 37.7000n {vdd} 200.0000n {vdd} 200.2000n 0)" in deck
    assert "vsel7 selin7 0 pwl(0.0000n 0 237.5000n 0 237.7000n {vdd})" in deck
    assert "vsel5 selin5 0 0" in deck
    assert "vdiff vdiff 0 pwl(0.0000n -0.581250 50.0000n -0.581250 51.0000n -0.468750" in deck
    assert "tran 1n 400.0n" in deck
    assert "meas tran tstrf_3 when v(strfo)=0.9000 rise=1 td=300.0n" in deck


def test_read_state_takes_the_last_point():
    state = model_params.read_state((CASES / "model_params_state.raw").read_text())
    assert state["v(vcmi)"] == pytest.approx(0.5381)
    assert state["v(xres.cmc)"] == pytest.approx(0.6093)
    assert "vdd#branch" not in state
    lines = model_params.state_lines({**state, "v(vdd)": 1.8, "v(selin3)": 1.8})
    assert ".ic v(vcmi)=0.5381" in lines and ".ic v(xres.cmc)=0.6093" in lines
    assert "vdd" not in lines and "selin3" not in lines and "#" not in lines


def test_a_cut_off_state_fails():
    text = (CASES / "model_params_state.raw").read_text()
    with pytest.raises(model_params.MeasureError):
        model_params.read_state(text[:-40])
    with pytest.raises(model_params.MeasureError):
        model_params.read_state(text.replace("No. Variables: 5", "No. Variables: 6"))


# COMPARATOR AND NOISE

def test_offset_needs_confirmation():
    figures = {"offset_1": -1e-4, "verified_1": 1, "offset_16": 2e-4, "verified_16": 1, "offset_31": 3e-4, "verified_31": 1}
    assert model_params.offset_results(figures) == {1: -1e-4, 16: 2e-4, 31: 3e-4}
    figures["verified_16"] = 0
    with pytest.raises(model_params.MeasureError, match="16"):
        model_params.offset_results(figures)


def test_noise_gain_read_at_its_frequency():
    assert model_params.noise_results({"total_v": 3e-3, "gain": 6.0, "gain_hz": 1e6}) == (3e-3, 6.0)
    with pytest.raises(model_params.MeasureError):
        model_params.noise_results({"total_v": 3e-3, "gain": 6.0, "gain_hz": 1e5})


def test_poly_noise_against_4ktr():
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e4)
    assert model_params.poly_noise_ratio({"poly_ohm": 1e4, "poly_density": density}, 27) == pytest.approx(1)
    assert model_params.poly_noise_ratio({"poly_ohm": 1e4, "poly_density": 0.0}, 27) == 0


# RUNS

def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


def test_run_jobs_reads_each_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, 'echo "x = $(head -1 run.sp)"\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    jobs = [model_params.Job("a", "1.5\n", ["x"], 1),
            model_params.Job("b", lambda done: f"{done['a'][0]['x'] + 1}\n", ["x"], 1, after="a")]
    done = model_params.run_jobs(tmp_path / "runs", jobs, 2)
    assert done["a"][0]["x"] == 1.5 and done["b"][0]["x"] == 2.5


def test_run_jobs_fails_on_a_failed_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, 'if [ "$(head -1 run.sp)" = bad ]; then echo "Error: no such vector"; exit 1; fi\necho "x = 1"\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    jobs = [model_params.Job("good", "fine\n", ["x"], 1), model_params.Job("bad", "bad\n", ["x"], 1)]
    with pytest.raises(model_params.MeasureError, match="bad"):
        model_params.run_jobs(tmp_path / "runs", jobs, 2)


def test_measure_fails_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_params.MeasureError, match="SIGNOFF_HEADER"):
        model_params.measure(tmp_path)


def test_run_jobs_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model_params.MeasureError, match="ngspice"):
        model_params.run_jobs(tmp_path / "runs", [model_params.Job("a", "1\n", ["x"], 1)], 1)


# RUNS SIDE BY SIDE

def proc_files(tmp_path, runnable, free_kb):
    (tmp_path / "loadavg").write_text(f"7.90 6.10 4.00 {runnable}/611 12345\n")
    (tmp_path / "meminfo").write_text(f"MemTotal:       24000000 kB\nMemAvailable:   {free_kb} kB\n")
    return str(tmp_path / "loadavg"), str(tmp_path / "meminfo")


def test_idle_cores_from_runnable_tasks_and_memory(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params.os, "cpu_count", lambda: 8)
    assert model_params.idle_cores(*proc_files(tmp_path, 3, 20 * 2**20)) == 5
    assert model_params.idle_cores(*proc_files(tmp_path, 11, 20 * 2**20)) == 0      # oversubscribed
    assert model_params.idle_cores(*proc_files(tmp_path, 1, int(6.5 * 2**20))) == 2  # memory binds
    assert model_params.idle_cores(*proc_files(tmp_path, 1, 3 * 2**20)) == 0


def test_idle_cores_unreadable_is_zero(tmp_path):
    (tmp_path / "loadavg").write_text("garbled\n")
    assert model_params.idle_cores(str(tmp_path / "loadavg"), str(tmp_path / "missing")) == 0
    assert model_params.idle_cores(str(tmp_path / "missing"), str(tmp_path / "missing")) == 0


def test_may_start_keeps_the_asked_and_caps_the_extra():
    busy, quiet = (lambda: 0), (lambda: 3)
    assert model_params.may_start(1, 2, busy) and not model_params.may_start(2, 2, busy)
    assert model_params.may_start(2, 2, quiet) and model_params.may_start(7, 2, quiet)
    assert not model_params.may_start(model_params.MAX_WORKERS, 2, quiet)
