import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from checks import cap_centroids
from conftest import ROOT, build_layouts, kit_environment
from gmc_filter import ota
from sg13g2_primitives import cap_array, kit
from sim import ngspice

ROOT = Path(ROOT)
EXTRACTED = ROOT / "build" / "extracted" / "cap_array.spice"
RULES = kit.Kit()

# the thesis, eq. IV.1
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04


# c1a and c3a of the third row change places
SWAPPED = [list(row) for row in cap_array.PLACEMENT]
SWAPPED[2][0], SWAPPED[2][1] = SWAPPED[2][1], SWAPPED[2][0]

BAD_PARAMETERS = [
    ({"unit": -15}, "unit must be a positive number"),
    ({"unit": "fifteen"}, "unit must be a number"),
    ({"unit": 15.0001}, "database grid"),
    ({"net": "gnd"}, "'gnd' is not a known net"),
    ({"placement": [["c4a", "c1a", "c1b", "c2a"]] + [list(row) for row in cap_array.PLACEMENT[1:]]},
     "'c4a' is not a known net"),
    ({"placement": [list(row) for row in cap_array.PLACEMENT[:3]]}, "placement must be 4 rows"),
    ({"size": 15}, "no parameter size"),
    ("{unit: 15", "not JSON"),
]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cells = [("cap_array", None), ("cap_array", {"placement": SWAPPED})]
    cells += [("cap_array", params) for params, _ in BAD_PARAMETERS]
    return build_layouts(cells, tmp_path_factory.mktemp("cap_array"))


@pytest.fixture(scope="module")
def default_gds(drawn):
    out, run = drawn.of("cap_array")
    assert run.returncode == 0, run.stderr
    return out, run.stdout


def pitch_of(stdout):
    return float(re.search(r"pitch ([0-9.]+) um", stdout).group(1))


# centroids read back from the GDS

def test_centroids_within_a_sixth_of_the_pitch(default_gds):
    gds, stdout = default_gds
    result = cap_centroids.check(str(gds))
    assert sorted(result) == sorted(cap_array.CAPACITORS)
    pitch = pitch_of(stdout)
    for name, (dx, dy, in_x, in_y) in result.items():
        assert abs(dx) <= pitch / 6 + 1e-3, name
        assert abs(dy) <= pitch / 6 + 1e-3, name
        assert abs(in_x) <= 1 / 6 + 1e-4 and abs(in_y) <= 1 / 6 + 1e-4, name
    for base in ("c1", "c2", "c3"):
        a, b = result[base + "a"], result[base + "b"]
        assert a[0] == pytest.approx(-b[0], abs=1e-3)
        assert a[1] == pytest.approx(b[1], abs=1e-3)


def test_three_cell_groups_sit_exactly_a_sixth_off(default_gds):
    gds, _ = default_gds
    result = cap_centroids.check(str(gds))
    for name in ("c1a", "c1b", "c2a", "c2b"):
        assert abs(result[name][2]) == pytest.approx(1 / 6, abs=1e-3)
        assert abs(result[name][3]) == pytest.approx(1 / 6, abs=1e-3)
    for name in ("c3a", "c3b"):
        assert result[name][:2] == pytest.approx((0, 0), abs=1e-3)


def test_generator_prints_the_same_centroids(default_gds):
    gds, stdout = default_gds
    result = cap_centroids.check(str(gds))
    for name, (dx, dy, _, _) in result.items():
        line = re.search(rf"{name} centroid offset x ([-+0-9.]+) um .* y ([-+0-9.]+) um", stdout)
        assert line, name
        assert float(line.group(1)) == pytest.approx(dx, abs=1e-3)
        assert float(line.group(2)) == pytest.approx(dy, abs=1e-3)


def test_swapped_cells_of_two_capacitors_fail(drawn):
    assert (cap_array.PLACEMENT[2][0], cap_array.PLACEMENT[2][1]) == ("c1a", "c3a")
    out, run = drawn.of("cap_array", {"placement": SWAPPED})
    assert run.returncode == 0, run.stderr
    with pytest.raises(cap_centroids.CheckError) as failure:
        cap_centroids.check(str(out))
    message = str(failure.value)
    assert "c3a: centroid" in message
    assert "not mirror images" in message


def test_check_refuses_a_missing_empty_or_garbled_gds(tmp_path, default_gds):
    with pytest.raises(cap_centroids.CheckError, match="no such file"):
        cap_centroids.check(str(tmp_path / "absent.gds"))
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(cap_centroids.CheckError, match="empty"):
        cap_centroids.check(str(empty))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 20)
    with pytest.raises(cap_centroids.CheckError, match="not a readable layout"):
        cap_centroids.check(str(garbled))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(default_gds[0].read_bytes()[:4000])
    with pytest.raises(cap_centroids.CheckError):
        cap_centroids.check(str(truncated))


def test_command_line_exit_status(tmp_path, default_gds):
    script = str(ROOT / "checks" / "cap_centroids.py")
    good = subprocess.run([sys.executable, script, str(default_gds[0])], capture_output=True, text=True)
    assert good.returncode == 0 and "PASS" in good.stdout
    bad = subprocess.run([sys.executable, script, str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert bad.returncode == 1 and "FAIL" in bad.stderr


# parameters

@pytest.mark.parametrize("params, message", BAD_PARAMETERS)
def test_bad_parameter_fails_and_writes_nothing(drawn, params, message):
    out, run = drawn.of("cap_array", params)
    assert run.returncode != 0
    assert message in run.stderr
    assert list(out.parent.iterdir()) == []


def test_schematic_lists_every_active_cell():
    text = cap_array.schematic(**cap_array.check({}))
    assert ".subckt cap_array c1a c1b c2a c2b c3a c3b vss" in text
    devices = re.findall(r"^XC\S+ (\S+) vss cap_cmim w=15u l=15u$", text, re.MULTILINE)
    assert {name: devices.count(name) for name in set(devices)} == cap_array.CAPACITORS


# unit capacitance

def hand_unit_ff(w_um, l_um=None):
    l_um = w_um if l_um is None else l_um
    return AREA_FF_PER_UM2 * w_um * l_um + PERIMETER_FF_PER_UM * 2 * (w_um + l_um)


def test_hand_calculation_of_the_unit():
    assert hand_unit_ff(15) == pytest.approx(339.9)


def built_unit_um(text):
    """Unit size of the MIM cells of a netlist, all of which must be alike."""
    sizes = set()
    for line in text.splitlines():
        fields = line.split()
        if "cap_cmim" in fields:
            values = dict(field.split("=") for field in fields if "=" in field)
            sizes.add((values["w"], values["l"]))
    if len(sizes) != 1 or len(set(next(iter(sizes)))) != 1:
        raise AssertionError(f"the netlist's MIM cells are not of one square size: {sorted(sizes)}")
    return kit.spice_to_um(next(iter(sizes))[0])


def test_built_array_is_at_the_filters_unit():
    schematic = ROOT / "build" / "spice" / "cap_array.spice"
    if not schematic.is_file():
        pytest.fail(f"{schematic} is missing: run 'make' first")
    assert built_unit_um(schematic.read_text()) == ota.CHOSEN.unit_um


def test_extracted_unit_capacitance(tmp_path, monkeypatch):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run 'make {EXTRACTED.relative_to(ROOT)}' (signoff extract) first")
    unit = built_unit_um(EXTRACTED.read_text())
    deck = tmp_path / "unit.sp"
    deck.write_text(
        "unit capacitance of the extracted cap_array\n"
        ".lib cornerCAP.lib cap_typ\n"
        f".include {EXTRACTED}\n"
        "Xdut c1a c1b c2a c2b c3a c3b vss cap_array\n"
        "Vc3a c3a 0 dc 0 ac 1\n"
        + "".join(f"V{name} {name} 0 dc 0\n" for name in ("c1a", "c1b", "c2a", "c2b", "c3b", "vss"))
        + ".control\nac lin 1 1e6 1e6\n"
        "let c3a_ff = abs(imag(i(vc3a))) / (2 * pi * 1e6) * 1e15\nprint c3a_ff\n.endc\n.end\n")
    for name, value in kit_environment().items():
        monkeypatch.setenv(name, value)
    figures = ngspice.run(str(deck), str(tmp_path / "run"))
    unit_ff = figures["c3a_ff"] / cap_array.CAPACITORS["c3a"]
    print(f"unit capacitance from the extracted C3a at {unit:g} um: {unit_ff:.1f} fF, "
          f"hand calculation {hand_unit_ff(unit):.1f} fF")
    assert unit_ff == pytest.approx(hand_unit_ff(unit), rel=0.10)


# the cap_ratio bench against the extracted netlist's own capacitors

def netlist_capacitance_ff(text, net):
    """Model capacitance of the net's MIM cells plus every extracted capacitor on the net, in fF."""
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].upper().startswith("X") and "cap_cmim" in fields and fields[1] == net:
            sizes = dict(field.split("=") for field in fields if "=" in field)
            w, l = (float(sizes[key].rstrip("u")) for key in ("w", "l"))
            total += hand_unit_ff(w, l)
        elif fields[0].upper().startswith("C") and net in fields[1:3]:
            total += float(fields[3]) * 1e15
    return total


def coupling_ff(text, first, second):
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and set(fields[1:3]) == {first, second}:
            return float(fields[3]) * 1e15
    raise AssertionError(f"no capacitor between {first} and {second}")


def test_cap_ratio_bench_against_the_netlist(tmp_path, monkeypatch):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run 'make {EXTRACTED.relative_to(ROOT)}' (signoff extract) first")
    text = EXTRACTED.read_text()
    bench = (ROOT / "benches" / "cap_ratio.sp").read_text().splitlines()
    deck = tmp_path / "cap_ratio.sp"
    deck.write_text("\n".join([bench[0], ".param vdd=1.2", ".lib cornerCAP.lib cap_typ",
                               f".include {EXTRACTED}"] + bench[1:]) + "\n")
    for name, value in kit_environment().items():
        monkeypatch.setenv(name, value)
    figures = ngspice.run(str(deck), str(tmp_path / "run"))

    c1a = netlist_capacitance_ff(text, "c1a")
    c3a = netlist_capacitance_ff(text, "c3a")
    assert figures["c1a_ff"] == pytest.approx(c1a, rel=0.002)
    assert figures["c3a_ff"] == pytest.approx(c3a, rel=0.002)
    assert figures["ratio_error_pct"] == pytest.approx((c1a / c3a / 1.5 - 1) * 100, abs=0.02)

    # opposite swings on the a and b plates add their coupling once more
    assert figures["c1a_diff_ff"] == pytest.approx(c1a + coupling_ff(text, "c1a", "c1b"), rel=0.002)
    assert figures["c3a_diff_ff"] == pytest.approx(c3a + coupling_ff(text, "c3a", "c3b"), rel=0.002)


def moved_copy(gds, pitch, out, shift_um):
    """The array with the c1a cell of column 1 and its mirror c1b cell moved outward by shift_um each."""
    layout, top = cap_centroids.read(str(gds))
    top.flatten(True)
    for column, sign in ((-1.5, -1), (1.5, 1)):
        area = db.DBox(column * pitch - pitch / 2 + 0.1, -pitch / 2 + 0.1 - pitch / 2,
                       column * pitch + pitch / 2 - 0.1, pitch / 2 - 0.1 - pitch / 2)
        for name in ("MIM", "Vmim", "TopMetal1"):
            shapes = top.shapes(layout.layer(*RULES.layer(name)))
            inside = [shape for shape in shapes.each() if area.contains(shape.dbbox().center())
                      and shape.dbbox().width() < pitch]
            for shape in inside:
                shape.transform(db.DTrans(sign * shift_um, 0))
    layout.write(str(out))


def test_centroid_just_past_a_sixth_fails(tmp_path, default_gds):
    out = tmp_path / "moved_out.gds"
    moved_copy(default_gds[0], pitch_of(default_gds[1]), out, 0.03)
    with pytest.raises(cap_centroids.CheckError, match="c1a: centroid .* more than 1/6 pitch"):
        cap_centroids.check(str(out))


def test_centroid_just_inside_a_sixth_passes(tmp_path, default_gds):
    out = tmp_path / "moved_in.gds"
    moved_copy(default_gds[0], pitch_of(default_gds[1]), out, -0.03)
    result = cap_centroids.check(str(out))
    assert abs(result["c1a"][0]) < abs(result["c1a"][1])
