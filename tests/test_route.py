import klayout.db as db
import pytest

from sg13g2_primitives import kit
from sg13g2_primitives.route import Router, RouteError

RULES = kit.Kit()


@pytest.fixture
def router():
    layout = kit.new_layout()
    return Router(layout, layout.create_cell("top"), RULES)


def shapes(router, name):
    return db.Region(router.cell.shapes(router.layout.layer(*RULES.layer(name)))).merged()


def test_crossing_wire_of_another_net_is_refused(router):
    router.wire("a", "Metal2", (0, 0), (10, 0))
    before = shapes(router, "Metal2").area()
    with pytest.raises(RouteError, match="would short a"):
        router.wire("b", "Metal2", (5, -5), (5, 5))
    assert shapes(router, "Metal2").area() == before


def test_touching_wire_of_another_net_is_refused(router):
    width = router.width("Metal2")
    router.wire("a", "Metal2", (0, 0), (10, 0))
    with pytest.raises(RouteError, match="would short"):
        router.wire("b", "Metal2", (0, width), (10, width))


def test_wire_one_grid_step_clear_is_drawn(router):
    width = router.width("Metal2")
    router.wire("a", "Metal2", (0, 0), (10, 0))
    router.wire("b", "Metal2", (0, width + 0.005), (10, width + 0.005))
    assert shapes(router, "Metal2").count() == 2


def test_crossing_on_another_metal_is_drawn(router):
    router.wire("a", "Metal2", (0, 0), (10, 0))
    router.wire("b", "Metal3", (5, -5), (5, 5))
    assert shapes(router, "Metal3").count() == 1


def test_same_net_may_overlap(router):
    router.wire("a", "Metal1", (0, 0), (10, 0))
    router.wire("a", "Metal1", (5, -5), (5, 5))
    assert shapes(router, "Metal1").count() == 1


def test_claimed_terminal_blocks_another_net(router):
    router.claim("d", "Metal1", db.DBox(0, 0, 0.16, 0.5))
    with pytest.raises(RouteError, match="would short d"):
        router.draw("s", "Metal1", db.DBox(0.1, -1, 0.4, 0.2))


def test_via_of_another_net_on_a_track_is_refused(router):
    router.wire("a", "Metal2", (0, 0), (10, 0))
    with pytest.raises(RouteError, match="would short a"):
        router.via_stack("b", "Metal1", "Metal2", (5, 0))


def test_l_wire_joins_its_metals_with_a_via(router):
    router.l_wire("a", "Metal2", "Metal3", (0, 0), (5, 5))
    cuts = db.Region(router.cell.shapes(router.layout.layer(*RULES.layer("Via2"))))
    assert cuts.count() == 1
    assert cuts.bbox().center() == db.DPoint(5, 0).to_itype(router.layout.dbu)


def test_via_stack_covers_each_cut_on_both_metals(router):
    router.via_stack("a", "Metal1", "Metal4", (1, 1))
    for cut, lower, upper in (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4")):
        region = db.Region(router.cell.shapes(router.layout.layer(*RULES.layer(cut))))
        assert region.count() == 1
        for metal in (lower, upper):
            enclosure = shapes(router, metal).bbox().width() - region.bbox().width()
            assert enclosure >= 2 * kit.um_to_dbu(0.05)


@pytest.mark.parametrize("metal", ["Metal9", "metal2", "TopMetal1", "", None])
def test_unknown_metal_is_refused(router, metal):
    with pytest.raises(RouteError, match="draws on"):
        router.wire("a", metal, (0, 0), (1, 0))


def test_via_stack_must_go_up(router):
    with pytest.raises(RouteError, match="goes up"):
        router.via_stack("a", "Metal3", "Metal1", (0, 0))


def test_diagonal_wire_is_refused(router):
    with pytest.raises(RouteError, match="along x or y"):
        router.wire("a", "Metal2", (0, 0), (1, 1))


def test_bad_net_name_is_refused(router):
    with pytest.raises(kit.KitError, match="net name"):
        router.wire("Net A", "Metal2", (0, 0), (1, 0))


def test_rail_needs_a_span(router):
    router.rail("vss", "Metal1", 0, 10, 0, 1)
    with pytest.raises(RouteError, match="left < right"):
        router.rail("vss", "Metal1", 10, 0, 0, 1)


def test_pin_must_lie_on_its_own_net(router):
    router.wire("a", "Metal3", (0, 0), (0, 5))
    router.pin("a", "Metal3", db.DBox(-0.15, 4.7, 0.15, 5.0))
    with pytest.raises(RouteError, match="not inside"):
        router.pin("a", "Metal3", db.DBox(-0.15, 5.0, 0.15, 5.3))
    with pytest.raises(RouteError, match="not inside"):
        router.pin("b", "Metal3", db.DBox(-0.15, 4.7, 0.15, 5.0))
