import os
import re
import subprocess
from collections import Counter

import pytest

from conftest import ROOT, kit_environment, make
from gmc_filter import ota
from sg13g2_primitives import cap_array
from test_xschem import bench_decks, copy_schematics, symbol_pins

PORTS = ["vinp", "vinn", "voutp", "voutn", "vtune", "vcm", "ibias", "vdd", "vss"]
BENCHES = ("gmc_filter_response_tb", "gmc_filter_tuning_sweep_tb")
SUBCIRCUITS = ("gmc_filter", "ota", "ota_bias", "out_buffer", "cap_array")
SCHEMATIC = "build/schematic/gmc_filter.spice"

# OTA: input 1, input 2, output, tail
WIRING = {
    "x1": ("vinp vinn", "v1p v1n", "v1p v1n", "itail1"),
    "x2": ("v1p v1n", "v3p v3n", "vlp vln", "itail2"),
    "x3": ("vcm vcm", "vlp vln", "v1p v1n", "itail3"),
    "x4": ("vlp vln", "vcm vcm", "v3p v3n", "itail4"),
    "x5": ("vcm vcm", "v3p v3n", "v3p v3n", "itail5"),
}
SHARED = "vbp vcasn vcasp vcm vdd vss"


def netlist_schematic(work):
    return subprocess.run(["make", "-f", os.path.join(ROOT, "Makefile"), "-C", str(work), SCHEMATIC],
                          env=kit_environment(), capture_output=True, text=True, timeout=120)


def netlisted(work):
    result = netlist_schematic(work)
    assert result.returncode == 0, result.stdout + result.stderr
    return (work / SCHEMATIC).read_text()


def instances(text):
    """Instance name to (nets, subcircuit), names and nets in lower case."""
    found = {}
    for line in text.lower().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            found[fields[0]] = (fields[1:-1], fields[-1])
        if line.startswith(".ends"):
            break
    return found


def ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"no .subckt {name}"
    return match.group(1).split()


def wiring_errors(text):
    """OTA instances whose nets differ from the filter's wiring table."""
    found = instances(text)
    wanted = {name: (" ".join(row) + " " + SHARED).split() for name, row in WIRING.items()}
    return sorted(name for name in wanted if found.get(name) != (wanted[name], "ota"))


def plant_swap(path):
    """Move X3's output from v1 to vL."""
    text = path.read_text()
    start = text.index("{name=X3}")
    end = text.index("C {ota.sym}", start)
    block = text[start:end].replace("lab=v1p}", "lab=vLp}").replace("lab=v1n}", "lab=vLn}")
    path.write_text(text[:start] + block + text[end:])


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    work = tmp_path_factory.mktemp("filter")
    copy_schematics(work)
    return netlisted(work)


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    return bench_decks(tmp_path_factory.mktemp("benches"), BENCHES)


@pytest.fixture(scope="module")
def assembled():
    result = make("build/spice/gmc_filter.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    with open(os.path.join(ROOT, "build", "spice", "gmc_filter.spice")) as handle:
        return handle.read()


# filter schematic

def test_subckt_ports_in_order(schematic):
    assert ports(schematic, "gmc_filter") == PORTS


@pytest.mark.parametrize("planted, wrong", [(False, []), (True, ["x3"])])
def test_ota_wiring(tmp_path, schematic, planted, wrong):
    if planted:
        copy_schematics(tmp_path)
        plant_swap(tmp_path / "xschem" / "gmc_filter.sch")
        schematic = netlisted(tmp_path)
    assert wiring_errors(schematic) == wrong


def test_capacitors_on_their_nodes(schematic):
    assert instances(schematic)["xc"] == ("v1p v1n v3p v3n vlp vln vss".split(), "cap_array")


def test_buffer_biased_from_ibias(schematic):
    assert instances(schematic)["xo"] == ("v3p v3n voutp voutn ibias vcm vdd vss".split(), "out_buffer")


def test_missing_symbol_fails_the_rule(tmp_path):
    copy_schematics(tmp_path)
    path = tmp_path / "xschem" / "gmc_filter.sch"
    path.write_text(path.read_text().replace("C {ota.sym}", "C {ota_missing.sym}", 1))
    result = netlist_schematic(tmp_path)
    assert result.returncode != 0
    assert "IS MISSING" in result.stdout + result.stderr
    assert not (tmp_path / SCHEMATIC).exists()


# symbols and testbenches

def test_filter_symbol_pins_follow_ports(schematic):
    assert symbol_pins(os.path.join(ROOT, "xschem", "gmc_filter.sym")) == ports(schematic, "gmc_filter")


def test_array_symbol_pins_follow_ports():
    text = cap_array.schematic(**cap_array.check({}))
    assert symbol_pins(os.path.join(ROOT, "xschem", "cap_array.sym")) == ports(text, "cap_array")


@pytest.mark.parametrize("name", BENCHES)
def test_dut_in_port_order(decks, name):
    lines = [line.split() for line in decks[name].splitlines() if line.lower().startswith("xdut ")]
    assert lines == [["xdut", *PORTS, "gmc_filter"]]


# assembled netlist

def test_each_subcircuit_once(assembled):
    names = Counter(name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", assembled, re.MULTILINE | re.IGNORECASE))
    assert {name: names[name] for name in SUBCIRCUITS} == dict.fromkeys(SUBCIRCUITS, 1)


def test_capacitor_cells_at_chosen_unit(assembled):
    # the buffer's Miller capacitors are MIM cells of their own size
    array = re.search(r"^\.subckt cap_array .*?^\.ends", assembled, re.MULTILINE | re.DOTALL).group(0)
    sizes = re.findall(r"\bcap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", array)
    assert len(sizes) == sum(cap_array.CAPACITORS.values())
    assert {float(size) for pair in sizes for size in pair} == {ota.CHOSEN.unit_um}


def test_says_generated(assembled):
    assert assembled.startswith("* Generated by gmc_filter/netlist.py")
