import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bench_runs import ROOT, build, printed, run
from benches import noise_groups
from conftest import kit_environment
from gmc_filter import budgets, noise, ota, synthesis

RECORDED = ROOT / "tests" / "cases" / "noise_tt_op.txt"
RUNNER = ROOT / "benches" / "filter_bench.py"
DECK = ROOT / "build" / "benches" / "gmc_filter_noise_tb.spice"
NETLIST = ROOT / "build" / "spice" / "gmc_filter.spice"
TABLE = ROOT / "build" / "sizing" / "ota_corners.csv"

LIMIT = 500e-6
AGREEMENT_DB = 2.0
GM = 125e-9
NEEDED = noise.needed_names(noise.NOISE_DEVICES, noise.OTA_FIGURES)


def test_groups_match_the_bench():
    assert noise.GROUPS == noise_groups.GROUPS
    assert set(noise.LEFT_OUT) < set(noise.GROUPS)


# band integration

def flat(white, flicker, band):
    """The filter's noise with every transfer at one, so that the band holds the density as given."""
    grid = noise.frequency_grid(band)
    ones = np.ones(len(grid))
    return noise.filter_noise({"followers": (white, flicker)}, (0.0, 0.0), {"X1": ones}, ones, grid)


def test_white_density_over_the_band():
    result = flat(4e-12, 0.0, (1.0, 30e3))
    assert result["white"] == pytest.approx(4e-12 * (30e3 - 1), rel=1e-9)
    assert result["flicker"] == 0


def test_flicker_density_over_three_decades():
    result = flat(0.0, 2e-11, (30.0, 30e3))
    assert result["flicker"] == pytest.approx(2e-11 * math.log(1000), rel=1e-9)
    # a power law between points is exact for 1/f, so the two ends alone give the same
    assert noise.band_power([30.0, 30e3], [2e-11 / 30, 2e-11 / 30e3]) == pytest.approx(result["flicker"], rel=1e-12)


@pytest.mark.parametrize("kind", ["white", "flicker"])
@pytest.mark.parametrize("scale, missed", [(0.998, False), (1.002, True)])
def test_just_inside_and_just_past_the_limit(kind, scale, missed):
    if kind == "white":
        result = flat((scale * LIMIT) ** 2 / (30e3 - 1), 0.0, (1.0, 30e3))
    else:
        result = flat(0.0, (scale * LIMIT) ** 2 / math.log(1000), (30.0, 30e3))
    assert noise.rms(result["total"]) == pytest.approx(scale * LIMIT, rel=1e-9)
    found = noise.misses("case", result, LIMIT)
    assert bool(found) == missed
    if missed:
        assert "followers: 100 %" in found[0]


def test_limit_is_the_stretch_row():
    assert noise.stretch_limit_v() == pytest.approx(LIMIT)


# picking

@pytest.mark.parametrize("reverse", [False, True])
def test_largest_groups_in_either_order(reverse):
    items = [("attenuators", 1.0), ("followers", 9.0), ("pairs", 3.0), ("loads", 5.0), ("buffer", 0.5)]
    powers = dict(reversed(items) if reverse else items)
    assert noise.largest(powers) == ["followers", "loads", "pairs"]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_in_either_order(reverse):
    items = [("tt", {"total": 4e-6}), ("ss_hot", {"total": 9e-6})]
    name, value = noise.worst_corner(dict(reversed(items) if reverse else items))
    assert name == "ss_hot"
    assert value == pytest.approx(3e-3)


@pytest.mark.parametrize("estimate, bench, expected", [(2.0, 1.0, 6.0206), (1.0, 2.0, -6.0206)])
def test_difference_in_db_either_way(estimate, bench, expected):
    assert noise.difference_db(estimate, bench) == pytest.approx(expected, abs=1e-4)


# printouts and spectra

def test_recorded_printout_refers_the_pairs_by_hand():
    figures = noise.read_printout(RECORDED, NEEDED)
    sources = noise.ota_sources(figures)
    gm, gain = figures["gm_pair"], figures["gain_channel"]
    assert sources["pairs"][0] == pytest.approx(4 * figures["sid_pair"] / (gm * gain) ** 2, rel=1e-12)
    assert sources["pairs"][1] == pytest.approx(4 * figures["sfl_pair"] / (gm * gain) ** 2, rel=1e-12)
    assert set(sources) | set(noise.LEFT_OUT) | {"buffer"} == set(noise.GROUPS)


def edited(tmp_path, old, new):
    text = RECORDED.read_text()
    assert old in text
    path = tmp_path / "printout.txt"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("new, message", [
    ("sid_pair = 1.951174e-2x", "not a number"),
    ("sid_pair =", "cannot read"),
    ("sid_pair = nan", "sid_pair is nan"),
    ("", "holds no sid_pair"),
    ("sid_pair = 1.951174e-26\nsid_pair = 1.951174e-26", "printed twice"),
])
def test_garbled_printout_fails(tmp_path, new, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_printout(edited(tmp_path, "sid_pair = 1.951174e-26", new), NEEDED)


def test_missing_and_empty_printout_fail(tmp_path):
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.read_printout(tmp_path / "ngspice.log", NEEDED)
    (tmp_path / "empty.log").write_text("\n")
    with pytest.raises(noise.NoiseError, match="is empty"):
        noise.read_printout(tmp_path / "empty.log", NEEDED)


def test_nan_in_a_spectrum_fails():
    grid = noise.frequency_grid()
    density = np.full(len(grid), 1e-12)
    density[7] = np.nan
    with pytest.raises(noise.NoiseError, match="not finite"):
        noise.band_power(grid, density)
    ones = np.ones(len(grid))
    broken = ones.copy()
    broken[3] = np.nan
    with pytest.raises(noise.NoiseError, match="not finite"):
        noise.filter_noise({"pairs": (1e-12, 0.0)}, (0.0, 0.0), {"X1": broken}, ones, grid)


@pytest.mark.parametrize("group", ["tail", "tails", "buffer"])
def test_unknown_or_left_out_ota_group_fails(group):
    grid = noise.frequency_grid()
    ones = np.ones(len(grid))
    with pytest.raises(noise.NoiseError, match=f"{group} cannot be"):
        noise.filter_noise({group: (1e-12, 0.0)}, (0.0, 0.0), {"X1": ones}, ones, grid)


def test_negative_density_fails():
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.band_power([1.0, 10.0], [1e-12, -1e-12])


# the ladder

def test_transfers_at_dc_are_the_offset_weights():
    ladder = synthesis.array_ladder(ota.CHOSEN.unit_um, GM, gout=10e-9)
    otas, response = noise.transfers(ladder, [1e-6])
    weights = budgets.ladder_weights(ladder)
    assert list(otas) == list(weights)
    for name, weight in weights.items():
        assert otas[name][0].real == pytest.approx(weight, rel=1e-6)
    assert abs(response[0]) == pytest.approx(abs(ladder.response([1e-6])[0]), rel=1e-12)


# against the .noise bench at tt

@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    """The bench's printout and the estimate at tt, run side by side."""
    build(DECK, NETLIST, TABLE)
    folder = tmp_path_factory.mktemp("noise_tt")
    with pytest.MonkeyPatch.context() as patch:
        for name, value in kit_environment(OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1").items():
            patch.setenv(name, value)
        with ThreadPoolExecutor(max_workers=2) as pool:
            bench = pool.submit(run, RUNNER, DECK, folder / "bench", NETLIST, "tt")
            estimate = pool.submit(noise.noise_all, 1, str(folder / "estimate"), ["tt"], str(TABLE))
            return printed(bench.result()), estimate.result()["tt"]


def test_estimate_within_2_db_of_the_bench_at_tt(at_tt):
    bench, estimate = at_tt
    difference = noise.difference_db(noise.rms(estimate["total"]), bench["noise_uvrms"] * 1e-6)
    assert abs(difference) <= AGREEMENT_DB, f"{difference:+.2f} dB"


def test_largest_three_groups_in_the_bench_order(at_tt):
    bench, estimate = at_tt
    shares = {group: bench[f"noise_{group}_uvrms"] for group in noise_groups.GROUPS}
    assert noise.largest(noise.group_powers(estimate)) == noise_groups.largest(shares)
