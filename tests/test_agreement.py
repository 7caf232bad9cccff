import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import agreement  # noqa: E402
import ramp_error  # noqa: E402


def test_difference_is_model_minus_transistors():
    assert list(agreement.differences([10, 20, 30], [10, 21, 28])) == [0, 1, -2]


def test_worst_difference_either_sign():
    for transistors, model in (([5, 5], [7, 4]), ([5, 5], [4, 7])):
        assert np.max(np.abs(agreement.differences(transistors, model))) == 2


def test_unpaired_lists_fail():
    with pytest.raises(ramp_error.MeasureError):
        agreement.differences([1, 2, 3], [1, 2])
    with pytest.raises(ramp_error.MeasureError):
        agreement.differences([], [])


# THE RAMP BENCH'S SLICES

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_ramp_slices import finished_slice  # noqa: E402


def run_tree(root, name, header="* tt\n.param vdd=1.8\n", cells="* The cells of bench NAME\n.subckt a\n.ends\n"):
    """A bench's corner folder as signoff lays it out, with its header and cells."""
    folder = root / "spec" / name / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells.replace("NAME", name))
    return folder


def decks(monkeypatch, folder, count=2):
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    return agreement.ramp_slices.write_decks(folder, "100n", count, 28, 2)


def test_same_deck_beside_another_bench(tmp_path, monkeypatch):
    ramp, mine = run_tree(tmp_path, "ramp"), run_tree(tmp_path, "agreement")
    theirs, ours = decks(monkeypatch, ramp), decks(monkeypatch, mine)
    assert agreement.same_deck(ours[0], theirs[0]) and agreement.same_deck(ours[1], theirs[1])
    assert not agreement.same_deck(ours[0], theirs[1])          # another part of the ramp


@pytest.mark.parametrize("header, cells", [
    ("* tt\n.param vdd=1.62\n", "* The cells of bench NAME\n.subckt a\n.ends\n"),   # another corner
    ("* tt\n.param vdd=1.8\n", "* The cells of bench NAME\n.subckt b\n.ends\n"),    # other cells
])
def test_other_decks_are_not_taken(tmp_path, monkeypatch, header, cells):
    theirs = decks(monkeypatch, run_tree(tmp_path, "ramp", header, cells))
    ours = decks(monkeypatch, run_tree(tmp_path, "agreement"))
    assert not agreement.same_deck(ours[0], theirs[0])
    (theirs[0] / "adc.spice").unlink()
    assert not agreement.same_deck(ours[0], theirs[0])


def test_finished_needs_the_end_of_the_log(tmp_path):
    assert not agreement.finished(tmp_path, polls=2, seconds=0)
    (tmp_path / "run.log").write_text("power_w = 2e-3\n")
    assert not agreement.finished(tmp_path, polls=2, seconds=0)
    (tmp_path / "run.log").write_text("power_w = 2e-3\nTotal elapsed time (seconds) = 3\n")
    assert agreement.finished(tmp_path, polls=1, seconds=0)


def test_no_ramp_bench_beside(tmp_path):
    assert agreement.ramp_bench_folders(run_tree(tmp_path, "agreement"), 2, polls=2, seconds=0) is None
    run_tree(tmp_path, "ramp")                                    # there, but no decks
    assert agreement.ramp_bench_folders(tmp_path / "spec/agreement/tt", 2, polls=2, seconds=0) is None


def test_ramp_bench_slices_read_when_finished(tmp_path, monkeypatch):
    theirs = decks(monkeypatch, run_tree(tmp_path, "ramp"))
    for index, folder in enumerate(theirs):
        offset = np.zeros(30, dtype=int)
        offset[10] = index + 1
        finished_slice(folder, offset)
    mine = run_tree(tmp_path, "agreement")
    monkeypatch.setenv("SIGNOFF_HEADER", str(mine / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(mine / "cells.spice"))
    monkeypatch.setattr(agreement.ramp_slices, "run_decks", lambda *_: pytest.fail("simulated again"))
    vin, ideal, codes, seconds, where = agreement.transistor_ramp(mine, "100n", 2, 28, 2, polls=1, seconds=0)
    assert "ramp bench" in where and seconds == pytest.approx(812.5)
    assert list(np.nonzero(codes - ideal)[0]) == [8, 36] and list((codes - ideal)[[8, 36]]) == [1, 2]
    assert (mine / "slice1" / "ramp.dat").exists()


def test_unfinished_ramp_bench_slice_fails(tmp_path, monkeypatch):
    theirs = decks(monkeypatch, run_tree(tmp_path, "ramp"))
    finished_slice(theirs[0])
    mine = run_tree(tmp_path, "agreement")
    monkeypatch.setenv("SIGNOFF_HEADER", str(mine / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(mine / "cells.spice"))
    with pytest.raises(ramp_error.MeasureError):
        agreement.transistor_ramp(mine, "100n", 2, 28, 2, polls=2, seconds=0)


def test_own_slices_without_a_ramp_bench(tmp_path, monkeypatch):
    mine = run_tree(tmp_path, "agreement")
    ran = []
    monkeypatch.setenv("SIGNOFF_HEADER", str(mine / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(mine / "cells.spice"))
    monkeypatch.setattr(agreement.ramp_slices, "run_decks",
                        lambda folders, *_: ran.append(folders) or (np.zeros(1), np.zeros(1), np.zeros(1), 1.0, 5.0))
    assert agreement.transistor_ramp(mine, "100n", 2, 28, 2, polls=1, seconds=0)[-1] == "here"
    assert [folder.name for folder in ran[0]] == ["slice0", "slice1"]
