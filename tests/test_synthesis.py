import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from gmc_filter import synthesis

G = synthesis.chebyshev(3, 0.5)
UNIT_UM = 15.0


# prototype and the reference thesis

def test_prototype_values():
    assert G == pytest.approx([1.5963, 1.0967, 1.5963], abs=1e-4)


def test_thesis_table_iii1_within_a_tenth_of_a_percent():
    c1, l2, c3 = synthesis.scaled(G)
    assert c1 * 1e6 == pytest.approx(8.462, rel=1e-3)
    assert c3 * 1e6 == pytest.approx(8.462, rel=1e-3)
    assert l2 * 1e6 == pytest.approx(5.814, rel=1e-3)


def test_capacitor_ratio():
    assert G[0] / G[1] == pytest.approx(1.4556, abs=1e-4)
    assert synthesis.THESIS["c1a_pf"] / synthesis.THESIS["c3a_pf"] == pytest.approx(1.454, abs=1e-3)


def test_sixteen_cell_splits_and_their_error():
    assert [split[:2] for split in synthesis.splits()] == [(1, 6), (2, 4), (3, 2)]
    end, middle, ratio = synthesis.best_split(1.454)
    assert (end, middle, ratio) == (3, 2, 1.5)
    assert synthesis.error_pct(ratio, 1.454) == pytest.approx(3.16, abs=0.01)
    assert synthesis.error_pct(ratio, G[0] / G[1]) == pytest.approx(3.05, abs=0.01)


def test_best_split_in_both_orders_of_closeness():
    # the split nearest the target wins whichever side of it the others lie
    assert synthesis.best_split(0.45)[:2] == (2, 4)
    assert synthesis.best_split(0.2)[:2] == (1, 6)
    assert synthesis.best_split(1.2)[:2] == (3, 2)


def test_unit_cell_by_eq_iv1():
    assert synthesis.unit_capacitance(15) == pytest.approx(339.9e-15, rel=1e-6)


@pytest.mark.parametrize("order, ripple, message", [
    (0, 0.5, "order"), (-3, 0.5, "order"), (2.5, 0.5, "order"), ("3", 0.5, "order"), (True, 0.5, "order"),
    (3, 0.0, "ripple must be positive"), (3, -0.5, "ripple must be positive"),
    (3, "half", "ripple must be a number"), (3, float("nan"), "ripple must be a number"), (3, None, "ripple must be a number"),
])
def test_bad_order_or_ripple_is_refused(order, ripple, message):
    with pytest.raises(synthesis.SynthesisError, match=message):
        synthesis.chebyshev(order, ripple)


# the gm-C model against the passive ladder

def passive_ladder(frequencies, c1, l2, c3, resistance=1.0):
    """V3 over Vin of the doubly terminated RLC ladder, from its node equations."""
    s = 2j * math.pi * np.asarray(frequencies)
    load = s * c3 + 1 / resistance
    v1_over_v3 = 1 + s * l2 * load
    return 1 / (v1_over_v3 * (1 + s * resistance * c1) + resistance * load)


def test_gm_c_model_equals_the_passive_ladder():
    gm = 60e-9
    frequencies = np.array([10.0, 1e3, 20e3, 30e3, 45e3, 100e3])
    c1, l2, c3 = synthesis.scaled(G, resistance=1 / gm)
    expected = passive_ladder(frequencies, c1, l2, c3, 1 / gm)
    model = synthesis.ideal_ladder(gm).response(frequencies)
    assert np.abs(model) == pytest.approx(np.abs(expected), rel=1e-6)


def test_ideal_ladder_figures():
    result = synthesis.figures(synthesis.ideal_ladder(60e-9))
    assert result["edge_hz"] == pytest.approx(30e3, rel=1e-4)
    assert result["ripple_db"] == pytest.approx(0.50, abs=0.005)
    assert result["attenuation_db"] == pytest.approx(33.7, abs=0.05)
    assert result["dc_gain"] == pytest.approx(0.5, abs=1e-6)


def test_three_to_two_split_raises_the_ripple():
    gm = synthesis.centring_gm(lambda gm: synthesis.array_ladder(UNIT_UM, gm))
    assert gm == pytest.approx(60e-9, rel=0.03)
    assert synthesis.figures(synthesis.array_ladder(UNIT_UM, gm))["ripple_db"] == pytest.approx(0.54, abs=0.01)


def test_plate_short_reads_the_nominal_ripple_and_loses_the_stop_band():
    def shorted(gm):
        return synthesis.array_ladder(UNIT_UM, gm, shorts=(("v1p", "vLp"),))
    gm = synthesis.centring_gm(shorted, span=5)
    result = synthesis.figures(shorted(gm))
    assert result["edge_hz"] == pytest.approx(30e3, rel=1e-4)
    assert result["ripple_db"] == pytest.approx(0.50, abs=0.02)
    assert result["attenuation_db"] < 25


def test_device_capacitance_lowers_the_edge_by_about_a_fifth():
    gm = synthesis.centring_gm(lambda gm: synthesis.array_ladder(UNIT_UM, gm))
    loaded = synthesis.figures(synthesis.array_ladder(UNIT_UM, gm, extra_f=184e-15))["edge_hz"]
    plain = synthesis.figures(synthesis.array_ladder(UNIT_UM, gm))["edge_hz"]
    assert 0.75 < loaded / plain < 0.85
    # a model that leaves the device capacitance out misses the loaded case
    assert abs(plain / loaded - 1) > 0.02


def test_output_conductance_moves_the_tuned_gm():
    def lossy(gm):
        return synthesis.array_ladder(UNIT_UM, gm, extra_f=150e-15, gout=5e-9)
    plain = synthesis.centring_gm(lambda gm: synthesis.array_ladder(UNIT_UM, gm, extra_f=150e-15))
    assert synthesis.centring_gm(lossy) / plain > 1.02


def test_factor_of_two_in_gm_fails_a_two_percent_comparison():
    gm = synthesis.centring_gm(lambda gm: synthesis.array_ladder(UNIT_UM, gm))
    edge = synthesis.figures(synthesis.array_ladder(UNIT_UM, 2 * gm))["edge_hz"]
    assert abs(edge / 30e3 - 1) > 0.02


def test_swapped_inputs_of_x2_fail_a_two_percent_comparison():
    gm = synthesis.centring_gm(lambda gm: synthesis.array_ladder(UNIT_UM, gm))
    otas = tuple(("X2", "v3", "v1", "vL") if ota[0] == "X2" else ota for ota in synthesis.OTAS)
    frequencies = np.array([10e3, 20e3, 30e3])
    good = np.abs(synthesis.array_ladder(UNIT_UM, gm).response(frequencies))
    swapped = np.abs(synthesis.array_ladder(UNIT_UM, gm, otas=otas).response(frequencies))
    assert np.max(np.abs(swapped / good - 1)) > 0.02


# edge and ripple definitions on made-up responses

class Curve:
    def __init__(self, function):
        self.function = function

    def gain_db(self, frequencies):
        return np.array([self.function(frequency) for frequency in np.atleast_1d(frequencies)])


def falling(frequency, corner=30e3):
    return -6.0 - 10 * math.log10(1 + (frequency / corner) ** 8) * 0.5 / (10 * math.log10(2))


def test_edge_is_the_highest_crossing():
    # an in-band dip of 0.8 dB at 10 kHz must not be taken for the edge
    def dipped(frequency):
        return falling(frequency) - 0.8 * math.exp(-((math.log10(frequency) - 4) / 0.05) ** 2)
    result = synthesis.figures(Curve(dipped))
    assert result["edge_hz"] == pytest.approx(30e3, rel=1e-3)
    assert result["ripple_db"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("peak_first", [True, False])
def test_ripple_takes_peak_and_dip_in_either_order(peak_first):
    # the dip reaches below the 0.5 dB floor, so it and not the edge sets the least gain
    peak_at, dip_at = (3.0, 4.0) if peak_first else (4.0, 3.0)

    def wavy(frequency):
        position = math.log10(frequency)
        return (falling(frequency) + 0.3 * math.exp(-((position - peak_at) / 0.05) ** 2)
                - 0.7 * math.exp(-((position - dip_at) / 0.05) ** 2))
    result = synthesis.figures(Curve(wavy))
    assert result["ripple_db"] == pytest.approx(1.0, abs=0.01)
    assert result["edge_hz"] == pytest.approx(30e3, rel=1e-3)


def test_response_that_never_falls_is_refused():
    with pytest.raises(synthesis.SynthesisError, match="never falls"):
        synthesis.figures(Curve(lambda frequency: -6.0))


@pytest.mark.parametrize("change, message", [
    ({"capacitance": {"v1": 1e-12, "vL": 1e-12}}, "no capacitance is given for node v3"),
    ({"gm": {"X1": 6e-8}}, "gm has no value for X2"),
    ({"gm": -6e-8}, "gm must be positive"),
    ({"gout": "high"}, "gout must be a number"),
    ({"shorts": (("v1p", "v9p"),)}, "a short joins node sides"),
])
def test_bad_ladder_values_are_refused(change, message):
    values = dict(capacitance={"v1": 1e-12, "vL": 0.7e-12, "v3": 1e-12}, gm=6e-8)
    values.update(change)
    with pytest.raises(synthesis.SynthesisError, match=message):
        synthesis.Ladder(**values).response([1e3])


def test_command_prints_the_table():
    run = subprocess.run([sys.executable, "-m", "gmc_filter.synthesis"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "g1 = 1.5963, g2 = 1.0967, g3 = 1.5963" in run.stdout
    assert "best: 3 and 2 cells, +3.16 % against 1.454" in run.stdout
    assert "+3.05 % against the exact ratio" in run.stdout
    for row in ("Table III.1", "Table III.2", "3:2 split, MIM only", "184 fF of devices a node"):
        assert row in run.stdout
    refused = subprocess.run([sys.executable, "-m", "gmc_filter.synthesis", "extra"], cwd=ROOT, capture_output=True, text=True)
    assert refused.returncode == 2 and "usage" in refused.stderr
