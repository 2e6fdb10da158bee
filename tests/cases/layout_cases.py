# One primitive with one part broken, or with a ringed device placed under it, for the layout rule tests:
# klayout -zz -r tests/cases/layout_cases.py -rd case=NAME -rd out=FILE.gds [-rd base=FILE.gds]
# The cells drawn at the filter's sizes (the rows, and the array under which a device is placed) are read from base.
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


def draw(cell_name, base, params=None):
    """The real cell from its own generator, or read from `base` when that GDS is given."""
    layout = kit.new_layout()
    if base:
        if not os.path.isfile(base):
            raise kit.KitError(f"{base}: no such file")
        layout.read(base)
        top = layout.top_cell()
        if top.name != cell_name:
            raise kit.KitError(f"{base} holds {top.name}, not {cell_name}")
        return layout, top
    module = importlib.import_module(f"sg13g2_primitives.{cell_name}")
    return layout, module.draw(layout, **module.check(dict(params or {})))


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


# dense row breaks: a row cell has one row of channels, and its end dummies stand on a shared or a separate Activ

def row_parts(layout, top):
    """The ring hole, the channels from left to right, and the Activ islands inside the hole, in micrometres."""
    _, _, hole = band(layout, top, "Activ")
    active = db.Region(top.shapes(layer(layout, "Activ"))).merged()
    channels = [polygon.bbox().to_dtype(layout.dbu) for polygon in (active & db.Region(top.shapes(layer(layout, "GatPoly")))).merged().each()]
    bottoms = {round(box.bottom, 3) for box in channels}
    if len(bottoms) != 1:
        raise kit.KitError(f"expected one row of channels, found {len(bottoms)}")
    islands = [polygon.bbox().to_dtype(layout.dbu) for polygon in active.each()
               if polygon.holes() == 0 and polygon.bbox().to_dtype(layout.dbu).inside(hole)]
    return hole, sorted(channels, key=lambda box: box.left), islands


def island_of(islands, channel):
    found = [island for island in islands if channel.inside(island)]
    if len(found) != 1:
        raise kit.KitError(f"the channel at x {channel.left:g} to {channel.right:g} um lies on {len(found)} Activ islands")
    return found[0]


def end_dummy(layout, top, end, shared):
    """The ring hole, the end channel, its Activ island and the channels on it; the island must be shared or not."""
    hole, channels, islands = row_parts(layout, top)
    dummy = channels[0 if end == "left" else -1]
    island = island_of(islands, dummy)
    on_island = [box for box in channels if box.inside(island)]
    if (len(on_island) > 1) != shared:
        raise kit.KitError(f"the {end} end channel at x {dummy.left:g} um {'stands alone' if shared else 'shares'} "
                           f"its Activ, so this case does not fit the cell")
    return hole, channels, dummy, island


def remove_row_dummy_gate(end):
    """Take away the gate of an end dummy on shared diffusion: its GatPoly, gate contact and Metal1 tie; the Activ stays."""
    def remove(layout, top, rows):
        hole, _, dummy, _ = end_dummy(layout, top, end, shared=True)
        window = db.DBox(dummy.left, hole.bottom, dummy.right, hole.top)
        removed = {}
        for name in ("GatPoly", "Cont", "Metal1"):
            delete_inside(layout, top, name, window, removed)
        return removed, f"gate of the {end} end dummy, x {dummy.left:g} to {dummy.right:g} um, Activ kept"
    return remove


def remove_row_dummy_after_break(layout, top, rows):
    """Delete the whole right end dummy, which stands on its own Activ after a diffusion break."""
    hole, _, dummy, island = end_dummy(layout, top, "right", shared=False)
    window = db.DBox(island.left, hole.bottom, hole.right, hole.top)
    removed = {}
    for name in FINGER_LAYERS:
        delete_inside(layout, top, name, window, removed)
    return removed, f"right end dummy after the break, Activ x {island.left:g} to {island.right:g} um"


def join_dummy_to_signal(layout, top, rows):
    """Close the break between the left dummy and the first signal finger, and take away the dummy's tie on that side.

    The Activ gap (and any pSD gap) between the two islands is filled, and the
    contacts and Metal1 of the dummy's inner strip, with its stub to the ring,
    are deleted, so that the dummy's drain is the signal finger's diffusion.
    """
    hole, channels, dummy, island = end_dummy(layout, top, "left", shared=False)
    _, _, islands = row_parts(layout, top)
    following = island_of(islands, channels[1])
    gap = db.DBox(island.right, max(island.bottom, following.bottom), following.left, min(island.top, following.top))
    added = {"Activ": 0, "pSD": 0}
    top.shapes(layer(layout, "Activ")).insert(gap)
    added["Activ"] = 1
    implant = db.Region(top.shapes(layer(layout, "pSD")))
    covering = [polygon.bbox().to_dtype(layout.dbu) for polygon in implant.merged().each()
                if polygon.bbox().to_dtype(layout.dbu).overlaps(island)]
    if covering:
        band_y = (min(box.bottom for box in covering), max(box.top for box in covering))
        missing = db.Region(db.DBox(gap.left, band_y[0], gap.right, band_y[1]).to_itype(layout.dbu)) - implant
        for polygon in missing.merged().each():
            top.shapes(layer(layout, "pSD")).insert(polygon)
            added["pSD"] += 1
    removed = {}
    strip = db.DBox(dummy.right, hole.bottom, island.right, island.top)
    for name in ("Cont", "Metal1"):
        delete_inside(layout, top, name, strip, removed)
    return removed, (f"left dummy's Activ joined across the {gap.width():g} um break at x {gap.left:g} um "
                     f"to the first signal finger, its inner strip's tie taken away"), added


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


# a ringed device under the array

def place_device(layout, top, device):
    """Place the flattened device cell in the middle of the array's ring hole, under its MIM cells."""
    _, _, hole = band(layout, top, "Activ")
    box = device.dbbox()
    dx = kit.dbu_to_um(kit.um_to_dbu(hole.center().x - box.center().x))
    dy = kit.dbu_to_um(kit.um_to_dbu(hole.center().y - box.center().y))
    placed = box.moved(dx, dy)
    if not placed.inside(hole):
        raise kit.KitError(f"{device.name} ({box.width():g} by {box.height():g} um) does not fit in the array's ring hole")
    mims = [polygon.bbox().to_dtype(layout.dbu) for polygon in db.Region(top.shapes(layer(layout, "MIM"))).merged().each()]
    under = [mim for mim in mims if mim.overlaps(placed)]
    if not under:
        raise kit.KitError(f"{device.name} placed at ({dx:g}, {dy:g}) um lies under no MIM cell")
    added = {name: device.shapes(layer(layout, name)).size() for name in ("Activ", "GatPoly", "Cont", "Metal1")}
    name = device.name
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(dx, dy)))
    # flattening takes the device cell away with its instance
    top.flatten(True)
    # MIM cells wholly inside the device's own ring, which an innermost-ring rule would give to that ring
    inside = sum(1 for mim in under if mim.inside(placed))
    return added, f"{name} placed at ({dx:g}, {dy:g}) um under {len(under)} MIM cells, {inside} of them wholly inside its ring"


def over_device(then=None):
    """Place the device, then break the array with `then` when one is given."""
    def damage(layout, top, rows, device):
        added, where = place_device(layout, top, device)
        removed = {}
        if then:
            removed, what = then(layout, top, rows)
            where += f"; {what}"
        return removed, where, added
    damage.removes = then is not None
    return damage


def copy_device(layout, name, params):
    """The device cell drawn by its own generator, flattened and copied into `layout`."""
    _, device = draw(name, None, params)
    device.flatten(True)
    if layout.has_cell(device.name):
        raise kit.KitError(f"the layout already holds a cell named {device.name}")
    cell = layout.create_cell(device.name)
    cell.copy_tree(device)
    return cell


# case: (cell it starts from, what is done to it, and the device placed in it with that device's parameters)
CASES = {
    "ring_segment_missing": ("diff_pair", remove_ring_side, None),
    "ring_cut_by_one_tap": ("diff_pair", cut_ring_gap, None),
    "pair_left_dummy_missing": ("diff_pair", remove_finger("left"), None),
    "pair_right_dummy_missing": ("diff_pair", remove_finger("right"), None),
    "mirror_left_dummy_missing": ("cascode_mirror", remove_finger("left"), None),
    "array_dummy_cell_missing": ("cap_array", remove_dummies("one"), None),
    "array_dummy_ring_removed": ("cap_array", remove_dummies("all"), None),
    "ring_just_closed": ("diff_pair", split_ring, None),
    "ring_unlabelled": ("guard_ring", remove_ring_label, None),
    "row_left_dummy_missing": ("ota_tail_row", remove_row_dummy_gate("left"), None),
    "row_right_dummy_missing": ("ota_tail_row", remove_row_dummy_gate("right"), None),
    "row_dummy_after_break_missing": ("ota_cascode_row", remove_row_dummy_after_break, None),
    "row_dummy_shares_signal": ("ota_cascode_row", join_dummy_to_signal, None),
    "array_over_pair": ("cap_array", over_device(), ("diff_pair", {})),
    "array_over_ring": ("cap_array", over_device(), ("guard_ring", {"size": 50.0})),
    "array_over_ring_dummy_cell_missing": ("cap_array", over_device(remove_dummies("one")), ("guard_ring", {"size": 50.0})),
}
# cases that start from a cell at the filter's sizes, which this script cannot draw (the sizing runs outside KLayout)
SIZED = {"row_left_dummy_missing", "row_right_dummy_missing", "row_dummy_after_break_missing", "row_dummy_shares_signal",
         "array_over_pair", "array_over_ring", "array_over_ring_dummy_cell_missing"}


def main(case, out, base):
    if case not in CASES:
        raise kit.KitError(f"unknown case '{case}' (known: {', '.join(CASES)})")
    if not out:
        raise kit.KitError("no output file: give -rd out=FILE.gds")
    cell_name, damage, device = CASES[case]
    if case in SIZED and not base:
        raise kit.KitError(f"{case} starts from {cell_name} at the filter's sizes: give -rd base=FILE.gds "
                           f"(python3 -m gmc_filter.primitive_params {cell_name} prints its parameters)")
    layout, top = draw(cell_name, base)
    rows = finger_rows(layout, top)
    top.flatten(True)

    if device:
        removed, where, added = damage(layout, top, rows, copy_device(layout, *device))
    else:
        removed, where, *rest = damage(layout, top, rows)
        added = rest[0] if rest else {}
    counts = ", ".join(f"{name} {count}" for name, count in removed.items()) or "none"
    report = f"shapes removed or cut: {counts}"
    if added:
        report += "; shapes added: " + ", ".join(f"{name} {count}" for name, count in added.items())
    print(f"{case}: {top.name}, {where}: {report}")
    # a placement alone removes nothing, but it must place something; every other case must remove something
    if device and not any(added.values()):
        raise kit.KitError(f"{case} placed nothing in {top.name}")
    if getattr(damage, "removes", True) and not any(removed.values()):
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
