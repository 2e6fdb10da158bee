import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from bench_runs import build
from conftest import ROOT, build_layout, kit_environment
from gmc_filter import gmid, ota
from sim import ngspice
from sim.corners import LIBRARIES, CornerError, corner_named, read_table

CLEAN = {"margin_tail": 0.120, "margin_cascode_p": 0.120, "cm": ota.VCM, "loss": 0.030, "copy_error": 0.0}

TABLE = Path(ROOT) / "build" / "sizing" / "ota_corners.csv"
SUBCIRCUIT = re.compile(r"^\.subckt\s+ota\s+(.*)$", re.MULTILINE | re.IGNORECASE)
ATTENUATOR = re.compile(r"^XMA([12])_(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_nmos\s+"
                        r"w=([0-9.eE+-]+)u\s+l=([0-9.eE+-]+)u", re.MULTILINE)

BENCH_NODES = {"in1p", "in1n", "in2p", "in2n", "outp", "outn", "itail", "vbp", "vcasn", "vcasp", "vcm", "vdd", "vss"}

BENCH = """OTA at {name} on the tuned biases of the sizing bench
.lib cornerMOSlv.lib {library}
.temp {temp}
.option tnom=27 gmin=1e-15
.include ota.spice

{biases}

* vd1 splits about vcm, and vin1p carries the in1p channel's own AC
vd1 d1 0 dc 0
ep e1p vcm d1 0 0.5
en in1n vcm d1 0 -0.5
vin1p in1p e1p dc 0 ac 0
vi2p in2p vcm dc 0
vi2n in2n vcm dc 0

* outputs held at vcm
vop outp 0 dc {vcm} ac 0
von outn 0 dc {vcm} ac 0

xo {ports} ota

.control
{analysis}
.endc
.end
"""


@pytest.fixture(scope="module", autouse=True)
def kit():
    # ngspice asks OpenMP for two threads of its own, which OMP_NUM_THREADS does not stop, so the thread limit is set too.
    with pytest.MonkeyPatch.context() as patch:
        for name, value in kit_environment(OMP_THREAD_LIMIT="1").items():
            patch.setenv(name, value)
        yield


@pytest.fixture(scope="module")
def tuned():
    """The chosen design's figures at tt, as the sizing wrote them into the corner table that make builds.

    make runs the sizing at every corner to write the table, so it is read here rather than sized again.
    """
    build(TABLE)
    return read_table(str(TABLE))["tt"]


def ports_of(text):
    match = SUBCIRCUIT.search(text)
    assert match, "the netlist has no .subckt ota line"
    return match.group(1).split()


def bench(folder, netlist_text, figures, analysis):
    """Runs the OTA at tt on the sizing bench's biases and returns the printed figures."""
    corner = corner_named("tt")
    ports = ports_of(netlist_text)
    assert set(ports) <= BENCH_NODES, f"ports {' '.join(sorted(set(ports) - BENCH_NODES))} have no bench node"
    vcasp = f"vcasp vcasp 0 {figures['vcasp']}" if "vcasp" in ports else ""
    (folder / "ota.spice").write_text(netlist_text)
    deck = folder / "tuned_bench.cir"
    biases = ota.tuned_biases(ota.CHOSEN, corner, figures["tuned_tail"], figures["vcasn"], vcasp)
    deck.write_text(BENCH.format(name=corner["name"], library=LIBRARIES[corner["process"]], temp=corner["temp"],
                                 vcm=ota.VCM, biases=biases, ports=" ".join(ports), analysis=analysis))
    return ngspice.run(str(deck), str(folder))


def write_transfer(path, current):
    """A transfer as the sizing deck writes it, against in1p alone, which swings by half of vd1."""
    half = np.linspace(-ota.THD_AMPLITUDE_V / 2, ota.THD_AMPLITUDE_V / 2, 41)
    path.write_text("".join(f" {value:.9e}  {current(2 * value):.9e}\n" for value in half))
    return path


def attenuators(text):
    """{input: {1: segments of M1, 2: segments of M2}}, each segment as (drain, source, w, l)."""
    found = {}
    for device, name, drain, gate, source, body, width, length in ATTENUATOR.findall(text):
        assert name.startswith(gate), f"XMA{device}_{name} has its gate on {gate}"
        found.setdefault(gate, {1: [], 2: []})[int(device)].append((drain, source, float(width), float(length)))
    return found


def aspect_ratio(segments, ends):
    """W/L between two nets: segments in series add their L/W, units in parallel their W/L."""
    branches = [(frozenset((drain, source)), width / length) for drain, source, width, length in segments]
    while True:
        merged = {}
        for pair, ratio in branches:
            merged[pair] = merged.get(pair, 0.0) + ratio
        branches = list(merged.items())
        counts = Counter(node for pair, _ in branches for node in pair)
        inner = [node for node, count in counts.items() if count == 2 and node not in ends]
        if not inner:
            break
        joined = [branch for branch in branches if inner[0] in branch[0]]
        branches = [branch for branch in branches if inner[0] not in branch[0]]
        branches.append(((joined[0][0] | joined[1][0]) - {inner[0]}, 1 / (1 / joined[0][1] + 1 / joined[1][1])))
    assert [pair for pair, _ in branches] == [frozenset(ends)], f"segments do not reduce to one device between {ends}"
    return branches[0][1]


def attenuator_ratios(text):
    """{input: (W/L of M1, W/L of M2)} from the rendered netlist."""
    ratios = {}
    for name, devices in attenuators(text).items():
        assert devices[1] and devices[2], f"the {name} attenuator lacks M1 or M2"
        nodes = [{node for drain, source, _, _ in devices[number] for node in (drain, source)} for number in (1, 2)]
        middle = nodes[0] & nodes[1]
        assert len(middle) == 1, f"M1 and M2 of {name} share {sorted(middle)}"
        middle = middle.pop()
        ratios[name] = (aspect_ratio(devices[1], ("vdd", middle)), aspect_ratio(devices[2], (middle, "vss")))
    return ratios


# rules

@pytest.mark.parametrize("key, value, word", [
    pytest.param("margin_cascode_p", 0.049, "cascode_p", id="margin 49 mV"),
    pytest.param("cm", ota.VCM + 0.011, "common mode", id="cm +11 mV"),
    pytest.param("cm", ota.VCM - 0.011, "common mode", id="cm -11 mV"),
    pytest.param("loss", 0.081, "loss", id="loss 8.1 %"),
    pytest.param("copy_error", 0.051, "copy", id="copy +5.1 %"),
    pytest.param("copy_error", -0.051, "copy", id="copy -5.1 %"),
])
def test_rule_just_past_its_limit_fails(key, value, word):
    found = ota.violations("ss_hot", dict(CLEAN, **{key: value}))
    assert len(found) == 1, found
    assert "ss_hot" in found[0] and word in found[0], found[0]


@pytest.mark.parametrize("key, value", [
    pytest.param("margin_cascode_p", 0.051, id="margin 51 mV"),
    pytest.param("cm", ota.VCM + 0.009, id="cm +9 mV"),
    pytest.param("cm", ota.VCM - 0.009, id="cm -9 mV"),
    pytest.param("loss", 0.079, id="loss 7.9 %"),
    pytest.param("copy_error", 0.049, id="copy +4.9 %"),
    pytest.param("copy_error", -0.049, id="copy -4.9 %"),
])
def test_rule_just_inside_its_limit_passes(key, value):
    assert ota.violations("ss_hot", dict(CLEAN, **{key: value})) == []


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_picks_the_corner(order):
    values = {"tt": 0.031, "ss_hot": 0.054}
    table = {name: {"loss": values[name]} for name in order}
    assert ota.worst(table, "loss") == ("tt", 0.031)
    assert ota.worst(table, "loss", lowest=False) == ("ss_hot", 0.054)


def test_worst_without_the_figure_fails():
    with pytest.raises(ota.SizingError, match="loss"):
        ota.worst({}, "loss")
    with pytest.raises(ota.SizingError, match="hd3_pct"):
        ota.worst({"tt": {"loss": 0.031}, "ss_hot": {"loss": 0.054}}, "hd3_pct")


# unusable input

def test_missing_gmid_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="missing gm/ID table .*nmos.csv"):
        gmid.load("nmos", folder=str(tmp_path))


@pytest.mark.parametrize("line", ["0.05 abc", "0.05"])
def test_garbled_transfer_line_fails(tmp_path, line):
    path = write_transfer(tmp_path / "transfer.txt", lambda vd1: 1e-7 * vd1)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ota.SizingError, match=f"cannot read the line '{line}'"):
        ota.third_harmonic(str(path))


def test_transfer_with_a_nan_current_fails(tmp_path):
    path = write_transfer(tmp_path / "transfer.txt", lambda vd1: 1e-7 * vd1)
    path.write_text(path.read_text() + "0.1 nan\n")
    with pytest.raises(ota.SizingError):
        ota.third_harmonic(str(path))


def test_missing_transfer_fails(tmp_path):
    with pytest.raises(ota.SizingError, match="missing transfer"):
        ota.third_harmonic(str(tmp_path / "transfer.txt"))


def test_unknown_corner_fails():
    with pytest.raises(CornerError, match="unknown corner 'nocorner'"):
        corner_named("nocorner")


# third harmonic against the series expansion

def test_third_harmonic_of_a_cubic(tmp_path):
    # coefficients per volt of vd1, so the expansion holds at the differential amplitude
    linear, cubic = 125e-9, -125e-9
    path = write_transfer(tmp_path / "transfer.txt", lambda vd1: linear * vd1 + cubic * vd1 ** 3)
    amplitude = ota.THD_AMPLITUDE_V
    expected = abs(cubic) * amplitude ** 2 / (4 * linear) * 100
    assert ota.third_harmonic(str(path)) == pytest.approx(expected, rel=0.01)


def test_third_harmonic_of_a_straight_line(tmp_path):
    path = write_transfer(tmp_path / "transfer.txt", lambda vd1: 125e-9 * vd1)
    assert ota.third_harmonic(str(path)) < 0.01


# second simulations at tt

def test_dc_gm_at_the_tuned_tail(tuned, tmp_path):
    figures = tuned
    bench(tmp_path, ota.render(), figures,
          "dc vd1 -0.002 0.002 0.001\nwrdata gm_sweep.txt i(vop)")
    sweep = np.loadtxt(tmp_path / "gm_sweep.txt", ndmin=2)
    assert sweep.shape == (5, 2), f"gm_sweep.txt holds {sweep.shape[0]} points"
    gm = np.polyfit(sweep[:, 0], sweep[:, 1], 1)[0]
    print(f"Gm at {figures['tuned_tail'] * 1e9:.1f} nA tail: {gm * 1e9:.2f} nA/V, target {figures['gm_target'] * 1e9:.2f} nA/V")
    assert gm == pytest.approx(figures["gm_target"], rel=0.05)


def check_loss(measured, expected):
    assert measured == pytest.approx(expected, rel=0.20), f"loss {measured:.4f} against {expected:.4f} from sizing"


def test_node_loss_from_a_low_frequency_ac_run(tuned, tmp_path):
    figures = tuned
    result = bench(tmp_path, ota.render(), figures, "\n".join([
        "alter @vop[acmag] = 1",
        "alter @von[acmag] = -1",
        "ac lin 1 10 10",
        "let gout_ac = -real(i(vop))",
        "print gout_ac",
        "alter @vop[acmag] = 0",
        "alter @von[acmag] = 0",
        "alter @vin1p[acmag] = 1",
        "ac lin 1 10 10",
        "let gin_ac = -real(i(vin1p))",
        "print gin_ac"]))
    assert "gout_ac" in result and "gin_ac" in result, f"the AC deck printed {sorted(result)}"
    loss = (result["gout_ac"] + 2 * result["gin_ac"]) / figures["gm_target"]
    print(f"at 10 Hz: gout {result['gout_ac']:.4g} S, gin {result['gin_ac']:.4g} S, loss {loss:.4f}; "
          f"sizing: gout {figures['gout']:.4g} S, gin {figures['gin']:.4g} S, loss {figures['loss']:.4f}")
    check_loss(loss, figures["loss"])
    with pytest.raises(AssertionError):
        check_loss(2 * loss, figures["loss"])


def test_rendered_netlist_runs_an_operating_point(tuned, tmp_path):
    result = bench(tmp_path, ota.render(), tuned, "op\nlet supply_a = -i(vdd)\nprint supply_a")
    assert result.get("supply_a", 0.0) > 0, f"the op deck printed {result}"


# rendered netlist

def test_attenuator_m2_is_twice_m1():
    text = ota.render()
    ratios = attenuator_ratios(text)
    inputs = {port for port in ports_of(text) if port.startswith("in")}
    assert set(ratios) == inputs
    for name, (first, second) in ratios.items():
        assert second == pytest.approx(2 * first), f"{name}: M1 W/L {first:g}, M2 W/L {second:g}"


def test_attenuator_m2_is_twice_m1_with_series_segments():
    size = ota.CHOSEN.sizes["attenuator"]
    chosen = ota.candidate("attenuator_in_series", attenuator=(size["w"], size["l"] / 2, 2))
    for name, (first, second) in attenuator_ratios(ota.render(chosen)).items():
        assert second == pytest.approx(2 * first), f"{name}: M1 W/L {first:g}, M2 W/L {second:g}"


def test_netlist_says_it_is_generated():
    lines = ota.render().splitlines()
    assert lines[0].startswith("*") and "generated" in lines[0].lower() and "ota.py" in lines[0], lines[0]
    assert not [line for line in lines if re.search(r"\sm\s*=", line, re.IGNORECASE)]


# check

def passing_copy(figures):
    margins = {key: 2 * ota.MARGIN_V for key in figures if key.startswith("margin_")}
    return dict(figures, cm=ota.VCM, loss=ota.LOSS_LIMIT / 2, copy_error=0.0, **margins)


def sized(row):
    """One corner in the keys that size_corner gives: the table's columns, and made-up figures for the rest."""
    figures = dict(row, supply_a=5e-6, hd3_pct=0.5, copy_error=0.0, model_attenuation_db=33.0, model_ripple_db=0.5)
    figures.update({f"margin_{group}": 0.0 for group, _, _ in ota.WATCHED})
    return figures


def test_check_exits_one_on_a_broken_rule(tuned, tmp_path, monkeypatch, capsys):
    clean = passing_copy(sized(tuned))
    margin = min(key for key in clean if key.startswith("margin_"))
    tables = iter([{"tt": clean}, {"tt": clean, "ss_hot": dict(clean, **{margin: ota.MARGIN_V - 0.001})}])
    monkeypatch.setattr(ota, "size_all", lambda chosen, workers, folder: next(tables))

    assert ota.main(["check", "--folder", str(tmp_path)]) == 0
    assert "rule:" not in capsys.readouterr().out

    assert ota.main(["check", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert re.search(rf"^rule: .*ss_hot: {margin[7:]} is 49 mV", output, re.MULTILINE), output


def test_check_exits_one_when_a_corner_cannot_be_sized(tmp_path, monkeypatch):
    def refuse(chosen, workers, folder):
        raise ota.SizingError("tt: the deck printed no cm")
    monkeypatch.setattr(ota, "size_all", refuse)
    assert ota.main(["check", "--folder", str(tmp_path)]) == 1


def test_check_command_fails_without_the_kit(tmp_path):
    environment = kit_environment(OMP_THREAD_LIMIT="1")
    del environment["PDK"]
    run = subprocess.run([sys.executable, "-m", "gmc_filter.ota", "check", "--workers", "2", "--folder", str(tmp_path)],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "PDK" in run.stderr


# capacitor array area

def test_array_area_is_the_drawn_cell(tmp_path):
    out = tmp_path / "cap_array.gds"
    result = build_layout("cap_array", str(out), {"unit": ota.CHOSEN.unit_um})
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    box = layout.top_cell().dbbox()
    assert ota.area_um2(ota.CHOSEN.unit_um) == pytest.approx(box.width() * box.height(), abs=0.01)


def test_array_area_of_an_impossible_unit_fails():
    # a 80 um MIM is above the kit's largest MIM area, so the generator refuses it
    with pytest.raises(ota.SizingError, match="could not be drawn"):
        ota.area_um2(80.0)
