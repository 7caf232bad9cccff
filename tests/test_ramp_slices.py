import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ramp_error  # noqa: E402
import ramp_slices  # noqa: E402
from test_ramp_error import synthetic, write  # noqa: E402


def test_slices_cover_one_ramp_end_to_end():
    ramp = ramp_slices.points(100)
    assert ramp[0] == pytest.approx(-0.6) and ramp[-1] == pytest.approx(0.6)
    assert np.diff(ramp) == pytest.approx(np.full(99, 1.2 / 99))
    parts = [ramp[index * 25:(index + 1) * 25] for index in range(4)]
    assert parts[1][0] - parts[0][-1] == pytest.approx(1.2 / 99)


def test_slice_deck_takes_its_own_ramp(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    ramp_slices.slice_deck(tmp_path, "100n", 10, -0.3, 0.1, 25)
    deck = (tmp_path / "run.sp").read_text()
    assert ".param period=100n warmup=10 conversions=25 vlow=-0.300000000 vhigh=0.100000000" in deck
    assert '.include "/run/header.spice"' in deck and '.include "/run/cells.spice"' in deck
    assert "../spice/" not in deck
    assert ".param vlow=-0.6" not in deck and ".param conversions=100" not in deck
    assert "./adc_logic.vvp" in (tmp_path / "adc.spice").read_text()


def finished_slice(folder, offset=None, power="2.5e-03"):
    write(folder / "ramp.dat", synthetic(conversions=30, offset=offset))
    (folder / "run.log").write_text(f"power_w             =  {power} from=  1e-06 to=  3e-06\nTotal elapsed time (seconds) = 812.5 \n")


def test_collect_reads_errors_power_and_time(tmp_path):
    offset = np.zeros(30, dtype=int)
    offset[15] = -2
    finished_slice(tmp_path, offset)
    vin, ideal, code, milliwatts, seconds = ramp_slices.collect(tmp_path, 0, 2, 28)
    error = np.abs(code - ideal)
    assert error.max() == 2 and np.count_nonzero(error) == 1
    assert np.array_equal(ideal, ramp_error.ideal_code(vin))
    assert milliwatts == pytest.approx(2.5)
    assert seconds == pytest.approx(812.5)


@pytest.mark.parametrize("returncode, log, conversions", [
    (1, None, 28),                                   # ngspice failed
    (0, "Total elapsed time (seconds) = 3\n", 28),   # no power printed
    (0, None, 25),                                   # wrong count of conversions
    (0, "power_w = 2e-3\nError: time reversal (1e-07->0.99e-07) in Icarus Shim VPI!\n", 28),
])
def test_collect_fails_on_a_bad_slice(tmp_path, returncode, log, conversions):
    finished_slice(tmp_path)
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    with pytest.raises(ramp_error.MeasureError):
        ramp_slices.collect(tmp_path, returncode, 2, conversions)


def test_collect_fails_without_data(tmp_path):
    finished_slice(tmp_path)
    (tmp_path / "ramp.dat").unlink()
    with pytest.raises(ramp_error.MeasureError):
        ramp_slices.collect(tmp_path, 0, 2, 28)


def test_slice_counts_read_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 812.4 \n\nTransient timepoints = 16211\n\n"
                                      "Rejected timepoints = 371\n\nTransient iterations = 66890\n")
    counts = ramp_slices.slice_counts(tmp_path)
    assert counts == {"elapsed_s": 812.4, "time_points": 16211, "rejected": 371, "iterations": 66890}


def test_slice_counts_missing_are_none(tmp_path):
    assert set(ramp_slices.slice_counts(tmp_path).values()) == {None}
    (tmp_path / "run.log").write_text("Transient timepoints = 120\n")
    counts = ramp_slices.slice_counts(tmp_path)
    assert counts["time_points"] == 120 and counts["rejected"] is None
