import math

import numpy as np
import pytest

from bench_runs import ROOT, build, printed, run
from benches import startup

RUNNER = ROOT / "benches" / "filter_bench.py"
DECK = ROOT / "build" / "benches" / "gmc_filter_startup_tb.spice"
IDEAL = ROOT / "tests" / "cases" / "gmc_filter_ideal.spice"
LATCH = ROOT / "tests" / "cases" / "gmc_filter_latch.spice"
LIMIT_MS = 10.0


@pytest.fixture(scope="module")
def deck():
    build(DECK)
    return DECK


def record(tmp_path, settle_s, final_v=0.1, node_cm_v=0.002, vdd=1.2, stop_s=12e-3, points=2401):
    """A start-up record whose output wakes as 1 - exp(-t/tau), out of the 5 mV window until settle_s."""
    time = np.linspace(0.0, stop_s, points)
    tau = settle_s / math.log(final_v / startup.OUTPUT_LIMIT_V)
    columns = [np.minimum(time / 10e-6, 1.0) * vdd, final_v * (1 - np.exp(-time / tau)), np.zeros_like(time)]
    columns += [np.full_like(time, node_cm_v)] * 3
    path = tmp_path / "startup.txt"
    with open(path, "w") as handle:
        for index, instant in enumerate(time):
            handle.write(" " + " ".join(f"{instant:.9e} {column[index]:.9e}" for column in columns) + "\n")
    return path


def startup_ms(path, final_v=0.1):
    return dict(startup.figures(path, final_v * 1e3, 1.2))["startup_ms"]


@pytest.mark.parametrize("settle_ms, passes", [(9.9, True), (10.1, False)])
def test_start_up_just_inside_and_just_past_the_limit(tmp_path, settle_ms, passes):
    found = startup_ms(record(tmp_path, settle_ms * 1e-3))
    # the output leaves the window settle_s after t = 0, and vdd reaches 90 % at 9 us
    assert found == pytest.approx(settle_ms - 0.009, abs=0.006)
    assert (found <= LIMIT_MS) == passes


def test_output_that_never_settles_reads_the_whole_record(tmp_path):
    assert startup_ms(record(tmp_path, 30e-3)) == pytest.approx(12.0 - 0.009, abs=0.002)


def test_common_mode_outside_its_window_holds_the_start_up(tmp_path):
    path = record(tmp_path, 1e-3)
    time, traces = startup.read(path)
    traces["output_cm"] = np.where(time < 4e-3, 0.011, 0.009)
    assert startup.settled_time(time, traces, 0.1) == pytest.approx(4e-3, abs=1e-5)


@pytest.mark.parametrize("end_mv, word", [(20.0, "outside the 15 mV window"), (-690.0, "latched")])
def test_node_off_vcm_fails_and_tells_a_latch_from_an_offset(tmp_path, end_mv, word):
    with pytest.raises(startup.StartupError, match=word):
        startup.figures(record(tmp_path, 1e-3, node_cm_v=end_mv / 1e3), 100.0, 1.2)


def test_node_just_inside_its_window_passes(tmp_path):
    startup.figures(record(tmp_path, 1e-3, node_cm_v=-0.0149), 100.0, 1.2)


def test_supply_that_never_reaches_ninety_percent_fails(tmp_path):
    with pytest.raises(startup.StartupError, match="never reaches 90%"):
        startup.figures(record(tmp_path, 1e-3, vdd=1.0), 100.0, 1.2)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(startup.StartupError, match="cannot read"):
        startup.read(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.2 0.0 0.1 0.0 0.0\n")
    with pytest.raises(startup.StartupError, match="fields, expected 12"):
        startup.read(garbled)


# the bench on small circuits

def woken(deck, tmp_path, tau):
    ladder = tmp_path / "ladder.spice"
    ladder.write_text(IDEAL.read_text().replace(".param wake=0 wake_tau=1m", f".param wake=1 wake_tau={tau:.9g}"))
    return printed(run(RUNNER, deck, tmp_path, ladder))


def hand_ms(tau, expected_mv):
    """The woken output leaves the 5 mV window at tau ln(expected / 5 mV); it follows vdd's 10 us ramp through
    tau, which delays it by half the ramp, and the count starts at vdd's 90 %, 9 us into the ramp."""
    return (tau * math.log(expected_mv / 5.0) + 5e-6 - 9e-6) * 1e3


def test_wake_time_matches_the_hand_calculation(deck, tmp_path):
    figures = woken(deck, tmp_path, 2e-3)
    assert figures["startup_ms"] == pytest.approx(hand_ms(2e-3, figures["startup_expected_mv"]), abs=0.02)
    assert figures["end_output_mv"] == pytest.approx(figures["startup_expected_mv"], abs=0.5)


# the ideal ladder's DC gain of one half times the 200 mV input
LADDER_EXPECTED_MV = 100.0


@pytest.mark.parametrize("settle_ms, passes", [(9.9, True), (10.1, False)])
def test_woken_ladder_just_inside_and_just_past_the_limit(deck, tmp_path, settle_ms, passes):
    tau = (settle_ms * 1e-3 + 4e-6) / math.log(LADDER_EXPECTED_MV / 5.0)
    figures = woken(deck, tmp_path, tau)
    assert figures["startup_ms"] == pytest.approx(hand_ms(tau, figures["startup_expected_mv"]), abs=0.03)
    assert (figures["startup_ms"] <= LIMIT_MS) == passes


def test_latched_ladder_fails_the_bench_as_a_latch(deck, tmp_path):
    # its checked operating point is healed by the .nodeset, but from vdd at 0 the vL loop latches at vss
    result = run(RUNNER, deck, tmp_path, LATCH)
    assert result.returncode == 1
    assert "vl latched: its common mode ends -700 mV from vcm, at a rail" in result.stderr
