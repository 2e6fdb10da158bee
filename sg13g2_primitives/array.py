"""Rows of one-finger transistors inside a guard ring, every net on its own Metal2 track.

Each row has the source and drain tracks below it and the gate tracks above
it. A Metal1 stub runs from each terminal to its net's track. A net with
tracks in several places, and every port, has a Metal3 spine left of the rows
that joins its tracks and carries its pin. Dummies tie every terminal to the
ring's net, whose tracks reach the ring on both sides.
"""

from dataclasses import dataclass, field

import klayout.db as db

from sg13g2_primitives import guard_ring, kit, mos, place
from sg13g2_primitives.route import Router

RING = {"nmos": ("ptap", "vss"), "pmos": ("ntap", "vdd")}
STUB_WIDTH = 0.31
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
SPINE_PITCH = 0.6
# wide enough that the pSD of neighbouring PMOS fingers keeps its spacing
DEVICE_GAP = 0.7
TRACK_CLEARANCE = 0.4
RING_MARGIN = 1.0
# a wire that holds one via only is drawn this long, for the minimum metal area
MIN_LENGTH = 0.4


@dataclass
class Row:
    """One row of fingers of the same size; a slot is None for a dummy, else its s, g and d nets."""
    w: float
    l: float
    slots: list
    names: list = field(default_factory=list)


def fingers(rows, nets, series):
    """Slot nets of every row of a placer pattern.

    `nets[device]` gives the device's s, g and d nets; `series[device]` its
    segments in series, whose inner nodes are named DEVICE_1, DEVICE_2 and so on.
    """
    segment_of = {device: place.segments(rows, device, series.get(device, 1)) for device in nets}
    result = []
    for row_index, row in enumerate(rows):
        slots = []
        for column, device in enumerate(row):
            if device == place.DUMMY:
                slots.append(None)
                continue
            count = series.get(device, 1)
            segment = segment_of[device][row_index, column]
            source = nets[device]["s"] if segment == 0 else f"{device}_{segment}"
            drain = nets[device]["d"] if segment == count - 1 else f"{device}_{segment + 1}"
            slots.append({"s": source, "g": nets[device]["g"], "d": drain})
        result.append(slots)
    return result


def chain_lines(prefix, device, nets, body, kind, w, l, fingers, series):
    """Reference-schematic lines of one device: parallel chains of `series` fingers, inner nodes DEVICE_1 and on."""
    lines = []
    for chain in range(fingers // series):
        for segment in range(series):
            source = nets["s"] if segment == 0 else f"{device}_{segment}"
            drain = nets["d"] if segment == series - 1 else f"{device}_{segment + 1}"
            lines.append(mos.spice_line(f"{prefix}{chain + 1}_{segment + 1}", drain, nets["g"], source, body, kind, w, l))
    return lines


def draw(layout, name, kind, rows, ports):
    """The cell `name`: `rows` (bottom first) in a ring of the kind's body net, pins on `ports`."""
    ring_kind, body = RING[kind]
    rules = kit.Kit()
    top = layout.create_cell(name)
    router = Router(layout, top, rules)
    devices = {}

    def make(w, l):
        if (w, l) not in devices:
            devices[w, l] = mos.transistor(layout, kind, w, l)
        return devices[w, l]

    tracks = {}      # (row, side, net) -> track y
    taps = {}        # (row, side, net) -> x of every via onto the track
    y = 0.0
    for row_index, row in enumerate(rows):
        below = sorted({slot[key] for slot in row.slots if slot for key in "sd"} | ({body} if None in row.slots else set()))
        above = sorted({slot["g"] for slot in row.slots if slot} | ({body} if None in row.slots else set()))
        for index, net in enumerate(below):
            tracks[row_index, "below", net] = round(y + TRACK_WIDTH / 2 + index * TRACK_PITCH, 3)
        device_y = round(y + len(below) * TRACK_PITCH + TRACK_CLEARANCE, 3)
        pad_top = device_y + make(row.w, row.l).terminals["g"].top
        first_above = round(pad_top + TRACK_CLEARANCE + TRACK_WIDTH / 2, 3)
        for index, net in enumerate(above):
            tracks[row_index, "above", net] = round(first_above + index * TRACK_PITCH, 3)
        y = round(first_above + (len(above) - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + TRACK_PITCH - TRACK_WIDTH, 3)

        device = make(row.w, row.l)
        pitch = round(device_width(device) + DEVICE_GAP, 3)
        labels = [place.DUMMY if slot is None else "finger" for slot in row.slots]
        placed = place.place_row(layout, top, labels, lambda _: device, pitch, device_y)
        for slot, (finger, dx, dy) in zip(row.slots, placed):
            nets = slot or {"s": body, "g": body, "d": body}
            for terminal, box in finger.terminals.items():
                box = box.moved(dx, dy)
                router.claim(nets[terminal], "Metal1", box)
                side = "above" if terminal == "g" else "below"
                track_y = tracks[row_index, side, nets[terminal]]
                x = round(box.center().x, 3)
                half = STUB_WIDTH / 2
                if side == "below":
                    stub = db.DBox(x - half, track_y - half, x + half, box.bottom + 0.2)
                else:
                    stub = db.DBox(x - half, box.top - 0.1, x + half, track_y + half)
                router.draw(nets[terminal], "Metal1", stub)
                router.via_stack(nets[terminal], "Metal1", "Metal2", (x, track_y))
                taps.setdefault((row_index, side, nets[terminal]), []).append(x)

    # spines for nets in several places and for ports
    content = top.dbbox()
    places_of = {}
    for (row_index, side, net) in tracks:
        places_of.setdefault(net, []).append((row_index, side))
    spined = sorted(net for net in places_of if net != body and (len(places_of[net]) > 1 or net in ports))
    spine_x = {net: round(content.left - SPINE_PITCH - index * SPINE_PITCH, 3) for index, net in enumerate(spined)}

    for key, track_y in tracks.items():
        net = key[2]
        if net == body:
            continue
        xs = taps[key] + ([spine_x[net]] if net in spine_x else [])
        router.wire(net, "Metal2", (min(xs), track_y), (max(max(xs), min(xs) + MIN_LENGTH), track_y), TRACK_WIDTH)
        if net in spine_x:
            router.via_stack(net, "Metal2", "Metal3", (spine_x[net], track_y))

    for net, x in spine_x.items():
        ys = [tracks[row_index, side, net] for row_index, side in places_of[net]]
        router.wire(net, "Metal3", (x, min(ys)), (x, max(max(ys), min(ys) + MIN_LENGTH)), TRACK_WIDTH)
        if net in ports:
            half = TRACK_WIDTH / 2
            top_y = max(ys)
            router.pin(net, "Metal3", db.DBox(x - half, top_y - half, x + half, top_y + half))

    # ring, and the body tracks across it
    content = top.dbbox()
    inner = db.DBox(content.left - RING_MARGIN, content.bottom - RING_MARGIN,
                    content.right + RING_MARGIN, content.top + RING_MARGIN)
    inner = db.DBox(*(kit.dbu_to_um(kit.um_to_dbu(round(value, 3))) for value in (inner.left, inner.bottom, inner.right, inner.top)))
    outer = guard_ring.add_ring(layout, top, inner, body, ring_kind)
    width = guard_ring.ring_width(rules)
    for side in (db.DBox(outer.left, outer.bottom, outer.right, inner.bottom), db.DBox(outer.left, inner.top, outer.right, outer.top),
                 db.DBox(outer.left, inner.bottom, inner.left, inner.top), db.DBox(inner.right, inner.bottom, outer.right, inner.top)):
        router.claim(body, "Metal1", side)
    for key, track_y in tracks.items():
        if key[2] != body:
            continue
        left, right = round(outer.left + width / 2, 3), round(outer.right - width / 2, 3)
        router.wire(body, "Metal2", (left, track_y), (right, track_y), TRACK_WIDTH)
        for x in (left, right):
            router.via_stack(body, "Metal1", "Metal2", (x, track_y))
    return top


def device_width(device):
    """Width of the device's diffusion, which sets the slot pitch with the gap between devices."""
    active = device.cell.layout().layer(*kit.Kit().layer("Activ"))
    return kit.dbu_to_um(db.Region(device.cell.begin_shapes_rec(active)).bbox().width())
