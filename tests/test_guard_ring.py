import os

import klayout.db as db
import pytest

from conftest import build_layout, build_layouts
from sg13g2_primitives import guard_ring, kit

RINGS = [({}, "vss"), ({"kind": "ntap"}, "vdd")]
BAD_PARAMETERS = [
    ({"size": -20}, "positive"),
    ({"size": "twenty"}, "number"),
    ({"net": "vdd"}, "not a known net"),
    ({"kind": "ntap", "net": "vss"}, "not a known net"),
    ({"kind": "nwell"}, "kind must be one of"),
    ({"colour": 1}, "no parameter colour"),
    ('{"size": 20', "not JSON"),
    ({"size": 5}, "cannot hold"),
]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cells = [("guard_ring", params) for params, _ in RINGS + BAD_PARAMETERS] + [("nocell", None)]
    return build_layouts(cells, str(tmp_path_factory.mktemp("guard_ring")))


@pytest.mark.parametrize("params, net", RINGS)
def test_ring_is_closed_and_labelled(drawn, params, net):
    out, result = drawn.of("guard_ring", params)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    rules = kit.Kit()
    metal = db.Region(top.begin_shapes_rec(layout.layer(*rules.layer("Metal1")))).merged()
    active = db.Region(top.begin_shapes_rec(layout.layer(*rules.layer("Activ")))).merged()

    # the ring is the one Activ polygon with a hole, and its hole holds the device
    rings = [polygon for polygon in active.each() if polygon.holes() == 1]
    assert len(rings) == 1
    assert rings[0].bbox().width() == kit.um_to_dbu(20 + 2 * guard_ring.ring_width(rules))
    assert any(polygon.holes() == 1 for polygon in metal.each())

    texts = {shape.text.string for shape in top.shapes(layout.layer(*rules.layer("Metal1", "text"))).each()}
    assert texts == {"d", "g", "s", net}
    if net == "vdd":
        well = db.Region(top.begin_shapes_rec(layout.layer(*rules.layer("NWell")))).merged()
        assert well.count() == 1 and (well.bbox() & rings[0].bbox()) == rings[0].bbox()


def test_unknown_pcell_name_fails(drawn):
    # the runner refuses an unknown cell before drawing anything
    out, result = drawn.of("nocell", None)
    assert result.returncode != 0
    assert "unknown cell 'nocell'" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("params, message", BAD_PARAMETERS)
def test_bad_parameters_write_no_gds(drawn, params, message):
    out, result = drawn.of("guard_ring", params)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()
    assert not os.path.exists(str(out) + ".partial")


def test_missing_kit_folder_fails_under_klayout(tmp_path):
    out = tmp_path / "guard_ring.gds"
    result = build_layout("guard_ring", str(out), PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "ihp-sg13g2" in result.stderr
    assert not out.exists()


def test_reference_schematic_is_written_apart_from_the_layout():
    text = guard_ring.schematic(**guard_ring.check({}))
    assert ".subckt guard_ring d g s vss" in text
    assert "sg13_lv_nmos w=2u l=1u" in text
    assert " m=" not in text
