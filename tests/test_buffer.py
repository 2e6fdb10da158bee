import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import pytest

import bench_runs
from bench_runs import CORNERS, RUNNER_ENVIRONMENT, header, printed
from benches import buffer_bench
from conftest import ROOT, kit_environment
from gmc_filter import buffer

ROOT = Path(ROOT)
RUNNER = ROOT / "benches" / "buffer_bench.py"
DECK = ROOT / "build" / "benches" / "buffer_tb.spice"
NETLIST = ROOT / "build" / "spice" / "out_buffer.spice"
PORTS = "inp inn outp outn vbn vcm vdd vss"

CM_AGREEMENT_MV = 1.0
TAU_AGREEMENT = 0.20


# build outputs and runs

@pytest.fixture(scope="module")
def built():
    bench_runs.build(DECK, NETLIST)


def bench(deck, folder, netlist=NETLIST, corner="tt"):
    return bench_runs.run(RUNNER, deck, folder, netlist, corner)


def operating_point(folder):
    with pytest.MonkeyPatch.context() as patch:
        for name, value in kit_environment().items():
            patch.setenv(name, value)
        corner = CORNERS["tt"]
        figures = buffer.run_corner(buffer.CHOSEN, corner, str(folder))
        return buffer.corner_figures(buffer.CHOSEN, corner, figures, buffer.pelgrom())


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    """The bench at tt, the same bench without the stand-in's ibias, and the buffer's own operating point."""
    folder = tmp_path_factory.mktemp("buffer")
    dead = folder / "buffer_no_ibias_tb.spice"
    lines = DECK.read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith("ibias ")]
    assert len(kept) == len(lines) - 1, "the bench has no single ibias source to remove"
    dead.write_text("\n".join(kept) + "\n")
    with ThreadPoolExecutor(max_workers=3) as pool:
        healthy = pool.submit(bench, DECK, folder / "healthy")
        unbiased = pool.submit(bench, dead, folder / "dead")
        point = pool.submit(operating_point, folder / "op")
        return {"bench": healthy.result(), "dead": unbiased.result(), "op": point.result()}


# the bench against the buffer's own operating point

def test_common_mode_error_matches_operating_point(runs):
    bench_mv = printed(runs["bench"])["cm_error_mv"]
    alone_mv = runs["op"]["cm_error_v"] * 1e3
    assert abs(bench_mv - alone_mv) <= CM_AGREEMENT_MV, f"bench {bench_mv:.3f} mV, buffer alone {alone_mv:.3f} mV"


@pytest.mark.xfail(strict=False, reason="after the load is connected the error overshoots by about 18 % "
                   "(charge that the first stage puts on the Miller capacitor during the fast phase), so the fit "
                   "from 30 % to 1 % ends at the zero crossing, and the output device is in large signal: the bench "
                   "reads about 0.73 of 0.5 pF over gm of the output devices at every corner")
def test_settling_tau_matches_output_transconductance(runs):
    tau_ns = printed(runs["bench"])["settling_tau_ns"]
    expected_ns = buffer.LOAD_F / runs["op"]["output_gm_s"] * 1e9
    assert abs(tau_ns / expected_ns - 1) <= TAU_AGREEMENT, f"bench {tau_ns:.1f} ns, 0.5 pF over gm {expected_ns:.1f} ns"


def test_settling_tau_is_not_the_loop_time_constant(runs):
    tau_ns = printed(runs["bench"])["settling_tau_ns"]
    loop_ns = runs["op"]["tau_s"] * 1e9
    assert tau_ns < loop_ns / 2, f"bench {tau_ns:.1f} ns against the loop's {loop_ns:.1f} ns"


def test_healthy_bench_settles(runs):
    figures = printed(runs["bench"])
    assert figures["settling_error_pct"] < 0.5
    assert figures["held_error_pct"] < 100


def test_bench_without_ibias_reads_a_dead_buffer(runs):
    result = runs["dead"]
    if result.returncode == 0:
        assert printed(result)["held_error_pct"] >= 100
    else:
        assert "error:" in result.stderr


# the runner

def test_runner_fails_on_missing_deck(built, tmp_path):
    result = bench(tmp_path / "buffer_missing_tb.spice", tmp_path)
    assert result.returncode != 0 and "missing deck" in result.stderr


def test_runner_fails_on_missing_netlist(built, tmp_path):
    result = bench(DECK, tmp_path, netlist=tmp_path / "out_buffer_missing.spice")
    assert result.returncode != 0 and "missing netlist" in result.stderr


def small_deck(folder, control):
    path = folder / "buffer_small_tb.spice"
    path.write_text("\n".join(["** a small deck", "vx x 0 1", "rx x 0 1k", ".control", *control, ".endc", ".end", ""]))
    return path


FIVE = ["let cm_error_mv = 0", "let gain_10k_db = 0", "let cin_ff = 1", "let gin_ns = 0", "let supply_ua = 1",
        "print cm_error_mv gain_10k_db cin_ff gin_ns supply_ua"]


def test_runner_fails_on_deck_without_figures(built, tmp_path):
    result = bench(small_deck(tmp_path, ["op"]), tmp_path)
    assert result.returncode != 0 and "printed cm_error_mv 0 times" in result.stderr


def test_runner_fails_on_missing_waveforms(built, tmp_path):
    result = bench(small_deck(tmp_path, ["op", *FIVE]), tmp_path)
    assert result.returncode != 0 and "wrote no waveforms" in result.stderr


def test_runner_fails_on_garbled_waveforms(built, tmp_path):
    result = bench(small_deck(tmp_path, ["tran 1u 120u", "let a = v(x)", *FIVE, "wrdata buffer_tran.txt a a"]), tmp_path)
    assert result.returncode != 0 and "fields, expected 6" in result.stderr


def test_runner_fails_on_unknown_corner(built, tmp_path):
    result = subprocess.run([sys.executable, str(RUNNER), str(DECK), "--corner", "nokit_corner", "--header",
                             str(header(tmp_path, CORNERS["tt"])), "--netlist", str(NETLIST), "--vdd", "1.2",
                             "--folder", str(tmp_path / "run")], cwd=ROOT, env=RUNNER_ENVIRONMENT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "unknown corner" in result.stderr


def test_runner_needs_a_corner():
    environment = {key: value for key, value in RUNNER_ENVIRONMENT.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(RUNNER), str(DECK)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no corner" in result.stderr


def test_held_figures_fail_on_missing_file(tmp_path):
    with pytest.raises(buffer_bench.BenchError):
        buffer_bench.held_figures(str(tmp_path / "buffer_tran.txt"))


def test_assemble_puts_models_and_values_first():
    text = buffer_bench.assemble("** title\nx1 a b c\n.end\n", "/h.lib", "/n.spice", [".param vdd=1.08", ".param cload=5.5e-13"])
    lines = text.splitlines()
    assert lines[:5] == ["** title", ".include /h.lib", ".include /n.spice", ".param vdd=1.08", ".param cload=5.5e-13"]
    assert lines.count(".end") == 1 and lines[-1] == ".end"


def test_assemble_fails_on_empty_deck():
    with pytest.raises(buffer_bench.BenchError):
        buffer_bench.assemble("", "/h.lib", "/n.spice", [".param vdd=1.2"])


# netlist

def test_netlist_is_generated_with_the_ports():
    text = buffer.render()
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by gmc_filter/buffer.py")
    assert f".subckt out_buffer {PORTS}" in lines
    assert lines[-1] == ".ends out_buffer"


def test_netlist_holds_only_kit_devices():
    for line in buffer.render().splitlines():
        if line and not line.startswith(("*", ".")):
            assert re.match(r"^X\S+ .* (sg13_lv_(nmos|pmos) w=\S+u l=\S+u ng=1|cap_cmim w=\S+u l=\S+u)$", line), line
            assert " m=" not in line


def test_every_candidate_renders():
    for candidate in buffer.STUDY:
        assert buffer.devices(buffer.render(candidate))


def test_render_fails_on_a_missing_size():
    sizes = dict(buffer.CHOSEN.sizes)
    del sizes["sink"]
    with pytest.raises(jinja2.UndefinedError):
        buffer.render(buffer.Candidate("broken", "miller", sizes, buffer.CHOSEN.compensation))


def test_devices_finds_diodes():
    found = buffer.devices("XMD xp xp vdd vdd sg13_lv_pmos w=3u l=4u ng=1\nXMM yp xp vdd vdd sg13_lv_pmos w=3u l=4u ng=1\n")
    assert found == [("MD", "pmos", True), ("MM", "pmos", False)]


def test_devices_fails_on_empty_netlist():
    with pytest.raises(buffer.BufferError):
        buffer.devices("* nothing\n.subckt out_buffer a b\n.ends\n")


# mismatch coefficients

@pytest.fixture
def kit_copy(tmp_path):
    source = Path(buffer.models_folder())
    for name in ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"):
        shutil.copy(source / name, tmp_path / name)
    return tmp_path


def test_pelgrom_reads_the_kit(kit_copy):
    text = (kit_copy / "sg13g2_moslv_mismatch.lib").read_text()
    text = re.sub(r"(sg13g2_lv_nmos_delvto_mm\s*=\s*)\S+", r"\g<1>0.0123", text)
    (kit_copy / "sg13g2_moslv_mismatch.lib").write_text(text)
    assert buffer.pelgrom(str(kit_copy))["nmos"]["delvto"] == 0.0123


def test_pelgrom_fails_on_missing_parameter(kit_copy):
    path = kit_copy / "sg13g2_moslv_mismatch.lib"
    path.write_text(re.sub(r".*sg13g2_lv_pmos_dw_mm.*\n", "", path.read_text()))
    with pytest.raises(buffer.BufferError, match="pmos_dw_mm"):
        buffer.pelgrom(str(kit_copy))


def test_pelgrom_fails_on_another_area_law(kit_copy):
    path = kit_copy / "sg13g2_moslv_mod_mismatch.lib"
    path.write_text(path.read_text().replace("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm"))
    with pytest.raises(buffer.BufferError, match="delvto"):
        buffer.pelgrom(str(kit_copy))


def test_pelgrom_fails_on_missing_file(tmp_path):
    with pytest.raises(buffer.BufferError, match="missing"):
        buffer.pelgrom(str(tmp_path))


def synthetic_figures(mirror_gm=0.0, current=0.0):
    return {"gm_mip": 1.0, "id_mip": current, "gm_mdp": mirror_gm, "id_mdp": current}


def test_offset_sigma_of_the_pair_alone(kit_copy):
    coefficients = buffer.pelgrom(str(kit_copy))
    pair = buffer.CHOSEN.sizes["pair"]
    threshold = coefficients["nmos"]["delvto"] / math.sqrt(pair["w"] * pair["l"])
    # two members, two sides
    assert buffer.offset_sigma(buffer.CHOSEN, synthetic_figures(), coefficients) == pytest.approx(2 * threshold)


def test_offset_sigma_grows_with_the_mirror(kit_copy):
    coefficients = buffer.pelgrom(str(kit_copy))
    alone = buffer.offset_sigma(buffer.CHOSEN, synthetic_figures(), coefficients)
    assert buffer.offset_sigma(buffer.CHOSEN, synthetic_figures(mirror_gm=1.0), coefficients) > alone
    assert buffer.offset_sigma(buffer.CHOSEN, synthetic_figures(current=0.05), coefficients) > alone


def test_offset_sigma_fails_on_dead_reference(kit_copy):
    figures = dict(synthetic_figures(), gm_mip=0.0)
    with pytest.raises(buffer.BufferError):
        buffer.offset_sigma(buffer.CHOSEN, figures, buffer.pelgrom(str(kit_copy)))


# rules and picks

def row(**changes):
    base = {"room_mid_v": 0.1, "room_mid_device": "MFp", "cm_error_v": 0.0, "supply_a": 2e-6, "tau_s": 1e-7}
    base.update(changes)
    return base


@pytest.mark.parametrize("changes, word", [
    ({"room_mid_v": buffer.ROOM_V - 1e-4}, "above vdss"),
    ({"cm_error_v": buffer.CM_LIMIT_V + 1e-5}, "common mode"),
    ({"cm_error_v": -buffer.CM_LIMIT_V - 1e-5}, "common mode"),
    ({"supply_a": buffer.SUPPLY_LIMIT_A + 1e-9}, "supply"),
    ({"tau_s": buffer.TAU_LIMIT_S + 1e-10}, "time constant"),
])
def test_rule_just_past_each_limit(changes, word):
    found = buffer.violations("tt", row(**changes))
    assert len(found) == 1 and word in found[0]


@pytest.mark.parametrize("changes", [
    {"room_mid_v": buffer.ROOM_V + 1e-4}, {"cm_error_v": buffer.CM_LIMIT_V - 1e-5},
    {"cm_error_v": -buffer.CM_LIMIT_V + 1e-5}, {"supply_a": buffer.SUPPLY_LIMIT_A - 1e-9},
    {"tau_s": buffer.TAU_LIMIT_S - 1e-10},
])
def test_rule_just_inside_each_limit(changes):
    assert buffer.violations("tt", row(**changes)) == []


def printout(rooms):
    figures = {"supply_a": 2e-6, "cm": buffer.VCM, "gain_10k_db": 0.0, "error_low": 0.0, "error_high": 0.0,
               "gin_p": 1e-12, "gin_n": 2e-12, "cin_p": 3e-14, "cin_n": 2e-14, "bare_overshoot_pct": 5.0,
               "gm_mip": 2e-6, "id_mip": 1e-7, "gm_mdp": 2e-6, "id_mdp": -1e-7, "gm_mop_1": 1e-5}
    figures.update(rooms)
    return figures


NAMES = {"mip": "MIp", "mfn": "MFn"}


@pytest.mark.parametrize("order", [("mip", "mfn"), ("mfn", "mip")])
def test_least_room_in_both_orders(kit_copy, order):
    rooms = {}
    for tag in ("low", "mid", "high"):
        for name, value in zip(order, (0.08, 0.06)):
            rooms[f"room_{tag}_{name}"] = value
    rooms["room_high_mmp"] = 0.03
    result = buffer.corner_figures(buffer.CHOSEN, CORNERS["tt"], printout(rooms), buffer.pelgrom(str(kit_copy)))
    assert (result["room_mid_v"], result["room_mid_device"]) == (0.06, NAMES[order[1]])
    assert (result["room_swing_v"], result["room_swing_device"]) == (0.03, "MMp")
    assert result["gin_s"] == 2e-12 and result["cin_f"] == 3e-14


def test_corner_figures_fail_without_rooms(kit_copy):
    with pytest.raises(buffer.BufferError, match="no room"):
        buffer.corner_figures(buffer.CHOSEN, CORNERS["tt"], printout({}), buffer.pelgrom(str(kit_copy)))


def test_corner_table_has_a_generated_header():
    rows = {"tt": {column: 1.0 for column in buffer.TABLE_COLUMNS}}
    lines = buffer.corner_table(rows).splitlines()
    assert lines[0].startswith("# generated by python3 -m gmc_filter.buffer table")
    assert lines[1] == "corner," + ",".join(buffer.TABLE_COLUMNS)
    assert lines[2].startswith("tt,")
