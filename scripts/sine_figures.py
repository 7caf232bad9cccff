#!/usr/bin/env python3
"""SINAD and tracking lag of a coherent sine converted in slices."""
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import linearity  # noqa: E402
import ramp_error  # noqa: E402

MeasureError = ramp_error.MeasureError
LSB = ramp_error.LSB
SAMPLES = 64
CYCLES = 19
AMPLITUDE = 0.6 - LSB / 2
PHASE = math.pi / SAMPLES           # half a sample's phase step, so that no sample sits at 0 V
ORIGIN = re.compile(r"(?m)^sine_origin[ \t]*=[ \t]*(\S+)[ \t]*$")


def sinad_db(codes, cycles=CYCLES):
    """SINAD of a coherent record, with its signal in bin cycles."""
    codes = np.asarray(codes)
    if math.gcd(codes.size, cycles) != 1:
        raise MeasureError(f"{cycles} cycles in {codes.size} samples is not coherent")
    try:
        return linearity.sndr_db(codes, signal_bin=cycles)
    except linearity.MeasureError as problem:
        raise MeasureError(str(problem)) from None


def ideal_input(times, amplitude, frequency, phase):
    return amplitude * np.sin(2 * np.pi * frequency * np.asarray(times, dtype=float) + phase)


def tracking_lag(times, bus, amplitude, frequency, phase):
    """(delay, gain, offset) for which gain * ideal_input(times - delay) + offset best fits bus.

    The fit is linear in the sine and cosine of the ideal phase, so it has one least-squares
    solution, and the delay is unique within half the sine's period. A delay is positive when the
    bus lags the input.
    """
    times, bus = np.asarray(times, dtype=float), np.asarray(bus, dtype=float)
    if times.shape != bus.shape or times.size < 4:
        raise MeasureError(f"{bus.size} bus values at {times.size} instants")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(bus))):
        raise MeasureError("the bus or its instants are not finite")
    angle = 2 * np.pi * frequency * times + phase
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(basis, bus, rcond=None)
    if math.hypot(in_phase, quadrature) == 0:
        raise MeasureError("the bus holds no sine")

    # g sin(a - w d) = g cos(w d) sin(a) - g sin(w d) cos(a)
    delay = math.atan2(-quadrature, in_phase) / (2 * np.pi * frequency)
    return delay, math.hypot(in_phase, quadrature) / amplitude, float(offset)


def sample_numbers(times, period):
    """Sample number of each instant of sine time; MeasureError unless they run 0, 1, 2, ... in order."""
    numbers = np.rint(np.asarray(times, dtype=float) / period).astype(int)
    if not np.array_equal(numbers, np.arange(numbers.size)):
        raise MeasureError(f"the instants hold samples {numbers.tolist()}, not 0 to {numbers.size - 1} in order")
    return numbers


def read_origin(log):
    """The sine's time origin that a slice's deck printed in its log."""
    try:
        text = pathlib.Path(log).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error}") from None
    found = ORIGIN.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{log} holds {len(found)} lines 'sine_origin = ...', not one")
    try:
        origin = float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: sine_origin = {found[0]!r} is not a number") from None
    if not math.isfinite(origin):
        raise MeasureError(f"{log}: sine_origin = {origin}")
    return origin


def read_slice(data, log, warmup):
    """(sine times, inputs, output codes, bus) of one slice's recorded conversions, the sine time
    being the sampling instant less the origin that the slice's deck printed."""
    columns = ramp_error.load(data, ramp_error.COLUMNS + ["bus"])
    instants, vin, _, code = ramp_error.ramp_errors(columns, warmup)
    bus = np.interp(instants, columns["time"], columns["bus"])
    return instants - read_origin(log), vin, code, bus
