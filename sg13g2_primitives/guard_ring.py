"""Guard ring of substrate (ptap) or well (ntap) contacts, with Metal1 all round."""

import klayout.db as db

from sg13g2_primitives import kit, mos

KINDS = ("ptap", "ntap")
DEFAULTS = {"size": 20.0, "kind": "ptap", "w": 2.0, "l": 1.0}

# the test instance's ring net and device for each kind of ring
INSTANCE = {
    "ptap": {"name": "guard_ring", "net": "vss", "device": "nmos"},
    "ntap": {"name": "guard_ring_ntap", "net": "vdd", "device": "pmos"},
}


def ring_width(rules):
    return rules.rule("Cnt_a") + 2 * rules.rule("Cnt_c")


def add_ring(layout, cell, inner, net, kind="ptap", label=True):
    """Draw a closed ring whose inner edge is the box `inner` (micrometres); return its outer box.

    Contacts run along each side at the kit's minimum pitch, kept clear of the
    corners so that no two rows meet. The net name is placed on Metal1 as a pin
    when `label` is set.
    """
    if kind not in KINDS:
        raise kit.KitError(f"guard ring kind must be one of {', '.join(KINDS)}, not {kind!r}")
    kit.net_name("net", net)
    rules = kit.Kit()
    width = ring_width(rules)
    outer = inner.enlarged(width, width)
    band = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))

    cell.shapes(layout.layer(*rules.layer("Activ"))).insert(band)
    cell.shapes(layout.layer(*rules.layer("Metal1"))).insert(band)
    if kind == "ptap":
        implant = kit.um_to_dbu(rules.rule("pSD_c1"))
        cell.shapes(layout.layer(*rules.layer("pSD"))).insert(band.sized(implant))
    else:
        well = kit.um_to_dbu(rules.rule("NW_e"))
        hull = db.Region(outer.to_itype(layout.dbu)).sized(well)
        cell.shapes(layout.layer(*rules.layer("NWell"))).insert(hull)

    contacts = cell.shapes(layout.layer(*rules.layer("Cont")))
    size = rules.rule("Cnt_a")
    pitch = size + rules.rule("Cnt_b1")
    offset = rules.rule("Cnt_c")
    for start, stop, fixed, vertical in (
        (outer.left, outer.right, outer.bottom + offset, False),
        (outer.left, outer.right, inner.top + offset, False),
        (inner.bottom, inner.top, outer.left + offset, True),
        (inner.bottom, inner.top, inner.right + offset, True),
    ):
        clear = width + rules.rule("Cnt_b1") if vertical else offset
        length = stop - start - 2 * clear
        count = max(1, int((length + pitch - size) // pitch))
        first = start + clear + (length - (count - 1) * pitch - size) / 2
        for index in range(count):
            along = kit.dbu_to_um(kit.um_to_dbu(round(first + index * pitch, 3)))
            box = db.DBox(fixed, along, fixed + size, along + size) if vertical else \
                db.DBox(along, fixed, along + size, fixed + size)
            contacts.insert(box)

    if label:
        pin = db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + width)
        add_pin(layout, cell, "Metal1", pin, net)
    return outer


def add_pin(layout, cell, metal, box, net):
    """A pin shape and its text on the metal's pin and text purposes."""
    rules = kit.Kit()
    cell.shapes(layout.layer(*rules.layer(metal, "pin"))).insert(box)
    cell.shapes(layout.layer(*rules.layer(metal, "text"))).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))


def check(params):
    unknown = set(params) - set(DEFAULTS) - {"net"}
    if unknown:
        raise kit.KitError(f"guard_ring has no parameter {', '.join(sorted(unknown))}")
    values = dict(DEFAULTS, **params)
    if values["kind"] not in KINDS:
        raise kit.KitError(f"guard ring kind must be one of {', '.join(KINDS)}, not {values['kind']!r}")
    for name in ("size", "w", "l"):
        values[name] = kit.positive_um(name, values[name])
    expected = INSTANCE[values["kind"]]["net"]
    values["net"] = kit.net_name("net", values.get("net", expected), allowed={expected})
    if values["size"] < values["w"] + values["l"] + 6:
        raise kit.KitError(f"a {values['size']} um ring cannot hold the {values['w']} by {values['l']} um device")
    return values


def draw(layout, size, kind, net, w, l):
    """The signed-off instance: a ring of inner size `size` around one transistor whose body it ties."""
    instance = INSTANCE[kind]
    top = layout.create_cell(instance["name"])
    device = mos.transistor(layout, instance["device"], w, l)
    device_box = device.cell.dbbox()
    dx = round(-device_box.center().x, 3)
    dy = round(-device_box.center().y, 3)
    top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(dx, dy)))

    half = size / 2
    add_ring(layout, top, db.DBox(-half, -half, half, half), net, kind)

    # each terminal is brought out on a Metal1 pin above its own strip
    for name, box in device.terminals.items():
        add_pin(layout, top, "Metal1", box.moved(dx, dy), name)
    return top


def schematic(size, kind, net, w, l):
    instance = INSTANCE[kind]
    return (
        f"* {instance['name']}: {size:g} um {kind} ring tied to {net} around one {instance['device'].upper()}\n"
        f".subckt {instance['name']} d g s {net}\n"
        + mos.spice_line("XM1", "d", "g", "s", net, instance["device"], w, l)
        + ".ends\n"
    )
