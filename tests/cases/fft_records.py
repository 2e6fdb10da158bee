"""Writes synthetic wrdata records of a sine and its harmonics for the tests of benches/fft.py."""

import numpy as np

FREQUENCY = 10e3
AMPLITUDE = 0.1
PERIOD_POINTS = 200
START = 4e-4


def sine(harmonics=None, periods=8, points=PERIOD_POINTS, frequency=FREQUENCY, amplitude=AMPLITUDE, offset=0.0):
    """(time, value) of a sine with each harmonic given as {number: share of the fundamental}."""
    time = START + np.arange(round(periods * points)) / (frequency * points)
    phase = 2 * np.pi * frequency * (time - START)
    value = offset + amplitude * np.sin(phase + 0.3)
    for number, share in (harmonics or {}).items():
        value += share * amplitude * np.sin(number * phase + 0.7 * number)
    return time, value


def write(path, time, value):
    """The record as ngspice's wrdata prints one vector, 9 significant digits a column."""
    with open(path, "w") as handle:
        for instant, sample in zip(time, value):
            handle.write(f" {instant:.8e} {sample:.8e} \n")
    return path
