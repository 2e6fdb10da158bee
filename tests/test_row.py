import copy
import itertools
import json
import os
import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, build_layouts, kit_environment
from gmc_filter import bias, primitive_params
from sg13g2_primitives import kit, place, row

FILTER_ROWS = ("ota_load_row", "ota_tail_row", "ota_cascode_row", "bias_reference_row")
BUILT_ROWS = ("ota_tail_row", "ota_cascode_row")

# gate pitch at l = 1 um (l + Cnt_a + 2 Cnt_f) and the extra length of a diffusion break (Act_b + Cnt_a + 2 Cnt_c)
PITCH_L1 = 1.38
BREAK = 0.51

HEADLINE = re.compile(r"row of (\d+) gates \((\d+) signal, 2 dummies\) in (\d+) diffusions?, (\d+) breaks?, "
                      r"cell ([\d.]+) by ([\d.]+) um")
AREA = re.compile(r"area ([\d.]+) um2, summed PCell outline ([\d.]+) um2, ratio ([\d.]+)")
OFFSET = re.compile(r"(\w+) centroid offset x ([-+]\d+\.\d+) um")
DIFFERENCE = re.compile(r"difference ([-+]\d+\.\d+) um")
DEVICE = re.compile(r"^X(\w+)_(\d+)_(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) ng=1$", re.MULTILINE)

PROBE = os.path.join(ROOT, "tests", "cases", "pcell_outline.py")


@pytest.fixture(scope="module", autouse=True)
def kit_paths():
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", kit_environment()["PDK_ROOT"])
        yield


def device_group(name, d, g, s="vss", w=1.0, l=1.0, fingers=4, series=1, **extra):
    return dict(name=name, w=w, l=l, fingers=fingers, series=series, d=d, g=g, s=s, **extra)


def chain(name, d, s, l=1.0, series=1):
    return {"name": name, "d": d, "s": s, "g": "g" + name, "w": 1.0, "l": l, "series": series}


def printed(pattern, text):
    found = pattern.search(text)
    if found is None:
        pytest.fail(f"no line matching {pattern.pattern!r} in the build's output:\n{text}")
    return found


def offset_lines(text):
    """Each printed section as ({group: offset}, difference or None)."""
    result = []
    for line in text.splitlines():
        if "centroid offset" in line:
            offsets = {name: float(value) for name, value in OFFSET.findall(line)}
            difference = DIFFERENCE.search(line)
            result.append((offsets, float(difference.group(1)) if difference else None))
    if not result:
        pytest.fail(f"no centroid offsets in the build's output:\n{text}")
    return result


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def diffusion_strips(path):
    """Activ polygons of the devices; the tap ring is the one with a hole."""
    layout, top = read_gds(path)
    active = db.Region(top.begin_shapes_rec(layout.layer(*kit.Kit().layer("Activ")))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in active.each() if polygon.holes() == 0]


def built_row(drawn, params):
    out, run = drawn.of("row", params)
    assert run.returncode == 0, run.stderr
    assert out.is_file()
    return out, run.stdout


def signal_fingers(runs):
    return [finger for run in runs for finger in run if finger["group"] is not None]


# rows

PAIR_ROW = {
    "name": "pair_row",
    "groups": [device_group("ma", "da", "ga", w=0.15), device_group("mb", "db", "gb", w=0.15)],
    "sections": [{"groups": ["ma", "mb"], "pattern": "ABBA"}],
}

# ABAB on four units of two chains each gives units a b a b b a b a, so the chains read
# mc mc, then aabbaabbbbaabbaa, all in one diffusion at one pitch.
HAND_ROW = {
    "name": "hand_row",
    "groups": [device_group("ma", "da", "ga", w=0.5, fingers=8), device_group("mb", "db", "gb", w=0.5, fingers=8),
               device_group("mc", "dc", "gc", w=0.5, fingers=2)],
    "sections": [{"groups": ["mc"]}, {"groups": ["ma", "mb"], "pattern": "ABAB"}],
}

SERIES_ROW = {"name": "series_row", "groups": [device_group("ms", "d", "g", w=1.0, l=2.0, fingers=4, series=2)]}


@pytest.fixture(scope="module")
def filter_rows():
    return primitive_params.rows()


@pytest.fixture(scope="module")
def plans(filter_rows):
    return {name: row.layout_plan(row.check(filter_rows[name])) for name in FILTER_ROWS}


def probed_sizes(filter_rows):
    sizes = {(filter_rows[name]["kind"], group["w"], group["l"]) for name in FILTER_ROWS
             for group in filter_rows[name]["groups"]}
    sizes |= {(kind, w, 1.0) for kind in ("nmos", "pmos") for w in (0.15, 0.29, 0.3)}
    return sorted(sizes)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, filter_rows):
    """Every row of this module and the PCell outline probe, in one klayout process."""
    rows = [filter_rows[name] for name in BUILT_ROWS] + [PAIR_ROW, HAND_ROW, SERIES_ROW]
    rows += [case.values[0] for case in BAD_PARAMETERS]
    probe = (PROBE, {"sizes": json.dumps(probed_sizes(filter_rows))})
    return build_layouts([("row", params) for params in rows], tmp_path_factory.mktemp("rows"), also=[probe])


@pytest.fixture(scope="module")
def built(drawn, filter_rows):
    return {name: built_row(drawn, filter_rows[name]) for name in BUILT_ROWS}


@pytest.fixture(scope="module")
def pair_row(drawn):
    return built_row(drawn, PAIR_ROW)


@pytest.fixture(scope="module")
def hand_row(drawn):
    return built_row(drawn, HAND_ROW)


@pytest.fixture(scope="module")
def series_row(drawn):
    return built_row(drawn, SERIES_ROW)


# bad parameters

def changed(index=None, sections=None, **changes):
    params = copy.deepcopy(PAIR_ROW)
    for group in params["groups"]:
        group["w"] = 1.0
    if index is not None:
        params["groups"][index].update(changes)
    if sections is not None:
        params["sections"] = sections
    return params


BAD_PARAMETERS = [
    pytest.param(changed(0, w=0.149), "w 0.149 um is outside the kit's 0.15 to 10 um for nmos", id="w_below_least"),
    pytest.param(changed(0, fingers=0), "fingers must be a whole number of at least 1, not 0", id="no_fingers"),
    pytest.param(changed(0, series=3), "4 fingers cannot form chains of 3 in series", id="series_not_dividing"),
    pytest.param(changed(1, kind="pmos"), "group mb is pmos, but the row is nmos", id="pmos_in_nmos_row"),
    pytest.param('{"groups": [', "parameters are not JSON", id="not_json"),
    pytest.param("[1, 2]", "parameters must be a JSON object", id="not_an_object"),
    pytest.param(changed(sections=[{"groups": ["ma", "mz"], "pattern": "ABBA"}]),
                 "section names an unknown group 'mz'", id="unknown_group"),
    pytest.param(changed(sections=[{"groups": ["ma"]}]), "every group stands in exactly one section",
                 id="groupin_no_section"),
    pytest.param(changed(1, w=2.0), "matched groups ma mb differ in size", id="matched_sizes_differ"),
]


@pytest.mark.parametrize("params, message", BAD_PARAMETERS)
def test_bad_parameters_write_no_gds(drawn, params, message):
    out, run = drawn.of("row", params)
    assert run.returncode != 0
    assert message in run.stderr
    assert not out.exists() and not Path(str(out) + ".partial").exists()


def test_least_width_builds(pair_row):
    out, text = pair_row
    layout, top = read_gds(out)
    assert top.name == "pair_row"
    assert len(diffusion_strips(out)) == 1
    assert printed(HEADLINE, text).group(2) == "8"


@pytest.mark.parametrize("changes, message", [
    ({"w": 0.15}, None),
    ({"w": 0.149}, "outside the kit's 0.15"),
    ({"w": 10.0}, None),
    ({"w": 10.01}, "outside the kit's 0.15 to 10"),
    ({"l": 10.0}, None),
    ({"l": 10.01}, "l 10.01 um is outside"),
    ({"l": 0.16}, None),
    ({"l": 0.15}, "too short for a gate contact"),
    ({"w": 0.29}, None),
    ({"w": 0.295}, "must be a multiple of 0.01"),
    ({"w": 0.305}, None),
    ({"fingers": 1}, None),
    ({"fingers": 0}, "whole number"),
    ({"fingers": True}, "whole number"),
    ({"series": 2}, None),
    ({"series": 3}, "cannot form chains"),
    ({"kind": "nmos"}, None),
    ({"kind": "pmos"}, "one row holds one type"),
    ({"w": "wide"}, "number of micrometres"),
    ({"g": "vss", "s": "vss"}, "it would be a dummy"),
    ({"colour": "red"}, "no key colour"),
])
def test_group_limits(changes, message):
    params = changed(sections=[{"groups": ["ma"]}, {"groups": ["mb"]}])
    params["groups"][0].update(changes)
    if message is None:
        row.check(params)
    else:
        with pytest.raises(kit.KitError, match=message):
            row.check(params)


@pytest.mark.parametrize("kind, other", [("nmos", "pmos"), ("pmos", "nmos")])
def test_one_type_a_row_in_both_directions(kind, other):
    params = changed(1, kind=other)
    params["kind"] = kind
    with pytest.raises(row.RowError, match=f"group mb is {other}, but the row is {kind}"):
        row.check(params)


# sections and centroids

def chains_of(params):
    return ["".join(name[-1] for name in section["chains"]) for section in row.check(params)["sections"]]


def test_pattern_sequences_worked_by_hand(filter_rows):
    assert chains_of(HAND_ROW) == ["cc", "aabbaabbbbaabbaa"]
    assert chains_of(changed()) == ["aabbbbaa"]
    tail = row.check(filter_rows["ota_tail_row"])["sections"]
    assert tail[1]["chains"] == ["mqt1", "mqt2", "mqt2", "mqt1"]


@pytest.mark.parametrize("section, message", [
    ({"order": "ABBA"}, None),
    ({"order": "BAAB"}, None),
    ({"order": "AABB"}, "do not coincide"),
    ({"order": "BBAA"}, "do not coincide"),
    ({"order": "ABAB"}, "do not coincide"),
    ({"order": "BABA"}, "do not coincide"),
    ({"order": "ABB"}, "holds 1 chains of ma"),
    ({"order": "ABCA"}, "string of A, B"),
    ({"pattern": "AABB"}, "a row pattern is ABBA or ABAB"),
    ({"pattern": "ABBA", "order": "ABBA"}, "not both"),
    ({}, "take a 'pattern' or an 'order'"),
])
def test_written_orders_need_a_common_centroid(section, message):
    params = changed(sections=[dict(groups=["ma", "mb"], **section)])
    for group in params["groups"]:
        group["fingers"] = 2
    if message is None:
        row.check(params)
    else:
        with pytest.raises(kit.KitError, match=message):
            row.check(params)


@pytest.mark.parametrize("fingers", [(3, 3), (1, 1)])
def test_odd_matched_chains_are_refused(fingers):
    params = changed()
    for group, count in zip(params["groups"], fingers):
        group["fingers"] = count
    with pytest.raises(place.PlaceError, match="at most one device may have an odd count"):
        row.check(params)


def test_abba_pair_offsets_are_zero(pair_row):
    (offsets, difference), = offset_lines(pair_row[1])
    assert set(offsets) == {"ma", "mb"}
    assert offsets["ma"] == pytest.approx(0, abs=5e-4)
    assert offsets["mb"] == pytest.approx(0, abs=5e-4)
    assert difference == pytest.approx(0, abs=5e-4)


def test_hand_row_offsets(hand_row):
    # Signal gates 1 to 18 at one pitch, centred on 9.5. mc holds gates 1 and 2, and ma and mb
    # each hold gates summing to 84, a mean of 10.5.
    assert row.gate_pitch(1.0, 1.0) == pytest.approx(PITCH_L1)
    assert row.gate_pitch(1.0, 0.29) == pytest.approx(PITCH_L1 + 0.06)
    assert printed(HEADLINE, hand_row[1]).group(4) == "0"
    (single, none), (pair, difference) = offset_lines(hand_row[1])
    assert none is None
    assert single["mc"] == pytest.approx(-8 * PITCH_L1, abs=5e-4)
    assert pair["ma"] == pytest.approx(PITCH_L1, abs=5e-4)
    assert pair["mb"] == pytest.approx(PITCH_L1, abs=5e-4)
    assert difference == pytest.approx(0, abs=5e-4)


# orientation

A = chain("a", d="x", s="vss")
B = chain("b", d="y", s="vss")
ABBA_CHAINS = [A, B, B, A]
ABBA_SECTIONS = [{"groups": ["a", "b"], "chains": ["a", "b", "b", "a"]}]


def ways(text):
    return [letter == "T" for letter in text]


@pytest.mark.parametrize("chains, expected", [
    ([A, A], "TF"),
    ([chain("a", d="vss", s="x")] * 2, "FT"),
])
def test_fewest_breaks_takes_the_cheaper_way_either_side(chains, expected):
    assert row.fewest_breaks(chains, "vss") == [ways(expected)]
    assert not any(row.breaks_of(chains, ways(expected), "vss"))
    other = "".join("T" if letter == "F" else "F" for letter in expected)
    assert sum(row.breaks_of(chains, ways(other), "vss")) == 2


@pytest.mark.parametrize("chains", [ABBA_CHAINS, [A, B, A], [B, A, B], [A, chain("c", d="x", s="y"), B],
                                    [B, chain("c", d="x", s="y"), A]])
def test_fewest_breaks_lists_every_least(chains):
    counts = {candidate: sum(row.breaks_of(chains, list(candidate), "vss"))
              for candidate in itertools.product((True, False), repeat=len(chains))}
    least = min(counts.values())
    found = row.fewest_breaks(chains, "vss")
    assert sorted(tuple(candidate) for candidate in found) == sorted(
        candidate for candidate, count in counts.items() if count == least)


def test_breaks_of_by_hand():
    assert row.breaks_of(ABBA_CHAINS, ways("TTFF"), "vss") == [False, True, False, True, False]
    assert row.breaks_of(ABBA_CHAINS, ways("FTFF"), "vss") == [True, False, False, True, False]
    assert row.breaks_of([A, B], ways("TF"), "vss") == [False, True, False]
    assert row.breaks_of([A, B], ways("FT"), "vss") == [True, False, True]


@pytest.mark.parametrize("candidate, spread", [("TTFF", 0.0), ("FTFF", BREAK / 2), ("TTFT", BREAK / 2)])
def test_centroid_spread_by_hand(candidate, spread):
    assert row.centroid_spread(ABBA_CHAINS, ways(candidate), "vss", ABBA_SECTIONS) == pytest.approx(spread, abs=1e-6)


def test_centroid_spread_of_a_broken_pair():
    # a break between one chain each leaves them a pitch and a break apart
    sections = [{"groups": ["a", "b"], "chains": ["a", "b"]}]
    assert row.centroid_spread([A, B], ways("TF"), "vss", sections) == pytest.approx(PITCH_L1 + BREAK, abs=1e-6)
    alone = [{"groups": ["a"], "chains": ["a"]}, {"groups": ["b"], "chains": ["b"]}]
    assert row.centroid_spread([A, B], ways("TF"), "vss", alone) == 0


# TTFT wins the tie-break on source-left chains, so only the spread can put TTFF ahead of it
@pytest.mark.parametrize("candidates", [("FTFF", "TTFF"), ("TTFF", "FTFF"), ("TTFT", "TTFF"), ("TTFF", "TTFT")])
def test_orient_takes_the_least_spread_in_either_order(monkeypatch, candidates):
    monkeypatch.setattr(row, "fewest_breaks", lambda *args, **kwargs: [ways(text) for text in candidates])
    assert row.orient(ABBA_CHAINS, "vss", ABBA_SECTIONS) == ways("TTFF")


@pytest.mark.parametrize("chains", [ABBA_CHAINS, [B, A, A, B],
                                    [chain("a", d="vss", s="x"), chain("b", d="vss", s="y"),
                                     chain("b", d="vss", s="y"), chain("a", d="vss", s="x")]])
def test_orient_keeps_the_fewest_breaks_then_the_least_spread(chains):
    names = [link["name"] for link in chains]
    sections = [{"groups": sorted(set(names)), "chains": names}]
    chosen = row.orient(chains, "vss", sections)
    assert sum(row.breaks_of(chains, chosen, "vss")) == 2
    assert row.centroid_spread(chains, chosen, "vss", sections) == pytest.approx(0, abs=1e-6)


# ends and breaks of the filter's rows

def test_tail_row_ends_share_a_source_with_its_dummies(plans):
    runs = plans["ota_tail_row"]
    for run, dummy, neighbour, side in ((runs[0], 0, 1, "left"), (runs[-1], -1, -2, "right")):
        assert run[dummy]["group"] is None and len(run) > 1
        assert run[neighbour]["group"] is not None
        assert run[neighbour][side] == "vss" == run[neighbour]["group"]["s"]
    fingers = [finger for run in runs for finger in run]
    assert all(finger["group"] is not None for finger in fingers[1:-1])


def test_cascode_row_breaks_before_each_dummy(plans):
    runs = plans["ota_cascode_row"]
    for run in (runs[0], runs[-1]):
        assert len(run) == 1 and run[0]["group"] is None
    assert all(finger["group"] is not None for run in runs[1:-1] for finger in run)


@pytest.mark.parametrize("name", BUILT_ROWS)
def test_printed_breaks_match_the_plan(built, plans, name):
    out, text = built[name]
    runs = plans[name]
    headline = printed(HEADLINE, text)
    assert int(headline.group(3)) == len(runs)
    assert int(headline.group(4)) == len(runs) - 1
    assert len(diffusion_strips(out)) == len(runs)


# series stacks

def test_series_chains_share_inner_diffusion(series_row):
    values = row.check(SERIES_ROW)
    runs = row.layout_plan(values)
    assert len(runs) == 1
    fingers = signal_fingers(runs)
    assert len(fingers) == 4
    inner = {net for finger in fingers for net in (finger["left"], finger["right"])} - {"d", "vss"}
    assert inner == {"ms_1_1", "ms_2_1"}
    for left, right in zip(runs[0], runs[0][1:]):
        assert left["right"] == right["left"]

    text = row.schematic(**values)
    assert ".subckt series_row d g vss\n" in text
    nodes = {net for device in DEVICE.findall(text) for net in (device[3], device[5])} - {"d", "vss"}
    assert nodes == inner

    out, stdout = series_row
    assert len(diffusion_strips(out)) == 1
    assert printed(HEADLINE, stdout).group(4) == "0"


# area

@pytest.fixture(scope="module")
def measured(drawn, filter_rows):
    sizes = set(probed_sizes(filter_rows))
    (run,) = drawn.also
    assert run.returncode == 0, run.stderr
    result = {}
    for line in run.stdout.splitlines():
        kind, w, l, width, height = json.loads(line)
        result[kind, w, l] = (width, height)
    missing = sizes - set(result)
    assert not missing, f"the probe measured no PCell for {sorted(missing)}:\n{run.stdout}{run.stderr}"
    return result


@pytest.mark.parametrize("name", FILTER_ROWS)
def test_outline_matches_the_kit_pcells(filter_rows, measured, name):
    params = filter_rows[name]
    total = 0.0
    for group in params["groups"]:
        width, height = measured[params["kind"], group["w"], group["l"]]
        total += group["fingers"] * width * height
    assert row.outline_um2(params["kind"], row.check(params)["groups"]) == pytest.approx(total, rel=0.01)


# below w 0.3 um the PCell widens Activ to 0.3 um at the contacts and moves them 0.03 um further from the gate
@pytest.mark.parametrize("kind, w", [
    ("nmos", 0.3),
    ("nmos", 0.29),
    ("nmos", 0.15),
    ("pmos", 0.3),
    ("pmos", 0.29),
    ("pmos", 0.15),
])
def test_outline_of_narrow_fingers(measured, kind, w):
    width, height = measured[kind, w, 1.0]
    outline = row.pcell_outline(kind, w, 1.0)
    assert outline[0] * outline[1] == pytest.approx(width * height, rel=0.01)


def test_signoff_divisors_are_the_outlines(filter_rows):
    with open(Path(ROOT) / "signoff" / "primitives.toml", "rb") as handle:
        goals = tomllib.load(handle).get("goal", [])
    divisors = {}
    for goal in goals:
        found = re.fullmatch(r"\s*(\w+)\.area_um2\s*/\s*([\d.]+)\s*", goal.get("value", ""))
        if found:
            divisors[found.group(1)] = float(found.group(2))
    for name in FILTER_ROWS:
        assert name in divisors, f"signoff/primitives.toml has no area goal for {name}"
        params = filter_rows[name]
        outline = row.outline_um2(params["kind"], row.check(params)["groups"])
        assert divisors[name] == pytest.approx(outline, abs=0.1)


@pytest.mark.parametrize("name", BUILT_ROWS)
def test_printed_area_is_the_cell_bbox(built, filter_rows, name):
    out, text = built[name]
    layout, top = read_gds(out)
    box = top.dbbox()
    headline = printed(HEADLINE, text)
    assert float(headline.group(5)) == pytest.approx(box.width(), abs=5e-4)
    assert float(headline.group(6)) == pytest.approx(box.height(), abs=5e-4)

    area, outline, ratio = (float(value) for value in printed(AREA, text).groups())
    assert area == pytest.approx(box.width() * box.height(), abs=0.05)
    params = filter_rows[name]
    assert outline == pytest.approx(row.outline_um2(params["kind"], row.check(params)["groups"]), abs=0.05)
    assert ratio == pytest.approx(area / outline, abs=0.006)


# schematic

@pytest.mark.parametrize("name, ports", [
    ("ota_load_row", "yp yn yr yq vload vcmfb vdd"),
    ("ota_tail_row", "sa sb itail sr sq1 sq2 vss"),
    ("ota_cascode_row", "outp outn vload vcmfb vcasp yp yn yr yq vdd"),
    ("series_row", "d g vss"),
])
def test_schematic_has_one_line_a_finger(filter_rows, plans, name, ports):
    values = row.check(SERIES_ROW if name == "series_row" else filter_rows[name])
    runs = row.layout_plan(values) if name == "series_row" else plans[name]
    text = row.schematic(**values)
    assert f"\n.subckt {name} {ports}\n" in text
    assert " m=" not in text

    lines = [line for line in text.splitlines() if line.startswith("X")]
    devices = DEVICE.findall(text)
    assert len(devices) == len(lines) == sum(group["fingers"] for group in values["groups"])
    model = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}[values["kind"]]
    by_name = {group["name"]: group for group in values["groups"]}
    found = Counter()
    for member, _, _, drain, gate, source, body, device_model, w, l in devices:
        group = by_name[member]
        assert (gate, body, device_model) == (group["g"], values["net"], model)
        assert (kit.spice_to_um(w), kit.spice_to_um(l)) == pytest.approx((group["w"], group["l"]))
        found[member, gate, frozenset((drain, source))] += 1
    per_group = Counter(member for (member, _, _), count in found.items() for _ in range(count))
    assert per_group == {member: group["fingers"] for member, group in by_name.items()}

    # every signal finger of the plan is a device of the schematic, terminal for terminal
    planned = Counter((finger["group"]["name"], finger["g"], frozenset((finger["left"], finger["right"])))
                      for finger in signal_fingers(runs))
    assert planned == found


@pytest.mark.parametrize("current, order", [(200e-9, "BAB"), (400e-9, "BBABB")])
def test_bias_reference_row_follows_the_follower_current(monkeypatch, current, order):
    monkeypatch.setattr(bias, "FOLLOWER_CURRENT_A", current)
    params = primitive_params.bias_reference_row()
    assert params["sections"][0]["order"] == order
    row.check(params)


def test_odd_sink_chains_have_no_common_centroid(monkeypatch):
    monkeypatch.setattr(bias, "FOLLOWER_CURRENT_A", 300e-9)
    params = primitive_params.bias_reference_row()
    assert params["sections"][0]["order"] == "BABB"
    with pytest.raises(place.PlaceError, match="centroids do not coincide"):
        row.check(params)
