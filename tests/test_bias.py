import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import bench_runs
from bench_runs import CORNERS, FIGURE, RUNNER_ENVIRONMENT, header, printed
from benches import bias_bench
from conftest import ROOT, kit_environment
from gmc_filter import bias
from sim import ngspice

ROOT = Path(ROOT)
RUNNER = ROOT / "benches" / "bias_bench.py"
DECK = ROOT / "build" / "benches" / "bias_tb.spice"
NETLIST = ROOT / "build" / "spice" / "ota_bias.spice"
OUTPUTS = [f"itail{k}" for k in range(1, bias_bench.OUTPUTS + 1)]

MIRROR_LIMIT_PCT = 5.0
AGREEMENT = 0.05


# build outputs and runs

@pytest.fixture(scope="module")
def built():
    bench_runs.build(DECK, NETLIST)


def bench(deck, folder, netlist=NETLIST, corner="tt"):
    return bench_runs.run(RUNNER, deck, folder, netlist, corner)


def cell_alone(folder):
    """Currents of the rendered cell on the bench's loads, from a deck of its own, in nA."""
    folder.mkdir(parents=True, exist_ok=True)
    corner = CORNERS["tt"]
    sizes = bias.bias_sizes()
    lines = ["bias cell alone at tt", f".include {header(folder, corner)}", f".include {NETLIST}",
             f"vdd vdd 0 {corner['vdd']}", "vss vss 0 0", "vcm vcm 0 0.7", "vtune vtune 0 0.6",
             f"iref vdd ibias {bias.IBIAS_A}",
             f"xcell ibias vtune vcm {' '.join(OUTPUTS)} vbp vcasn vcasp vdd vss ota_bias",
             "xsource held vbp vdd vdd sg13_lv_pmos w=1u l=5u ng=1", "vheld held 0 0.55"]
    for output in OUTPUTS:
        lines += [f"x{output}_{unit} {output} {output} vss vss sg13_lv_nmos w=2u l=5u ng=1" for unit in range(1, 5)]
    lines += [".control", "op",
              f"let alone_tuning = ({bias.current_sum('xcell.xmtune', sizes['tuning'], 'nmos')}) * 1e9",
              "let alone_follower = abs(@n.xsource.nsg13_lv_pmos[ids]) * 1e9",
              "print alone_tuning alone_follower"]
    for output in OUTPUTS:
        total = " + ".join(f"abs(@n.x{output}_{unit}.nsg13_lv_nmos[ids])" for unit in range(1, 5))
        lines += [f"let alone_{output} = ({total}) * 1e9", f"print alone_{output}"]
    lines += [".endc", ".end", ""]
    deck = folder / "bias_alone.cir"
    deck.write_text("\n".join(lines))
    with pytest.MonkeyPatch.context() as patch:
        for name, value in kit_environment().items():
            patch.setenv(name, value)
        figures = ngspice.run(str(deck), str(folder / "run"))
    names = ["tuning", "follower", *OUTPUTS]
    missing = [name for name in names if f"alone_{name}" not in figures]
    assert not missing, f"the deck of the cell alone printed no {', '.join(missing)}"
    return {name: figures[f"alone_{name}"] for name in names}


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    """The bench at tt, the same bench with ibias left open, and the cell alone; two ngspice runs at a time."""
    folder = tmp_path_factory.mktemp("bias")
    dead = folder / "bias_no_ibias_tb.spice"
    lines = DECK.read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith("ibias ")]
    assert len(kept) == len(lines) - 1, "the bench has no single ibias source to remove"
    dead.write_text("\n".join(kept) + "\n")
    with ThreadPoolExecutor(max_workers=2) as pool:
        healthy = pool.submit(bench, DECK, folder / "healthy")
        unbiased = pool.submit(bench, dead, folder / "dead")
        alone = pool.submit(cell_alone, folder / "alone")
        return {"bench": healthy.result(), "dead": unbiased.result(), "alone": alone.result()}


# mirrored currents at tt

def targets(figures):
    """{mirror: (current, design target)} in nA, from the bench's printed currents."""
    found = {"follower": (figures["follower_na"], 2 * bias.IBIAS_A * 1e9)}
    found.update({output: (figures[f"{output}_na"], figures["tuning_na"]) for output in OUTPUTS})
    return found


@pytest.mark.parametrize("mirror", bias_bench.MIRRORS)
def test_mirror_meets_design_target(runs, mirror):
    figures = printed(runs["bench"])
    current, target = targets(figures)[mirror]
    assert abs(current / target - 1) * 100 <= MIRROR_LIMIT_PCT, f"{current:.2f} nA against {target:.2f} nA"
    assert figures[f"error_{mirror}_pct"] == pytest.approx((current / target - 1) * 100, abs=0.01)


@pytest.mark.parametrize("mirror", bias_bench.MIRRORS)
def test_mirror_matches_cell_alone(runs, mirror):
    current, _ = targets(printed(runs["bench"]))[mirror]
    alone = runs["alone"][mirror]
    assert abs(current / alone - 1) <= AGREEMENT, f"bench {current:.2f} nA, cell alone {alone:.2f} nA"


def test_tuning_current_matches_cell_alone(runs):
    tuning = printed(runs["bench"])["tuning_na"]
    assert abs(tuning / runs["alone"]["tuning"] - 1) <= AGREEMENT


def test_tail_rises_with_vtune(runs):
    figures = printed(runs["bench"])
    assert figures["tail_vtune_0_na"] < figures["tail_vtune_0p6_na"] < figures["tail_vtune_1p2_na"]
    assert figures["tail_vtune_0p6_na"] == figures["itail1_na"]


def test_runner_fails_with_ibias_open(runs):
    result = runs["dead"]
    assert result.returncode != 0, result.stdout
    assert "dead cell: follower" in result.stderr, result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


# the runner

def test_runner_fails_on_missing_deck(built, tmp_path):
    deck = tmp_path / "bias_missing_tb.spice"
    result = bench(deck, tmp_path)
    assert result.returncode != 0 and f"missing deck {deck}" in result.stderr, result.stderr


def test_runner_fails_on_missing_netlist(built, tmp_path):
    result = bench(DECK, tmp_path, netlist=tmp_path / "ota_bias_missing.spice")
    assert result.returncode != 0 and "missing netlist" in result.stderr, result.stderr


def test_runner_fails_on_deck_without_figures(built, tmp_path):
    deck = tmp_path / "bias_small_tb.spice"
    deck.write_text("\n".join(["** a small deck", "vx x 0 1", "rx x 0 1k", ".control", "op", ".endc", ".end", ""]))
    result = bench(deck, tmp_path)
    assert result.returncode != 0 and "printed error_follower_pct 0 times" in result.stderr, result.stderr


def test_runner_needs_a_corner():
    environment = {key: value for key, value in RUNNER_ENVIRONMENT.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(RUNNER), str(DECK)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no corner" in result.stderr


# the check on printed figures

def healthy_figures(**changes):
    values = {name: 1.0 for name in bias_bench.FIGURES}
    values.update({f"error_{name}_pct": 0.0 for name in bias_bench.MIRRORS})
    values.update(changes)
    return list(values.items())


def test_check_passes_healthy_figures():
    assert bias_bench.check(healthy_figures()) == []


def test_check_limit_is_half_below_target():
    assert bias_bench.check(healthy_figures(error_itail3_pct=-49.9)) == []
    problems = bias_bench.check(healthy_figures(error_itail3_pct=-50.1))
    assert len(problems) == 1 and "dead cell: itail3 is -50.1 %" in problems[0]


def test_check_ignores_currents_above_target():
    assert bias_bench.check(healthy_figures(error_follower_pct=80.0)) == []


@pytest.mark.parametrize("first, second", [(-60.0, -90.0), (-90.0, -60.0)])
def test_check_names_every_dead_mirror(first, second):
    problems = bias_bench.check(healthy_figures(error_follower_pct=first, error_itail5_pct=second))
    assert len(problems) == 2
    assert "follower" in problems[0] and f"{first:+.1f}" in problems[0]
    assert "itail5" in problems[1] and f"{second:+.1f}" in problems[1]


def test_check_fails_on_missing_figure():
    figures = [(name, value) for name, value in healthy_figures() if name != "vcasp_v"]
    assert bias_bench.check(figures) == ["the deck printed vcasp_v 0 times, not once"]


def test_check_fails_on_figure_printed_twice():
    figures = healthy_figures() + [("tail_vtune_0_na", 2.0)]
    assert bias_bench.check(figures) == ["the deck printed tail_vtune_0_na 2 times, not once"]


def test_assemble_puts_models_and_supply_first():
    text = bias_bench.assemble("** title\nx1 a b c\n.end\n", "/h.lib", "/n.spice", [".param vdd=1.08"])
    lines = text.splitlines()
    assert lines[:4] == ["** title", ".include /h.lib", ".include /n.spice", ".param vdd=1.08"]
    assert lines.count(".end") == 1 and lines[-1] == ".end"


def test_assemble_fails_on_empty_deck():
    with pytest.raises(bias_bench.BenchError):
        bias_bench.assemble("", "/h.lib", "/n.spice", [".param vdd=1.2"])
