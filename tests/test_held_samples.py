import math
from pathlib import Path

import numpy as np
import pytest

from benches.held_samples import (HOLD, PERIOD, HeldSampleError, held_error, read_wrdata, sample_times,
                                  settling_tau)

CASE = Path(__file__).parent / "cases" / "held_wrdata.txt"
PEAK = 0.2
FREQUENCY = 10e3
STEP = 10e-9
STOP = 100e-6
STEPS_PER_PERIOD = round(PERIOD / STEP)
CONNECT_STEP = round((PERIOD - HOLD) / STEP)


def first_order(taus):
    """Held voltage reset to 0 every period, then settling to a 10 kHz sine with taus[k % len(taus)] in window k."""
    index = np.arange(round(STOP / STEP) + 1)
    time = index * STEP
    target = PEAK * np.sin(2 * np.pi * FREQUENCY * time)

    # step n >= 1 lies in window (n - 1) // STEPS_PER_PERIOD, so a window keeps its last step
    local = (index - 1) % STEPS_PER_PERIOD + 1
    window = (index - 1) // STEPS_PER_PERIOD
    connected = (index > 0) & (local >= CONNECT_STEP)
    tau = np.array(taus)[window % len(taus)]
    settled = 1 - np.exp(-(local - CONNECT_STEP) * STEP / tau)
    return time, np.where(connected, target * settled, 0.0), target


def expected_pct(taus):
    ends = PERIOD * np.arange(1, round(STOP / PERIOD) + 1)
    tau = np.array(taus)[np.arange(len(ends)) % len(taus)]
    errors = np.exp(-HOLD / tau) * np.abs(np.sin(2 * np.pi * FREQUENCY * ends))
    return 100 * errors.max(), tau[np.argmax(errors)]


def window_of(instant):
    return math.ceil(instant / PERIOD) - 1


# settling error

@pytest.mark.parametrize("tau", [0.35e-6, 0.5e-6])
def test_first_order_error(tau):
    time, held, target = first_order([tau])
    result = held_error(time, held, target, 0, STOP, PEAK)
    assert result["samples"] == 20
    assert result["error_pct"] == pytest.approx(expected_pct([tau])[0], rel=0.1)


@pytest.mark.parametrize("taus", [[0.35e-6, 0.5e-6], [0.5e-6, 0.35e-6]])
def test_alternating_taus_pick_the_slower(taus):
    time, held, target = first_order(taus)
    result = held_error(time, held, target, 0, STOP, PEAK)
    expected, slower = expected_pct(taus)
    assert slower == 0.5e-6
    assert result["error_pct"] == pytest.approx(expected, rel=0.1)
    assert taus[window_of(result["worst_time_s"]) % 2] == 0.5e-6


def test_dead_buffer_reads_full_scale():
    time, _, target = first_order([0.35e-6])
    result = held_error(time, np.zeros_like(time), target, 0, STOP, PEAK)
    assert result["error_pct"] == pytest.approx(100, abs=1)


# sample instants

def test_sample_times_take_only_whole_windows():
    assert len(sample_times(0, 10e-6)) == 2
    assert len(sample_times(0, 10e-6 - 1e-9)) == 1
    assert len(sample_times(PERIOD - HOLD, 10e-6)) == 2
    assert len(sample_times(PERIOD - HOLD + 1e-9, 10e-6)) == 1
    instants = sample_times(0, 10e-6)
    assert np.all(instants < [5e-6, 10e-6]) and np.all(instants > [5e-6 - 0.1e-6, 10e-6 - 0.1e-6])


# time constant

@pytest.mark.parametrize("tau", [0.35e-6, 0.5e-6])
def test_settling_tau(tau):
    time, held, target = first_order([tau])
    # window 4 ends on the crest at 25 us
    fitted = settling_tau(time, held, target, 25e-6 - HOLD, 25e-6)
    assert fitted == pytest.approx(tau, rel=0.05)


@pytest.mark.parametrize("errors, fits", [
    ([1, 0.25, 0.12, 0.06, 0.03, 0.005], False),
    ([1, 0.25, 0.12, 0.06, 0.03, 0.015, 0.005], True),
])
def test_settling_fit_needs_five_points(errors, fits):
    time = np.arange(len(errors)) * 1e-7
    arguments = (time, np.array(errors, dtype=float), np.zeros(len(errors)), 0, time[-1])
    if fits:
        assert settling_tau(*arguments) > 0
    else:
        with pytest.raises(HeldSampleError, match="points"):
            settling_tau(*arguments)


# A 50 ns decay sampled every 10 ns down to 5 %, then an overshoot that the step reaches
# without a point inside the 1 % band. Past the sign change the fit would read the overshoot.
@pytest.mark.parametrize("sign", [1, -1], ids=["positive_first", "negative_first"])
def test_settling_fit_stops_where_the_error_changes_sign(sign):
    time = np.arange(20) * 10e-9
    errors = np.where(time <= 150e-9, np.exp(-time / 50e-9), -0.05 - 0.01 * (time - 160e-9) / 10e-9)
    fitted = settling_tau(time, sign * errors, np.zeros(len(time)), 0, time[-1])
    assert fitted == pytest.approx(50e-9, rel=1e-6)


def test_settling_tau_fails_when_error_stays():
    time = np.arange(100) * 1e-8
    with pytest.raises(HeldSampleError, match="does not fall"):
        settling_tau(time, np.full(100, 0.1), np.zeros(100), 0, time[-1])


def test_settling_tau_fails_on_nan():
    time, held, target = first_order([0.35e-6])
    held[2300] = np.nan
    with pytest.raises(HeldSampleError, match="non-finite"):
        settling_tau(time, held, target, 25e-6 - HOLD, 25e-6)


# held_error input

@pytest.mark.parametrize("change, message", [
    ({"start": 1e-6, "stop": 4e-6}, "no connected window"),
    ({"stop": STOP + 5e-6}, "outside the data"),
    ({"start": -5e-6}, "outside the data"),
    ({"peak": 0.0}, "peak"),
    ({"held": np.zeros(10)}, "shape"),
], ids=["no_window", "past_end", "before_start", "zero_peak", "unequal_length"])
def test_held_error_rejects(change, message):
    time, held, target = first_order([0.35e-6])
    arguments = dict(time=time, held=held, reference=target, start=0, stop=STOP, peak=PEAK)
    arguments.update(change)
    with pytest.raises(HeldSampleError, match=message):
        held_error(**arguments)


# wrdata files

def test_reads_wrdata_case():
    time, (held, reference) = read_wrdata(CASE, 2)
    assert time.tolist() == [0, 1e-9, 2e-9, 5e-9, 1.5e-8]
    assert held[2] == -3.5e-3 and reference[3] == -1.5e-2


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "no data lines"),
    (lambda lines: lines[:2] + [lines[2].rsplit(None, 1)[0]] + lines[3:], "3 fields"),
    (lambda lines: lines[:3] + [lines[3].replace("4.75000000e-02", "4.75x-02")] + lines[4:], "not a number"),
    (lambda lines: lines[:1] + [lines[1].replace("1.25000000e-03", "nan")] + lines[2:], "not finite"),
    (lambda lines: lines[:3] + [lines[2]] + lines[3:], "does not increase"),
    (lambda lines: lines[:4] + [lines[4].replace("1.50000000e-08  1.9", "1.60000000e-08  1.9")], "scale column"),
], ids=["empty", "field_count", "not_number", "nan", "time_repeats", "scale_differs"])
def test_wrdata_rejects(tmp_path, edit, message):
    path = tmp_path / "held.txt"
    lines = edit(CASE.read_text().splitlines())
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(HeldSampleError, match=message) as failure:
        read_wrdata(path, 2)
    assert str(path) in str(failure.value)


def test_wrdata_line_is_named(tmp_path):
    path = tmp_path / "held.txt"
    lines = CASE.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + [lines[3].replace("4.75000000e-02", "oops")] + lines[4:]) + "\n")
    with pytest.raises(HeldSampleError, match=r"held\.txt:4:"):
        read_wrdata(path, 2)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(HeldSampleError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", 2)
