#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEVICES = re.compile(r"^Number of devices:\s*(\d+)[^|\n]*\|\s*Number of devices:\s*(\d+)", re.M)
NETS = re.compile(r"^Number of nets:\s*(\d+)[^|\n]*\|\s*Number of nets:\s*(\d+)", re.M)
FINAL = re.compile(r"^Final result:\s*(.*)$", re.M)


def netlist(schematic, folder, rcfile):
    folder.mkdir(parents=True, exist_ok=True)
    cell = schematic.stem
    target = folder / f"{cell}.spice"
    target.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(folder), str(schematic)]
    run = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not target.is_file():
        raise RuntimeError(f"xschem gave no netlist for {schematic} (exit {run.returncode})\n{run.stderr}")
    text = target.read_text()
    if not re.search(rf"(?m)^\.subckt {re.escape(cell)}\b", text):
        raise RuntimeError(f"no .subckt {cell} in {target}")
    return target


def cards(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def ports(path):
    for line in cards(path):
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise RuntimeError(f"no .subckt line in {path}")


# Instance name to model and parameters, with the nets left out
def devices(path):
    table = {}
    for line in cards(path):
        if line.startswith("."):
            continue
        words = re.split(r"\s+(?=[^\s=']+=)", line, maxsplit=1)
        head, parameters = words[0].split(), words[1] if len(words) > 1 else ""
        table[head[0]] = (head[-1], parameters)
    return table


def compare(cell, old, new, folder, setup):
    problems = []
    if ports(old) != ports(new):
        problems.append(f"port order {ports(old)} against {ports(new)}")

    old_devices, new_devices = devices(old), devices(new)
    for name in sorted(set(old_devices) | set(new_devices)):
        was, now = old_devices.get(name), new_devices.get(name)
        if was is None or now is None:
            problems.append(f"{name} only {'now' if was is None else 'at the revision'}")
        elif was != now:
            changed = set(was[1].split()) ^ set(now[1].split())
            problems.append(f"{name}: {was[0]} against {now[0]}, {' '.join(sorted(changed))}")

    report = folder / f"{cell}.lvs.txt"
    report.unlink(missing_ok=True)
    command = ["netgen", "-batch", "lvs", f"{old} {cell}", f"{new} {cell}", str(setup), str(report)]
    run = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (folder / f"{cell}.netgen.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not report.is_file():
        raise RuntimeError(f"netgen wrote no report for {cell} (exit {run.returncode})")

    text = report.read_text()
    finals = FINAL.findall(text)
    device_counts = DEVICES.findall(text)
    net_counts = NETS.findall(text)
    if not finals or not device_counts or not net_counts:
        raise RuntimeError(f"cannot read the netgen report {report}")

    # The last summary is that of the cell itself
    old_count, new_count = map(int, device_counts[-1])
    old_nets, new_nets = map(int, net_counts[-1])
    if finals[-1].strip() != "Circuits match uniquely.":
        problems.append(f"netgen: {finals[-1].strip()}")
    if old_count != new_count:
        problems.append(f"{old_count} devices against {new_count}")
    if old_nets != new_nets:
        problems.append(f"{old_nets} nets against {new_nets}")
    if re.search(r"Property errors were found|with property errors", text):
        problems.append("netgen reports property errors")
    return old_count, new_count, old_nets, new_nets, problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rev", required=True)
    parser.add_argument("--out", default=str(ROOT / "build" / "compare"))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()

    for tool in ("git", "xschem", "netgen"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} not found")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("PDK_ROOT is not set")
    rcfile = pathlib.Path(kit) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    setup = pathlib.Path(kit) / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    for path in (rcfile, setup):
        if not path.is_file():
            sys.exit(f"missing {path}")

    # xschem exits 1 without a netlist where HOME has no .xschem folder
    (pathlib.Path.home() / ".xschem").mkdir(exist_ok=True)

    out = pathlib.Path(args.out)
    failures = 0
    for cell in args.cells:
        old_folder, new_folder = out / "old", out / "new"
        old_folder.mkdir(parents=True, exist_ok=True)
        try:
            shown = subprocess.run(["git", "-C", str(ROOT), "show", f"{args.rev}:cells/{cell}.sch"],
                                   capture_output=True, text=True)
            if shown.returncode != 0:
                raise RuntimeError(f"cells/{cell}.sch not found at {args.rev}: {shown.stderr.strip()}")
            (old_folder / f"{cell}.sch").write_text(shown.stdout)
            old = netlist(old_folder / f"{cell}.sch", old_folder, rcfile)
            new = netlist(ROOT / "cells" / f"{cell}.sch", new_folder, rcfile)
            old_count, new_count, old_nets, new_nets, problems = compare(cell, old, new, out, setup)
        except (RuntimeError, subprocess.TimeoutExpired) as error:
            failures += 1
            print(f"{cell}: FAIL {error}")
            continue
        status = "FAIL" if problems else "match"
        print(f"{cell}: {status}, {old_count} devices and {old_nets} nets at {args.rev}, "
              f"{new_count} devices and {new_nets} nets now")
        for problem in problems:
            print(f"    {problem}")
        failures += bool(problems)

    print(f"{len(args.cells) - failures} of {len(args.cells)} cells match uniquely")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
