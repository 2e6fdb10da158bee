"""An SG13_dev transistor with its gate contacted on Metal1."""

from dataclasses import dataclass

import klayout.db as db

from sg13g2_primitives import kit

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclass
class Device:
    cell: db.Cell
    kind: str
    w: float
    l: float
    terminals: dict


def check(kind, w, l):
    if kind not in MODELS:
        raise kit.KitError(f"transistor kind must be one of {', '.join(MODELS)}, not {kind!r}")
    return kit.positive_um("w", w), kit.positive_um("l", l)


def gate_pad(rules):
    """Side of the square Metal1 pad over a gate contact, of the least Metal1 area."""
    return kit.dbu_to_um(kit.um_to_dbu(round(rules.rule("M1_d") ** 0.5 + 0.06, 2)))


def gate_contact_y(rules, w):
    """Height of the gate contact's centre above the bottom of a channel of width w."""
    return round(w + rules.rule("M1_b") + gate_pad(rules) / 2 + 0.05, 3)


def transistor(layout, kind, w, l, name=None):
    """A one-finger device whose gate poly runs up to a GatPoly to Metal1 via above the channel.

    The cell keeps the PCell's source (left) and drain (right) Metal1 strips and
    adds the gate contact. The returned terminals are Metal1 boxes in micrometres.
    """
    w, l = check(kind, w, l)
    rules = kit.Kit()
    device = kit.pcell(layout, kind, w=kit.um_to_spice(w), l=kit.um_to_spice(l), ng="1")
    cell = layout.create_cell(name or f"{kind}_w{w:g}_l{l:g}".replace(".", "p"))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    poly = layout.layer(*rules.layer("GatPoly"))
    gate_box = db.Region(device.begin_shapes_rec(poly)).bbox().to_dtype(layout.dbu)

    # The via's own Metal1 is below the minimum Metal1 area, so a square pad of
    # that area is added; the pad keeps the Metal1 spacing from the source and
    # drain strips, which end at the channel's edge.
    pad = gate_pad(rules)
    via_y = gate_contact_y(rules, w)
    via = kit.pcell(layout, "via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    via_x = round((gate_box.left + gate_box.right) / 2, 3)
    cell.insert(db.DCellInstArray(via.cell_index(), db.DTrans(via_x, via_y)))
    via_poly = db.Region(via.begin_shapes_rec(poly)).bbox().to_dtype(layout.dbu)
    cell.shapes(poly).insert(db.DBox(gate_box.left, gate_box.top - 0.01, gate_box.right, via_y + via_poly.top))

    metal1 = layout.layer(*rules.layer("Metal1"))
    strips = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in db.Region(device.begin_shapes_rec(metal1)).merged().each()),
                    key=lambda box: box.left)
    via_metal = db.DBox(via_x - pad / 2, via_y - pad / 2, via_x + pad / 2, via_y + pad / 2)
    cell.shapes(metal1).insert(via_metal)
    return Device(cell, kind, w, l, {"s": strips[0], "d": strips[-1], "g": via_metal})


def spice_line(name, drain, gate, source, body, kind, w, l):
    return f"{name} {drain} {gate} {source} {body} {MODELS[kind]} w={kit.um_to_spice(w)} l={kit.um_to_spice(l)} ng=1\n"
