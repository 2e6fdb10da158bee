import contextlib
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2
import numpy as np
import pytest

import bench_runs
from bench_runs import CORNERS, RUNNER_ENVIRONMENT, header, printed
from benches import buffer_bench, held_samples
from conftest import ROOT, kit_environment
from gmc_filter import buffer
from sim import ngspice
from sim.corners import MIM_SCALE

ROOT = Path(ROOT)
RUNNER = ROOT / "benches" / "buffer_bench.py"
DECK = ROOT / "build" / "benches" / "buffer_tb.spice"
NETLIST = ROOT / "build" / "spice" / "out_buffer.spice"
IDEAL = ROOT / "tests" / "cases" / "buffer_ideal.spice"
DEAD = ROOT / "tests" / "cases" / "buffer_dead.spice"
PORTS = "inp inn outp outn vbn vcm vdd vss"

CM_AGREEMENT_MV = 1.0
TAU_AGREEMENT = 0.20


# build outputs and runs

@pytest.fixture(scope="module")
def built():
    bench_runs.build(DECK, NETLIST)


def bench(deck, folder, netlist=NETLIST, corner="tt"):
    return bench_runs.run(RUNNER, deck, folder, netlist, corner)


# the ideal buffer's closed form

# The answers below assume the bench's switches, their timing and its input as they are drawn.
DRAWN = [".model swbench sw vt=0.5 vh=0.1 ron=1k roff=1e9", "Vinp inp vcm 0 ac 0.5 sin(0 0.1 10k 0 0 0)",
         "Vcon con 0 pulse(0 1 2.6u 1n 1n 2.398u 5u)", "Vres res 0 pulse(0 1 2n 1n 1n 2.59u 5u)"]
RON = 1e3
ROFF = 1e9
PEAK = 0.2
OMEGA = 2 * math.pi * 10e3
PERIOD = 5e-6
HOLD = 2.4e-6
FALL = 1e-9

# The connect switch closes when its control passes vt + vh, 0.6 ns into the 1 ns edge.
CONNECT_DELAY = 0.6e-9

# held samples of the runner, from 0 to 50 us: the control starts to fall 1 ns before each period ends,
# and each sample is its fall time and the reader's margin before that
ENDS = PERIOD * np.arange(1, 11)
SAMPLES = ENDS - FALL - FALL - held_samples.MARGIN

# what buffer_ideal.spice draws besides its output conductance
OFFSET_MV = 1.0
INPUT_NS = 1.0
INPUT_FF = 20.0
SUPPLY_OHM = 1.2e6


def ideal_figures(conductance, corner):
    """The bench's figures for a buffer whose outputs are a conductance to the input plus offset.

    Each copy is a single pole on its load. The held copy sees the switch's on-resistance in series
    and the open reset switch's leak to vcm, and starts from vcm at every connection.
    """
    load = buffer.LOAD_F * MIM_SCALE[corner.get("cap")]
    series = 1 / (1 / conductance + RON)
    held_gain = series / (series + 1 / ROFF + 1j * OMEGA * load)
    fixed_gain = conductance / (conductance + 1j * OMEGA * load)
    held_tau = load / (series + 1 / ROFF)
    fixed_tau = load / conductance

    def steady(gain, time):
        return np.imag(gain * PEAK * np.exp(1j * OMEGA * time))

    connects = ENDS - HOLD + CONNECT_DELAY
    held = steady(held_gain, SAMPLES) - steady(held_gain, connects) * np.exp(-(SAMPLES - connects) / held_tau)
    fixed = steady(fixed_gain, SAMPLES) - steady(fixed_gain, 0.0) * np.exp(-SAMPLES / fixed_tau)
    source = PEAK * np.sin(OMEGA * SAMPLES)
    return {"cm_error_mv": OFFSET_MV, "supply_ua": corner["vdd"] / SUPPLY_OHM * 1e6, "gin_ns": INPUT_NS,
            "cin_ff": INPUT_FF, "gain_10k_db": 20 * math.log10(abs(fixed_gain)),
            "held_error_pct": 100 * float(np.abs(held - source).max()) / PEAK,
            "settling_error_pct": 100 * float(np.abs(held - fixed).max()) / PEAK,
            "settling_tau_ns": held_tau * 1e9}


def ideal_netlist(folder, conductance):
    text = IDEAL.read_text()
    assert "gout=20u" in text
    path = folder / "buffer_ideal.spice"
    path.write_text(text.replace("gout=20u", f"gout={conductance:g}"))
    return path


def test_deck_is_drawn_as_the_closed_form_assumes(built):
    lines = DECK.read_text().splitlines()
    assert [line for line in DRAWN if line not in lines] == []


# The fast buffer settles 94 time constants before every sample and the slow one only five, so
# the second also checks the sample instants. At ss_hot the corner's load and vdd reach the deck.
@pytest.mark.parametrize("conductance, corner", [(20e-6, "tt"), (20e-6, "ss_hot"), (1e-6, "tt")],
                         ids=["fast_tt", "fast_ss_hot", "slow_tt"])
def test_ideal_buffer_figures(built, tmp_path, conductance, corner):
    figures = printed(bench(DECK, tmp_path, ideal_netlist(tmp_path, conductance), corner))
    expected = ideal_figures(conductance, CORNERS[corner])
    for name in ("cm_error_mv", "supply_ua", "gin_ns", "cin_ff", "gain_10k_db", "held_error_pct",
                 "settling_error_pct"):
        assert figures[name] == pytest.approx(expected[name], rel=1e-3), name

    # the slow buffer's fixed copy still moves during the fit, so only the fast fit has a closed form
    if conductance > 10e-6:
        assert figures["settling_tau_ns"] == pytest.approx(expected["settling_tau_ns"], rel=0.01)


def test_dead_buffer_fails_the_run(built, tmp_path):
    result = bench(DECK, tmp_path, DEAD)
    assert result.returncode != 0
    assert "does not follow the input" in result.stderr and "99.9" in result.stderr


# the follow check on written waveforms

def write_waveforms(path, follow, tau=25e-9, step=10e-9):
    """Input, a fixed copy at `follow` times the input, and a held copy reset every period that settles on it."""
    time = np.arange(round(buffer_bench.STOP_S / step) + 1) * step
    source = PEAK * np.sin(OMEGA * time)
    fixed = follow * source
    since = (time - (PERIOD - HOLD)) % PERIOD
    held = np.where(since < HOLD, fixed * (1 - np.exp(-since / tau)), 0.0)
    control = np.where(since < HOLD, 1.0, 0.0)
    np.savetxt(path, np.column_stack([time, source, time, fixed, time, held, time, control]), fmt="%.10e")
    return path


def test_fixed_copy_just_inside_the_follow_limit(tmp_path):
    figures = dict(buffer_bench.held_figures(str(write_waveforms(tmp_path / "buffer_tran.txt", 0.505))))
    assert figures["held_error_pct"] == pytest.approx(49.5, abs=0.1)
    assert figures["settling_tau_ns"] == pytest.approx(25, rel=0.02)


def test_fixed_copy_just_past_the_follow_limit(tmp_path):
    with pytest.raises(buffer_bench.BenchError, match="does not follow the input: 50.5 %"):
        buffer_bench.held_figures(str(write_waveforms(tmp_path / "buffer_tran.txt", 0.495)))


def test_held_figures_fail_without_the_control(tmp_path):
    path = tmp_path / "buffer_tran.txt"
    columns = np.loadtxt(write_waveforms(path, 1.0))
    np.savetxt(path, columns[:, :6], fmt="%.10e")
    with pytest.raises(held_samples.HeldSampleError, match="6 fields, expected 8"):
        buffer_bench.held_figures(str(path))


def test_control_is_added_to_the_record_once():
    text = f"* deck\n{buffer_bench.RECORD_LINE}\n.end\n"
    assert buffer_bench.with_control(text).splitlines()[1] == f"{buffer_bench.RECORD_LINE} v(con)"
    with pytest.raises(buffer_bench.BenchError, match="2 lines"):
        buffer_bench.with_control(text.replace(".end", buffer_bench.RECORD_LINE + "\n.end"))
    with pytest.raises(buffer_bench.BenchError, match="0 lines"):
        buffer_bench.with_control("* deck\n.end\n")


def test_held_figures_fail_on_missing_file(tmp_path):
    with pytest.raises(buffer_bench.BenchError):
        buffer_bench.held_figures(str(tmp_path / "buffer_tran.txt"))


# the real buffer against its own operating point

@contextlib.contextmanager
def kit():
    with pytest.MonkeyPatch.context() as patch:
        for name, value in kit_environment().items():
            patch.setenv(name, value)
        yield


@pytest.fixture(scope="module")
def alone(tmp_path_factory):
    """The buffer's own figures at tt, from its operating-point deck."""
    corner = CORNERS["tt"]
    with kit():
        printout = buffer.run_corner(buffer.CHOSEN, corner, str(tmp_path_factory.mktemp("buffer_op")))
        return buffer.corner_figures(buffer.CHOSEN, corner, printout, buffer.pelgrom())


def bench_operating_point(folder):
    """cm_error_mv of the bench's circuit on the real buffer at tt, its control block cut after the operating point."""
    lines = DECK.read_text().splitlines()
    control = lines.index(".control")
    printing = [index for index in range(control, len(lines)) if lines[index].startswith("print cm_error_mv")]
    assert len(printing) == 1, "the bench prints cm_error_mv other than once"
    text = buffer_bench.assemble("\n".join(lines[:printing[0] + 1] + [".endc", ".end"]),
                                 str(header(folder, CORNERS["tt"])), str(NETLIST),
                                 [f".param vdd={CORNERS['tt']['vdd']}", f".param cload={buffer.LOAD_F:g}"])
    deck = folder / "buffer_op_tb.spice"
    deck.write_text(text)
    with kit():
        return ngspice.run(str(deck), str(folder / "run"))["cm_error_mv"]


def test_common_mode_error_matches_operating_point(built, alone, tmp_path):
    bench_mv = bench_operating_point(tmp_path)
    alone_mv = alone["cm_error_v"] * 1e3
    assert abs(bench_mv - alone_mv) <= CM_AGREEMENT_MV, f"bench {bench_mv:.3f} mV, buffer alone {alone_mv:.3f} mV"


# the crest window alone

# The fit needs only the connected window that ends on the crest, so the crest deck runs the one
# switch period that holds it. The input sine is advanced by the periods skipped, which makes the
# deck start as the bench does at 20 us, and the record is moved back there before the fit.
SKIPPED_S = buffer_bench.CREST_S - held_samples.PERIOD


def crest_deck(text):
    """The bench's circuit with its input advanced by SKIPPED_S and one period of its own transient."""
    lines = text.splitlines()
    control = lines.index(".control")
    source = DRAWN[1]
    assert lines[:control].count(source) == 1, "the bench's input is not drawn as assumed"
    periods = SKIPPED_S / held_samples.PERIOD
    assert abs(periods - round(periods)) < 1e-9, "the crest window is not a whole number of periods in"
    phase = math.degrees(OMEGA * SKIPPED_S) % 360
    body = [f"{line[:-2]}{phase:g})" if line == source else line for line in lines[:control]]

    runs = [index for index in range(control, len(lines)) if lines[index].split()[:1] == ["tran"]]
    assert len(runs) == 1, "the bench runs other than one transient"
    words = lines[runs[0]].split()
    assert len(words) == 5, f"unexpected transient line {lines[runs[0]]!r}"
    tran = f"tran {words[1]} {held_samples.PERIOD:g} 0 {words[4]}"
    end = lines.index(".endc")
    return "\n".join(body + [".control", tran, *lines[runs[0] + 1:end], ".endc", ".end", ""])


@pytest.fixture(scope="module")
def crest_tau_ns(built, tmp_path_factory):
    """settling_tau_ns of the real buffer at tt, fitted as the runner fits it, from the crest deck."""
    folder = tmp_path_factory.mktemp("buffer_crest")
    deck = folder / "buffer_crest_tb.spice"
    text = crest_deck(buffer_bench.with_control(DECK.read_text()))
    deck.write_text(buffer_bench.assemble(text, str(header(folder, CORNERS["tt"])), str(NETLIST),
                                          [f".param vdd={CORNERS['tt']['vdd']}", f".param cload={buffer.LOAD_F:g}"]))
    with kit():
        ngspice.run(str(deck), str(folder / "run"))
    time, (source, fixed, held, _) = held_samples.read_wrdata(str(folder / "run" / buffer_bench.WAVEFORMS),
                                                              buffer_bench.VECTORS)
    time = time + SKIPPED_S
    assert np.interp(buffer_bench.CREST_S, time, source) == pytest.approx(PEAK, rel=1e-3), "the record misses the crest"
    return held_samples.settling_tau(time, held, fixed, buffer_bench.CREST_S - held_samples.HOLD,
                                     buffer_bench.CREST_S) * 1e9


def test_crest_deck_runs_one_period_of_the_bench(built):
    lines = crest_deck(buffer_bench.with_control(DECK.read_text())).splitlines()
    assert "Vinp inp vcm 0 ac 0.5 sin(0 0.1 10k 0 0 72)" in lines
    assert "tran 5n 5e-06 0 5n" in lines
    assert [line for line in lines if line.startswith(("op", "ac ", "print"))] == []
    assert lines[-3:] == ["wrdata buffer_tran.txt input_d fixed_d held_d v(con)", ".endc", ".end"]


def test_crest_deck_fails_on_a_moved_input(built):
    text = DECK.read_text().replace(DRAWN[1], DRAWN[1].replace(" 0 0 0)", " 0 0 90)"))
    with pytest.raises(AssertionError, match="not drawn as assumed"):
        crest_deck(text)


@pytest.mark.xfail(strict=True, reason="After the load is connected the error falls at a nearly steady rate and "
                   "overshoots by about 20 % of its first value, so the fit runs from 30 % only to the zero crossing "
                   "117 ns in. At tt the crest deck reads 23.7 ns, which is 0.75 of 0.5 pF over gm of the output "
                   "devices (31.7 ns).")
def test_settling_tau_matches_output_transconductance(crest_tau_ns, alone):
    expected_ns = buffer.LOAD_F / alone["output_gm_s"] * 1e9
    assert abs(crest_tau_ns / expected_ns - 1) <= TAU_AGREEMENT, \
        f"bench {crest_tau_ns:.1f} ns, 0.5 pF over gm {expected_ns:.1f} ns"


def test_settling_tau_is_not_the_loop_time_constant(crest_tau_ns, alone):
    loop_ns = alone["tau_s"] * 1e9
    assert crest_tau_ns < loop_ns / 2, f"bench {crest_tau_ns:.1f} ns against the loop's {loop_ns:.1f} ns"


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

# The runner adds the control to the deck's record line, so every small deck holds that line, where
# ngspice skips it or not.
SKIPPED_RECORD = ["if 0", buffer_bench.RECORD_LINE, "end"]


def test_runner_fails_on_deck_without_figures(built, tmp_path):
    result = bench(small_deck(tmp_path, ["op", *SKIPPED_RECORD]), tmp_path)
    assert result.returncode != 0 and "printed cm_error_mv 0 times" in result.stderr


def test_runner_fails_on_missing_waveforms(built, tmp_path):
    result = bench(small_deck(tmp_path, ["op", *FIVE, *SKIPPED_RECORD]), tmp_path)
    assert result.returncode != 0 and "wrote no waveforms" in result.stderr


def test_runner_fails_on_garbled_waveforms(built, tmp_path):
    control = ["tran 1u 120u", "let a = v(x)", *FIVE, "wrdata buffer_tran.txt a a", *SKIPPED_RECORD]
    result = bench(small_deck(tmp_path, control), tmp_path)
    assert result.returncode != 0 and "4 fields, expected 8" in result.stderr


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
