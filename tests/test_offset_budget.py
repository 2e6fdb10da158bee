import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, kit_environment
from gmc_filter import budgets, buffer, ota, synthesis
from sim import ngspice
from sim.corners import corner_named, read_table

ROOT = Path(ROOT)
RECORDED = ROOT / "tests" / "cases" / "offset_tt_op.txt"
TABLE = ROOT / "build" / "sizing" / "ota_corners.csv"

PART_AGREEMENT = 0.15
FILTER_AGREEMENT = 0.25
FILTER_SEEDS = range(1, 31)
GM = 125e-9


def recorded():
    figures = {}
    for line in RECORDED.read_text().splitlines():
        match = ngspice.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert figures, f"{RECORDED} holds no figure"
    return figures


@pytest.fixture(scope="module")
def kit():
    with pytest.MonkeyPatch.context() as patch:
        for name, value in kit_environment().items():
            patch.setenv(name, value)
        yield buffer.pelgrom()


@pytest.fixture(scope="module")
def tt(kit, tmp_path_factory):
    """The offset deck at tt, with the tuned bias of the corner table."""
    corner = corner_named("tt")
    row = read_table(str(TABLE))["tt"]
    folder = tmp_path_factory.mktemp("offset_tt")
    return corner, row, budgets.run_offset_corner(ota.CHOSEN, corner, row, str(folder))


# ladder weights

def hand_weights(gout):
    """DC weights of the five offsets on v3, from the three node equations with gout a side on each node."""
    r1 = (gout["X1"] + gout["X3"]) / (2 * GM)
    rl = gout["X2"] / (2 * GM)
    r3 = (gout["X4"] + gout["X5"]) / (2 * GM)
    determinant = (1 + r1) * (1 + rl * (1 + r3)) + 1 + r3
    end = (1 + rl * (1 + r1)) / determinant
    return {"X1": 1 / determinant, "X2": (1 + r1) / determinant, "X3": 1 / determinant, "X4": end, "X5": end}


def test_ideal_ladder_weights_are_one_half():
    weights = budgets.ladder_weights(synthesis.array_ladder(ota.CHOSEN.unit_um, GM))
    assert list(weights) == ["X1", "X2", "X3", "X4", "X5"]
    for name, weight in weights.items():
        assert abs(weight - 0.5) < 1e-6, f"{name}: {weight}"


def test_output_conductance_weights_match_the_node_equations():
    gout = dict.fromkeys(("X1", "X2", "X3", "X4", "X5"), 10e-9)
    weights = budgets.ladder_weights(synthesis.array_ladder(ota.CHOSEN.unit_um, GM, gout=10e-9))
    expected = hand_weights(gout)
    for name in weights:
        assert weights[name] == pytest.approx(expected[name], rel=1e-6)
    assert weights["X2"] > weights["X4"] > weights["X1"]
    assert weights["X1"] < 0.5 - 0.01


@pytest.mark.parametrize("first, second", [("X1", "X3"), ("X3", "X1"), ("X4", "X5"), ("X5", "X4"),
                                           ("X2", "X4"), ("X4", "X2")])
def test_unequal_output_conductances_in_both_orders(first, second):
    gout = dict.fromkeys(("X1", "X2", "X3", "X4", "X5"), 0.0)
    gout[first], gout[second] = 20e-9, 5e-9
    weights = budgets.ladder_weights(synthesis.array_ladder(ota.CHOSEN.unit_um, GM, gout=gout))
    expected = hand_weights(gout)
    for name in weights:
        assert weights[name] == pytest.approx(expected[name], rel=1e-6), name


# limits and the largest group

@pytest.mark.parametrize("order", [1, -1])
def test_largest_share_in_both_orders(order):
    shares = dict(list({"attenuators": 3e-3, "pairs": 2e-3, "followers": 2.5e-3}.items())[::order])
    assert budgets.largest_share(shares) == "attenuators"


def result_at(sigma, mean=0.0):
    shares = {group: 0.0 for group in budgets.OFFSET_GROUPS}
    shares["pairs"] = sigma
    return {"shares": shares, "sigma": sigma, "three_sigma": 3 * sigma, "mean": mean,
            "mean_three_sigma": abs(mean) + 3 * sigma}


def test_three_sigma_just_past_the_target():
    assert budgets.offset_misses("tt", result_at(budgets.OFFSET_TARGET_V / 3 * 0.999)) == ([], [])
    target, stretch = budgets.offset_misses("tt", result_at(budgets.OFFSET_TARGET_V / 3 * 1.001))
    assert len(target) == 1 and "pairs" in target[0] and stretch == []


def test_mean_and_three_sigma_just_past_the_stretch_row():
    assert budgets.offset_stretch_v() == pytest.approx(0.040)
    within = result_at(0.012, mean=-0.0039)
    past = result_at(0.012, mean=-0.0041)
    assert budgets.offset_misses("tt", within)[1] == []
    assert len(budgets.offset_misses("tt", past)[1]) == 1


def test_stretch_row_missing_from_the_limits_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "noise_uvrms"\nmax = 1.0\n')
    with pytest.raises(ota.SizingError, match="offset_mv"):
        budgets.offset_stretch_v(str(limits))


# missing or garbled operating point

def test_recorded_point_gives_every_group(kit):
    groups = budgets.ota_offset(recorded(), kit)
    assert set(groups) == set(budgets.OFFSET_GROUPS) - {"buffer"}
    assert all(value > 0 for value in groups.values())


@pytest.mark.parametrize("name", ["gm_pair", "gds_triode", "gmb_source", "ids_load", "gain_channel", "gain_attenuator"])
def test_missing_figure_fails(kit, name):
    figures = recorded()
    del figures[name]
    with pytest.raises(ota.SizingError, match=name):
        budgets.ota_offset(figures, kit)


@pytest.mark.parametrize("name, value", [("gm_follower", -2.4e-6), ("gm_pair", 0.0), ("gain_channel", -0.15),
                                         ("gds_current_source", -1e-9), ("ids_trim", math.nan)])
def test_garbled_figure_fails(kit, name, value):
    figures = recorded()
    figures[name] = value
    with pytest.raises(ota.SizingError, match=name):
        budgets.ota_offset(figures, kit)


def test_part_without_its_bias_fails(kit, tmp_path):
    figures = recorded()
    del figures["node_vbp"]
    with pytest.raises(ota.SizingError, match="node_vbp"):
        budgets.mismatch_samples(ota.CHOSEN, corner_named("tt"), "shifter", figures, str(tmp_path))


def test_missing_filter_netlist_fails(tmp_path):
    with pytest.raises(ota.SizingError, match="missing filter netlist"):
        budgets.filter_offset_samples(corner_named("tt"), 0.4, [1], str(tmp_path),
                                     netlist=str(tmp_path / "gmc_filter.spice"))


# analytic against Monte Carlo

@pytest.mark.parametrize("part, analytic", [("shifter", budgets.shifter_sigma), ("attenuator", budgets.attenuator_sigma)])
def test_part_against_monte_carlo(kit, tt, tmp_path, part, analytic):
    corner, _, figures = tt
    samples = budgets.mismatch_samples(ota.CHOSEN, corner, part, figures, str(tmp_path))
    assert len(samples) == budgets.OFFSET_COPIES
    expected = analytic(figures, kit)
    measured = float(np.std(samples, ddof=1))
    print(f"{part}: analytic {expected * 1e3:.3f} mV, {len(samples)} samples {measured * 1e3:.3f} mV")
    assert measured == pytest.approx(expected, rel=PART_AGREEMENT)


def test_filter_against_monte_carlo(kit, tt, bias_at_tt, tmp_path):
    if not Path(budgets.FILTER_NETLIST).is_file():
        pytest.fail(f"missing {budgets.FILTER_NETLIST}: the filter's netlist must be built before its offset runs")
    corner, row, _ = tt
    vtune = bias_at_tt["tuned_vtune"]
    start = time.time()
    with ThreadPoolExecutor(max_workers=1) as pool:
        budget = pool.submit(budgets.offset_corner, ota.CHOSEN, corner, row, str(tmp_path / "budget"), kit)
        samples = budgets.filter_offset_samples(corner, vtune, FILTER_SEEDS, str(tmp_path / "runs"), workers=3)
        expected = budget.result()["sigma"]
    measured = float(np.std(samples, ddof=1))
    print(f"filter at vtune {vtune:.4f} V: analytic {expected * 1e3:.2f} mV, {len(samples)} seeds "
          f"{measured * 1e3:.2f} mV (mean {np.mean(samples) * 1e3:+.2f} mV), {time.time() - start:.0f} s")
    assert measured == pytest.approx(expected, rel=FILTER_AGREEMENT)
