import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from checks import cap_centroids  # noqa: E402
from sg13g2_primitives import cap_array  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
EXTRACTED = ROOT / "build" / "extracted" / "cap_array.spice"

# the thesis, eq. IV.1
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04


def build(out, params=None):
    command = ["klayout", "-zz", "-r", str(ROOT / "sg13g2_primitives" / "build.py"),
               "-rd", "cell=cap_array", "-rd", f"out={out}"]
    if params is not None:
        command += ["-rd", f"params={params if isinstance(params, str) else json.dumps(params)}"]
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT,
                       KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def default_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("cap_array") / "cap_array.gds"
    run = build(out)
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


def test_swapped_cells_of_two_capacitors_fail(tmp_path):
    placement = [list(row) for row in cap_array.PLACEMENT]
    assert (placement[2][0], placement[2][1]) == ("c1a", "c3a")
    placement[2][0], placement[2][1] = placement[2][1], placement[2][0]
    out = tmp_path / "swapped.gds"
    run = build(out, {"placement": placement})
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

@pytest.mark.parametrize("params, message", [
    ({"unit": -15}, "unit must be a positive number"),
    ({"unit": "fifteen"}, "unit must be a number"),
    ({"unit": 15.0001}, "database grid"),
    ({"net": "gnd"}, "'gnd' is not a known net"),
    ({"placement": [["c4a", "c1a", "c1b", "c2a"]] + [list(row) for row in cap_array.PLACEMENT[1:]]},
     "'c4a' is not a known net"),
    ({"placement": [list(row) for row in cap_array.PLACEMENT[:3]]}, "placement must be 4 rows"),
    ({"size": 15}, "no parameter size"),
    ("{unit: 15", "not JSON"),
])
def test_bad_parameter_fails_and_writes_nothing(tmp_path, params, message):
    out = tmp_path / "bad.gds"
    run = build(out, params)
    assert run.returncode != 0
    assert message in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_schematic_lists_every_active_cell():
    text = cap_array.schematic(**cap_array.check({}))
    assert ".subckt cap_array c1a c1b c2a c2b c3a c3b vss" in text
    devices = re.findall(r"^XC\S+ (\S+) vss cap_cmim w=15u l=15u$", text, re.MULTILINE)
    assert {name: devices.count(name) for name in set(devices)} == cap_array.CAPACITORS


# unit capacitance

def hand_unit_ff(unit_um):
    return AREA_FF_PER_UM2 * unit_um ** 2 + PERIMETER_FF_PER_UM * 4 * unit_um


def test_hand_calculation_of_the_unit():
    assert hand_unit_ff(15) == pytest.approx(339.9)


def test_extracted_unit_capacitance(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run 'make {EXTRACTED.relative_to(ROOT)}' (signoff extract) first")
    deck = tmp_path / "unit.sp"
    deck.write_text(
        "unit capacitance of the extracted cap_array\n"
        f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n"
        f".include {EXTRACTED}\n"
        "Xdut c1a c1b c2a c2b c3a c3b vss cap_array\n"
        "Vc3a c3a 0 dc 0 ac 1\n"
        + "".join(f"V{name} {name} 0 dc 0\n" for name in ("c1a", "c1b", "c2a", "c2b", "c3b", "vss"))
        + ".control\nac lin 1 1e6 1e6\n"
        "let c3a_ff = abs(imag(i(vc3a))) / (2 * pi * 1e6) * 1e15\nprint c3a_ff\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2"), timeout=120)
    found = re.search(r"c3a_ff\s*=\s*([-+0-9.eE]+)", run.stdout)
    assert found, run.stdout + run.stderr
    unit_ff = float(found.group(1)) / cap_array.CAPACITORS["c3a"]
    print(f"unit capacitance from the extracted C3a: {unit_ff:.1f} fF, hand calculation {hand_unit_ff(15):.1f} fF")
    assert unit_ff == pytest.approx(hand_unit_ff(15), rel=0.10)
