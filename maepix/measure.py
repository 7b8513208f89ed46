# ---------------------------------------------------------------------------
# measure.py  waveform measurements for the maepix benches
# ---------------------------------------------------------------------------
"""Measurements on ngspice results. Every function raises MeasureError on an
input it cannot judge, so a bench never prints a figure it did not measure."""

import math
import sys

import numpy as np


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {name: array} with 'time' (or the
    sweep) first. wrdata writes each vector as a pair of columns (scale, value)."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path}: empty")
    width = 2 * len(names)
    data = []
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {width}")
        try:
            data.append([float(value) for value in row])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    array = np.array(data)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {"scale": array[:, 0]}
    for index, name in enumerate(names):
        columns[name] = array[:, 2 * index + 1]
    return columns


def _check_xy(x, y, least=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < least:
        raise MeasureError("x and y must be one-dimensional, equal and long enough")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a value is not finite")
    return x, y


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

def inl_percent(current, output, full_scale):
    """Largest residual after a best-fit gain and offset, referred to the
    input through the fitted gain, in percent of full_scale."""
    current, output = _check_xy(current, output, least=3)
    gain, offset = np.polyfit(current, output, 1)
    if gain == 0:
        raise MeasureError("zero gain")
    residual = (output - (gain * current + offset)) / gain
    return 100.0 * float(np.max(np.abs(residual))) / full_scale


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

def overshoot_percent(time, value, step_time, settle_window=0.2):
    """Overshoot of a step response in percent of the step.

    The initial level is the mean just before step_time, the final level the
    mean of the last settle_window share of the record. Works for steps of
    either sign."""
    time, value = _check_xy(time, value, least=4)
    before = value[time < step_time]
    after = value[time >= step_time]
    if len(before) == 0 or len(after) < 2:
        raise MeasureError("the record does not span the step")
    span = time[-1] - step_time
    tail = value[time >= time[-1] - settle_window * span]
    initial = float(before[-min(len(before), 5):].mean())
    final = float(tail.mean())
    step = final - initial
    if step == 0 or abs(step) < 1e-6 * max(abs(initial), abs(final), 1e-30):
        raise MeasureError("no step in the record")
    excursion = (after - final) / step
    return max(0.0, 100.0 * float(excursion.max()))


def settle_time(time, value, start, tolerance, bound=False):
    """Time from start until value stays within tolerance (a share of the
    final value's magnitude) of its final value, the last sample. The value
    must have settled before the last 5 % of the record. With bound, a value
    that has not settled reads as the whole record after start, a lower
    bound of its settling time."""
    time, value = _check_xy(time, value)
    if start < time[0] or start > time[-1]:
        raise MeasureError("start lies outside the record")
    final = value[-1]
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero")
    outside = np.nonzero((np.abs(value - final) > band) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > time[-1] - 0.05 * (time[-1] - start):
        if bound:
            return float(time[-1] - start)
        raise MeasureError("the record ends before the value settles")
    return float(time[last + 1] - start)


def crossing_time(time, value, level, rising=True, after=None):
    """First time value crosses level in the given sense, linearly
    interpolated."""
    time, value = _check_xy(time, value)
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), len(time)):
        lower, upper = value[index - 1], value[index]
        if rising and lower < level <= upper or not rising and lower > level >= upper:
            share = (level - lower) / (upper - lower)
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")


def window_mean(time, value, start, stop):
    """Mean of value over [start, stop], weighted by time."""
    time, value = _check_xy(time, value)
    if stop <= start:
        raise MeasureError("empty window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("window lies outside the record")
    grid = np.linspace(start, stop, 201)
    return float(np.interp(grid, time, value).mean())


# ---------------------------------------------------------------------------
# Readout through the mux
# ---------------------------------------------------------------------------

def transimpedance(reading_high, reading_low, current_high, current_low):
    """DC transimpedance from two readings, in ohms (negative for an
    inverting readout)."""
    if current_high == current_low:
        raise MeasureError("equal test currents")
    return (reading_high - reading_low) / (current_high - current_low)


def reading_error_percent(reading, baseline, current, gain, full_scale):
    """Error of one reading in percent of full scale, after subtracting the
    channel's own zero-input baseline and scaling by the gain."""
    if gain == 0 or not math.isfinite(gain):
        raise MeasureError("gain is zero or not finite")
    measured = (reading - baseline) / gain
    return 100.0 * abs(measured - current) / full_scale


def worst(values):
    """Largest value of a non-empty sequence."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no values, or a value is not finite")
    return max(values)


def command_line(argv, benches, program, call):
    """Run call(benches[name]) for `program NAME`. Returns the exit code: 2 for
    a wrong name, 1 for a measurement that failed."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {program} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        call(argv[1], benches[argv[1]])
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0
