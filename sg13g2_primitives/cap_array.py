"""Unit MIM capacitor array: 4 by 4 active cells in a ring of dummies, inside a ptap guard ring."""

import math

import klayout.db as db

from sg13g2_primitives import kit
from sg13g2_primitives.guard_ring import add_pin, add_ring

CAPACITORS = {"c1a": 3, "c1b": 3, "c2a": 3, "c2b": 3, "c3a": 2, "c3b": 2}
PORTS = tuple(CAPACITORS) + ("vss",)

# Rows from top to bottom. Every a cell has its b cell at the mirror place about
# the vertical centre line; c3 sits at the centre, c1 and c2 are 1/6 pitch off.
PLACEMENT = (
    ("c2b", "c1a", "c1b", "c2a"),
    ("c2a", "c3b", "c3a", "c2b"),
    ("c1a", "c3a", "c3b", "c1b"),
    ("c1b", "c2a", "c2b", "c1a"),
)

# Each capacitor leaves the array on one edge, its halves on the same edge, and
# the buses nearest the array come first. Of the orders we extracted, this one
# left C1a against C3a closest to 3/2; others were more than 0.5 % off.
EDGES = {"top": ("c3a", "c3b", "c2a", "c2b"), "bottom": ("c1a", "c1b")}

DEFAULTS = {"unit": 15.0, "net": "vss", "placement": PLACEMENT}
SIZE = len(PLACEMENT)


def check(params):
    unknown = set(params) - set(DEFAULTS)
    if unknown:
        raise kit.KitError(f"cap_array has no parameter {', '.join(sorted(unknown))}")
    values = dict(DEFAULTS, **params)
    values["unit"] = kit.positive_um("unit", values["unit"])
    rules = kit.Kit()
    if values["unit"] < rules.rule("Mim_a"):
        raise kit.KitError(f"unit {values['unit']} um is below the MIM width of {rules.rule('Mim_a')} um")
    if values["unit"] ** 2 > rules.rule("Mim_g"):
        raise kit.KitError(f"unit {values['unit']} um gives a MIM larger than {rules.rule('Mim_g')} um2")
    kit.net_name("net", values["net"], allowed={"vss"})
    values["placement"] = check_placement(values["placement"])
    return values


def check_placement(placement):
    """A 4 by 4 grid of capacitor names, rows from top to bottom, each capacitor its own count."""
    if not isinstance(placement, (list, tuple)) or len(placement) != SIZE:
        raise kit.KitError(f"placement must be {SIZE} rows of {SIZE} capacitor names, not {placement!r}")
    rows = []
    for row in placement:
        if not isinstance(row, (list, tuple)) or len(row) != SIZE:
            raise kit.KitError(f"placement row {row!r} does not hold {SIZE} capacitor names")
        rows.append(tuple(kit.net_name("placement", name, allowed=set(CAPACITORS)) for name in row))
    for name, count in CAPACITORS.items():
        placed = sum(row.count(name) for row in rows)
        if placed != count:
            raise kit.KitError(f"placement holds {placed} cells of {name}, not {count}")
    return tuple(rows)


class Geometry:
    """Pitch, plate sizes and track slots, all in micrometres, from the kit's rules."""

    def __init__(self, layout, unit, rules):
        self.unit = unit
        self.rules = rules
        self.grid = rules.rule("grid")
        self.cell = kit.pcell(layout, "cmim", w=kit.um_to_spice(unit), l=kit.um_to_spice(unit))
        top_metal = db.Region(self.cell.begin_shapes_rec(layout.layer(*rules.layer("TopMetal1"))))
        plate = top_metal.bbox().to_dtype(layout.dbu)
        self.plate_margin = -plate.left

        self.track_width = max(rules.rule("TM2_a"), rules.rule("TV2_a") + 2 * rules.rule("TV2_d"))
        self.bus_width = max(rules.rule("TM1_a"), rules.rule("TV2_a") + 2 * rules.rule("TV2_c"))
        self.track_pitch = self.track_width + rules.rule("TM2_b")

        # Plates of neighbouring cells keep the TopMetal1 space, and a column holds
        # one track for each of its cells.
        pitch = max(plate.width() + rules.rule("TM1_b"),
                    unit + rules.rule("Mim_b"),
                    SIZE * self.track_pitch)
        # an even number of grid steps puts every cell centre on the grid
        self.pitch = self.snap(2 * self.grid * math.ceil(pitch / (2 * self.grid) - 1e-9))

        # outermost track centre over a column
        self.slot_reach = min(plate.width() / 2 - rules.rule("TV2_c") - rules.rule("TV2_a") / 2,
                              (self.pitch - rules.rule("TM2_b") - self.track_width) / 2)
        if 2 * self.slot_reach < (SIZE - 1) * self.track_pitch:
            raise kit.KitError(f"a {unit} um unit is too narrow for {SIZE} TopMetal2 tracks")

        # dummy top plates reach the Metal5 sheet through TopVia1 outside the MIM
        self.tie_via = rules.rule("TV1_a")
        self.tie_start = rules.rule("Mim_c")
        self.tie_reach = self.tie_start + self.tie_via + rules.rule("TV1_d")
        self.sheet_margin = self.snap(self.grid * math.ceil((self.tie_reach + rules.rule("TV1_c")) / self.grid - 1e-9))

    def snap(self, value):
        return snap(value, self.grid)

    def centre(self, column, row):
        """Centre of grid cell (column, row) of the 6 by 6 grid; row 0 is at the top."""
        half = (SIZE + 1) / 2
        return db.DPoint(self.snap((column - half) * self.pitch), self.snap((half - row) * self.pitch))


def snap(value, grid):
    """Nearest point of the drawing grid, rounded alike on both sides of zero."""
    steps = math.copysign(math.floor(abs(value) / grid + 0.5), value)
    return kit.dbu_to_um(kit.um_to_dbu(round(steps * grid, 3)))


def slots(column_cells, edges_of):
    """Track slot of each active cell of one column, so that no two tracks of a slot overlap.

    column_cells is a list of (row, net); a track runs from its cell to the array's
    edge on the side where its net leaves.
    """
    spans = []
    for row, net in column_cells:
        spans.append((row, (0, row) if edges_of[net] == "top" else (row, SIZE + 1)))
    used = []
    slot_of = {}
    for row, (low, high) in sorted(spans, key=lambda item: (item[1][1] - item[1][0], item[0]), reverse=True):
        for index, taken in enumerate(used):
            if all(high < other_low or low > other_high for other_low, other_high in taken):
                taken.append((low, high))
                slot_of[row] = index
                break
        else:
            used.append([(low, high)])
            slot_of[row] = len(used) - 1
    return slot_of, len(used)


def centroids(placement, pitch):
    """Centroid of each capacitor from the array centre, in micrometres."""
    result = {}
    half = (SIZE - 1) / 2
    for name in CAPACITORS:
        cells = [(column - half, half - row) for row, names in enumerate(placement)
                 for column, placed in enumerate(names) if placed == name]
        result[name] = (sum(x for x, _ in cells) / len(cells) * pitch,
                        sum(y for _, y in cells) / len(cells) * pitch)
    return result


def draw(layout, unit, net, placement):
    rules = kit.Kit()
    geometry = Geometry(layout, unit, rules)
    top = layout.create_cell("cap_array")
    layer = {name: layout.layer(*rules.layer(name)) for name in
             ("Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")}
    half_unit = unit / 2
    grid = SIZE + 2

    # cells
    mims = {}
    for row in range(grid):
        for column in range(grid):
            centre = geometry.centre(column, row)
            origin = db.DTrans(geometry.snap(centre.x - half_unit), geometry.snap(centre.y - half_unit))
            top.insert(db.DCellInstArray(geometry.cell.cell_index(), origin))
            mims[column, row] = db.DBox(centre.x - half_unit, centre.y - half_unit,
                                        centre.x + half_unit, centre.y + half_unit)

    # common bottom plate
    array = db.DBox()
    for box in mims.values():
        array += box
    sheet = array.enlarged(geometry.sheet_margin, geometry.sheet_margin)
    top.shapes(layer["Metal5"]).insert(sheet)

    # dummy top plates tied down to the sheet on each outward side
    for (column, row), box in mims.items():
        if 0 < column < grid - 1 and 0 < row < grid - 1:
            continue
        sides = []
        if row == 0:
            sides.append((0, 1))
        if row == grid - 1:
            sides.append((0, -1))
        if column == 0:
            sides.append((-1, 0))
        if column == grid - 1:
            sides.append((1, 0))
        for side in sides:
            tie_dummy(top, layer, geometry, box, side)

    # sheet down to the ring's Metal1
    outer = add_ring(layout, top, sheet, net, "ptap")
    add_sheet_vias(layout, top, geometry, sheet)

    # tracks and buses
    edges_of = {name: edge for edge, names in EDGES.items() for name in names}
    tracks = {name: [] for name in CAPACITORS}
    for column in range(SIZE):
        cells = [(row, placement[row][column]) for row in range(SIZE)]
        slot_of, count = slots(cells, edges_of)
        # right-hand slots are mirrored, so that the b wiring is the a wiring reflected
        mirror = -1 if column >= SIZE / 2 else 1
        for row, name in cells:
            offset = 0.0 if count == 1 else -geometry.slot_reach + 2 * geometry.slot_reach * slot_of[row] / (count - 1)
            centre = geometry.centre(column + 1, row + 1)
            tracks[name].append((geometry.snap(centre.x + mirror * offset), centre.y))

    bus_pitch = geometry.bus_width + 2 * rules.rule("TM1_b")
    first = {
        "top": max(outer.top, sheet.top) + rules.rule("TM1_b"),
        "bottom": min(outer.bottom, sheet.bottom) - rules.rule("TM1_b"),
    }
    for edge, names in EDGES.items():
        sign = 1 if edge == "top" else -1
        for index, name in enumerate(names):
            bus_y = geometry.snap(first[edge] + sign * (index * bus_pitch + geometry.bus_width / 2))
            draw_net(layout, top, layer, geometry, name, tracks[name], bus_y)

    report = [f"cap_array: pitch {geometry.pitch:g} um, unit {unit:g} um, "
              f"ring {outer.width():g} by {outer.height():g} um, cell {top.dbbox().width():g} by {top.dbbox().height():g} um"]
    for name, (dx, dy) in centroids(placement, geometry.pitch).items():
        report.append(f"  {name} centroid offset x {dx:+.3f} um ({dx / geometry.pitch:+.3f} pitch), "
                      f"y {dy:+.3f} um ({dy / geometry.pitch:+.3f} pitch)")
    for line in report:
        print(line)
    return top


def tie_dummy(top, layer, geometry, box, side):
    """A TopMetal1 tab along one outer side of a dummy plate, with a row of TopVia1 onto Metal5."""
    rules = geometry.rules
    dx, dy = side
    plate = box.enlarged(geometry.plate_margin, geometry.plate_margin)
    via = geometry.tie_via
    pitch = via + rules.rule("TV1_b")
    span = geometry.unit + 2 * geometry.plate_margin
    count = int((span - 2 * rules.rule("TV1_d") - via) // pitch) + 1
    first = (span - (count - 1) * pitch - via) / 2
    if dy:
        edge = box.top if dy > 0 else box.bottom
        near, far = edge + dy * geometry.plate_margin, edge + dy * geometry.tie_reach
        top.shapes(layer["TopMetal1"]).insert(db.DBox(plate.left, min(near, far), plate.right, max(near, far)))
        start = edge + dy * geometry.tie_start
        for index in range(count):
            left = geometry.snap(plate.left + first + index * pitch)
            low = geometry.snap(min(start, start + dy * via))
            top.shapes(layer["TopVia1"]).insert(db.DBox(left, low, left + via, low + via))
    else:
        edge = box.right if dx > 0 else box.left
        near, far = edge + dx * geometry.plate_margin, edge + dx * geometry.tie_reach
        top.shapes(layer["TopMetal1"]).insert(db.DBox(min(near, far), plate.bottom, max(near, far), plate.top))
        start = edge + dx * geometry.tie_start
        for index in range(count):
            bottom = geometry.snap(plate.bottom + first + index * pitch)
            low = geometry.snap(min(start, start + dx * via))
            top.shapes(layer["TopVia1"]).insert(db.DBox(low, bottom, low + via, bottom + via))


def add_sheet_vias(layout, top, geometry, sheet):
    """Metal1 to Metal5 stacks just inside the ring, one at every cell pitch on each side."""
    stack = kit.pcell(layout, "via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    metal1 = db.Region(stack.begin_shapes_rec(layout.layer(*geometry.rules.layer("Metal1")))).bbox().to_dtype(layout.dbu)
    inset_x = geometry.snap(metal1.right)
    inset_y = geometry.snap(metal1.top)
    for index in range(SIZE + 2):
        along = geometry.centre(index, index)
        for x, y in ((along.x, sheet.top - inset_y), (along.x, sheet.bottom + inset_y),
                     (sheet.left + inset_x, along.y), (sheet.right - inset_x, along.y)):
            top.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(geometry.snap(x), geometry.snap(y))))


def draw_net(layout, top, layer, geometry, name, points, bus_y):
    """TopMetal2 tracks from each cell of a net to its TopMetal1 bus, and the bus's pin."""
    rules = geometry.rules
    via = rules.rule("TV2_a")
    reach = via / 2 + rules.rule("TV2_d")
    half_track = geometry.track_width / 2
    for x, y in points:
        for via_y in (y, bus_y):
            top.shapes(layer["TopVia2"]).insert(db.DBox(x - via / 2, via_y - via / 2, x + via / 2, via_y + via / 2))
        low, high = min(y, bus_y) - reach, max(y, bus_y) + reach
        top.shapes(layer["TopMetal2"]).insert(db.DBox(x - half_track, low, x + half_track, high))

    left = min(x for x, _ in points) - half_track
    right = max(x for x, _ in points) + half_track
    half_bus = geometry.bus_width / 2
    bus = db.DBox(left, bus_y - half_bus, right, bus_y + half_bus)
    top.shapes(layer["TopMetal1"]).insert(bus)

    # pin at the end away from the centre line
    if abs(left) >= abs(right):
        pin = db.DBox(left, bus.bottom, left + geometry.bus_width, bus.top)
    else:
        pin = db.DBox(right - geometry.bus_width, bus.bottom, right, bus.top)
    add_pin(layout, top, "TopMetal1", pin, name)


def schematic(unit, net, placement):
    size = kit.um_to_spice(unit)
    lines = [f"* cap_array: {SIZE} by {SIZE} {unit:g} um MIM cells, dummies and bottom plates on {net}\n",
             f".subckt cap_array {' '.join(CAPACITORS)} {net}\n"]
    for name, count in CAPACITORS.items():
        for index in range(count):
            lines.append(f"XC{name[1:]}_{index + 1} {name} {net} cap_cmim w={size} l={size}\n")
    lines.append(".ends\n")
    return "".join(lines)
