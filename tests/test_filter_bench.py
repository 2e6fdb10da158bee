import math
import os
import re
import subprocess
import sys

import pytest

from bench_runs import ROOT, RUNNER_ENVIRONMENT, build, printed, run
from benches import filter_bench
from benches.runner import BenchError
from gmc_filter import synthesis

RUNNER = ROOT / "benches" / "filter_bench.py"
RESPONSE = ROOT / "build" / "benches" / "gmc_filter_response_tb.spice"
SWEEP = ROOT / "build" / "benches" / "gmc_filter_tuning_sweep_tb.spice"
IDEAL = ROOT / "tests" / "cases" / "gmc_filter_ideal.spice"
LATCH = ROOT / "tests" / "cases" / "gmc_filter_latch.spice"
# without the pull-up of the vL common-mode loop the latch has no healthy point
STUCK = (".param i0=20n i1=20n gleak=50p", ".param i0=0 i1=20n gleak=50p")


@pytest.fixture(scope="module")
def decks():
    build(RESPONSE, SWEEP)
    return RESPONSE, SWEEP


SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def parameters(path=IDEAL):
    match = re.search(r"^\.param (.*)$", path.read_text(), re.MULTILINE)
    values = {}
    for item in match.group(1).split():
        name, value = item.split("=")
        scale = SCALE.get(value[-1], 1.0)
        values[name] = float(value.rstrip("pnu")) * scale
    return values


def variant(tmp_path, **changes):
    """A copy of the ideal ladder with some of its parameters changed."""
    text = IDEAL.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    path = tmp_path / "ladder.spice"
    path.write_text(text)
    return path


def ladder_at(vtune, gm_scale=1.0):
    """The synthesis model of the ideal ladder at the Gm that its vtune law gives."""
    values = parameters()
    gm = gm_scale * values["gm0"] * math.exp((vtune - 0.6) / 0.25)
    return synthesis.Ladder(capacitance={"v1": values["c1"], "vL": values["cl"], "v3": values["c1"]}, gm=gm)


# the bench's measurements against the synthesis model

def test_ideal_ladder_edge_and_ripple_match_synthesis(decks, tmp_path):
    figures = printed(run(RUNNER, decks[0], tmp_path, IDEAL))
    model = synthesis.figures(ladder_at(figures["vtune_v"]))
    edge = filter_bench.EDGE_TARGET_HZ * (1 + figures["edge_error_pct"] / 100)
    assert edge == pytest.approx(model["edge_hz"], rel=0.005)
    assert figures["ripple_db"] == pytest.approx(model["ripple_db"], abs=0.02)
    assert figures["attenuation_100k_db"] == pytest.approx(model["attenuation_db"], abs=0.1)
    assert abs(figures["edge_error_pct"]) < 0.1
    assert figures["nodeset_pairs"] == 0


@pytest.mark.parametrize("gm_scale, end", [(0.05, 1.2), (20.0, 0.0)])
def test_unreachable_edge_prints_every_figure_at_the_nearer_end(decks, tmp_path, gm_scale, end):
    figures = printed(run(RUNNER, decks[0], tmp_path, variant(tmp_path, gm_scale=gm_scale)))
    assert set(filter_bench.FIGURES["gmc_filter_response_tb"]) <= set(figures)
    assert figures["vtune_v"] == end
    model = synthesis.figures(ladder_at(end, gm_scale))
    real_error = (model["edge_hz"] / filter_bench.EDGE_TARGET_HZ - 1) * 100
    assert figures["edge_error_pct"] == pytest.approx(real_error, rel=0.005)
    assert abs(figures["edge_error_pct"]) > 1


@pytest.mark.parametrize("coupling", [0.005, 0.05])
def test_psrr_reads_the_coupling_from_vdd(decks, tmp_path, coupling):
    figures = printed(run(RUNNER, decks[0], tmp_path, variant(tmp_path, kvdd=coupling)))
    gain = abs(ladder_at(figures["vtune_v"]).response([1e3])[0])
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(gain / coupling), abs=1.0)


@pytest.mark.parametrize("offset", [0.01, -0.02])
def test_offset_keeps_its_sign(decks, tmp_path, offset):
    figures = printed(run(RUNNER, decks[0], tmp_path, variant(tmp_path, offset=offset)))
    assert figures["offset_mv"] == pytest.approx(offset * 1000, rel=1e-3)


def test_supply_current_counts_the_bias_current(decks, tmp_path):
    figures = printed(run(RUNNER, decks[0], tmp_path, IDEAL))
    # 1.2 V on 120 kohm, and 100 nA into ibias from vdd
    assert figures["supply_current_ua"] == pytest.approx(10.1, rel=1e-3)


def test_tuning_sweep_follows_the_vtune_law(decks, tmp_path):
    figures = printed(run(RUNNER, decks[1], tmp_path, IDEAL))
    low = synthesis.figures(ladder_at(0.0))["edge_hz"] / 1e3
    assert figures["tune_low_khz"] == pytest.approx(low, rel=0.005)
    assert figures["edge_at_600mv_khz"] == pytest.approx(30.0, rel=0.005)
    # 1.2 V puts the edge past the 200 kHz of the model's grid, so the law stands in for it
    assert figures["tune_high_khz"] == pytest.approx(figures["edge_at_600mv_khz"] * math.exp(2.4), rel=0.005)


# the checked operating point

def test_hung_point_is_solved_again_with_nodeset(decks, tmp_path):
    figures = printed(run(RUNNER, decks[0], tmp_path, LATCH))
    assert figures["nodeset_pairs"] == 1
    assert max(figures[f"node_cm_{node}_mv"] for node in filter_bench.NODES) < filter_bench.CM_WINDOW_MV
    assert abs(figures["edge_error_pct"]) < 1


def test_point_that_stays_hung_fails_the_bench(decks, tmp_path):
    text = LATCH.read_text()
    stuck = tmp_path / "stuck.spice"
    stuck.write_text(text.replace(*STUCK))
    assert stuck.read_text() != text
    result = run(RUNNER, decks[0], tmp_path, stuck)
    assert result.returncode != 0
    assert "operating point off vcm" in result.stderr


# garbled inputs

def test_deck_without_tuning_fails(decks, tmp_path):
    deck = tmp_path / "gmc_filter_response_tb.spice"
    deck.write_text("\n".join(line for line in decks[0].read_text().splitlines() if line.strip() != "* tune"))
    result = run(RUNNER, deck, tmp_path, IDEAL)
    assert result.returncode != 0
    assert "tuned_vtune" in result.stderr


def test_run_without_node_check_fails():
    with pytest.raises(BenchError, match="never checked"):
        filter_bench.worst_cm([("node_cm_v1_mv", 0.0), ("node_cm_vl_mv", 0.0)])


def test_missing_netlist_fails(decks, tmp_path):
    result = run(RUNNER, decks[0], tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "missing netlist" in result.stderr


def test_unknown_deck_and_missing_figure_fail():
    with pytest.raises(BenchError, match="not a filter bench"):
        filter_bench.report([("node_cm_v1_mv", 0.0)], "other_tb.spice")
    figures = [(f"node_cm_{node}_mv", 0.0) for node in filter_bench.NODES] + [("tune_low_khz", 20.0)]
    with pytest.raises(BenchError, match="printed no tune_high_khz"):
        filter_bench.report(figures, "gmc_filter_tuning_sweep_tb.spice")


def test_worst_and_last_node_checks_either_way():
    first = [("node_cm_v1_mv", 20.0), ("node_cm_v1_mv", 1.0)]
    others = [(f"node_cm_{node}_mv", 0.0) for node in ("vl", "v3")] * 2
    assert filter_bench.worst_cm(first + others)["v1"] == 20.0
    assert filter_bench.worst_cm(first[::-1] + others)["v1"] == 20.0
    assert filter_bench.last_cm(first + others)["v1"] == 1.0
    assert filter_bench.last_cm(first[::-1] + others)["v1"] == 20.0


def test_uneven_node_checks_fail():
    with pytest.raises(BenchError, match="different number"):
        filter_bench.node_checks([("node_cm_v1_mv", 1.0), ("node_cm_v1_mv", 1.0), ("node_cm_vl_mv", 1.0),
                                  ("node_cm_v3_mv", 1.0)])


def test_markers_that_loop_fail(monkeypatch, tmp_path):
    (tmp_path / "a.ctl").write_text("* tune\n")
    monkeypatch.setattr(filter_bench, "HERE", str(tmp_path))
    monkeypatch.setattr(filter_bench, "MARKERS", {"* tune": "a.ctl"})
    with pytest.raises(BenchError, match="loop"):
        filter_bench.expand("* tune\n")


# common mode away from the checked start

def test_drift_far_from_the_tuned_point_does_not_fail(decks, tmp_path):
    # 0.1 V/V leaves the bisection's step at 0.9 V 30 mV off, and the tuned point at 0.6 V on vcm
    ladder = variant(tmp_path, cm_drift=0.1)
    response = printed(run(RUNNER, decks[0], tmp_path / "response", ladder))
    assert response["node_cm_worst_mv"] == pytest.approx(30.0, rel=0.01)
    assert response["node_cm_vl_mv"] < 1.0
    sweep = printed(run(RUNNER, decks[1], tmp_path / "sweep", ladder))
    assert sweep["node_cm_worst_mv"] == pytest.approx(60.0, rel=0.01)
    assert sweep["tune_high_khz"] > 33


@pytest.mark.parametrize("drift, off_mv", [(0.0808, 14.0), (0.0923, 16.0)])
def test_tuned_point_just_inside_and_just_past_the_window(decks, tmp_path, drift, off_mv):
    # half the Gm tunes at 0.6 + 0.25 ln 2 = 0.773 V, where the drift puts the common mode off_mv off vcm
    result = run(RUNNER, decks[0], tmp_path, variant(tmp_path, cm_drift=drift, gm_scale=0.5))
    if off_mv < filter_bench.CM_WINDOW_MV:
        assert printed(result)["node_cm_vl_mv"] == pytest.approx(off_mv, abs=0.2)
    else:
        assert result.returncode != 0
        assert "tuned operating point" in result.stderr


def test_runner_with_a_relative_folder(decks, tmp_path):
    # the folder is relative to where the runner starts, while ngspice runs inside it
    header = tmp_path / "tt.lib"
    header.write_text(".temp 27\n")
    result = subprocess.run([sys.executable, str(RUNNER), str(decks[0]), "--corner", "tt", "--header", str(header),
                             "--netlist", str(IDEAL), "--vdd", "1.2", "--folder", "relative"],
                            cwd=tmp_path, env=RUNNER_ENVIRONMENT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    deck = (tmp_path / "relative" / "bench" / decks[0].name).read_text()
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include") and "start.nodeset" in line]
    assert len(includes) == 1 and os.path.isabs(includes[0])
