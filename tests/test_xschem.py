import os
import re
import shutil
import subprocess
import sys

import pytest

from bench_runs import synthetic_netlist
from conftest import ROOT, kit_environment
from gmc_filter import ota

BENCHES = ("ota_gm_vd_tb", "ota_integrator_tb", "ota_ac_tb")
PORTS = ["in1p", "in1n", "in2p", "in2n", "outp", "outn", "itail", "vbp", "vcasn", "vcasp", "vcm", "vdd", "vss"]

# tt row of the sizing's corner table, so the runner can be tried without build/sizing
TT_TABLE = """corner,gm_target,tuned_tail,vcasn,vcasp,gout,gin,cout,cin,loss,cm,follower_w,follower_l
tt,1.24807e-07,1.9204e-07,0.727642,0.627056,2.66824e-09,3.65468e-10,3.2039e-14,2.29893e-14,0.0272354,0.699363,1,5
"""
TT_HEADER = """.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.option tnom=27
"""


def copy_schematics(work):
    shutil.copytree(os.path.join(ROOT, "xschem"), os.path.join(work, "xschem"))


def make_benches(work, names):
    """Run the Makefile's rule in `work`, which holds its own copy of xschem/."""
    targets = [f"build/benches/{name}.spice" for name in names]
    return subprocess.run(["make", "-f", os.path.join(ROOT, "Makefile"), "-C", str(work), *targets],
                          env=kit_environment(), capture_output=True, text=True, timeout=120)


def bench_decks(work, names):
    """The decks that the Makefile's rule netlists in `work`, by name."""
    copy_schematics(work)
    result = make_benches(work, names)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: (work / "build" / "benches" / f"{name}.spice").read_text() for name in names}


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    return bench_decks(tmp_path_factory.mktemp("benches"), BENCHES)


def control(text):
    match = re.search(r"^\.control$(.*?)^\.endc$", text, re.MULTILINE | re.DOTALL)
    assert match, "no .control block in the deck"
    return match.group(1)


def elements(text):
    """Element names and the nodes on their lines, from the circuit part of a deck."""
    names, nodes = set(), set()
    for line in text.split(".control")[0].splitlines():
        if not line.strip() or line.startswith(("*", ".")):
            continue
        fields = line.split()
        names.add(fields[0].lower())
        nodes.update(field.lower() for field in fields[1:] if "=" not in field)
    return names, nodes


def referred(script):
    """Elements and nodes that an ngspice control script refers to."""
    names = set(re.findall(r"@(\w+)\[", script))
    names |= set(re.findall(r"^\s*alter\s+(\w+)\s*=", script, re.MULTILINE))
    names |= set(re.findall(r"\bi\((\w+)\)", script))
    names |= set(re.findall(r"^\s*dc\s+(\w+)", script, re.MULTILINE))
    nodes = set(re.findall(r"\bv\((\w+)\)", script))
    return {name.lower() for name in names}, {node.lower() for node in nodes}


def symbol_pins(path):
    with open(path) as handle:
        return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+)", handle.read(), re.MULTILINE)


# instance and control block

@pytest.mark.parametrize("name", BENCHES)
def test_ota_instance_in_port_order(decks, name):
    lines = [line.split() for line in decks[name].splitlines() if line.lower().startswith("x1 ")]
    assert lines == [["x1", *PORTS, "ota"]]


@pytest.mark.parametrize("name", BENCHES)
def test_no_subcircuit_body_pulled_in(decks, name):
    assert not re.search(r"^\.(subckt|ends)\b", decks[name], re.MULTILINE | re.IGNORECASE)


@pytest.mark.parametrize("name", BENCHES)
def test_tune_marker_once(decks, name):
    assert [line for line in decks[name].splitlines() if line.strip() == "* tune"] == ["* tune"]


@pytest.mark.parametrize("name", BENCHES)
def test_scripts_name_existing_elements(decks, name):
    tune = ota.tail_tuning()
    wanted_names, wanted_nodes = referred(control(decks[name]) + "\n" + tune)
    names, nodes = elements(decks[name])
    assert wanted_names - names == set()
    assert wanted_nodes - nodes == set()


@pytest.mark.parametrize("name", BENCHES)
def test_no_missing_symbol(decks, name):
    assert "IS MISSING" not in decks[name]


# symbol against the subcircuit

def test_symbol_pins_follow_subcircuit_ports(tmp_path):
    out = tmp_path / "ota.spice"
    result = subprocess.run([sys.executable, "-m", "gmc_filter.ota", "render", "--out", str(out)],
                            cwd=ROOT, env=kit_environment(), capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    match = re.search(r"^\.subckt\s+ota\s+(.*)$", out.read_text(), re.MULTILINE | re.IGNORECASE)
    assert match, "no .subckt ota in the rendered netlist"
    assert symbol_pins(os.path.join(ROOT, "xschem", "ota.sym")) == match.group(1).split()
    assert match.group(1).split() == PORTS


# broken schematics

@pytest.mark.parametrize("symbol, missing", [("ota.sym", "ota_missing.sym"),
                                             ("devices/vsource.sym", "devices/vsource_missing.sym")])
def test_missing_symbol_fails_the_rule(tmp_path, symbol, missing):
    copy_schematics(tmp_path)
    path = tmp_path / "xschem" / "ota_gm_vd_tb.sch"
    text = path.read_text()
    assert f"C {{{symbol}}}" in text
    path.write_text(text.replace(f"C {{{symbol}}}", f"C {{{missing}}}", 1))
    result = make_benches(tmp_path, ["ota_gm_vd_tb"])
    assert result.returncode != 0
    assert "IS MISSING" in result.stdout + result.stderr
    assert not (tmp_path / "build" / "benches" / "ota_gm_vd_tb.spice").exists()


# runner on what xschem writes

def test_runner_takes_the_xschem_deck(decks, tmp_path):
    from benches import ota_bench

    assert decks["ota_gm_vd_tb"].startswith("** sch_path: ")
    text = ota_bench.assemble(decks["ota_gm_vd_tb"], "* shared tuning", "header.spice", "ota.spice",
                              {"tuned_tail": 2e-7, "vcasn": 0.7, "vcasp": 0.6, "follower_w": 1.0,
                               "follower_l": 5.0, "gm_target": 1.2e-7}, 1.2)
    lines = text.splitlines()
    assert lines[0] == decks["ota_gm_vd_tb"].splitlines()[0]
    assert lines[1:3] == [".include header.spice", ".include ota.spice"]
    assert [line for line in lines if line.strip().lower() == ".end"] == [".end"]
    assert lines[-1] == ".end"
    assert "* shared tuning" in lines and "* tune" not in lines


def test_gm_vd_deck_simulates_at_tt(decks, tmp_path):
    deck = tmp_path / "ota_gm_vd_tb.spice"
    deck.write_text(decks["ota_gm_vd_tb"])
    (tmp_path / "corners.csv").write_text(TT_TABLE)
    (tmp_path / "header.spice").write_text(TT_HEADER)
    # the behavioural OTA, whose Gm is its tail current over 2 V, so the tuning has a known answer
    netlist = synthetic_netlist(tmp_path, "gm_vd")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ota_bench.py"), str(deck),
                             "--corner", "tt", "--header", str(tmp_path / "header.spice"), "--netlist", str(netlist),
                             "--vdd", "1.2", "--folder", str(tmp_path / "run"), "--table", str(tmp_path / "corners.csv")],
                            cwd=ROOT, env=kit_environment(), capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    # the tuning sets the tail so that Gm at vd = 0 meets gm_target
    assert float(figures["gm_zero"]) == pytest.approx(1.24807e-07, rel=0.01)
    assert 0 < float(figures["gm_linearity_pct"]) < 10
