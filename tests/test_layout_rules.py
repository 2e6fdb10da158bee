import os
import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

from checks import layout_rules
from conftest import ROOT, build_layout, kit_environment
from sg13g2_primitives import kit

CASES = os.path.join(ROOT, "tests", "cases", "layout_cases.py")
CHECK = os.path.join(ROOT, "checks", "layout_rules.py")

# generator, parameters, and the printed count of arrays, pairs, mirrors and rings
REAL_CELLS = {
    "cap_array": ("cap_array", None, (1, 0, 0, 1)),
    "diff_pair": ("diff_pair", None, (0, 1, 0, 1)),
    "diff_pair_pmos": ("diff_pair", {"kind": "pmos"}, (0, 1, 0, 1)),
    "cascode_mirror": ("cascode_mirror", None, (0, 0, 1, 1)),
    "guard_ring": ("guard_ring", None, (0, 0, 0, 1)),
    "guard_ring_ntap": ("guard_ring", {"kind": "ntap"}, (0, 0, 0, 1)),
}

# case, the real cell it breaks, and the phrase its error must carry
BROKEN = [
    ("ring_segment_missing", "diff_pair", "guard ring is open"),
    ("ring_cut_by_one_tap", "diff_pair", "guard ring is open"),
    ("pair_left_dummy_missing", "diff_pair", "no dummy at the left end"),
    ("pair_right_dummy_missing", "diff_pair", "no dummy at the right end"),
    ("mirror_left_dummy_missing", "cascode_mirror", "no dummy at the left end"),
    ("array_dummy_cell_missing", "cap_array", "dummy ring is incomplete"),
    ("array_dummy_ring_removed", "cap_array", "has no dummy ring"),
    ("ring_unlabelled", "guard_ring", "not tied to a labelled net"),
]
BASE_OF = {case: cell for case, cell, _ in BROKEN}
BASE_OF["ring_just_closed"] = "diff_pair"

COUNTS = re.compile(r"(\d+) capacitor arrays?, (\d+) pairs?, (\d+) mirrors?, (\d+) rings?")
NUMBER = re.compile(r"\d+(\.\d+)?")


def run_check(*paths):
    return subprocess.run([sys.executable, CHECK, *map(str, paths)], cwd=ROOT, env=kit_environment(),
                          capture_output=True, text=True, timeout=300)


# each real cell is drawn once and every case breaks a copy of it

@pytest.fixture(scope="module")
def real_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("real")
    built = {}

    def build(name):
        if name not in built:
            generator, params, _ = REAL_CELLS[name]
            out = folder / f"{name}.gds"
            result = build_layout(generator, str(out), params)
            assert result.returncode == 0, result.stderr
            built[name] = out
        return built[name]
    return build


@pytest.fixture(scope="module")
def case_gds(tmp_path_factory, real_gds):
    folder = tmp_path_factory.mktemp("cases")
    built = {}

    def build(case):
        if case not in built:
            out = folder / f"{case}.gds"
            command = ["klayout", "-zz", "-r", CASES, "-rd", f"case={case}", "-rd", f"out={out}",
                       "-rd", f"base={real_gds(BASE_OF[case])}"]
            result = subprocess.run(command, cwd=ROOT, env=kit_environment(), capture_output=True, text=True, timeout=300)
            assert result.returncode == 0, result.stdout + result.stderr
            assert f"{case}: " in result.stdout and "removed" in result.stdout
            built[case] = out
        return built[case]
    return build


# broken cells

@pytest.mark.parametrize("case, cell, phrase", BROKEN)
def test_broken_cell_is_reported(case_gds, case, cell, phrase):
    _, errors = layout_rules.check(str(case_gds(case)))
    matching = [error for error in errors if phrase in error]
    assert matching, errors
    for error in matching:
        assert cell in error and NUMBER.search(error), error


def test_ring_closed_by_one_nanometre_overlaps_passes(case_gds):
    _, errors = layout_rules.check(str(case_gds("ring_just_closed")))
    assert errors == []


def test_command_line_fails_on_an_open_ring(case_gds):
    result = run_check(case_gds("ring_segment_missing"))
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 1, result.stdout + result.stderr
    assert lines[-1] == "layout_rules: FAIL"
    assert any(line.startswith("error: ") and "guard ring is open" in line for line in lines), lines


# real cells

@pytest.mark.parametrize("name", REAL_CELLS)
def test_real_cell_is_clean(real_gds, name):
    _, errors = layout_rules.check(str(real_gds(name)))
    assert errors == []


def test_command_line_passes_and_counts_the_real_cells(real_gds):
    paths = {name: real_gds(name) for name in REAL_CELLS}
    result = run_check(*paths.values())
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "layout_rules: PASS"
    for name, path in paths.items():
        line = next((line for line in lines if line.startswith(f"layout_rules: {path}:")), None)
        assert line is not None, lines
        found = COUNTS.search(line)
        assert found, line
        assert tuple(int(count) for count in found.groups()) == REAL_CELLS[name][2], line


# unusable input

def metal1_box(path):
    layout = kit.new_layout()
    top = layout.create_cell("metal1_box")
    top.shapes(layout.layer(*kit.Kit().layer("Metal1"))).insert(db.DBox(0, 0, 10, 2))
    layout.write(str(path))


BAD_INPUTS = {
    "missing": (None, "no such file"),
    "empty": (lambda path: path.write_bytes(b""), "the file is empty"),
    "garbled": (lambda path: path.write_bytes(random.Random(13).randbytes(4096)), "not a readable layout"),
    "no_structure": (metal1_box, "no capacitor array, pair, mirror or guard ring"),
}


@pytest.mark.parametrize("kind", BAD_INPUTS)
def test_unusable_input_is_refused(tmp_path, kind):
    make, phrase = BAD_INPUTS[kind]
    path = tmp_path / f"{kind}.gds"
    if make:
        make(path)
    with pytest.raises(layout_rules.CheckError, match=phrase):
        layout_rules.check(str(path))

    result = run_check(path)
    assert result.returncode != 0
    assert phrase in result.stdout + result.stderr


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_structure_belongs_to_the_innermost_ring_in_either_order(order):
    holes = [db.Region(db.Box(-100, -100, 100, 100)), db.Region(db.Box(-50, -50, 50, 50))]
    rings = [{"hole": holes[index], "name": ("outer", "inner")[index]} for index in order]
    assert layout_rules.innermost(rings, db.Box(-10, -10, 10, 10))["name"] == "inner"
    assert layout_rules.innermost(rings, db.Box(-80, -10, -60, 10))["name"] == "outer"
    assert layout_rules.innermost(rings, db.Box(-120, -10, -60, 10)) is None
