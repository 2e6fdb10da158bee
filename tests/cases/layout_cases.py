# One primitive with one part broken, for the layout rule tests:
# klayout -zz -r tests/cases/layout_cases.py -rd case=NAME -rd out=FILE.gds [-rd base=FILE.gds]
import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import klayout.db as db  # noqa: E402

from sg13g2_primitives import kit  # noqa: E402

RULES = kit.Kit()
FINGER_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1")
MIM_LAYERS = ("MIM", "Vmim", "TopMetal1", "TopVia1")


def layer(layout, name, purpose="drawing"):
    return layout.layer(*RULES.layer(name, purpose))


def draw(cell_name, base):
    """The real cell from its own generator, or read from `base` when that GDS is given."""
    layout = kit.new_layout()
    if base:
        layout.read(base)
        top = layout.top_cell()
        if top.name != cell_name:
            raise kit.KitError(f"{base} holds {top.name}, not {cell_name}")
        return layout, top
    module = importlib.import_module(f"sg13g2_primitives.{cell_name}")
    return layout, module.draw(layout, **module.check({}))


def finger_rows(layout, top):
    """Boxes of the transistor instances of the top cell, by row from the bottom, each row left to right."""
    poly = layer(layout, "GatPoly")
    rows = {}
    for instance in top.each_inst():
        if instance.cell.bbox_per_layer(poly).empty():
            continue
        box = instance.dbbox()
        rows.setdefault(round(box.bottom, 3), []).append(box)
    return [sorted(row, key=lambda box: box.left) for _, row in sorted(rows.items())]


# shape edits on the flattened top cell

def delete_inside(layout, top, name, box, removed):
    """Delete every polygon of a layer that lies wholly inside `box` (micrometres)."""
    shapes = top.shapes(layer(layout, name))
    inside = [shape for shape in shapes.each() if not shape.is_text() and shape.dbbox().inside(box)]
    for shape in inside:
        shapes.erase(shape)
    removed[name] = removed.get(name, 0) + len(inside)


def cut(layout, top, name, box, removed):
    """Take `box` out of every polygon of a layer that it touches; what is left of each stays."""
    shapes = top.shapes(layer(layout, name))
    window = db.Region(box.to_itype(layout.dbu))
    touched = [shape for shape in shapes.each() if not shape.is_text() and shape.dbbox().overlaps(box)]
    for shape in touched:
        rest = db.Region(shape.polygon) - window
        shapes.erase(shape)
        shapes.insert(rest)
    removed[name] = removed.get(name, 0) + len(touched)


def band(layout, top, name):
    """The one polygon with a hole on a layer, as (shape, outer box, inner box) in micrometres."""
    found = []
    for shape in top.shapes(layer(layout, name)).each():
        if not shape.is_polygon():
            continue
        # GDS keeps no holes, so a ring read back is one polygon with a cut line until it is merged
        merged = db.Region(shape.polygon).merged()
        if merged.count() == 1 and next(merged.each()).holes() == 1:
            found.append((shape, next(merged.each()).to_dtype(layout.dbu)))
    if len(found) != 1:
        raise kit.KitError(f"expected one {name} ring, found {len(found)}")
    shape, polygon = found[0]
    hole = db.DPolygon(list(polygon.each_point_hole(0))).bbox()
    return shape, polygon.bbox(), hole


def ring_top_row(layout, top, outer, inner):
    """Contacts of the ring's top side, left to right."""
    side = db.DBox(outer.left, inner.top, outer.right, outer.top)
    contacts = [shape.dbbox() for shape in top.shapes(layer(layout, "Cont")).each() if shape.dbbox().inside(side)]
    return sorted(contacts, key=lambda box: box.left)


# ring breaks

def remove_ring_side(layout, top, rows):
    _, outer, inner = band(layout, top, "Activ")
    implant = RULES.rule("pSD_c1")
    side = db.DBox(outer.left, inner.top, outer.right, outer.top)
    removed = {}
    for name in ("Activ", "Metal1", "Cont"):
        cut(layout, top, name, side, removed)
    cut(layout, top, "pSD", side.enlarged(implant, implant), removed)
    return removed, f"top side of the ring, y {inner.top:g} to {outer.top:g} um"


def cut_ring_gap(layout, top, rows):
    _, outer, inner = band(layout, top, "Activ")
    implant = RULES.rule("pSD_c1")
    pitch = RULES.rule("Cnt_a") + RULES.rule("Cnt_b1")
    middle = (outer.left + outer.right) / 2
    contact = min(ring_top_row(layout, top, outer, inner), key=lambda box: abs(box.center().x - middle))
    x = contact.center().x
    gap = db.DBox(x - pitch / 2, inner.top, x + pitch / 2, outer.top)
    removed = {}
    for name in ("Activ", "Metal1", "Cont"):
        cut(layout, top, name, gap, removed)
    cut(layout, top, "pSD", db.DBox(gap.left, gap.bottom - implant, gap.right, gap.top + implant), removed)
    return removed, f"{pitch:g} um gap through the top side at x {x:g} um"


def split_ring(layout, top, rows):
    """Redraw the ring band as four boxes whose ends overlap by one database unit."""
    removed = {}
    for name in ("Activ", "Metal1", "pSD"):
        shape, outer, inner = band(layout, top, name)
        shapes = top.shapes(layer(layout, name))
        shapes.erase(shape)
        removed[name] = 1
        left, bottom, right, top_edge = (kit.um_to_dbu(value) for value in (outer.left, outer.bottom, outer.right, outer.top))
        hole_left, hole_bottom, hole_right, hole_top = (kit.um_to_dbu(value) for value in (inner.left, inner.bottom, inner.right, inner.top))
        for box in (db.Box(left, bottom, right, hole_bottom),
                    db.Box(left, hole_top, right, top_edge),
                    db.Box(left, hole_bottom - 1, hole_left, hole_top + 1),
                    db.Box(hole_right, hole_bottom - 1, right, hole_top + 1)):
            shapes.insert(box)
    return removed, "ring band redrawn as four boxes, 1 nm overlap at each corner"


def remove_ring_label(layout, top, rows):
    _, outer, inner = band(layout, top, "Activ")
    texts = top.shapes(layer(layout, "Metal1", "text"))
    on_ring = [shape for shape in texts.each() if shape.is_text()
               and outer.contains(shape.dtext.position()) and not inner.contains(shape.dtext.position())]
    names = sorted(shape.dtext.string for shape in on_ring)
    for shape in on_ring:
        texts.erase(shape)
    return {"Metal1.text": len(on_ring)}, f"ring text {', '.join(names) or 'none'}"


# row breaks

def remove_finger(end):
    def remove(layout, top, rows):
        box = rows[0][0 if end == "left" else -1]
        removed = {}
        for name in FINGER_LAYERS:
            delete_inside(layout, top, name, box, removed)
        return removed, f"{end} finger of the bottom row, {box.left:g} to {box.right:g} um in x, {box.bottom:g} to {box.top:g} um in y"
    return remove


# array breaks

def outer_cells(layout, top):
    """Areas of the outermost MIM cells, top row first, in micrometres.

    Each area is the pitch square round its MIM, taken out to the Metal5 sheet's
    edge on the array's outer sides, so that it holds the cell's tie.
    """
    mims = [polygon.bbox().to_dtype(layout.dbu)
            for polygon in db.Region(top.shapes(layer(layout, "MIM"))).merged().each()]
    xs = sorted({round(box.center().x, 3) for box in mims})
    ys = sorted({round(box.center().y, 3) for box in mims})
    half = (xs[1] - xs[0]) / 2
    sheet = max((shape.dbbox() for shape in top.shapes(layer(layout, "Metal5")).each()), key=lambda box: box.area())
    areas = []
    for box in mims:
        x, y = round(box.center().x, 3), round(box.center().y, 3)
        if x not in (xs[0], xs[-1]) and y not in (ys[0], ys[-1]):
            continue
        areas.append((box, db.DBox(sheet.left if x == xs[0] else x - half,
                                   sheet.bottom if y == ys[0] else y - half,
                                   sheet.right if x == xs[-1] else x + half,
                                   sheet.top if y == ys[-1] else y + half)))
    return sorted(areas, key=lambda item: (-item[0].center().y, item[0].center().x))


def remove_dummies(which):
    def remove(layout, top, rows):
        outer = outer_cells(layout, top)
        # the second cell of the top row, clear of the corners
        chosen = outer if which == "all" else [outer[1]]
        removed = {}
        for _, area in chosen:
            for name in MIM_LAYERS:
                delete_inside(layout, top, name, area, removed)
        if which == "all":
            return removed, f"all {len(chosen)} dummy cells"
        centre = chosen[0][0].center()
        return removed, f"dummy cell at x {centre.x:g} y {centre.y:g} um"
    return remove


CASES = {
    "ring_segment_missing": ("diff_pair", remove_ring_side),
    "ring_cut_by_one_tap": ("diff_pair", cut_ring_gap),
    "pair_left_dummy_missing": ("diff_pair", remove_finger("left")),
    "pair_right_dummy_missing": ("diff_pair", remove_finger("right")),
    "mirror_left_dummy_missing": ("cascode_mirror", remove_finger("left")),
    "array_dummy_cell_missing": ("cap_array", remove_dummies("one")),
    "array_dummy_ring_removed": ("cap_array", remove_dummies("all")),
    "ring_just_closed": ("diff_pair", split_ring),
    "ring_unlabelled": ("guard_ring", remove_ring_label),
}


def main(case, out, base):
    if case not in CASES:
        raise kit.KitError(f"unknown case '{case}' (known: {', '.join(CASES)})")
    if not out:
        raise kit.KitError("no output file: give -rd out=FILE.gds")
    cell_name, damage = CASES[case]
    layout, top = draw(cell_name, base)
    rows = finger_rows(layout, top)
    top.flatten(True)

    removed, where = damage(layout, top, rows)
    counts = ", ".join(f"{name} {count}" for name, count in removed.items())
    print(f"{case}: {top.name}, {where}: shapes removed or cut: {counts}")
    if not any(removed.values()):
        raise kit.KitError(f"{case} removed nothing from {top.name}")

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(out, options)
    print(f"wrote {out} ({top.name})")


try:
    main(globals().get("case", ""), globals().get("out", ""), globals().get("base", ""))
except kit.KitError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
