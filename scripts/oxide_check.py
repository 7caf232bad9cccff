#!/usr/bin/env python3
"""Largest gate-source and gate-drain voltage of the bootstrapped switch against its limit."""
import argparse
import re
import sys

# SkyWater SKY130 PDK documentation, "Device Details", section "1.8V NMOS FET": the
# SPICE models of sky130_fd_pr__nfet_01v8 are valid for VGS and VDS from 0 to 1.95 V.
KIT_RATING_V = 1.95
FIGURES = ("max_vgs_v", "max_vgd_v")
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class CheckError(Exception):
    pass


def read_figures(path):
    """Every 'name = number' line that the bootstrap deck echoes into its log."""
    figures = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    for line in lines:
        if line.startswith("Error"):
            raise CheckError(f"{path}: ngspice error: {line}")
        match = LINE.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            if name in FIGURES or name == "supply_v":
                raise CheckError(f"{path}: {name} is not a number: {text}") from None
            continue
        if name in figures and figures[name] != value:
            raise CheckError(f"{path}: {name} printed twice, {figures[name]} and {value}")
        figures[name] = value
    missing = [name for name in ("supply_v",) + FIGURES if name not in figures]
    if missing:
        raise CheckError(f"{path}: no {', '.join(missing)}")
    return figures


def limit_v(supply_v):
    """The lower of the corner's supply and the kit's rating."""
    if not 1.0 < supply_v < 2.5:
        raise CheckError(f"supply {supply_v} V is not a 1.8 V corner")
    return min(supply_v, KIT_RATING_V)


def judge(corner, figures):
    """Report lines and whether every figure is within the limit."""
    limit = limit_v(figures["supply_v"])
    lines, passed = [], True
    for name in FIGURES:
        value = figures[name]
        ok = value <= limit
        passed &= ok
        lines.append(f"bootstrap {corner}: {name} = {value:.3f} V, limit {limit:.3f} V, {'pass' if ok else 'FAIL'}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="CORNER=LOG", help="corner name and the run.log of its bootstrap run")
    args = parser.parse_args(argv)
    passed = True
    for run in args.runs:
        corner, _, path = run.partition("=")
        if not corner or not path:
            print(f"bootstrap: {run} is not CORNER=LOG", file=sys.stderr)
            return 2
        try:
            lines, ok = judge(corner, read_figures(path))
        except CheckError as error:
            print(f"bootstrap {corner}: {error}", file=sys.stderr)
            passed = False
            continue
        print("\n".join(lines))
        passed &= ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
