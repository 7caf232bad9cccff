#!/usr/bin/env python3
"""Block simulations at the corner of the signoff header that give the real-number model its parameters."""
import argparse
import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
LSB = 1.2 / 128
TAPS = 32
RANGES = 8
PERIOD = 100e-9
STEP_LSB = 6                        # inputs of a range sit this far either side of its centre
WARMUP = 0                          # conversions before the recorded ones, after the settling run
FIRST_SEED = 1000
LADDER_SEEDS = 30
RESIDUE_SEEDS = 30
RESIDUE_GROUPS = ((0, 1), (2, 3), (4, 5), (6, 7))     # ranges of one residue run
RESIDUE_SEED_GROUPS = ((0, 7),)
# The mismatch runs of the residue path load the RA with the fine flash's input capacitance alone
# (its .ac input capacitance a side in AMP was 342 fF at ss_cold), six times faster than the 31
# comparators, and are taken against a nominal run with the same load. The nominal parameters
# come from runs with the whole fine flash.
FLASH_INPUT_F = 340e-15
OFFSET_SEEDS = 10                   # three comparators a run, so 30 samples
OFFSET_PAIRS = (1, 16, 31)
SETTLE_RANGE = 3                    # range and input (its centre) of the runs that settle the slow nodes
SETTLE_CONVERSIONS = 12
RESETTLE_CONVERSIONS = 1            # a mismatch run's settling, from the nominal run's settled state
NOISE_RANGE = 3
NOISE_BAND_HZ = (1e4, 1e11)
NOISE_POINTS = 20                   # a decade
GAIN_HZ = 1e6                       # where input-referred noise takes its gain, inside every passband

NGSPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=).*$|Timestep too small|simulation\(s\) aborted|failed!")
FIGURE = re.compile(r"(?m)^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S*)")


class MeasureError(Exception):
    pass


# LOG PARSING AND STATISTICS

def read_figures(text, names):
    """The value printed last under each of names as 'name = number'; MeasureError if one is missing or not a finite number."""
    printed = {}
    for name, value in FIGURE.findall(text):
        printed[name.lower()] = value
    figures = {}
    for name in names:
        if name.lower() not in printed:
            raise MeasureError(f"{name} not printed")
        try:
            value = float(printed[name.lower()])
        except ValueError:
            raise MeasureError(f"{name} = '{printed[name.lower()]}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {value}")
        figures[name] = value
    return figures


def read_run(text, returncode, names):
    """Figures of one finished ngspice run; MeasureError on a non-zero exit or any ngspice error line."""
    if returncode:
        raise MeasureError(f"ngspice exited {returncode}")
    if error := NGSPICE_ERROR.search(text):
        raise MeasureError(f"ngspice: {error[0].strip()[:160]}")
    return read_figures(text, names)


def pooled_sigma(groups):
    """Sample standard deviation pooled over groups, each taken about its own mean."""
    squares, freedom = 0.0, 0
    for group in groups:
        values = np.asarray(group, dtype=float)
        if values.size < 2:
            raise MeasureError("a group of fewer than two values has no spread")
        squares += float(np.sum((values - values.mean()) ** 2))
        freedom += values.size - 1
    if not freedom:
        raise MeasureError("no values")
    return math.sqrt(squares / freedom)


def rms_deviation(values, nominal):
    """Root mean square of values about their nominal counterparts."""
    deviation = np.asarray(values, dtype=float) - np.asarray(nominal, dtype=float)
    if deviation.size == 0:
        raise MeasureError("no values")
    return math.sqrt(float(np.mean(deviation ** 2)))


def segment_sigma(tap_sets, nominal_taps):
    """Relative sigma of one ladder segment from the tap voltages (T0..T32) of several mismatch runs.

    The segments of a ladder carry one current, so a drop is proportional to its resistance.
    Each drop is taken against the same segment's drop in the nominal run, because the end
    segments are sized apart, and each run against its own mean ratio, which removes the
    common change of the ladder current."""
    nominal = np.diff(np.asarray(nominal_taps, dtype=float))
    drops = [np.diff(np.asarray(taps, dtype=float)) for taps in tap_sets]
    if len(nominal) != TAPS or any(len(drop) != TAPS for drop in drops):
        raise MeasureError(f"a tap set does not hold {TAPS + 1} taps")
    ratios = [drop / nominal for drop in drops]
    return pooled_sigma([ratio / ratio.mean() for ratio in ratios])


def range_centre(taps, j):
    """Differential voltage of tap pair 4j + 2."""
    return taps[4 * j + 2] - taps[TAPS - 2 - 4 * j]


def input_level(j, sign):
    """Differential input of range j, STEP_LSB either side of its tap pair at nominal taps."""
    return (4 * j + 2 - TAPS // 2) * 4 * LSB + sign * STEP_LSB * LSB


def residue_range(low, high, centre):
    """Gain, output-referred offset and settling error of one range from its two conversions.

    low and high are (input, output at the end of AMP, output at the fine strobe)."""
    (vin_low, out_low, strobe_low), (vin_high, out_high, strobe_high) = low, high
    if vin_high == vin_low:
        raise MeasureError("two equal inputs give no gain")
    gain = (out_high - out_low) / (vin_high - vin_low)
    offset = out_low - gain * (vin_low - centre)
    settling = ((1 - strobe_low / out_low) + (1 - strobe_high / out_high)) / 2
    return {"gain": gain, "offset_v": offset, "settling_error": settling}


def check_finite(params, path="params"):
    if isinstance(params, dict):
        for key, value in params.items():
            check_finite(value, f"{path}.{key}")
    elif isinstance(params, (list, tuple)):
        for index, value in enumerate(params):
            check_finite(value, f"{path}[{index}]")
    elif isinstance(params, float) and not math.isfinite(params):
        raise MeasureError(f"{path} = {params}")


# HEADER VARIANTS

def mismatch_header(text, seed):
    """The header with mismatch on and its own seed."""
    text, switched = re.subn(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)[01]\s*$", r"\g<1>1", text)
    text, seeded = re.subn(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if switched != 1 or seeded != 1:
        raise MeasureError("the header has no single '.param MC_MM_SWITCH=0' and '.option seed=N'")
    return text


def noise_header(text):
    """The header with Sparse in place of KLU, which breaks .noise."""
    text, count = re.subn(r"(?im)^(\.options?\b.*?)\bklu\b", r"\g<1>sparse", text)
    if count == 0:
        text, count = re.subn(r"(?im)^(\.options?\b.*)$", r"\g<1> sparse", text, count=1)
    if count != 1:
        raise MeasureError("the header has no .option line")
    return text


def header_param(text, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"the header has no single .param {name}")
    return float(found[0])


# DECKS

def taps(prefix, first=1, last=TAPS - 1):
    return " ".join(f"{prefix}{k}" for k in range(first, last + 1))


def supplies():
    return f"""* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 {{vdd}}
vrefp vrefp_src 0 {{vrefp}}
vrefn vrefn_src 0 {{vrefn}}
vcm vcm_src 0 {{vcm}}
rrefp vrefp_src vrefp 20
rrefn vrefn_src vrefn 20
rcm vcm_src vcm 20
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 0.2p
xladder vrefp vrefn {taps("t")} 0 ladder
xflash_ladder vrefp vrefn {taps("ft")} 0 flash_ladder
xbias ibias vbn vcmi vdd 0 vbp vcp vcn vbn_ota vbcm bias
"""


def fine_flash(phases, gate_returns=False):
    """The 31 fine comparators on the RA output and the flash ladder, with their output and phase-line loads."""
    lines = ["* FINE FLASH LOAD"]
    for k in range(1, TAPS):
        lines.append(f"xf{k} resp resn ft{k} ft{TAPS - k} {phases} f{k} vbn vdd 0 comparator")
        lines.append(f"cf{k} f{k} 0 20f")
    if gate_returns:
        # The preamplifier gates float in AMP. Each is returned to the drain that resets it.
        for k in range(1, TAPS):
            lines.append(f"rgp{k} xf{k}.gp xf{k}.dn 1g noisy=0")
            lines.append(f"rgn{k} xf{k}.gn xf{k}.dp 1g noisy=0")
    return "\n".join(lines) + "\n"


def includes(header):
    return f'.include "{header}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'


def ladder_deck(header):
    lines = ["Both ladders from the references through 20 ohm", includes(header)]
    lines += [
        "vrefp vrefp_src 0 {vrefp}",
        "vrefn vrefn_src 0 {vrefn}",
        "rrefp vrefp_src vrefp 20",
        "rrefn vrefn_src vrefn 20",
        f"xladder vrefp vrefn {taps('t')} 0 ladder",
        f"xflash_ladder vrefp vrefn {taps('ft')} 0 flash_ladder",
        ".control",
        "op",
    ]
    for name, prefix in (("tap", "t"), ("flash", "ft")):
        for k in range(TAPS + 1):
            node = "vrefn" if k == 0 else "vrefp" if k == TAPS else f"{prefix}{k}"
            lines.append(f"let {name}_{k} = v({node})")
            lines.append(f'echo "{name}_{k} = $&{name}_{k}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder_names():
    return [f"{name}_{k}" for name in ("tap", "flash") for k in range(TAPS + 1)]


def pwl(points):
    return "pwl(" + " ".join(f"{when * 1e9:.4f}n {level}" for when, level in points) + ")"


# Nodes that a source drives, or that follow one through a resistor, take no initial condition.
DRIVEN_NODES = {"0", "vdd", "vrefp_src", "vrefn_src", "vcm_src", "track", "strc", "amp", "strf", "vdiff",
                "vinp_src", "vinn_src", "vinp", "vinn"} | {f"selin{j}" for j in range(RANGES)}


def residue_deck(header, sequence, vdd, *, load="flash", state=None, previous=None, capture=None, step="1n"):
    """Residue path on its phases for a sequence of (range, differential input) conversions.

    Every period starts where the last ended, with STRC, AMP and STRF high and about to fall, so
    a run can start from the node voltages that another run captured at its end (state, with the
    range of that run's last conversion as previous). A step limit of 1 ns moved the residues by
    under 0.1 mV against 0.1 ns at tt, and halves the run time. The RA drives the fine flash
    (load "flash"), its input capacitance alone ("caps") or nothing (None)."""
    tclk = PERIOD / 4
    half = vdd / 2
    ranges = [j for j, _ in sequence]

    # input changes in mid-AMP, while the bus is off the input
    points = [(0, f"{sequence[0][1]:.6f}")]
    for n in range(1, len(sequence)):
        if sequence[n][1] != sequence[n - 1][1]:
            change = n * PERIOD - PERIOD / 2
            points += [(change, f"{sequence[n - 1][1]:.6f}"), (change + 1e-9, f"{sequence[n][1]:.6f}")]

    # select of each range from AMP of its first conversion to the end of its last
    selects = []
    for j in range(RANGES):
        held = previous == j
        points_j = [(0, "{vdd}" if held else "0")]
        for n, current in enumerate(ranges):
            if current == j and not held:
                rise = n * PERIOD + 1.5 * tclk
                points_j += [(rise, "0"), (rise + 0.2e-9, "{vdd}")]
            elif current != j and held:
                points_j += [(n * PERIOD, "{vdd}")] * (n > 0) + [(n * PERIOD + 0.2e-9, "0")]
            held = current == j
        if len(points_j) > 1:
            selects.append(f"vsel{j} selin{j} 0 {pwl(points_j)}")
        else:
            selects.append(f"vsel{j} selin{j} 0 {points_j[0][1]}")

    stop = len(sequence) * PERIOD
    lines = [
        "Residue path on its phases",
        includes(header),
        ".param period=100n",
        ".param tclk={period/4}",
        supplies(),
        "* PHASES",
        "vtrack track 0 pulse(0 {vdd} 0 200p 200p {tclk - 200p} {period})",
        "vstrc strc 0 pulse(0 {vdd} {tclk - period} 200p 200p {3*tclk - 200p} {period})",
        "vamp amp 0 pulse(0 {vdd} {1.5*tclk - period} 200p 200p {2.5*tclk - 200p} {period})",
        "vstrf strf 0 pulse(0 {vdd} {3.5*tclk - period} 200p 200p {tclk - 200p} {period})",
        "xphase track strc amp strf ph1 ph1b ph1e ph1eb ph2 ph2b ampr amprb amps ampsb pa pab pt ptb ptrb parb strco strfo vdd 0 phase_driver",
        "",
        "* SELECT",
        *selects,
        "",
        "* INPUT",
        f"vdiff vdiff 0 {pwl(points)}",
        "binp vinp_src 0 v={vcm} + v(vdiff)/2",
        "binn vinn_src 0 v={vcm} - v(vdiff)/2",
        "rinp vinp_src vinp 100",
        "rinn vinn_src vinn 100",
        "xbootp vinp busp ph1 ph1b vdd 0 bootstrap",
        "xbootn vinn busn ph1 ph1b vdd 0 bootstrap",
        "",
        "* RESIDUE PATH",
        "xres busp busn t2 t6 t10 t14 t18 t22 t26 t30 vcmi vcm ph1e ph1eb ph1 ph1b ph2 ph2b ampr amprb amps ampsb",
        "+ selin0 selin1 selin2 selin3 selin4 selin5 selin6 selin7 resp resn vbp vcp vcn vbn_ota vbcm vdd 0 residue_path",
        "",
    ]
    if load not in ("flash", "caps", None):
        raise ValueError(f"unknown load {load!r}")
    if load == "caps":
        lines += ["* FINE FLASH INPUT CAPACITANCE", f"cloadp resp 0 {FLASH_INPUT_F * 1e15:g}f",
                  f"cloadn resn 0 {FLASH_INPUT_F * 1e15:g}f", ""]
    if load == "flash":
        lines += [
            fine_flash("pt ptb ptrb pa pab strfo"),
            "cwpa pa 0 50f",
            "cwpab pab 0 50f",
            "cwpt pt 0 50f",
            "cwptb ptb 0 50f",
            "cwptrb ptrb 0 50f",
            "cwstrf strfo 0 50f",
            "",
        ]
    if state is not None:
        lines.append(f'.include "{state}"')
    lines.append(".control")

    # Only the last half nanosecond is kept, and its last point is the state.
    if capture is not None:
        lines += [f"tran {step} {stop * 1e9:.1f}n {(stop - 0.5e-9) * 1e9:.1f}n {step}",
                  "set filetype=ascii", f"write {capture}", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    centre_taps = sorted({4 * j + 2 for j in ranges} | {TAPS - 2 - 4 * j for j in ranges})
    lines += [
        "save resp resn amps ph1e strfo vinp vinn xbootp.gate " + " ".join(f"t{k}" for k in centre_taps),
        f"tran {step} {stop * 1e9:.1f}n",
        "let res = v(resp) - v(resn)",
        "let vin = v(vinp) - v(vinn)",
        "let boost = v(xbootp.gate) - v(vinp)",
    ]
    for k in centre_taps:
        lines += [f"let tap_{k} = v(t{k})[0]", f'echo "tap_{k} = $&tap_{k}"']

    # residue select, the fine strobe and the end of AMP (58 ns after select) of every conversion
    for n in range(len(sequence)):
        start = f"{n * PERIOD * 1e9:.1f}n"
        lines += [
            f"meas tran tsel_{n} when v(amps)={half:.4f} rise=1 td={start}",
            f"meas tran tsamp_{n} when v(ph1e)={half:.4f} fall=1 td={start}",
            f"meas tran tstrf_{n} when v(strfo)={half:.4f} rise=1 td={start}",
            f"let tend_{n} = tsel_{n} + 58n",
            f"meas tran out_{n} find res at=$&tend_{n}",
            f"meas tran strobe_{n} find res at=$&tstrf_{n}",
            f"meas tran vin_{n} find vin at=$&tsamp_{n}",
        ]
    lines += [
        "let tboost = tsamp_0 - 5n",
        "meas tran boost_v find boost at=$&tboost",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_state(text):
    """Node voltages at the last point of an ASCII raw file."""
    head, separator, values = text.partition("\nValues:")
    count = re.search(r"(?m)^No\. Variables:[ \t]*(\d+)", head)
    variables = re.findall(r"(?m)^[ \t]+(\d+)[ \t]+(\S+)[ \t]+(\S+)", head.partition("\nVariables:")[2])
    if not separator or not count or not variables or len(variables) != int(count[1]):
        raise MeasureError("not an ASCII raw file")
    tokens = values.split()
    width = len(variables) + 1
    if not tokens or len(tokens) % width:
        raise MeasureError("raw file cut off")
    try:
        last = [float(token) for token in tokens[-len(variables):]]
    except ValueError:
        raise MeasureError("raw file garbled") from None
    return {name.lower(): value for (_, name, kind), value in zip(variables, last) if kind == "voltage"}


def state_lines(voltages):
    """Initial conditions for every node that no source drives."""
    lines = []
    for name, value in sorted(voltages.items()):
        node = name.removeprefix("v(").removesuffix(")")
        if node not in DRIVEN_NODES and "#" not in node and math.isfinite(value):
            lines.append(f".ic v({node})={value:.9g}")
    return "\n".join(lines) + "\n"


def residue_sequence(ranges, warmup=WARMUP):
    """(range, sign of the input step) of every conversion of a residue run, warm-up first."""
    recorded = [(j, sign) for j in ranges for sign in (-1, 1)]
    return [recorded[0]] * warmup + recorded


def residue_levels(sequence):
    return [(j, input_level(j, sign)) for j, sign in sequence]


def residue_names(ranges, warmup=WARMUP):
    sequence = residue_sequence(ranges, warmup)
    centre_taps = sorted({4 * j + 2 for j in ranges} | {TAPS - 2 - 4 * j for j in ranges})
    names = [f"tap_{k}" for k in centre_taps] + ["boost_v"]
    for n in range(warmup, len(sequence)):
        names += [f"vin_{n}", f"out_{n}", f"strobe_{n}"]
    return names


def residue_results(figures, ranges, taps_v=None, warmup=WARMUP):
    """Gain, offset and settling error of each range of one residue run.

    The offset is taken against taps_v where given, else against the run's own taps at its start."""
    sequence = residue_sequence(ranges, warmup)
    results = {}
    for j in ranges:
        if taps_v is not None:
            centre = range_centre(taps_v, j)
        else:
            centre = figures[f"tap_{4 * j + 2}"] - figures[f"tap_{TAPS - 2 - 4 * j}"]
        conversion = {}
        for n in range(warmup, len(sequence)):
            if sequence[n][0] == j:
                conversion[sequence[n][1]] = (figures[f"vin_{n}"], figures[f"out_{n}"], figures[f"strobe_{n}"])
        results[j] = residue_range(conversion[-1], conversion[1], centre)
    return results


def offset_deck(header):
    """Fine comparators on three tap pairs, input-referred offset by bisection over strobe cycles."""
    lines = [
        "Comparator input-referred offset by bisection",
        includes(header),
        ".param step = {(vrefp - vrefn) / 32}",
        "",
        "* SUPPLY AND BIAS",
        "vdd vdd 0 {vdd}",
        "ibias 0 ibias 20u",
        "rbias ibias 0 1meg",
        "cbias ibias 0 0.2p",
        "xbias ibias vbn vcmi vdd 0 vbp vcp vcn vbn_ota vbcm bias",
        "",
        "* FINE COMPARATOR PHASES",
        "vphref phref_src 0 pulse(0 {vdd} 0 0.2n 0.2n 36.8n 100n)",
        "vphrefb phrefb_src 0 pulse({vdd} 0 0 0.2n 0.2n 36.8n 100n)",
        "* the inner reset opens 1 ns before the tap switches, as the phase driver's PTRB does",
        "vphrstb phrstb_src 0 pulse({vdd} 0 0 0.2n 0.2n 35.8n 100n)",
        "vphsig phsig_src 0 pulse(0 {vdd} 37.5n 0.2n 0.2n 61.8n 100n)",
        "vphsigb phsigb_src 0 pulse({vdd} 0 37.5n 0.2n 0.2n 61.8n 100n)",
        "vstrobe strobe_src 0 pulse(0 {vdd} 87.5n 0.2n 0.2n 24.8n 100n)",
        "",
        "* ONE COMPARATOR ON TAP PAIR K",
        "* The search source adds x/2 on each side and is altered between strobes.",
        ".subckt bench_pair vdd vss vb phref_src phrefb_src phrstb_src phsig_src phsigb_src strobe_src out k=16",
        "vtapp tapp_src 0 {vrefn + k * step}",
        "vtapn tapn_src 0 {vrefn + (32 - k) * step}",
        "rtapp tapp_src tapp 6.4k",
        "rtapn tapn_src tapn 6.4k",
        "vsigp sigp_mid 0 {vcm + (k - 16) * step}",
        "vsign sign_mid 0 {vcm - (k - 16) * step}",
        "vxp sigp_src sigp_mid dc 0",
        "vxn sign_mid sign_src dc 0",
        "rsigp sigp_src sigp 1k",
        "rsign sign_src sign 1k",
        "rphref phref_src phref 300",
        "rphrefb phrefb_src phrefb 300",
        "rphrstb phrstb_src phrstb 300",
        "rphsig phsig_src phsig 300",
        "rphsigb phsigb_src phsigb 300",
        "rstrobe strobe_src strobe 300",
        "xcomparator sigp sign tapp tapn phref phrefb phrstb phsig phsigb strobe out vb vdd vss comparator",
        "cout out 0 20f",
        ".ends",
        "",
    ]
    for k in OFFSET_PAIRS:
        lines.append(f"xpair{k} vdd 0 vbn phref_src phrefb_src phrstb_src phsig_src phsigb_src strobe_src out{k} bench_pair k={k}")
    pairs = len(OFFSET_PAIRS)
    last = 14
    lines += [
        "",
        ".control",
        "save " + " ".join(f"v(out{k})" for k in OFFSET_PAIRS) + " v(vdd)",
        "",
        "* BISECTION OVER STROBE CYCLES",
        "* Two settling cycles, eleven halvings of +-24 mV, then one cycle 0.25 mV either side of the result.",
        "compose lo values " + " ".join(["-24m"] * pairs),
        "compose hi values " + " ".join(["24m"] * pairs),
        "let x = 0 * lo",
        "let check = 0 * lo",
        "let verified = 0 * lo",
        "let k = 1",
        f"while k <= {last}",
        "  let tstop = k * 100n + 110n",
        "  stop when time = $&tstop",
        "  let k = k + 1",
        "end",
        f"tran 50p {last * 100 + 111}n",
        "",
        "let k = 1",
        f"while k <= {last}",
        "  let half = v(vdd)[length(v(vdd)) - 1] / 2",
        "  compose decision values " + " ".join(f"v(out{k})[length(v(out{k})) - 1]" for k in OFFSET_PAIRS),
        "  let high = decision gt half",
        "  if k >= 2 & k <= 12",
        "    let hi = high * x + (1 - high) * hi",
        "    let lo = high * lo + (1 - high) * x",
        "  end",
        "  if k = 13",
        "    let check = 1 - high",
        "  end",
        "  if k = 14",
        "    let verified = check * high",
        "  end",
        "  if k <= 11",
        "    let x = (lo + hi) / 2",
        "  end",
        "  if k = 12",
        "    let x = (lo + hi) / 2 - 0.25m",
        "  end",
        "  if k = 13",
        "    let x = (lo + hi) / 2 + 0.25m",
        "  end",
    ]
    for index, k in enumerate(OFFSET_PAIRS):
        lines += [
            f"  let half_x = x[{index}] / 2",
            f"  alter v.xpair{k}.vxp dc = $&half_x",
            f"  alter v.xpair{k}.vxn dc = $&half_x",
        ]
    lines += [
        "  resume",
        "  let k = k + 1",
        "end",
        "",
        "let offset = (lo + hi) / 2",
    ]
    for index, k in enumerate(OFFSET_PAIRS):
        lines += [
            f"let offset_{k} = offset[{index}]",
            f"let verified_{k} = verified[{index}]",
            f'echo "offset_{k} = $&offset_{k}"',
            f'echo "verified_{k} = $&verified_{k}"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_names():
    return [f"{name}_{k}" for k in OFFSET_PAIRS for name in ("offset", "verified")]


def offset_results(figures):
    """Input-referred offset of each pair; MeasureError where the last two strobes did not confirm it."""
    unconfirmed = [k for k in OFFSET_PAIRS if figures[f"verified_{k}"] != 1]
    if unconfirmed:
        raise MeasureError(f"offset search not confirmed on pairs {unconfirmed}")
    return {k: figures[f"offset_{k}"] for k in OFFSET_PAIRS}


def noise_control(output, source):
    """A .noise run over NOISE_BAND_HZ: the integrated output noise and the gain from source at GAIN_HZ."""
    low, high = NOISE_BAND_HZ
    index = round(NOISE_POINTS * math.log10(GAIN_HZ / low))
    return [
        f"noise v({output}) {source} dec {NOISE_POINTS} {low:g} {high:g}",
        "setplot noise1",
        f"let gain = abs(onoise_spectrum[{index}] / inoise_spectrum[{index}])",
        f"let gain_hz = real(frequency[{index}])",
        'echo "gain = $&gain"',
        'echo "gain_hz = $&gain_hz"',
        "setplot noise2",
        "let total_v = onoise_total",
        'echo "total_v = $&total_v"',
    ]


def noise_names():
    return ["gain", "gain_hz", "total_v"]


def noise_results(figures):
    """Integrated output noise and the gain it is referred back by; MeasureError if the gain was read off its frequency."""
    if not math.isclose(figures["gain_hz"], GAIN_HZ, rel_tol=0.01):
        raise MeasureError(f"gain read at {figures['gain_hz']:g} Hz, not {GAIN_HZ:g} Hz")
    return figures["total_v"], figures["gain"]


def residue_static(phases, selected=None):
    """The extracted residue path held in one configuration by DC phases."""
    selects = " ".join("vdd" if j == selected else "0" for j in range(RANGES))
    return [
        f"xres busp busn t2 t6 t10 t14 t18 t22 t26 t30 vcmi vcm {phases}",
        f"+ {selects} resp resn vbp vcp vcn vbn_ota vbcm vdd 0 residue_path",
    ]


def inner_net(netlist, subtractor, net):
    """Name of a subtractor net inside the residue path, in the extraction or in the schematic."""
    flat = f"xsub{subtractor}_{net}"
    return f"xres.{flat}" if re.search(rf"(?im)^\S+\s.*\b{flat}\b", netlist) else f"xres.xsub{subtractor}.{net}"


def amplify_noise_deck(header):
    """RA in its amplify configuration with DC paths that carry no noise, output noise."""
    lines = [
        "RA output noise in the amplify configuration",
        includes(header),
        supplies(),
        "* INPUT IN THE MIDDLE OF THE RANGE",
        f"vinp vinp_src 0 {{vcm + {input_level(NOISE_RANGE, 0) / 2:.6f}}} ac 1",
        f"vinn vinn_src 0 {{vcm - {input_level(NOISE_RANGE, 0) / 2:.6f}}}",
        "rinp vinp_src vinp 100",
        "rinn vinn_src vinn 100",
        "xbootp vinp busp 0 vdd vdd 0 bootstrap",
        "xbootn vinn busn 0 vdd vdd 0 bootstrap",
        "",
        "* AMP HIGH, ONE SUBTRACTOR SELECTED",
        *residue_static("0 vdd 0 vdd vdd 0 vdd 0 vdd 0", NOISE_RANGE),
        "",
        fine_flash("0 vdd vdd vdd 0 0", gate_returns=True),
        "* DC paths that vanish in the band and make no noise",
        "rsump xres.sump vcmi 1g noisy=0",
        "rsumn xres.sumn vcmi 1g noisy=0",
        "efp fp 0 vol='v(resp)-v(vcm)+v(vcmi)'",
        "efn fn 0 vol='v(resn)-v(vcm)+v(vcmi)'",
        "rfp fp xres.sump 1g noisy=0",
        "rfn fn xres.sumn 1g noisy=0",
        "rbusp busp vcm 1g noisy=0",
        "rbusn busn vcm 1g noisy=0",
        "rauxp xres.auxp vcm 1g noisy=0",
        "rauxn xres.auxn vcm 1g noisy=0",
        "bsrv srv 0 v=v(vbcm)+(v(resp)+v(resn))/2-v(vcm)",
        "lsrv srv xres.cmc 1k",
        "",
    ]
    return "\n".join(lines + [".control"] + noise_control("resp,resn", "vinp") + [".endc", ".end"]) + "\n"


def sampling_noise_deck(header, netlist, boost):
    """Sampling network in TRACK: the noise of the charge that subtractor NOISE_RANGE holds at the sampling instant.

    The differential voltage across the two Cs, outer plate less inner, is the input-referred sample.
    The bootstrap capacitor floats in an operating point, so each one is given the gate drive that
    the transient shows in TRACK (boost) from a source that follows the input through 100 kohm.
    That path carries no noise and, following the input, no signal."""
    inner_p, outer_p = inner_net(netlist, NOISE_RANGE, "net1"), inner_net(netlist, NOISE_RANGE, "net2")
    inner_n, outer_n = inner_net(netlist, NOISE_RANGE, "net3"), inner_net(netlist, NOISE_RANGE, "net4")
    lines = [
        "Sampled noise of the input network in TRACK",
        includes(header),
        supplies(),
        "* INPUT IN THE MIDDLE OF THE RANGE",
        f"vinp vinp_src 0 {{vcm + {input_level(NOISE_RANGE, 0) / 2:.6f}}} ac 1",
        f"vinn vinn_src 0 {{vcm - {input_level(NOISE_RANGE, 0) / 2:.6f}}}",
        "rinp vinp_src vinp 100",
        "rinn vinn_src vinn 100",
        "xbootp vinp busp vdd 0 vdd 0 bootstrap",
        "xbootn vinn busn vdd 0 vdd 0 bootstrap",
        f"bboostp boostp 0 v=v(vinp)+{boost:.6f}",
        f"bboostn boostn 0 v=v(vinn)+{boost:.6f}",
        "rboostp boostp xbootp.top 100k noisy=0",
        "rboostn boostn xbootn.top 100k noisy=0",
        "",
        "* TRACK: INNER NODES ON VCMI, OUTER PLATES ON THE BUS, RA IN RESET",
        *residue_static("vdd 0 vdd 0 0 vdd 0 vdd 0 vdd"),
        "bcharge charge 0 v=v(" + outer_p + ")-v(" + inner_p + ")-v(" + outer_n + ")+v(" + inner_n + ")",
        "bsrv srv 0 v=v(vbcm)+(v(resp)+v(resn))/2-v(vcm)",
        "lsrv srv xres.cmc 1k",
        "",
    ]
    control = noise_control("charge", "vinp") + [
        "setplot op1",
        "let boost_v = v(xbootp.gate) - v(vinp)",
        'echo "boost_v = $&boost_v"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines + [".control", "op"] + control) + "\n"


def comparator_noise_deck(header):
    """One comparator in its signal phase, strobe low: preamplifier output noise and its gain."""
    lines = [
        "Comparator preamplifier noise in the signal phase",
        includes(header),
        "vdd vdd 0 {vdd}",
        "ibias 0 ibias 20u",
        "rbias ibias 0 1meg",
        "cbias ibias 0 0.2p",
        "xbias ibias vbn vcmi vdd 0 vbp vcp vcn vbn_ota vbcm bias",
        "",
        "* DIFFERENTIAL SIGNAL AROUND VCM, TAPS OF PAIR 16",
        "vdiff diff 0 dc 0 ac 1",
        "esigp sigp_src vcm_src diff 0 0.5",
        "esign sign_src vcm_src diff 0 -0.5",
        "vcm vcm_src 0 {vcm}",
        "rsigp sigp_src sigp 1k noisy=0",
        "rsign sign_src sign 1k noisy=0",
        "vtap tap 0 {vcm}",
        "xcomparator sigp sign tap tap 0 vdd vdd vdd 0 0 out vbn vdd 0 comparator",
        "cout out 0 20f",
        "* the preamplifier gates float once their reset opens",
        "rgp xcomparator.gp xcomparator.dn 1g noisy=0",
        "rgn xcomparator.gn xcomparator.dp 1g noisy=0",
        "",
        "* POLY RESISTOR NOISE CHECK",
        "ipoly 0 poly dc 1u ac 1",
        "xpoly poly 0 0 sky130_fd_pr__res_high_po w=0.35 l=55",
        "",
    ]
    control = noise_control("xcomparator.dp,xcomparator.dn", "vdiff") + [
        f"noise v(poly) ipoly dec 1 {GAIN_HZ:g} {10 * GAIN_HZ:g}",
        "setplot op1",
        "let poly_ohm = v(poly) / 1u",
        'echo "poly_ohm = $&poly_ohm"',
        "setplot noise3",
        "let poly_density = onoise_spectrum[0]",
        'echo "poly_density = $&poly_density"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines + [".control", "op"] + control) + "\n"


def poly_noise_ratio(figures, temperature):
    """Noise density of a poly resistor against 4kTR; near 1 where the kit's resistors make thermal noise."""
    expected = math.sqrt(4 * 1.380649e-23 * (temperature + 273.15) * figures["poly_ohm"])
    return figures["poly_density"] / expected


# RUNS

MAX_WORKERS = 8                     # runs side by side at the most, however idle the machine
SPARE_GB = 4.0                      # memory left free when a run is added beyond those asked
RUN_GB = 1.0                        # memory of one block run with the kit's models


def free_memory_gb(meminfo="/proc/meminfo"):
    """MemAvailable in GB, or None where it can't be read."""
    try:
        with open(meminfo) as handle:
            return next(int(line.split()[1]) for line in handle if line.startswith("MemAvailable:")) / 2**20
    except (OSError, IndexError, ValueError, StopIteration):
        return None


def idle_cores(loadavg="/proc/loadavg", meminfo="/proc/meminfo"):
    """Cores that could take one more run now: the cores less the tasks runnable at this instant
    (the fourth field of loadavg, this one included), and no more than the free memory allows
    beyond SPARE_GB. Zero where either file can't be read."""
    free_gb = free_memory_gb(meminfo)
    try:
        with open(loadavg) as handle:
            runnable = int(handle.read().split()[3].split("/")[0])
    except (OSError, IndexError, ValueError):
        return 0
    if free_gb is None:
        return 0
    return max(0, min((os.cpu_count() or 1) - runnable, int((free_gb - SPARE_GB) / RUN_GB)))


def may_start(running, workers, idle=idle_cores):
    """True when one more run may start: below the workers asked, or up to MAX_WORKERS while a core
    is idle. The figures do not depend on the count, only the time does."""
    return running < workers or (running < MAX_WORKERS and idle() > 0)


@dataclasses.dataclass
class Job:
    name: str
    deck: object                    # text, or a function of the finished runs that gives it
    names: list
    seconds: float                  # estimate at tt, for the order of the queue
    header: str = None              # own copy of the header, else the signoff header
    after: str = None               # job that must have finished first
    capture: bool = False           # ends by writing its node voltages to state.ic


def run_jobs(folder, jobs, workers, idle=idle_cores):
    """Runs jobs as one-thread ngspice processes, workers at once and more on idle cores (may_start),
    longest first once ready.

    Returns {job name: (figures, seconds)}. Any failed job stops the rest and raises MeasureError."""
    pending = {job.name: job for job in jobs}
    running, done, failed = {}, {}, []
    while (pending or running) and not failed:
        ready = sorted((job for job in pending.values() if job.after is None or job.after in done),
                       key=lambda job: (not job.capture, -job.seconds))
        while ready and may_start(len(running), workers, idle):
            extra = len(running) >= workers
            job = ready.pop(0)
            del pending[job.name]
            work = folder / job.name
            work.mkdir(parents=True, exist_ok=True)
            if job.header is not None:
                (work / "header.spice").write_text(job.header)
            (work / "run.sp").write_text(job.deck(done) if callable(job.deck) else job.deck)
            log = open(work / "run.log", "w")
            try:
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
            except OSError as problem:
                log.close()
                failed.append(f"{job.name}: {problem}")
                break
            running[job.name] = (job, process, log, time.monotonic())
            if extra:
                break               # one run beyond those asked a pass, so that the count of runnable tasks catches up
        if failed:
            break
        if not running:
            failed.append(f"{', '.join(pending)} never became ready")
            break
        time.sleep(0.2)
        for name, (job, process, log, start) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            work = folder / name
            try:
                figures = read_run((work / "run.log").read_text(errors="replace"), process.returncode, job.names)
                if job.capture:
                    state = read_state((work / "state.raw").read_text(errors="replace"))
                    (work / "state.ic").write_text(state_lines(state))
                    (work / "state.raw").unlink()
            except (MeasureError, OSError) as problem:
                failed.append(f"{name}: {problem}")
                continue
            done[name] = (figures, time.monotonic() - start)
    for job, process, log, _ in running.values():
        process.terminate()
        process.wait()
        log.close()
    if failed:
        raise MeasureError("; ".join(failed))
    return done


# MEASUREMENT

def header_temperature(text):
    found = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", text)
    if len(found) != 1:
        raise MeasureError("the header has no single .temp")
    return float(found[0])


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run inside a signoff command bench")
    return value


def residue_jobs(folder, header, vdd, groups, label, own_header=None, load="flash", settle=None, start=None):
    """A settling run that leaves its state, then the residue runs of groups that start from it.
    With settle, the runs start from the state of that settling run instead; with start, the
    settling run itself starts from that run's state, for fewer conversions."""
    jobs = []
    if settle is None:
        settle = f"settle{label}"
        if own_header is not None:
            header = str(folder / settle / "header.spice")
        count = SETTLE_CONVERSIONS if start is None else RESETTLE_CONVERSIONS
        sequence = [(SETTLE_RANGE, input_level(SETTLE_RANGE, 0))] * count
        state = None if start is None else folder / start / "state.ic"
        previous = None if start is None else SETTLE_RANGE
        jobs.append(Job(settle, residue_deck(header, sequence, vdd, load=None, state=state, previous=previous,
                                             capture="state.raw"), [],
                        4 * count, header=own_header, capture=True, after=start))
    for group in groups:
        sequence = residue_levels(residue_sequence(group))
        deck = residue_deck(header, sequence, vdd, load=load, state=folder / settle / "state.ic", previous=SETTLE_RANGE)
        jobs.append(Job(f"residue{label}_{''.join(map(str, group))}", deck, residue_names(group),
                        17 * len(sequence), after=settle))
    return jobs


def residue_of(results, label, groups, taps_v=None):
    merged = {}
    for group in groups:
        figures, _ = results[f"residue{label}_{''.join(map(str, group))}"]
        merged.update(residue_results(figures, group, taps_v))
    return merged


def measure(folder, mismatch=True, workers=4, idle=idle_cores):
    """Model parameters at the corner of $SIGNOFF_HEADER, as a JSON-ready dict also written to folder/params.json.

    Voltages are in volts and differential unless named otherwise: taps_v and flash_taps_v hold the
    node voltages T0..T32, residue offsets are output-referred, comparator figures are referred to the
    comparator's input, sampled_noise_v to the converter's input, ra_noise_v is at the RA output.
    Without mismatch the sigma entries are None."""
    started = time.monotonic()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header_path, netlist_path = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    header = pathlib.Path(header_path).read_text()
    netlist = pathlib.Path(netlist_path).read_text()
    vdd, temperature = header_param(header, "vdd"), header_temperature(header)

    def own(name):
        return str(folder / name / "header.spice")

    jobs = [
        Job("ladder", ladder_deck(header_path), ladder_names(), 1),
        Job("offset", offset_deck(header_path), offset_names(), 20),
        Job("noise_amplify", amplify_noise_deck(own("noise_amplify")), noise_names(), 8, header=noise_header(header)),
        Job("noise_sampling", lambda done: sampling_noise_deck(own("noise_sampling"), netlist, done["residue_23"][0]["boost_v"]),
            noise_names() + ["boost_v"], 2, header=noise_header(header), after="residue_23"),
        Job("noise_comparator", comparator_noise_deck(own("noise_comparator")),
            noise_names() + ["poly_ohm", "poly_density"], 1, header=noise_header(header)),
    ]
    jobs += residue_jobs(folder, header_path, vdd, RESIDUE_GROUPS, "")
    seeds = {}
    if mismatch:
        seeds = {
            "ladder": [FIRST_SEED + index for index in range(LADDER_SEEDS)],
            "residue": [FIRST_SEED + index for index in range(RESIDUE_SEEDS)],
            "offset": [FIRST_SEED + index for index in range(OFFSET_SEEDS)],
        }
        for seed in seeds["ladder"]:
            jobs.append(Job(f"ladder_seed{seed}", ladder_deck(own(f"ladder_seed{seed}")), ladder_names(), 1,
                            header=mismatch_header(header, seed)))
        for seed in seeds["offset"]:
            jobs.append(Job(f"offset_seed{seed}", offset_deck(own(f"offset_seed{seed}")), offset_names(), 20,
                            header=mismatch_header(header, seed)))
        for seed in seeds["residue"]:
            jobs += residue_jobs(folder, header_path, vdd, RESIDUE_SEED_GROUPS, f"_seed{seed}",
                                 own_header=mismatch_header(header, seed), load="caps", start="settle")
        jobs += residue_jobs(folder, header_path, vdd, RESIDUE_SEED_GROUPS, "_caps", load="caps", settle="settle")

    results = run_jobs(folder, jobs, workers, idle)

    # LADDERS
    ladder = results["ladder"][0]
    taps_v = [ladder[f"tap_{k}"] for k in range(TAPS + 1)]
    flash_taps_v = [ladder[f"flash_{k}"] for k in range(TAPS + 1)]
    params = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd_v": vdd,
        "temp_c": temperature,
        "lsb_v": LSB,
        "taps_v": taps_v,
        "flash_taps_v": flash_taps_v,
    }

    # RESIDUE PATH
    nominal = residue_of(results, "", RESIDUE_GROUPS, taps_v)
    params["residue"] = [dict(range=j, **nominal[j]) for j in range(RANGES)]
    params["residue_tap_shift_v"] = max(abs(results[f"residue_{''.join(map(str, group))}"][0][f"tap_{k}"] - taps_v[k])
                                        for group in RESIDUE_GROUPS for j in group for k in (4 * j + 2, TAPS - 2 - 4 * j))

    # COMPARATOR
    offsets = offset_results(results["offset"][0])
    params["comparator_offset_v"] = float(np.mean(list(offsets.values())))
    params["comparator_offsets_v"] = {str(k): value for k, value in offsets.items()}

    # NOISE
    ra_total, _ = noise_results(results["noise_amplify"][0])
    sampled_total, sampled_gain = noise_results(results["noise_sampling"][0])
    if not math.isclose(sampled_gain, 1, abs_tol=0.05):
        raise MeasureError(f"the sampling network passes {sampled_gain:.3f} of the input at {GAIN_HZ:g} Hz, not 1")
    boost = results["residue_23"][0]["boost_v"]
    if not math.isclose(results["noise_sampling"][0]["boost_v"], boost, abs_tol=0.02):
        raise MeasureError(f"the sampling switch has {results['noise_sampling'][0]['boost_v']:.3f} V of gate drive "
                           f"in the operating point, {boost:.3f} V in the transient")
    comparator_total, comparator_gain = noise_results(results["noise_comparator"][0])
    ratio = poly_noise_ratio(results["noise_comparator"][0], temperature)
    if not 0.9 < ratio < 1.1:
        raise MeasureError(f"a poly resistor makes {ratio:.3f} of its thermal noise")
    params.update({
        "ra_noise_v": ra_total,
        "sampled_noise_v": sampled_total,
        "comparator_noise_v": comparator_total / comparator_gain,
        "comparator_preamp_gain": comparator_gain,
        "noise_band_hz": list(NOISE_BAND_HZ),
        "noise_method": ".noise of each network held in one phase, an estimate: ngspice has no periodic noise analysis",
        "sampling_switch_boost_v": boost,
        "poly_noise_ratio": ratio,
    })

    # MISMATCH
    params.update({"segment_sigma": None, "flash_segment_sigma": None, "residue_gain_sigma": None,
                   "residue_offset_sigma_v": None, "residue_offset_common_sigma_v": None,
                   "residue_offset_range_sigma_v": None, "comparator_offset_sigma_v": None})
    if mismatch:
        sets = [results[f"ladder_seed{seed}"][0] for seed in seeds["ladder"]]
        params["segment_sigma"] = segment_sigma([[figures[f"tap_{k}"] for k in range(TAPS + 1)] for figures in sets],
                                                params["taps_v"])
        params["flash_segment_sigma"] = segment_sigma([[figures[f"flash_{k}"] for k in range(TAPS + 1)] for figures in sets],
                                                      params["flash_taps_v"])

        # deviations from the nominal run with the same load, each offset against its own run's taps
        reference = residue_of(results, "_caps", RESIDUE_SEED_GROUPS)
        gains, offsets_v = [], []
        for seed in seeds["residue"]:
            sample = residue_of(results, f"_seed{seed}", RESIDUE_SEED_GROUPS)
            gains += [sample[j]["gain"] / reference[j]["gain"] - 1 for j in sorted(sample)]
            offsets_v.append([sample[j]["offset_v"] - reference[j]["offset_v"] for j in sorted(sample)])
        params["residue_gain_sigma"] = rms_deviation(gains, 0)
        params["residue_offset_sigma_v"] = rms_deviation(np.concatenate(offsets_v), 0)
        params["residue_offset_common_sigma_v"] = rms_deviation([np.mean(seed) for seed in offsets_v], 0)
        params["residue_offset_range_sigma_v"] = pooled_sigma(offsets_v)

        deviations = []
        for seed in seeds["offset"]:
            sample = offset_results(results[f"offset_seed{seed}"][0])
            deviations += [sample[k] - offsets[k] for k in OFFSET_PAIRS]
        params["comparator_offset_sigma_v"] = rms_deviation(deviations, 0)

    params["mismatch_seeds"] = seeds
    params["run_seconds"] = {name: round(seconds, 1) for name, (_, seconds) in sorted(results.items())}
    params["elapsed_s"] = round(time.monotonic() - started, 1)
    check_finite(params)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", action="store_true", help="no mismatch runs, so no sigma")
    parser.add_argument("--out", help="JSON file (default: params.json in the run folder)")
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model_params")
    try:
        params = measure(folder, mismatch=not arguments.nominal, workers=arguments.workers)
    except MeasureError as problem:
        print(f"model_params: {problem}", file=sys.stderr)
        return 1
    if arguments.out:
        pathlib.Path(arguments.out).write_text(json.dumps(params, indent=1) + "\n")
    for name, value in params.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
