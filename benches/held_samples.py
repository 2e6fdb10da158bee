"""Held samples of a switched 0.5 pF load against a fixed one, read from ngspice wrdata files."""

import math

import numpy as np

PERIOD = 5e-6
HOLD = 2.4e-6

# Each sample is taken this long plus the control's own fall time before the connect switch's
# control starts to fall, so a slow edge never reaches the sample and the interpolation stays
# clear of the opening step. The buffer's 25 ns settling is far below the limit either way.
MARGIN = 10e-9

# share of the control's swing within which it counts as settled at its high or low level
LEVEL = 0.01

# Fit the settling from 30 % down to 1 % of the first error. Above 30 % the buffer can
# still be slewing, and below 1 % the kicks of the switch and the slow drift of the
# reference start to show.
FIT_UPPER = 0.30
FIT_LOWER = 0.01
FIT_POINTS = 5

# slack on window edges, relative to the period or the record length
EDGE_TOLERANCE = 1e-9


class HeldSampleError(Exception):
    pass


# wrdata file

def read_wrdata(path, count):
    """(time, [values_1, ..., values_count]) from a wrdata file of `count` vectors, each with its own scale column."""
    if not isinstance(count, int) or count < 1:
        raise HeldSampleError(f"{path}: vector count must be a positive integer, got {count!r}")
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise HeldSampleError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise HeldSampleError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise HeldSampleError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise HeldSampleError(f"{path}:{number}: {field!r} is not finite")
            row.append(value)
        scale = row[0]
        for column in range(2, 2 * count, 2):
            if not math.isclose(row[column], scale, rel_tol=1e-12, abs_tol=1e-21):
                raise HeldSampleError(f"{path}:{number}: scale column {column + 1} reads {row[column]!r}, "
                                      f"column 1 reads {scale!r}")
        if rows and scale <= rows[-1][1][0]:
            raise HeldSampleError(f"{path}:{number}: time {scale!r} does not increase "
                                  f"(line {rows[-1][0]} has {rows[-1][1][0]!r})")
        rows.append((number, row))

    if not rows:
        raise HeldSampleError(f"{path}: no data lines")
    table = np.array([row for _, row in rows])
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


# input checks

def waveforms(time, *traces):
    """The arrays as float vectors of one length, finite, with time strictly increasing."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise HeldSampleError(f"time must be a vector of at least 2 points, got shape {time.shape}")
    arrays = [time]
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape:
            raise HeldSampleError(f"a waveform of shape {trace.shape} against time of shape {time.shape}")
        arrays.append(trace)
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise HeldSampleError(f"non-finite value at index {int(np.flatnonzero(~np.isfinite(array))[0])}")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise HeldSampleError(f"time does not increase at index {int(np.flatnonzero(steps <= 0)[0]) + 1}")
    return arrays


def inside(time, start, stop):
    """Fail unless start < stop and both lie within the record."""
    if not (math.isfinite(start) and math.isfinite(stop)) or start >= stop:
        raise HeldSampleError(f"window {start!r} to {stop!r} s is empty or not finite")
    slack = EDGE_TOLERANCE * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise HeldSampleError(f"window {start:.6g} to {stop:.6g} s lies outside the data "
                              f"({time[0]:.6g} to {time[-1]:.6g} s)")


# connect switch control

def windows(time, control):
    """(rise, fall start, fall end) of every connected window whose rise and fall both lie in the record.

    The switch counts as connected where its control is above half its swing. A fall starts at the last
    point near the window's own top and ends at the first point near the record's low level.
    """
    time, control = waveforms(time, control)
    low, high = float(control.min()), float(control.max())
    swing = high - low
    if not swing > LEVEL * max(abs(high), abs(low), 1e-3):
        raise HeldSampleError(f"no switch edge: the control stays between {low:.6g} and {high:.6g}")
    above = control > low + swing / 2
    rises = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    falls = np.flatnonzero(~above[1:] & above[:-1]) + 1
    if len(rises) == 0 or len(falls) == 0:
        raise HeldSampleError("no switch edge: the control never rises and falls through half its swing")

    found = []
    for fall in falls:
        earlier = rises[rises < fall]
        if len(earlier) == 0:
            continue
        rise = earlier[-1]
        top = control[rise:fall].max()
        start = rise + np.flatnonzero(control[rise:fall] >= top - LEVEL * swing)[-1]
        settled = np.flatnonzero(control[fall:] <= low + LEVEL * swing)
        if len(settled) == 0:
            continue
        found.append((float(time[rise]), float(time[start]), float(time[fall + settled[0]])))
    return found


# held samples

def sample_times(time, control, start, stop, margin=MARGIN):
    """Sample instants of the connected windows that lie wholly in [start, stop].

    Each is its fall time plus `margin` before the control starts to fall.
    """
    if not (math.isfinite(margin) and margin >= 0):
        raise HeldSampleError(f"margin must be zero or more, got {margin!r}")
    if not (math.isfinite(start) and math.isfinite(stop)) or start >= stop:
        raise HeldSampleError(f"window {start!r} to {stop!r} s is empty or not finite")
    slack = EDGE_TOLERANCE * (time[-1] - time[0])
    instants = []
    for rise, fall_start, fall_end in windows(time, control):
        if rise < start - slack or fall_end > stop + slack:
            continue
        instant = fall_start - (fall_end - fall_start) - margin
        if instant <= rise:
            raise HeldSampleError(f"the window from {rise:.6g} s is too short for its fall of "
                                  f"{fall_end - fall_start:.3g} s and the {margin:.3g} s margin")
        instants.append(instant)
    return np.array(instants)


def held_error(time, held, reference, control, start, stop, peak, margin=MARGIN):
    """Largest |held - reference| over the held samples in [start, stop], in % of `peak`."""
    time, held, reference, control = waveforms(time, held, reference, control)
    if not (math.isfinite(peak) and peak > 0):
        raise HeldSampleError(f"peak must be positive, got {peak!r}")
    inside(time, start, stop)
    instants = sample_times(time, control, start, stop, margin)
    if len(instants) == 0:
        raise HeldSampleError(f"no connected window lies wholly in {start:.6g} to {stop:.6g} s")

    errors = np.abs(np.interp(instants, time, held) - np.interp(instants, time, reference))
    worst = int(np.argmax(errors))
    return {"error_pct": 100.0 * float(errors[worst]) / peak,
            "worst_time_s": float(instants[worst]),
            "samples": len(instants)}


# settling

def settling_tau(time, held, reference, window_start, window_end):
    """Time constant of |held - reference| inside one connected window, from a fit of its logarithm.

    The fit runs from the first point at or below FIT_UPPER of the window's first error to the
    last point before the error first drops below FIT_LOWER of it or changes sign. The drift of
    the reference enters the fit too, so the window should sit near a crest of the input.
    """
    time, held, reference = waveforms(time, held, reference)
    inside(time, window_start, window_end)
    chosen = (time >= window_start) & (time <= window_end)
    times = time[chosen]
    signed = held[chosen] - reference[chosen]
    errors = np.abs(signed)
    if len(errors) < 2 or errors[0] == 0:
        raise HeldSampleError(f"no error to settle in {window_start:.6g} to {window_end:.6g} s")

    # fit range
    below_upper = np.flatnonzero(errors <= FIT_UPPER * errors[0])
    if len(below_upper) == 0:
        raise HeldSampleError(f"error does not fall to {FIT_UPPER:.0%} of its first value "
                              f"in {window_start:.6g} to {window_end:.6g} s")
    begin = below_upper[0]

    # A coarse time step can jump across the FIT_LOWER band where an overshooting error crosses
    # zero, so the fit also stops at the first change of sign rather than run on into the overshoot.
    below = errors[begin:] < FIT_LOWER * errors[0]
    crossed = np.sign(signed[begin:]) != np.sign(signed[begin])
    ended = np.flatnonzero(below | crossed)
    end = begin + ended[0] if len(ended) else len(errors)
    if end - begin < FIT_POINTS:
        raise HeldSampleError(f"{end - begin} points between {FIT_UPPER:.0%} and {FIT_LOWER:.0%} "
                              f"of the first error, at least {FIT_POINTS} needed")

    slope = np.polyfit(times[begin:end], np.log(errors[begin:end]), 1)[0]
    if not slope < 0:
        raise HeldSampleError(f"error does not fall in {window_start:.6g} to {window_end:.6g} s")
    return -1.0 / slope
