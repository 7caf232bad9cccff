import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import flow_figures  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def arguments(**changes):
    paths = {
        "route-log": CASES / "flow_route.log",
        "drc-report": None,
        "slow": CASES / "flow_slow.rpt",
        "fast": CASES / "flow_fast.rpt",
        "typical": CASES / "flow_typical.rpt",
    }
    paths.update(changes)
    return [item for key, path in paths.items() for item in (f"--{key}", str(path))]


@pytest.fixture
def clean_drc(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    return path


def slack_report(tmp_path, lines, corner="slow"):
    path = tmp_path / f"signoff_{corner}.rpt"
    path.write_text(f"corner {corner}\ncheck_setup begin\ncheck_setup end\nelectrical begin\nelectrical end\n"
                    + "".join(line + "\n" for line in lines))
    return path


# KNOWN ANSWER

def test_known_figures(clean_drc, capsys):
    assert flow_figures.main(arguments(**{"drc-report": clean_drc})) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = -2.3596",
        "hold_slack_slow_ns = 0.7954",
        "setup_slack_fast_ns = 1.1799",
        "hold_slack_fast_ns = 0.2100",
        "cell_count = 523",
        "core_area_um2 = 6756.5",
        "power_mw = 0.9609",
    ]


def test_negative_slack_stays_negative():
    setup, hold = flow_figures.timing(CASES / "flow_slow.rpt", "slow")
    assert setup == pytest.approx(-2.3596)
    assert hold == pytest.approx(0.7954)


@pytest.mark.parametrize("order", [("max", "min"), ("min", "max")])
def test_setup_and_hold_not_swapped(tmp_path, order):
    values = {"max": "1.5000", "min": "0.3000"}
    report = slack_report(tmp_path, [f"worst slack {side} {values[side]}" for side in order])
    assert flow_figures.timing(report, "slow") == (pytest.approx(1.5), pytest.approx(0.3))


def test_power_is_read_in_milliwatts():
    assert flow_figures.power_mw(CASES / "flow_typical.rpt") == pytest.approx(0.9608993)


# ROUTING

def test_remaining_violations_are_counted(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text((CASES / "flow_route.log").read_text().replace("Number of violations = 0.", "Number of violations = 2."))
    assert flow_figures.route_violations(log, CASES / "flow_route_drc_two.rpt") == 2


def test_antenna_nets_add_to_the_count(tmp_path, clean_drc):
    log = tmp_path / "5_2_route.log"
    text = (CASES / "flow_route.log").read_text()
    log.write_text(text + "[INFO ANT-0002] Found 3 net violations.\n")
    assert flow_figures.route_violations(log, clean_drc) == 3


def test_drc_report_that_disagrees_with_the_router_fails(capsys):
    assert flow_figures.main(arguments(**{"drc-report": CASES / "flow_route_drc_two.rpt"})) == 1
    assert "lists 2 violations, the router's last count is 0" in capsys.readouterr().err


def test_unfinished_routing_fails(tmp_path, clean_drc):
    log = tmp_path / "5_2_route.log"
    log.write_text((CASES / "flow_route.log").read_text().replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(flow_figures.ReportError, match="did not complete"):
        flow_figures.route_violations(log, clean_drc)


def test_garbled_violation_count_fails(tmp_path, clean_drc):
    log = tmp_path / "5_2_route.log"
    log.write_text((CASES / "flow_route.log").read_text().replace("Number of violations = 0.", "Number of violations = O."))
    with pytest.raises(flow_figures.ReportError, match="violation count is not a count"):
        flow_figures.route_violations(log, clean_drc)


def test_missing_antenna_check_fails(tmp_path, clean_drc):
    log = tmp_path / "5_2_route.log"
    text = (CASES / "flow_route.log").read_text()
    log.write_text("".join(line for line in text.splitlines(keepends=True) if "ANT-0002" not in line))
    with pytest.raises(flow_figures.ReportError, match="no antenna check"):
        flow_figures.route_violations(log, clean_drc)


# MISSING OR GARBLED REPORTS

@pytest.mark.parametrize("key", ["route-log", "drc-report", "slow", "fast", "typical"])
def test_missing_report_fails(tmp_path, clean_drc, capsys, key):
    changes = {"drc-report": clean_drc, key: tmp_path / "absent.rpt"}
    assert flow_figures.main(arguments(**changes)) == 1
    assert "absent.rpt: missing" in capsys.readouterr().err


def test_garbled_slack_fails(clean_drc, capsys):
    assert flow_figures.main(arguments(**{"drc-report": clean_drc, "slow": CASES / "flow_garbled.rpt"})) == 1
    assert "worst slack max is not a number" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["INF", "nan"])
def test_slack_without_paths_fails(tmp_path, value):
    report = slack_report(tmp_path, [f"worst slack max {value}", "worst slack min 0.2"])
    with pytest.raises(flow_figures.ReportError, match="not finite"):
        flow_figures.timing(report, "slow")


def test_missing_hold_slack_fails(tmp_path):
    report = slack_report(tmp_path, ["worst slack max 1.0"])
    with pytest.raises(flow_figures.ReportError, match="0 lines of worst slack min"):
        flow_figures.timing(report, "slow")


def test_report_of_the_other_corner_fails(clean_drc, capsys):
    assert flow_figures.main(arguments(**{"drc-report": clean_drc, "slow": CASES / "flow_fast.rpt"})) == 1
    assert "corner fast, expected slow" in capsys.readouterr().err


def test_unconstrained_paths_fail(tmp_path):
    report = tmp_path / "signoff_slow.rpt"
    report.write_text("corner slow\ncheck_setup begin\nWarning: There are 2 unconstrained endpoints.\n"
                      "check_setup end\nelectrical begin\nelectrical end\nworst slack max 1.0\nworst slack min 0.2\n")
    with pytest.raises(flow_figures.ReportError, match="check_setup is not clean"):
        flow_figures.timing(report, "slow")


def test_slew_violation_fails(tmp_path):
    report = tmp_path / "signoff_slow.rpt"
    report.write_text("corner slow\ncheck_setup begin\ncheck_setup end\nelectrical begin\nmax slew\n\n"
                      "Pin    Limit    Slew   Slack\n_452_/Y    1.47    1.62   -0.15 (VIOLATED)\n"
                      "electrical end\nworst slack max 1.0\nworst slack min 0.2\n")
    with pytest.raises(flow_figures.ReportError, match="electrical is not clean: max slew"):
        flow_figures.timing(report, "slow")


def test_report_without_electrical_checks_fails(tmp_path):
    report = tmp_path / "signoff_slow.rpt"
    report.write_text("corner slow\ncheck_setup begin\ncheck_setup end\nworst slack max 1.0\nworst slack min 0.2\n")
    with pytest.raises(flow_figures.ReportError, match="no electrical section"):
        flow_figures.timing(report, "slow")


def test_power_report_without_its_table_fails(tmp_path):
    report = tmp_path / "signoff_typical.rpt"
    report.write_text("corner typical\nTotal 1e-4 2e-4 1e-9 3e-4 100.0%\n")
    with pytest.raises(flow_figures.ReportError, match="no power table"):
        flow_figures.power_mw(report)


def test_missing_cell_count_fails(tmp_path):
    report = slack_report(tmp_path, ["worst slack max 1.0", "worst slack min 0.2", "core_area_um2 100.0"])
    with pytest.raises(flow_figures.ReportError, match="0 lines of logic_cells"):
        flow_figures.design(report)
