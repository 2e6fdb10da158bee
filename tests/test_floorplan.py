from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from gmc_filter import floorplan
from sg13g2_primitives import kit

ROOT = Path(ROOT)
RULES = kit.Kit()
ROWS = ("ota_load_row", "ota_tail_row", "ota_cascode_row")


def built(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run 'make layouts' first")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def ring_hole(layout, top):
    """The hole of the outermost tap band, in micrometres."""
    active = db.Region(top.begin_shapes_rec(layout.layer(*RULES.layer("Activ")))).merged()
    outer = max(active.each(), key=lambda polygon: polygon.bbox().area())
    assert outer.holes() == 1
    return db.Polygon(list(outer.each_point_hole(0))).bbox().to_dtype(layout.dbu)


# the frame's own rules

@pytest.mark.parametrize("width, height, fits", [(129.0, 129.0, True), (128.99, 129.0, False), (129.0, 128.99, False)])
def test_otas_fit_just_at_the_channel(width, height, fits):
    assert floorplan.otas_fit_under(width, height) is fits


def test_block_estimate_by_hand():
    assert floorplan.block_estimate_um2(100.0, 120.0) == pytest.approx(106.0 * 206.0)


# the frame against the drawn cells

def test_four_otas_fit_under_the_drawn_array():
    hole = ring_hole(*built("cap_array"))
    assert floorplan.otas_fit_under(hole.width(), hole.height()), hole


def test_block_estimate_from_the_drawn_array_is_within_budget():
    layout, top = built("cap_array")
    box = top.dbbox()
    estimate = floorplan.block_estimate_um2(box.width(), box.height())
    print(f"array {box.width():.1f} by {box.height():.1f} um, block about {estimate:.0f} um2")
    assert estimate <= floorplan.AREA_BUDGET_UM2["gmc_filter"] <= floorplan.AREA_LIMIT_UM2


@pytest.mark.parametrize("name", ROWS)
def test_rows_keep_metal3_and_up_free(name):
    layout, top = built(name)
    used = set()
    for index in layout.layer_indexes():
        if not top.bbox_per_layer(index).empty():
            info = layout.get_info(index)
            used.add((info.layer, info.datatype))
    above = [metal for metal in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "Via2", "Via3", "Via4")
             if RULES.layer(metal) in used]
    assert not above, f"{name} draws on {above}"
    assert RULES.layer(floorplan.ROW_METALS[-1]) in used


@pytest.mark.xfail(strict=True, reason="listed miss: the load and tail groups as single rows are 88 and 121 um long "
                                       "against the OTA's 60 um outline, so the OTA layout must fold them into "
                                       "several rows")
@pytest.mark.parametrize("name", ("ota_load_row", "ota_tail_row"))
def test_ota_rows_fit_the_ota_outline(name):
    _, top = built(name)
    assert top.dbbox().width() <= floorplan.OTA_OUTLINE_UM[0]


def test_cascode_row_fits_the_ota_outline():
    _, top = built("ota_cascode_row")
    assert top.dbbox().width() <= floorplan.OTA_OUTLINE_UM[0]
