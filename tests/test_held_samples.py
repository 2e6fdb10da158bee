import math
from pathlib import Path

import numpy as np
import pytest

from benches import filter_bench
from benches.held_samples import (HOLD, MARGIN, PERIOD, HeldSampleError, held_error, read_wrdata, sample_times,
                                  settling_tau, windows)

CASE = Path(__file__).parent / "cases" / "held_wrdata.txt"
PEAK = 0.2
FREQUENCY = 10e3
STEP = 10e-9
STOP = 100e-6
# one step past the last window, where its switch has opened
END = STOP + 10e-9
STEPS_PER_PERIOD = round(PERIOD / STEP)
CONNECT_STEP = round((PERIOD - HOLD) / STEP)


def first_order(taus):
    """Held voltage reset to 0 every period, then settling to a 10 kHz sine with taus[k % len(taus)] in window k.

    The switch control is 1 V while connected, with edges of one step.
    """
    index = np.arange(round(END / STEP) + 1)
    time = index * STEP
    target = PEAK * np.sin(2 * np.pi * FREQUENCY * time)

    # step n >= 1 lies in window (n - 1) // STEPS_PER_PERIOD, so a window keeps its last step
    local = (index - 1) % STEPS_PER_PERIOD + 1
    window = (index - 1) // STEPS_PER_PERIOD
    connected = (index > 0) & (local >= CONNECT_STEP)
    tau = np.array(taus)[window % len(taus)]
    settled = 1 - np.exp(-(local - CONNECT_STEP) * STEP / tau)
    return time, np.where(connected, target * settled, 0.0), target, np.where(connected, 1.0, 0.0)


# The control's last high point is the period's end and its fall takes one step.
SAMPLES = PERIOD * np.arange(1, round(STOP / PERIOD) + 1) - STEP - MARGIN


def expected_pct(taus):
    tau = np.array(taus)[np.arange(len(SAMPLES)) % len(taus)]
    since = SAMPLES - (PERIOD * np.arange(len(SAMPLES)) + PERIOD - HOLD)
    errors = np.exp(-since / tau) * np.abs(np.sin(2 * np.pi * FREQUENCY * SAMPLES))
    return 100 * errors.max(), tau[np.argmax(errors)]


def window_of(instant):
    return math.ceil(instant / PERIOD) - 1


# settling error

@pytest.mark.parametrize("tau", [0.35e-6, 0.5e-6])
def test_first_order_error(tau):
    time, held, target, control = first_order([tau])
    result = held_error(time, held, target, control, 0, END, PEAK)
    assert result["samples"] == 20
    assert result["error_pct"] == pytest.approx(expected_pct([tau])[0], rel=1e-3)


@pytest.mark.parametrize("taus", [[0.35e-6, 0.5e-6], [0.5e-6, 0.35e-6]])
def test_alternating_taus_pick_the_slower(taus):
    time, held, target, control = first_order(taus)
    result = held_error(time, held, target, control, 0, END, PEAK)
    expected, slower = expected_pct(taus)
    assert slower == 0.5e-6
    assert result["error_pct"] == pytest.approx(expected, rel=1e-3)
    assert taus[window_of(result["worst_time_s"]) % 2] == 0.5e-6


def test_dead_buffer_reads_full_scale():
    time, _, target, control = first_order([0.35e-6])
    result = held_error(time, np.zeros_like(time), target, control, 0, END, PEAK)
    assert result["error_pct"] == pytest.approx(100, abs=1)


# sample instants

def pulses(rises, high, fall, stop=30e-6, step=1e-9, low=0.0, top=1.0, delay=0.0):
    """A control sampled every `step` from `delay`: `top` from each rise for `high`, then a linear fall of `fall`."""
    time = delay + np.arange(round((stop - delay) / step) + 1) * step
    control = np.full_like(time, low)
    for rise in rises:
        control[(time >= rise) & (time <= rise + high)] = top
        falling = (time > rise + high) & (time < rise + high + fall)
        control[falling] = top - (top - low) * (time[falling] - rise - high) / fall
    return time, control


def test_sample_times_take_only_whole_windows():
    time, control = pulses([2.6e-6, 7.6e-6], 2.399e-6, 1e-9, stop=10e-6)
    assert sample_times(time, control, 0, 10e-6) == pytest.approx([4.988e-6, 9.988e-6], abs=1e-15)
    assert sample_times(time, control, 0, 10e-6 - 2e-9) == pytest.approx([4.988e-6], abs=1e-15)
    assert sample_times(time, control, 2.6e-6, 10e-6) == pytest.approx([4.988e-6, 9.988e-6], abs=1e-15)
    assert sample_times(time, control, 2.602e-6, 10e-6) == pytest.approx([9.988e-6], abs=1e-15)


# The first period starts 7.6 us in, and a record that begins halfway through a window drops that window.
def test_late_first_period():
    time, control = pulses([7.6e-6, 12.6e-6], 2.399e-6, 1e-9, stop=20e-6)
    assert sample_times(time, control, 0, 20e-6) == pytest.approx([9.988e-6, 14.988e-6], abs=1e-15)
    time, control = pulses([7.6e-6, 12.6e-6], 2.399e-6, 1e-9, stop=20e-6, delay=8e-6)
    assert [rise for rise, _, _ in windows(time, control)] == pytest.approx([12.6e-6], abs=1e-15)
    assert sample_times(time, control, 8e-6, 20e-6) == pytest.approx([14.988e-6], abs=1e-15)


# A 200 ns fall starting at 4.8 us: the held copy droops while the switch opens, which a 10 ns guard
# taken before the period's end would read. The fall is measured between 1 % and 99 % of the swing
# on a 1 ns grid, so the sample lies the margin and about 194 ns before the fall.
def test_slow_edge_is_sampled_before_it():
    time, control = pulses([2.6e-6], 2.2e-6, 200e-9, stop=6e-6)
    reference = np.full_like(time, 0.1)
    held = reference + np.where(control < 1, 0.05 * (1 - control), 0.0)
    instant = sample_times(time, control, 0, 6e-6)
    assert len(instant) == 1
    assert instant[0] == pytest.approx(4.8e-6 - 194e-9 - MARGIN, abs=1e-15)
    assert held_error(time, held, reference, control, 0, 6e-6, 0.1)["error_pct"] == 0
    ends = np.array([5e-6 - 10e-9])
    assert np.interp(ends, time, held)[0] > reference[0]


def test_control_levels_need_not_be_zero_and_one():
    time, control = pulses([2.6e-6], 2.399e-6, 1e-9, stop=6e-6, low=-0.6, top=1.8)
    assert sample_times(time, control, 0, 6e-6) == pytest.approx([4.988e-6], abs=1e-15)


@pytest.mark.parametrize("control, message", [
    (np.zeros(6001), "no switch edge"),
    (np.full(6001, 1.2), "no switch edge"),
    (np.where(np.arange(6001) >= 2600, 1.0, 0.0), "no switch edge"),
], ids=["low", "high", "rise_only"])
def test_record_without_switch_edge_fails(control, message):
    time = np.arange(6001) * 1e-9
    with pytest.raises(HeldSampleError, match=message):
        sample_times(time, control, 0, 6e-6)


def test_window_shorter_than_its_guard_fails():
    time, control = pulses([2.6e-6], 5e-9, 1e-9, stop=6e-6)
    with pytest.raises(HeldSampleError, match="too short"):
        sample_times(time, control, 0, 6e-6)


def test_window_still_open_at_the_end_is_left_out():
    time, control = pulses([2.6e-6, 7.6e-6], 2.399e-6, 1e-9, stop=9e-6)
    assert len(windows(time, control)) == 1


# unequal errors at two samples

@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)], ids=["larger_first", "larger_second"])
def test_larger_of_two_sample_errors(first, second):
    time, control = pulses([2.6e-6, 7.6e-6], 2.399e-6, 1e-9, stop=10e-6)
    reference = np.zeros_like(time)
    held = np.where(time < 5e-6, first, second) * 1e-3
    result = held_error(time, held, reference, control, 0, 10e-6, 0.1)
    assert result["samples"] == 2
    assert result["error_pct"] == pytest.approx(0.3, rel=1e-9)
    assert result["worst_time_s"] == pytest.approx(4.988e-6 if first > second else 9.988e-6, abs=1e-15)


# time constant

@pytest.mark.parametrize("tau", [0.35e-6, 0.5e-6])
def test_settling_tau(tau):
    time, held, target, _ = first_order([tau])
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
    time, held, target, _ = first_order([0.35e-6])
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
    ({"control": np.zeros(10)}, "shape"),
    ({"control": None}, "no switch edge"),
], ids=["no_window", "past_end", "before_start", "zero_peak", "unequal_length", "control_length", "flat_control"])
def test_held_error_rejects(change, message):
    time, held, target, control = first_order([0.35e-6])
    if change.get("control", 0) is None:
        change = {"control": np.zeros_like(time)}
    arguments = dict(time=time, held=held, reference=target, control=control, start=0, stop=END, peak=PEAK)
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


# the filter runner's sampled error

def switched_record(folder, follow=0.46, error=0.2e-3, periods=0.5):
    """A fixed copy at `follow` times 200 mV, a held copy `error` off it, and the control of the sampler."""
    step = 10e-9
    time = 50e-6 + np.arange(round(periods * 100e-6 / step) + 5) * step
    fixed = follow * 0.2 * np.sin(2 * np.pi * FREQUENCY * time)
    since = (time - (PERIOD - HOLD)) % PERIOD
    control = np.where(since < HOLD, 1.0, 0.0)
    held = np.where(control > 0, fixed + error, 0.0)
    bench = folder / "bench"
    bench.mkdir(parents=True, exist_ok=True)
    np.savetxt(bench / filter_bench.SWITCHED, np.column_stack([time, fixed, time, held, time, control]), fmt="%.10e")
    return folder


PRINTED = [("input_hz", 10e3), ("input_peak_mv", 200.0), ("record_periods", 0.5)]


def test_sampled_error_of_a_written_record(tmp_path):
    figures = dict(filter_bench.sampled_error(PRINTED, str(switched_record(tmp_path)), "deck"))
    assert figures["held_samples"] == 10
    assert figures["fixed_peak_mv"] == pytest.approx(92, rel=1e-3)
    assert figures["sampled_error_pct"] == pytest.approx(100 * 0.2e-3 / 0.092, rel=1e-3)


@pytest.mark.parametrize("follow, fails", [(0.255, False), (0.245, True)], ids=["inside", "past"])
def test_sampled_error_needs_a_following_filter(tmp_path, follow, fails):
    folder = str(switched_record(tmp_path, follow))
    if fails:
        with pytest.raises(filter_bench.BenchError, match="does not follow"):
            filter_bench.sampled_error(PRINTED, folder, "deck")
    else:
        assert dict(filter_bench.sampled_error(PRINTED, folder, "deck"))["held_samples"] == 10


def test_sampled_error_fails_on_a_short_record(tmp_path):
    with pytest.raises(filter_bench.BenchError, match="9 held samples, 10 expected"):
        filter_bench.sampled_error(PRINTED, str(switched_record(tmp_path, periods=0.45)), "deck")


def test_sampled_error_fails_on_missing_record(tmp_path):
    with pytest.raises(HeldSampleError, match="cannot read"):
        filter_bench.sampled_error(PRINTED, str(tmp_path), "deck")
