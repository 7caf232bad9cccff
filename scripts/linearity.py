#!/usr/bin/env python3
"""DNL, INL and offset from a code-density ramp, and SNDR from a coherent sine, of a code file."""
import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

BITS = 7
CODE_LINE = re.compile(r"[0-9]+")


class MeasureError(Exception):
    pass


@dataclass
class Linearity:
    """Code-density results in LSB.

    dnl[k] is code k's DNL and is NaN at the end codes. inl[k] is the INL at the transition
    into code k (k = 1 .. 2**bits - 1), zero at both end transitions, and NaN at index 0.
    """
    hits: np.ndarray
    mean_hits: float
    dnl: np.ndarray
    inl: np.ndarray
    dnl_max: float
    dnl_max_code: int
    dnl_min: float
    dnl_min_code: int
    inl_max: float
    inl_max_transition: int
    inl_min: float
    inl_min_transition: int
    offset_lsb: float
    missing_codes: list

    @property
    def dnl_lsb(self):
        return max(abs(self.dnl_max), abs(self.dnl_min))

    @property
    def inl_lsb(self):
        return max(abs(self.inl_max), abs(self.inl_min))


def read_codes(path, bits=BITS):
    """Codes of a code file: one decimal code a line, nothing else."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} holds no codes")
    top = 2**bits - 1
    codes = []
    for number, line in enumerate(lines, 1):
        if not CODE_LINE.fullmatch(line):
            raise MeasureError(f"{path}:{number}: not a decimal code: {line!r}")
        code = int(line)
        if code > top:
            raise MeasureError(f"{path}:{number}: code {code} is outside 0..{top}")
        codes.append(code)
    return np.array(codes, dtype=int)


def histogram_linearity(codes, bits=BITS):
    """Code-density test of a slow ramp that over-ranges both ends.

    The end codes collect the over-range and are left out of the mean hit count. INL is the
    running sum of DNL, which is an end-point fit because the DNL of the inner codes sums to zero.

    The offset compares the end codes: (h_top - h_0) / (2 mean), positive when the codes read
    high. It holds only for a ramp that is symmetric about the ideal mid-scale (the transition
    into code 2**(bits-1)) and over-ranges both ends by the same amount.
    """
    codes = np.asarray(codes)
    top = 2**bits - 1
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise MeasureError("codes must be integers")
    if codes.min() < 0 or codes.max() > top:
        raise MeasureError(f"a code is outside 0..{top}")
    hits = np.bincount(codes, minlength=top + 1)
    if hits[0] == 0 or hits[top] == 0:
        raise MeasureError("an end code has no hits, so the ramp does not over-range both ends")
    mean_hits = float(np.mean(hits[1:top]))
    if mean_hits == 0:
        raise MeasureError("no hits between the end codes")

    dnl = np.full(top + 1, np.nan)
    dnl[1:top] = hits[1:top] / mean_hits - 1
    inl = np.full(top + 1, np.nan)
    inl[1] = 0.0
    inl[2:top] = np.cumsum(dnl[1:top - 1])
    inl[top] = 0.0

    # first code of a tie, as the self-test picks it
    inner = np.arange(1, top)
    transitions = np.arange(1, top + 1)
    dnl_max_code = int(inner[np.argmax(dnl[1:top])])
    dnl_min_code = int(inner[np.argmin(dnl[1:top])])
    inl_max_transition = int(transitions[np.argmax(inl[1:])])
    inl_min_transition = int(transitions[np.argmin(inl[1:])])

    return Linearity(
        hits=hits,
        mean_hits=mean_hits,
        dnl=dnl,
        inl=inl,
        dnl_max=float(dnl[dnl_max_code]),
        dnl_max_code=dnl_max_code,
        dnl_min=float(dnl[dnl_min_code]),
        dnl_min_code=dnl_min_code,
        inl_max=float(inl[inl_max_transition]),
        inl_max_transition=inl_max_transition,
        inl_min=float(inl[inl_min_transition]),
        inl_min_transition=inl_min_transition,
        offset_lsb=float((hits[top] - hits[0]) / (2 * mean_hits)),
        missing_codes=[int(code) for code in inner[hits[1:top] == 0]],
    )


def sndr_db(codes, signal_bin=None):
    """SNDR of a coherently sampled sine, rectangular window.

    Every bin from 1 to Nyquist other than the signal's is noise and distortion. The signal
    bin is the largest one above DC unless it is given.
    """
    samples = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise MeasureError("a sine record needs at least 8 samples")
    count = samples.size
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:] *= 2                                  # one-sided
    if count % 2 == 0:
        power[-1] /= 2                              # Nyquist has no mirror
    if signal_bin is None:
        signal_bin = 1 + int(np.argmax(power[1:]))
    if not 0 < signal_bin < power.size:
        raise MeasureError(f"signal bin {signal_bin} is outside 1..{power.size - 1}")
    noise = power[1:].sum() - power[signal_bin]
    if power[signal_bin] == 0:
        raise MeasureError("no signal")
    if noise == 0:
        raise MeasureError("no noise, so SNDR is unbounded")
    return float(10 * np.log10(power[signal_bin] / noise))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=["ramp", "sine"])
    parser.add_argument("file", help="code file, one decimal code 0..127 a line")
    parser.add_argument("--signal-bin", type=int, help="sine only; default is the largest bin")
    args = parser.parse_args(argv)
    try:
        codes = read_codes(args.file)
        if args.test == "ramp":
            result = histogram_linearity(codes)
            print(f"dnl_lsb = {result.dnl_lsb:.4f}")
            print(f"inl_lsb = {result.inl_lsb:.4f}")
            print(f"offset_lsb = {result.offset_lsb:.4f}")
            print(f"missing_codes = {len(result.missing_codes)}")
        else:
            print(f"sndr_db = {sndr_db(codes, args.signal_bin):.3f}")
    except MeasureError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
