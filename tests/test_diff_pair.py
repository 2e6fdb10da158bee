import os
import re

import klayout.db as db
import pytest

from conftest import build_layouts
from sg13g2_primitives import cascode_mirror, diff_pair, kit

RULES = kit.Kit()
CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")


def channels(path):
    """Each channel (GatPoly over Activ) of a drawn cell with the labelled net of its gate, in micrometres."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [extractor.make_layer(layout.layer(*RULES.layer(name)), name) for name in CONDUCTORS]
    for layer in layers:
        extractor.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        extractor.connect(lower, upper)
    for metal in ("Metal1", "Metal3"):
        texts = extractor.make_text_layer(layout.layer(*RULES.layer(metal, "text")), metal + "_text")
        extractor.connect(layers[CONDUCTORS.index(metal)], texts)
    extractor.extract_netlist()

    active = db.Region(top.begin_shapes_rec(layout.layer(*RULES.layer("Activ"))))
    result = []
    for net in extractor.netlist().circuit_by_name(top.name).each_net():
        poly = extractor.shapes_of_net(net, layers[0], True)
        for polygon in (poly & active).merged().each():
            result.append((net.name or "", polygon.bbox().to_dtype(layout.dbu)))
    return result


def rows_of(found):
    rows = {}
    for net, box in found:
        rows.setdefault(round(box.bottom, 3), []).append((box.center().x, net))
    return [sorted(row) for _, row in sorted(rows.items())]


ONE_ROW = {"pattern": "ABBA", "fingers": 2, "series": 1}
BAD_PARAMETERS = [
    ("diff_pair", {"fingers": 3}, "same even finger count"),
    ("diff_pair", {"series": 3}, "cannot form chains"),
    ("diff_pair", {"kind": "bjt"}, "kind must be one of"),
    ("diff_pair", {"w": -0.5}, "positive"),
    ("diff_pair", {"net": "vdd"}, "not a known net"),
    ("diff_pair", {"kind": "pmos", "net": "vss"}, "not a known net"),
    ("diff_pair", {"pattern": "ABCD"}, "pattern must be one of"),
    ("diff_pair", {"colour": 1}, "no parameter colour"),
    ("cascode_mirror", {"fingers": 0}, "whole number"),
    ("cascode_mirror", {"series": 3}, "cannot form chains"),
    ("cascode_mirror", {"cascode_l": "long"}, "number"),
]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cells = [("diff_pair", None), ("diff_pair", {"kind": "pmos"}), ("diff_pair", ONE_ROW), ("cascode_mirror", None)]
    cells += [(cell, params) for cell, params, _ in BAD_PARAMETERS]
    return build_layouts(cells, tmp_path_factory.mktemp("diff_pair"))


def built(drawn, cell, params=None):
    out, run = drawn.of(cell, params)
    assert run.returncode == 0, run.stderr
    return out


@pytest.fixture(scope="module")
def pair(drawn):
    out, run = drawn.of("diff_pair")
    assert run.returncode == 0, run.stderr
    return out, run.stdout


def test_every_row_ends_in_dummies_on_the_ring_net(pair):
    rows = rows_of(channels(pair[0]))
    assert len(rows) == 2
    for row in rows:
        nets = [net for _, net in row]
        assert nets[0] == nets[-1] == "vss"
        assert "vss" not in nets[1:-1]
        assert sorted(set(nets[1:-1])) == ["g1", "g2"]


def test_drawn_gates_share_their_centroid(pair):
    found = [(net, box) for net, box in channels(pair[0]) if net in ("g1", "g2")]
    centre = {}
    for name in ("g1", "g2"):
        boxes = [box for net, box in found if net == name]
        assert len(boxes) == 4
        centre[name] = (sum(box.center().x for box in boxes) / 4, sum(box.center().y for box in boxes) / 4)
    assert centre["g1"][0] == pytest.approx(centre["g2"][0], abs=0.005)
    assert centre["g1"][1] == pytest.approx(centre["g2"][1], abs=0.005)
    assert "a centroid offset x +0.000 y +0.000" in pair[1]


def test_pmos_pair_ties_its_dummies_to_vdd(drawn):
    out = built(drawn, "diff_pair", {"kind": "pmos"})
    for row in rows_of(channels(out)):
        assert row[0][1] == row[-1][1] == "vdd"


def test_one_row_pattern_keeps_its_centre(drawn):
    out = built(drawn, "diff_pair", ONE_ROW)
    (row,) = rows_of(channels(out))
    assert [net for _, net in row] == ["vss", "g1", "g2", "g2", "g1", "vss"]
    xs = [x for x, _ in row]
    assert xs[1] + xs[4] == pytest.approx(xs[2] + xs[3], abs=0.005)


def test_mirror_rows_are_symmetric_with_dummies(drawn):
    out = built(drawn, "cascode_mirror")
    rows = rows_of(channels(out))
    assert [sorted(set(net for _, net in row[1:-1])) for row in rows] == [["iin"], ["vcas"]]
    for row in rows:
        assert row[0][1] == row[-1][1] == "vss"
        xs = [x for x, _ in row]
        assert [round(x + other, 3) for x, other in zip(xs, reversed(xs))] == [round(xs[0] + xs[-1], 3)] * len(xs)


@pytest.mark.parametrize("cell, params, message", BAD_PARAMETERS)
def test_bad_parameters_write_no_gds(drawn, cell, params, message):
    out, run = drawn.of(cell, params)
    assert run.returncode != 0
    assert message in run.stderr
    assert not out.exists() and not os.path.exists(str(out) + ".partial")


def test_pair_schematic_has_every_finger():
    text = diff_pair.schematic(**diff_pair.check({}))
    assert ".subckt diff_pair d1 d2 g1 g2 s vss" in text
    devices = re.findall(r"^XM\S+ (\S+) (\S+) (\S+) vss sg13_lv_nmos w=0.5u l=10u ng=1$", text, re.MULTILINE)
    assert len(devices) == 8
    assert sorted(set(gate for _, gate, _ in devices)) == ["g1", "g2"]
    assert (("a_1", "g1", "s") in devices) and (("d1", "g1", "a_1") in devices)
    assert " m=" not in text


def test_mirror_schematic_has_every_finger():
    text = cascode_mirror.schematic(**cascode_mirror.check({}))
    assert ".subckt cascode_mirror iin iout vcas vss" in text
    assert text.count("sg13_lv_nmos w=0.3u l=10u") == 4
    assert text.count("sg13_lv_nmos w=2u l=2u") == 4
    assert "Xm4_1 iout vcas x2 vss" in text and "Xm1_1_1 m1_1 iin vss vss" in text
    assert " m=" not in text
