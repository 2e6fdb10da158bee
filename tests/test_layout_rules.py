import itertools
import os
import random
import re
import subprocess
import sys
from collections import namedtuple

import klayout.db as db
import pytest

from checks import layout_rules
from conftest import BUILD, ROOT, kit_environment, klayout_batch, params_text
from gmc_filter import primitive_params
from sg13g2_primitives import kit

CASES = os.path.join(ROOT, "tests", "cases", "layout_cases.py")
CHECK = os.path.join(ROOT, "checks", "layout_rules.py")
SIZED = primitive_params.params()

# generator, parameters, and the printed count of arrays, pairs, mirrors, rows and rings
REAL_CELLS = {
    "cap_array": ("cap_array", SIZED["cap_array"], (1, 0, 0, 0, 1)),
    "diff_pair": ("diff_pair", None, (0, 1, 0, 0, 1)),
    "diff_pair_pmos": ("diff_pair", {"kind": "pmos"}, (0, 1, 0, 0, 1)),
    "diff_pair_parallel": ("diff_pair", {"series": 1}, (0, 1, 0, 0, 1)),
    "cascode_mirror": ("cascode_mirror", None, (0, 0, 1, 0, 1)),
    "guard_ring": ("guard_ring", None, (0, 0, 0, 0, 1)),
    "guard_ring_ntap": ("guard_ring", {"kind": "ntap"}, (0, 0, 0, 0, 1)),
    "ota_load_row": ("row", SIZED["ota_load_row"], (0, 0, 0, 1, 1)),
    "ota_tail_row": ("row", SIZED["ota_tail_row"], (0, 0, 0, 1, 1)),
    "ota_cascode_row": ("row", SIZED["ota_cascode_row"], (0, 0, 0, 1, 1)),
    # a diode and its copy: the check reads it as a mirror
    "bias_reference_row": ("row", SIZED["bias_reference_row"], (0, 0, 1, 0, 1)),
}

# case, the real cell it breaks, and a pattern its error must match
BROKEN = [
    ("ring_segment_missing", "diff_pair", "guard ring is open"),
    ("ring_cut_by_one_tap", "diff_pair", "guard ring is open"),
    ("pair_left_dummy_missing", "diff_pair", "pair row at y [0-9.]+ has no dummy at the left end"),
    ("pair_right_dummy_missing", "diff_pair", "pair row at y [0-9.]+ has no dummy at the right end"),
    ("mirror_left_dummy_missing", "cascode_mirror", "mirror row at y [0-9.]+ has no dummy at the left end"),
    ("array_dummy_cell_missing", "cap_array", "dummy ring is incomplete"),
    ("array_dummy_ring_removed", "cap_array", "has no dummy ring"),
    ("ring_unlabelled", "guard_ring", "not tied to a labelled net"),
    ("row_left_dummy_missing", "ota_tail_row", "device row at y [0-9.]+ has no dummy at the left end"),
    ("row_right_dummy_missing", "ota_tail_row", "device row at y [0-9.]+ has no dummy at the right end"),
    ("row_dummy_after_break_missing", "ota_cascode_row", "device row at y [0-9.]+ has no dummy at the right end"),
    ("row_dummy_shares_signal", "ota_cascode_row", "device row at y [0-9.]+ has no dummy at the left end"),
    ("array_over_ring_dummy_cell_missing", "cap_array", "dummy ring is incomplete"),
]

# a ringed device placed under the array, and the counts of the clean result
PLACED = {
    "array_over_pair": {"capacitor arrays": 1, "pairs": 1, "mirrors": 0, "rows": 0, "rings": 2},
    "array_over_ring": {"capacitor arrays": 1, "pairs": 0, "mirrors": 0, "rows": 0, "rings": 2},
}

BASE_OF = {case: cell for case, cell, _ in BROKEN}
BASE_OF["ring_just_closed"] = "diff_pair"
BASE_OF.update({case: "cap_array" for case in PLACED})

COUNTS = re.compile(r"(\d+) capacitor arrays?, (\d+) pairs?, (\d+) mirrors?, (\d+) rows?, (\d+) rings?")
NUMBER = re.compile(r"\d+(\.\d+)?")


def run_check(*paths):
    return subprocess.run([sys.executable, CHECK, *map(str, paths)], cwd=ROOT, env=kit_environment(),
                          capture_output=True, text=True, timeout=300)


# each real cell is drawn once and every case breaks a copy of it, all in one klayout process

BASES = [(None, "give -rd base="), ("diff_pair", "holds diff_pair, not ota_tail_row"), ("missing", "no such file")]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    real = {name: folder / "real" / f"{name}.gds" for name in REAL_CELLS}
    cases = {case: folder / "cases" / f"{case}.gds" for case in BASE_OF}
    bases = {base: folder / "bases" / str(base) / "row_left_dummy_missing.gds" for base, _ in BASES}

    jobs = []
    for name, (generator, params, _) in REAL_CELLS.items():
        variables = {"cell": generator, "out": real[name]}
        if params is not None:
            variables["params"] = params_text(params)
        jobs.append((BUILD, variables))
    jobs += [(CASES, {"case": case, "out": out, "base": real[BASE_OF[case]]}) for case, out in cases.items()]
    for base, out in bases.items():
        variables = {"case": "row_left_dummy_missing", "out": out}
        if base:
            variables["base"] = folder / "missing.gds" if base == "missing" else real[base]
        jobs.append((CASES, variables))

    runs = iter(klayout_batch(jobs, folder))
    return {kind: {name: (out, next(runs)) for name, out in outs.items()}
            for kind, outs in (("real", real), ("cases", cases), ("bases", bases))}


@pytest.fixture(scope="module")
def real_gds(drawn):
    def built(name):
        out, result = drawn["real"][name]
        assert result.returncode == 0, result.stderr
        return out
    return built


@pytest.fixture(scope="module")
def case_gds(drawn):
    def built(case):
        out, result = drawn["cases"][case]
        assert result.returncode == 0, result.stdout + result.stderr
        assert f"{case}: " in result.stdout and "removed" in result.stdout
        return out
    built.printed = {case: result.stdout for case, (_, result) in drawn["cases"].items()}
    return built


# broken cells

@pytest.mark.parametrize("case, cell, phrase", BROKEN, ids=[case for case, _, _ in BROKEN])
def test_broken_cell_is_reported(case_gds, case, cell, phrase):
    _, errors = layout_rules.check(str(case_gds(case)))
    matching = [error for error in errors if re.search(phrase, error)]
    assert matching, errors
    for error in matching:
        assert cell in error and NUMBER.search(error), error


def test_ring_closed_by_one_nanometre_overlaps_passes(case_gds):
    _, errors = layout_rules.check(str(case_gds("ring_just_closed")))
    assert errors == []


# The guard ring's hole holds whole MIM cells, which an innermost-ring rule would take from the array.
@pytest.mark.parametrize("case", PLACED)
def test_ringed_device_under_the_array_passes(case_gds, case):
    counts, errors = layout_rules.check(str(case_gds(case)))
    assert errors == []
    assert counts == PLACED[case]
    if case == "array_over_ring":
        inside = re.search(r"(\d+) of them wholly inside its ring", case_gds.printed[case])
        assert inside and int(inside.group(1)) > 0, case_gds.printed[case]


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

@pytest.mark.parametrize("base, phrase", BASES)
def test_sized_case_needs_its_own_base(drawn, base, phrase):
    out, result = drawn["bases"][base]
    assert result.returncode != 0
    assert phrase in result.stderr, result.stdout + result.stderr
    assert not out.exists()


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


# pair, mirror or row from the nets of each channel; a name starting with # is an unlabelled net

Net = namedtuple("Net", "cluster_id name")


def channels(*terminals):
    nets = {"vss": Net(0, "vss")}
    for terminal in terminals:
        for name in terminal.split():
            nets.setdefault(name, Net(len(nets), "" if name.startswith("#") else name))
    return [tuple(nets[name] for name in terminal.split()) for terminal in terminals], nets["vss"]


DUMMY = "vss vss vss"
KINDS = {
    "pair": ([DUMMY, "g1 s d1", "g2 s d2", DUMMY], "pair"),
    "pair_of_series_stacks": ([DUMMY, "g1 s #1", "g1 #1 d1", "g2 s #2", "g2 #2 d2", DUMMY], "pair"),
    "pair_of_parallel_fingers": ([DUMMY, "g1 s d1", "g2 s d2", "g2 d2 s", "g1 d1 s", DUMMY], "pair"),
    "mirror": ([DUMMY, "iin vss iin", "iin vss iout", DUMMY], "mirror"),
    "cascode_mirror": ([DUMMY, "iin vss #1", "iin vss #2", "vcas #1 iin", "vcas #2 iout", DUMMY], "mirror"),
    "row_on_one_gate": ([DUMMY, "itail vss itail", "itail vss sa", "itail vss sb", DUMMY], "row"),
    "row_of_cascodes": ([DUMMY, "vcasp yr vload", "vcasp yp outp", "vcasp yn outn", DUMMY], "row"),
    "one_device_with_dummies": ([DUMMY, "g s d", DUMMY], "row"),
    "lone_device": (["g s d"], None),
}


@pytest.mark.parametrize("name", KINDS)
def test_kind_of_a_ring(name):
    terminals, expected = KINDS[name]
    nets, ring_net = channels(*terminals)
    assert layout_rules.kind_of(nets, ring_net) == expected


def test_series_stack_joined_only_through_an_unlabelled_net():
    # the same stacks with their middle node labelled are four devices
    nets, ring_net = channels(DUMMY, "g1 s m1", "g1 m1 d1", "g2 s m2", "g2 m2 d2", DUMMY)
    assert layout_rules.kind_of(nets, ring_net) == "row"


def test_dummies_are_left_out_of_the_count():
    # counted as devices, the two dummies would make this pair a row of three gate nets
    nets, ring_net = channels(DUMMY, DUMMY, "g1 s d1", "g2 s d2", DUMMY, DUMMY)
    assert layout_rules.kind_of(nets, ring_net) == "pair"
    nets, ring_net = channels("g1 s d1", "g2 s d2", "vss s d1")
    assert layout_rules.kind_of(nets, ring_net) == "row"


# MIM cells joined into arrays by their grid

def cell_grid(left, bottom, columns, rows, pitch=10, size=8):
    return [db.Box(left + column * pitch, bottom + row * pitch, left + column * pitch + size, bottom + row * pitch + size)
            for row in range(rows) for column in range(columns)]


def corners(found):
    return [sorted((box.left, box.bottom) for box in cells) for cells in found]


@pytest.mark.parametrize("shift", [(35, 0), (30, 3), (40, 0)], ids=["off_pitch", "off_row", "one_column_apart"])
def test_arrays_side_by_side_off_grid_stay_two(shift):
    first = cell_grid(0, 0, 3, 3)
    second = cell_grid(*shift, 3, 3)
    for mims in (first + second, second + first):
        found = layout_rules.arrays(mims)
        assert corners(found) == [sorted((box.left, box.bottom) for box in first),
                                  sorted((box.left, box.bottom) for box in second)]


@pytest.mark.xfail(strict=True, reason="listed miss: the pitch is the least step of one cell size over the whole "
                                       "layout, so a second array of that size at a wider pitch falls apart into single cells")
def test_arrays_of_one_cell_size_at_two_pitches_stay_two():
    first = cell_grid(0, 0, 3, 3)
    second = cell_grid(100, 0, 3, 3, pitch=12)
    assert len(layout_rules.arrays(first + second)) == 2


def test_arrays_side_by_side_on_grid_are_one():
    mims = cell_grid(0, 0, 3, 3) + cell_grid(30, 0, 3, 3)
    assert len(layout_rules.arrays(mims)) == 1


@pytest.mark.parametrize("lefts, lone", [((0, 10, 30), 30), ((0, 20, 30), 0)], ids=["wide_gap_last", "wide_gap_first"])
def test_array_pitch_is_the_least_step(lefts, lone):
    mims = [db.Box(left, 0, left + 8, 8) for left in lefts]
    for order in itertools.permutations(mims):
        found = corners(layout_rules.arrays(order))
        assert sorted(found) == sorted([[(lone, 0)], sorted((left, 0) for left in lefts if left != lone)])


@pytest.mark.parametrize("bottoms, lone", [((0, 10, 30), 30), ((0, 20, 30), 0)], ids=["wide_gap_top", "wide_gap_bottom"])
def test_array_pitch_in_y_is_the_least_step(bottoms, lone):
    mims = [db.Box(0, bottom, 8, bottom + 8) for bottom in bottoms]
    for order in itertools.permutations(mims):
        found = corners(layout_rules.arrays(order))
        assert sorted(found) == sorted([[(0, lone)], sorted((0, bottom) for bottom in bottoms if bottom != lone)])


def test_cells_of_another_size_are_another_array():
    mims = cell_grid(0, 0, 3, 1) + [db.Box(30, 0, 36, 6)]
    assert corners(layout_rules.arrays(mims)) == [[(0, 0), (10, 0), (20, 0)], [(30, 0)]]


@pytest.mark.parametrize("links", [[(0, 1), (2, 3), (1, 3)], [(1, 0), (3, 2), (3, 1)], [(3, 1), (1, 0), (2, 3)]])
def test_joined_groups_in_any_order(links):
    assert sorted(layout_rules.joined(6, links)) == [[0, 1, 2, 3], [4], [5]]


def test_joined_without_links():
    assert layout_rules.joined(3, []) == [[0], [1], [2]]
    assert layout_rules.joined(0, []) == []
