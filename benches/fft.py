"""THD of a coherent record: python3 benches/fft.py RECORD --frequency HZ

The record is an ngspice wrdata file of one vector (time, value) holding a whole
number of periods of the fundamental at equal steps, so a rectangular window puts
every harmonic on its own bin.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import held_samples  # noqa: E402

HARMONICS = range(2, 10)
SETTLING_LIMIT = 1e-4
# a harmonic that is exactly zero (a symmetric netlist gives no even ones) is printed at this floor
FLOOR_DB = -300.0
# wrdata prints 9 digits, so a step may read up to a few 1e-5 off its true length
STEP_TOLERANCE = 1e-3


class RecordError(Exception):
    pass


def read(path):
    """(time, value) of a wrdata file of one vector."""
    if not os.path.isfile(path):
        raise RecordError(f"missing record {path}")
    try:
        time, (value,) = held_samples.read_wrdata(path, 1)
    except held_samples.HeldSampleError as error:
        raise RecordError(str(error)) from None
    return time, value


def periods_of(time, frequency):
    """The whole number of periods that the record spans at equal steps; anything else fails."""
    if not (frequency > 0 and math.isfinite(frequency)):
        raise RecordError(f"the fundamental must be a positive, finite frequency, not {frequency!r}")
    if len(time) < 4:
        raise RecordError(f"the record holds {len(time)} points, too few for a spectrum")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise RecordError(f"the record's steps are not equal (from {steps.min():.6g} to {steps.max():.6g} s)")
    # the record runs from its first point to one step past its last, the start of the next period
    span = len(time) * step * frequency
    periods = round(span)
    if periods < 2 or abs(span - periods) > 0.01 * step * frequency:
        raise RecordError(f"the record holds {span:.6g} periods of {frequency:g} Hz, not a whole number of 2 or more")
    if len(time) % periods:
        raise RecordError(f"{len(time)} points do not divide into {periods} periods")
    if len(time) // periods <= 2 * max(HARMONICS):
        raise RecordError(f"{len(time) // periods} points a period cannot resolve harmonic {max(HARMONICS)}")
    return periods


def spectrum(value, periods):
    """Amplitudes of the fundamental and of each harmonic in HARMONICS, by harmonic number."""
    bins = np.fft.rfft(value) * 2 / len(value)
    return {harmonic: float(abs(bins[harmonic * periods])) for harmonic in (1, *HARMONICS)}


def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else FLOOR_DB


def settling(value, periods, amplitude):
    """Largest difference between the last two periods, as a share of the fundamental's amplitude."""
    points = len(value) // periods
    return float(np.max(np.abs(value[-points:] - value[-2 * points:-points]))) / amplitude


def analyse(time, value, frequency, settling_limit=SETTLING_LIMIT):
    """thd_pct from harmonics 2 to 9, hd2_db, hd3_db, the worst harmonic and the settling of the record."""
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise RecordError("the record holds a value that is not finite")
    periods = periods_of(time, frequency)
    amplitudes = spectrum(value, periods)
    fundamental = amplitudes[1]
    if not fundamental > 0:
        raise RecordError("the record holds no fundamental")
    ratio = settling(value, periods, fundamental)
    if ratio > settling_limit:
        raise RecordError(f"the last two periods differ by {ratio:.3g} of the amplitude, "
                          f"more than {settling_limit:g}, so the record has not settled")
    harmonics = {harmonic: amplitudes[harmonic] / fundamental for harmonic in HARMONICS}
    worst = max(harmonics, key=harmonics.get)
    return {
        "thd_pct": 100 * math.sqrt(sum(share ** 2 for share in harmonics.values())),
        "hd2_db": decibels(harmonics[2]),
        "hd3_db": decibels(harmonics[3]),
        "worst_harmonic": worst,
        "worst_harmonic_db": decibels(harmonics[worst]),
        "amplitude_v": fundamental,
        "record_periods": periods,
        "settling_ratio": ratio,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental in Hz")
    args = parser.parse_args(argv)
    try:
        figures = analyse(*read(args.record), args.frequency)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
