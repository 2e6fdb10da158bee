import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from bench_runs import FIGURE, RUNNER_ENVIRONMENT, SYNTHETIC, build, header, synthetic_netlist
from conftest import ROOT, kit_environment
from sim import ngspice
from sim.corners import corners, read_table

ROOT = Path(ROOT)
RUNNER = ROOT / "benches" / "ota_bench.py"
DECKS = {
    "gm_vd": ROOT / "build" / "benches" / "ota_gm_vd_tb.spice",
    "integrator": ROOT / "build" / "benches" / "ota_integrator_tb.spice",
    "ota_ac": ROOT / "build" / "benches" / "ota_ac_tb.spice",
}
OTA = ROOT / "build" / "spice" / "ota.spice"
TABLE = ROOT / "build" / "sizing" / "ota_corners.csv"
SYNTHETIC_TABLE = ROOT / "tests" / "cases" / "synthetic_ota_corners.csv"
CORNERS = {corner["name"]: corner for corner in corners()}
WORKERS = 2


# synthetic OTA beyond the table's columns
CUBIC = -5e-8
SQUARE = 1e-8
CM_CONDUCTANCE = 2e-6
CM_POLE_HZ = 300e3
# the extra pole and zero sit at ten times the unity-gain frequency
SHAPING_RATIO = 10.0


# build outputs

@pytest.fixture(scope="module")
def decks():
    build(*DECKS.values())


@pytest.fixture(scope="module")
def real_ota(decks):
    build(OTA, TABLE)


# runs

def bench(deck, corner, netlist, folder, table=TABLE):
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(RUNNER), str(deck), "--corner", corner["name"],
               "--header", str(header(folder, corner)), "--netlist", str(netlist),
               "--vdd", str(corner["vdd"]), "--folder", str(folder / "run"), "--table", str(table)]
    return subprocess.run(command, cwd=ROOT, env=RUNNER_ENVIRONMENT, capture_output=True, text=True)


def run_all(jobs):
    """{key: finished runner} of every (key, arguments of bench) in `jobs`, two at a time."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(bench, *arguments) for key, arguments in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def printed(result):
    """{name: [values in printed order]} of a runner that must have passed."""
    assert result.returncode == 0, f"the runner failed:\n{result.stderr}"
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def single(result, name):
    values = printed(result).get(name, [])
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


# C3

@pytest.fixture(scope="module")
def mim_capacitance(tmp_path_factory):
    """One cap_cmim of 21 by 21 um at tt, from an AC run at 10 kHz."""
    folder = tmp_path_factory.mktemp("mim")
    deck = folder / "mim.sp"
    deck.write_text("\n".join([
        "one cap_cmim of C3",
        f".include {header(folder, CORNERS['tt'])}",
        "vplate plate 0 dc 0 ac 1",
        "xcell plate 0 cap_cmim w=21u l=21u",
        ".control",
        "ac lin 1 10k 10k",
        "let mim_capacitance = abs(imag(i(vplate))) / (2 * pi * 10k)",
        "print mim_capacitance",
        ".endc",
        ".end",
        ""]))
    with pytest.MonkeyPatch.context() as patch:
        for name, value in kit_environment().items():
            patch.setenv(name, value)
        figures = ngspice.run(str(deck), str(folder / "run"))
    assert "mim_capacitance" in figures, "the MIM deck printed no capacitance"
    return figures["mim_capacitance"]


# synthetic OTA

def integrator_response(gm, gout, capacitance, lag_tau=0.0, lead_tau=0.0):
    """Differential gain of the loaded integrator as a function of frequency."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        return 2 * gm * (1 + s * lead_tau) / (1 + s * lag_tau) / (gout + s * capacitance)
    return gain


def crossing(response):
    """(frequency, phase in degrees) where |response| falls through 1."""
    frequency = math.exp(brentq(lambda x: abs(response(math.exp(x))) - 1, math.log(1.0), math.log(1e9)))
    return frequency, math.degrees(np.angle(response(frequency)))


@pytest.fixture(scope="module")
def synthetic(decks, mim_capacitance, tmp_path_factory):
    folder = tmp_path_factory.mktemp("synthetic")
    row = read_table(SYNTHETIC_TABLE)["tt"]
    side = 2 * mim_capacitance + row["cout"]
    tau = 1 / (2 * math.pi * SHAPING_RATIO * row["gm_target"] / (math.pi * side))
    common = dict(gout=row["gout"], cout=row["cout"], gin=row["gin"], cin=row["cin"], cubic=CUBIC,
                  gcm=CM_CONDUCTANCE, cm_pole_hz=CM_POLE_HZ)
    netlists = {
        "plain": synthetic_netlist(folder, "plain", **common),
        "lag": synthetic_netlist(folder, "lag", lag_tau=tau, **common),
        "lead": synthetic_netlist(folder, "lead", lead_tau=tau, **common),
        "even": synthetic_netlist(folder, "even", square=SQUARE, **common),
    }
    pairs = [("gm_vd", "plain"), ("gm_vd", "even"), ("integrator", "plain"), ("integrator", "lag"),
             ("integrator", "lead"), ("ota_ac", "plain")]
    runs = run_all({(name, variant): (DECKS[name], CORNERS["tt"], netlists[variant], folder / f"{name}_{variant}",
                                      SYNTHETIC_TABLE) for name, variant in pairs})
    return dict(row=row, side=side, tau=tau, mim=mim_capacitance, runs=runs)


def test_synthetic_gm_meets_target(synthetic):
    gm = single(synthetic["runs"]["gm_vd", "plain"], "gm_at_zero")
    assert gm == pytest.approx(synthetic["row"]["gm_target"], rel=0.02)


def test_synthetic_gm_linearity_and_third_order(synthetic):
    figures = printed(synthetic["runs"]["gm_vd", "plain"])
    gm = synthetic["row"]["gm_target"]
    fall = -3 * CUBIC * 0.2 ** 2 / gm * 100
    assert figures["gm_linearity_pct"] == pytest.approx([fall, fall], rel=0.02)
    assert figures["third_order_a_per_v3"] == pytest.approx([CUBIC], rel=0.02)


def test_synthetic_gm_linearity_names_each_end(synthetic):
    figures = printed(synthetic["runs"]["gm_vd", "even"])
    gm = synthetic["row"]["gm_target"]
    plus, minus = (-(2 * SQUARE * vd + 3 * CUBIC * vd ** 2) / gm * 100 for vd in (0.2, -0.2))
    assert figures["gm_linearity_pct"] == pytest.approx([plus, minus], rel=0.02)


def test_synthetic_third_order_ignores_even_order(synthetic):
    third = single(synthetic["runs"]["gm_vd", "even"], "third_order_a_per_v3")
    assert third == pytest.approx(CUBIC, rel=0.02)


def test_synthetic_integrator_dc_gain(synthetic):
    row = synthetic["row"]
    gain_db = single(synthetic["runs"]["integrator", "plain"], "integrator_dc_gain_db")
    expected_db = 20 * math.log10(2 * row["gm_target"] / row["gout"])
    assert abs(gain_db - expected_db) <= 20 * math.log10(1.02)


def test_synthetic_integrator_unity_gain(synthetic):
    row = synthetic["row"]
    run = synthetic["runs"]["integrator", "plain"]
    expected = 2 * row["gm_target"] / (2 * math.pi * synthetic["side"])
    assert single(run, "unity_gain_hz") == pytest.approx(expected, rel=0.02)

    # the finite DC gain alone leads by atan(1 / gain)
    _, phase = crossing(integrator_response(row["gm_target"], row["gout"], synthetic["side"]))
    assert single(run, "integrator_phase_error_deg") == pytest.approx(phase + 90, abs=0.1)


@pytest.mark.parametrize("variant, sign", [("lag", -1), ("lead", 1)])
def test_synthetic_phase_error_follows_pole_and_zero(synthetic, variant, sign):
    row = synthetic["row"]
    error = single(synthetic["runs"]["integrator", variant], "integrator_phase_error_deg")
    shaping = {"lag_tau" if variant == "lag" else "lead_tau": synthetic["tau"]}
    _, phase = crossing(integrator_response(row["gm_target"], row["gout"], synthetic["side"], **shaping))
    assert error * sign > 0
    assert error == pytest.approx(phase + 90, abs=0.1)


@pytest.mark.parametrize("port, kind", [("in1p", "gin"), ("in2p", "gin"), ("in2n", "gin"),
                                        ("outp", "gout"), ("outn", "gout")])
def test_synthetic_admittances(synthetic, port, kind):
    row = synthetic["row"]
    capacitance = {"gin": "cin", "gout": "cout"}[kind]
    run = synthetic["runs"]["ota_ac", "plain"]
    assert single(run, f"{port}_conductance") == pytest.approx(row[kind], rel=0.02)
    assert single(run, f"{port}_capacitance") == pytest.approx(row[capacitance], rel=0.02)


def test_synthetic_node_loss(synthetic):
    row = synthetic["row"]
    expected = (row["gout"] + 2 * row["gin"]) / row["gm_target"]
    assert expected == pytest.approx(row["loss"], rel=1e-3), "the synthetic table's loss column is stale"
    assert single(synthetic["runs"]["ota_ac", "plain"], "node_loss_ratio") == pytest.approx(expected, rel=0.02)


def test_synthetic_common_mode_loop(synthetic):
    # gout and cout go to vcm, so they add to the hold in the bench's T = H / (1 - H)
    row = synthetic["row"]
    c3 = 2 * synthetic["mim"]

    def loop(frequency):
        s = 2j * math.pi * frequency
        hold = CM_CONDUCTANCE / (1 + s / (2 * math.pi * CM_POLE_HZ))
        return (row["gout"] + s * row["cout"] + hold) / (s * c3)
    unity, phase = crossing(loop)
    run = synthetic["runs"]["ota_ac", "plain"]
    assert single(run, "cm_unity_hz") == pytest.approx(unity, rel=0.02)
    assert single(run, "cm_phase_margin_deg") == pytest.approx(180 + phase, abs=1.0)


# real OTA

@pytest.fixture(scope="module")
def real(real_ota, tmp_path_factory):
    """The three benches at tt on the OTA that make renders; signoff runs them at every corner."""
    folder = tmp_path_factory.mktemp("real")
    return run_all({(name, "tt"): (deck, CORNERS["tt"], OTA, folder / f"{name}_tt") for name, deck in DECKS.items()})


def test_real_unity_gain_against_gm_and_capacitance(real, mim_capacitance):
    gm = single(real["gm_vd", "tt"], "gm_at_zero")
    side = 2 * mim_capacitance + single(real["ota_ac", "tt"], "outp_capacitance")
    expected = 2 * gm / (2 * math.pi * side)
    assert single(real["integrator", "tt"], "unity_gain_hz") == pytest.approx(expected, rel=0.10)


def test_real_dc_gain_against_gm_and_gout(real):
    gm = single(real["gm_vd", "tt"], "gm_at_zero")
    gout = single(real["ota_ac", "tt"], "outp_conductance")
    expected_db = 20 * math.log10(2 * gm / gout)
    assert single(real["integrator", "tt"], "integrator_dc_gain_db") == pytest.approx(expected_db, abs=1.0)


def test_real_node_loss_against_sizing(real):
    loss = read_table(TABLE)["tt"]["loss"]
    assert single(real["ota_ac", "tt"], "node_loss_ratio") == pytest.approx(loss, rel=0.20)


# runner failures

BROKEN_MEASURES = {
    "gm_vd": ("meas dc gm_half find gm at=0.05", "meas dc gm_half find gm at=5", "gm_half"),
    "integrator": ("meas ac unity_gain_hz when gain_db=0 fall=1", "meas ac unity_gain_hz when gain_db=1000 fall=1",
                   "unity_gain_hz"),
    "ota_ac": ("meas ac cm_unity_hz when loop_db=0 fall=1", "meas ac cm_unity_hz when loop_db=1000 fall=1",
               "cm_unity_hz"),
}


@pytest.mark.parametrize("name", list(BROKEN_MEASURES))
def test_runner_fails_on_broken_measure(decks, tmp_path, name):
    working, broken, measure = BROKEN_MEASURES[name]
    text = DECKS[name].read_text()
    assert working in text, f"{DECKS[name].name} no longer holds '{working}'"
    deck = tmp_path / DECKS[name].name
    deck.write_text(text.replace(working, broken))
    netlist = synthetic_netlist(tmp_path, "plain")
    result = bench(deck, CORNERS["tt"], netlist, tmp_path / "bench", SYNTHETIC_TABLE)
    assert result.returncode != 0
    assert "error:" in result.stderr and measure in result.stderr, result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_runner_fails_on_missing_deck(tmp_path):
    deck = tmp_path / "ota_missing_tb.spice"
    result = bench(deck, CORNERS["tt"], SYNTHETIC, tmp_path / "bench", SYNTHETIC_TABLE)
    assert result.returncode != 0
    assert f"missing deck {deck}" in result.stderr, result.stderr


def test_runner_fails_when_tuning_misses_target(decks, tmp_path):
    # Gm of 0.01/V times the tail current is half the synthetic target at 5 uA
    netlist = synthetic_netlist(tmp_path, "weak", gm_per_amp=0.01)
    result = bench(DECKS["integrator"], CORNERS["tt"], netlist, tmp_path / "bench", SYNTHETIC_TABLE)
    assert result.returncode != 0, result.stdout
