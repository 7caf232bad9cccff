import argparse
import math
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is not finite: {text!r}")
    return value


def count(text, what, path):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{path}: {what} is not a count: {text!r}")
    return int(text)


def lines_with(text, marker):
    return [line.strip() for line in text.splitlines() if marker in line]


def last_count(text, marker, pattern, what, path):
    lines = lines_with(text, marker)
    if not lines:
        raise ReportError(f"{path}: no {what}")
    values = []
    for line in lines:
        match = re.fullmatch(pattern, line)
        if not match:
            raise ReportError(f"{path}: unreadable {what}: {line!r}")
        values.append(count(match.group(1), what, path))
    return values[-1]


# ROUTING

def route_violations(route_log, drc_report):
    """Violations left by the detailed router, checked against its DRC report, plus antenna nets."""
    text = read(route_log)
    final = last_count(text, "Number of violations =",
                       r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.",
                       "violation count", route_log)
    last_iteration = text.rfind("Number of violations =")
    if text.find("[INFO DRT-0198] Complete detail routing.", last_iteration) < 0:
        raise ReportError(f"{route_log}: detailed routing did not complete after its last iteration")

    listed = sum(1 for line in read(drc_report).splitlines() if line.startswith("violation type:"))
    if listed != final:
        raise ReportError(f"{drc_report}: lists {listed} violations, the router's last count is {final}")

    antennas = last_count(text, "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\S+) net violations\.",
                          "antenna check", route_log)
    return final + antennas


# SIGN-OFF REPORTS

def header(text, path, corner):
    match = re.search(r"^corner (\S+)$", text, re.M)
    if not match:
        raise ReportError(f"{path}: no corner line")
    if match.group(1) != corner:
        raise ReportError(f"{path}: corner {match.group(1)}, expected {corner}")


def timing(path, corner):
    """Worst setup and hold slack in ns from one corner's report."""
    text = read(path)
    header(text, path, corner)

    for section in ("check_setup", "electrical"):
        match = re.search(rf"^{section} begin\n(.*?)^{section} end$", text, re.M | re.S)
        if not match:
            raise ReportError(f"{path}: no {section} section")
        if match.group(1).strip():
            first = match.group(1).strip().splitlines()[0]
            raise ReportError(f"{path}: {section} is not clean: {first}")

    slack = {}
    for side in ("max", "min"):
        lines = [line for line in text.splitlines() if line.startswith(f"worst slack {side}")]
        if len(lines) != 1:
            raise ReportError(f"{path}: {len(lines)} lines of worst slack {side}, expected 1")
        words = lines[0].split()
        if len(words) != 4:
            raise ReportError(f"{path}: unreadable line {lines[0]!r}")
        slack[side] = number(words[3], f"worst slack {side}", path)
    return slack["max"], slack["min"]


def design(path):
    text = read(path)
    figures = {}
    for key, parse in (("logic_cells", count), ("core_area_um2", number)):
        lines = [line for line in text.splitlines() if line.startswith(key + " ")]
        if len(lines) != 1:
            raise ReportError(f"{path}: {len(lines)} lines of {key}, expected 1")
        figures[key] = parse(lines[0].split(" ", 1)[1].strip(), key, path)
    return figures["logic_cells"], figures["core_area_um2"]


def power_mw(path):
    """Total power of the typical corner's report_power in mW."""
    text = read(path)
    header(text, path, "typical")
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$", text, re.M):
        raise ReportError(f"{path}: no power table")
    lines = [line for line in text.splitlines() if line.startswith("Total ")]
    if len(lines) != 1:
        raise ReportError(f"{path}: {len(lines)} total lines, expected 1")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%", lines[0].strip())
    if not match:
        raise ReportError(f"{path}: unreadable total line {lines[0]!r}")
    return number(match.group(4), "total power", path) * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the logic's flow from its reports")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--typical", required=True)
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.route_log, args.drc_report)
        setup_slow, hold_slow = timing(args.slow, "slow")
        setup_fast, hold_fast = timing(args.fast, "fast")
        cells, area = design(args.slow)
        power = power_mw(args.typical)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {setup_slow:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow:.4f}")
    print(f"setup_slack_fast_ns = {setup_fast:.4f}")
    print(f"hold_slack_fast_ns = {hold_fast:.4f}")
    print(f"cell_count = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
