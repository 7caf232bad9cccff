import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import oxide_check  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def write_log(path, supply, vgs, vgd):
    path.write_text(
        "Circuit: * run at tt\n"
        "vgs_p               =  1.500000e+00 at=  1.2e-07\n"
        f"supply_v = {supply}\n"
        f"max_vgs_v = {vgs}\n"
        f"max_vgd_v = {vgd}\n"
        "ron_ohm = 120.5\n"
    )
    return path


def test_known_figures_within_the_supply(tmp_path, capsys):
    log = write_log(tmp_path / "run.log", 1.8, 1.692, 1.701)
    assert oxide_check.main([f"tt={log}"]) == 0
    out = capsys.readouterr().out
    assert "max_vgs_v = 1.692 V, limit 1.800 V, pass" in out
    assert "max_vgd_v = 1.701 V, limit 1.800 V, pass" in out


def test_limit_is_the_lower_of_supply_and_rating():
    assert oxide_check.limit_v(1.62) == 1.62
    assert oxide_check.limit_v(1.98) == oxide_check.KIT_RATING_V == 1.95


@pytest.mark.parametrize("vgs, vgd", [(1.97, 1.50), (1.50, 1.97)])
def test_either_figure_over_the_rating_fails(tmp_path, capsys, vgs, vgd):
    log = write_log(tmp_path / "run.log", 1.98, vgs, vgd)
    assert oxide_check.main([f"ff_hot={log}"]) == 1
    assert "limit 1.950 V, FAIL" in capsys.readouterr().out


def test_a_failing_corner_fails_the_whole_check_in_either_order(tmp_path):
    good = write_log(tmp_path / "good.log", 1.8, 1.6, 1.6)
    bad = write_log(tmp_path / "bad.log", 1.62, 1.65, 1.5)
    assert oxide_check.main([f"tt={good}", f"ss_cold={bad}"]) == 1
    assert oxide_check.main([f"ss_cold={bad}", f"tt={good}"]) == 1


def test_garbled_log_fails(capsys):
    assert oxide_check.main([f"tt={CASES / 'bootstrap_garbled.log'}"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("supply_v = 1.8\nmax_vgs_v = 1.6\n")
    assert oxide_check.main([f"tt={log}"]) == 1
    assert "no max_vgd_v" in capsys.readouterr().err


def test_missing_log_fails(tmp_path):
    assert oxide_check.main([f"tt={tmp_path / 'absent.log'}"]) == 1


def test_ngspice_error_fails(tmp_path):
    log = write_log(tmp_path / "run.log", 1.8, 1.6, 1.6)
    log.write_text(log.read_text() + "Error: no such vector xp.gate\n")
    assert oxide_check.main([f"tt={log}"]) == 1
