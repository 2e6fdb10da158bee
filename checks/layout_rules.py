"""Guard rings, row dummies and capacitor dummy rings, found in a GDS from its shapes: python3 checks/layout_rules.py FILE.gds ...

R-C extraction cannot see an open guard ring or a missing dummy, so we trace
them from the drawn layers. Rings are tap bands with a hole, devices are
channels (GatPoly over Activ), each grouped by the innermost ring hole around
it, and arrays are MIM cells joined on one grid, each given the smallest ring
hole that holds the whole array. Every net is named by the texts on its metal.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from checks.cap_centroids import CheckError, read  # noqa: E402,F401
from sg13g2_primitives import kit  # noqa: E402

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


class Trace:
    """Nets of one flattened cell, with the regions that the rules look at."""

    def __init__(self, layout, top):
        rules = kit.Kit()
        top.flatten(True)
        self.layout = layout
        self.top = top
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        made = {}

        def layer(name, purpose="drawing"):
            key = f"{name}.{purpose}"
            if key not in made:
                made[key] = self.extractor.make_layer(layout.layer(*rules.layer(name, purpose)), key)
            return made[key]

        self.active = layer("Activ")
        self.poly = layer("GatPoly")
        self.contact = layer("Cont")
        self.psd = layer("pSD")
        self.nwell = layer("NWell")
        self.mim = layer("MIM")
        self.vmim = layer("Vmim")
        self.diffusion = self.active - self.poly
        self.extractor.register(self.diffusion, "diffusion")
        metals = [layer(name) for name in METALS]
        cuts = [layer(name) for name in CUTS]
        self.metal5 = metals[METALS.index("Metal5")]

        for conductor in [self.diffusion, self.poly, self.mim] + metals:
            self.extractor.connect(conductor)
        for cut in [self.contact, self.vmim] + cuts:
            self.extractor.connect(cut)
        self.extractor.connect(self.contact, self.diffusion)
        self.extractor.connect(self.contact, self.poly)
        self.extractor.connect(self.contact, metals[0])
        for lower, cut, upper in zip(metals, cuts, metals[1:]):
            self.extractor.connect(lower, cut)
            self.extractor.connect(cut, upper)
        self.extractor.connect(self.mim, self.vmim)
        self.extractor.connect(self.vmim, metals[METALS.index("TopMetal1")])
        for name, metal in zip(METALS, metals):
            texts = self.extractor.make_text_layer(layout.layer(*rules.layer(name, "text")), name + ".text")
            self.extractor.connect(metal, texts)
        self.extractor.extract_netlist()

    def net(self, region, point):
        """The net of `region` at a point in micrometres, or None."""
        return self.extractor.probe_net(region, point)

    def boxes(self, region):
        return [polygon for polygon in region.merged().each()]

    def um(self, box):
        return box.to_dtype(self.layout.dbu)


def same(first, second):
    return first is not None and second is not None and first.cluster_id == second.cluster_id


def name_of(net):
    return (net.name or "") if net is not None else ""


def place(box):
    return f"({box.center().x:.2f}, {box.center().y:.2f})"


def check(path):
    """(counts, errors) of one GDS; raises CheckError when the file holds nothing to check."""
    layout, top = read(path)
    trace = Trace(layout, top)
    cell = top.name
    errors = []

    # tap bands: Activ with contacts and no gate over it
    taps = [polygon for polygon in trace.boxes(trace.active)
            if (db.Region(polygon) & trace.poly).is_empty() and not (db.Region(polygon) & trace.contact).is_empty()]
    rings = []
    for polygon in taps:
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            edge = db.DPoint((polygon.bbox().left + 1) * layout.dbu, polygon.bbox().center().y * layout.dbu)
            rings.append({"hole": hole, "net": trace.net(trace.diffusion, edge), "box": polygon.bbox()})
    for ring in rings:
        if not name_of(ring["net"]):
            errors.append(f"{cell}: guard ring at {place(trace.um(ring['box']))} is not tied to a labelled net")

    def unclosed(box, what):
        for polygon in taps:
            if polygon.bbox().contains(box.p1) and polygon.bbox().contains(box.p2):
                return f"{cell}: guard ring is open round the {what} at {place(trace.um(box))}"
        return f"{cell}: {what} at {place(trace.um(box))} has no guard ring"

    # structures: channels grouped by the innermost ring round each, and arrays by the smallest ring round the whole array
    channels = [polygon.bbox() for polygon in (trace.active & trace.poly).merged().each()]
    mims = [polygon.bbox() for polygon in trace.boxes(trace.mim)]
    groups = {}
    loose = []
    for box in channels:
        ring = innermost(rings, box)
        if ring is None:
            loose.append(box)
        else:
            groups.setdefault(id(ring), {"ring": ring, "channels": []})["channels"].append(box)
    if loose:
        errors.append(unclosed(extent(loose), "devices"))

    counts = {"capacitor arrays": 0, "pairs": 0, "mirrors": 0, "rows": 0, "rings": len(rings)}
    for cells in arrays(mims):
        ring = innermost(rings, extent(cells))
        if ring is None:
            errors.append(unclosed(extent(cells), "capacitor array"))
            continue
        counts["capacitor arrays"] += 1
        errors += check_array(trace, cell, ring, cells)

    # more than one channel in a ring is a pair, a mirror or a row, and each of its rows needs a dummy at both ends
    for group in groups.values():
        kind = classify(trace, group["ring"], group["channels"])
        if kind:
            counts[kind + "s"] += 1
            errors += check_rows(trace, cell, group["ring"], group["channels"], kind)

    if not rings and not mims and not channels:
        raise CheckError(f"{path}: no capacitor array, pair, mirror or guard ring")
    return counts, errors


def innermost(rings, box):
    """The ring with the smallest hole that holds the whole box, or None."""
    around = [ring for ring in rings if (db.Region(box) - ring["hole"]).is_empty()]
    return min(around, key=lambda ring: ring["hole"].area()) if around else None


def extent(boxes):
    total = db.Box()
    for box in boxes:
        total += box
    return total


def arrays(mims):
    """MIM cells grouped into arrays by their grid, each array a list of boxes.

    Cells of one size are neighbours when they stand on one row (same bottom)
    one pitch apart in x, or on one column (same left) one pitch apart in y.
    The pitch in x is the least distance between two cells of that size on one
    row, the pitch in y the least on one column, both exact to the database
    unit. An array is every cell joined to another through neighbours; a cell
    with no neighbour is an array of its own.
    """
    result = []
    by_size = {}
    for box in mims:
        by_size.setdefault((box.width(), box.height()), []).append(box)
    for boxes in by_size.values():
        at = {(box.left, box.bottom): index for index, box in enumerate(boxes)}
        links = []
        for along, across in ((0, 1), (1, 0)):
            lines = {}
            for corner in at:
                lines.setdefault(corner[across], []).append(corner[along])
            steps = []
            for line in lines.values():
                line.sort()
                steps += [later - earlier for earlier, later in zip(line, line[1:])]
            if not steps:
                continue
            pitch = min(steps)
            for corner, index in at.items():
                neighbour = list(corner)
                neighbour[along] += pitch
                if tuple(neighbour) in at:
                    links.append((index, at[tuple(neighbour)]))
        result += [[boxes[index] for index in members] for members in joined(len(boxes), links)]
    return sorted(result, key=lambda cells: (extent(cells).left, extent(cells).bottom))


def joined(count, links):
    """Indices 0 to count - 1 grouped by the links (index pairs) between them, each group in ascending order."""
    parent = list(range(count))

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    for first, second in links:
        parent[root(second)] = root(first)
    groups = {}
    for index in range(count):
        groups.setdefault(root(index), []).append(index)
    return list(groups.values())


def terminals(trace, box):
    """Gate, left and right diffusion nets of one channel."""
    dbu = trace.layout.dbu
    middle = box.center().y * dbu
    gate = trace.net(trace.poly, db.DPoint(box.center().x * dbu, middle))
    left = trace.net(trace.diffusion, db.DPoint((box.left - 1) * dbu, middle))
    right = trace.net(trace.diffusion, db.DPoint((box.right + 1) * dbu, middle))
    return gate, left, right


def is_dummy(trace, ring, box):
    return all(same(net, ring["net"]) for net in terminals(trace, box))


def classify(trace, ring, channels):
    """'pair', 'mirror' or 'row' for the channels of one ring, or None for a lone channel."""
    return kind_of([terminals(trace, box) for box in channels], ring["net"])


def kind_of(nets, ring_net):
    """'pair', 'mirror' or 'row' from the (gate, left, right) nets of every channel in one ring.

    One channel is a lone device, which has no dummies to check: None. Of more
    than one, dummies (all three nets on the ring's net) are left out. Signal
    channels joined through an unlabelled diffusion net, as in a series stack,
    are one chain, and chains with the same gate nets and the same labelled
    diffusion nets are fingers of one device. Exactly two devices make a mirror
    when a gate net is also a source or drain net, and a pair when they have
    two gate nets. Every other structure is a row.
    """
    if len(nets) < 2:
        return None
    signal = [terminal for terminal in nets if not all(same(net, ring_net) for net in terminal)]
    gates = [gate.cluster_id if gate else None for gate, _, _ in signal]
    diffusions = set()
    inner = {}
    links = []
    for index, (_, left, right) in enumerate(signal):
        for net in (left, right):
            if net is None:
                continue
            diffusions.add(net.cluster_id)
            if not name_of(net):
                links.append((inner.setdefault(net.cluster_id, index), index))

    # parallel chains on the same nets are one device
    devices = set()
    for members in joined(len(signal), links):
        ends = {net.cluster_id for index in members for net in signal[index][1:] if name_of(net)}
        devices.add((frozenset(gates[index] for index in members), frozenset(ends)))

    if len(devices) == 2 and set(gates) & diffusions:
        return "mirror"
    if len(devices) == 2 and len(set(gates)) == 2:
        return "pair"
    return "row"


ROW_NAMES = {"pair": "pair row", "mirror": "mirror row", "row": "device row"}


def check_rows(trace, cell, ring, channels, kind):
    errors = []
    rows = {}
    for box in channels:
        rows.setdefault(box.bottom, []).append(box)
    for bottom, row in sorted(rows.items()):
        row.sort(key=lambda box: box.left)
        for end, box in (("left", row[0]), ("right", row[-1])):
            if not is_dummy(trace, ring, box):
                errors.append(f"{cell}: {ROW_NAMES[kind]} at y {bottom * trace.layout.dbu:.2f} has no dummy at the {end} end "
                              f"(the channel at {place(trace.um(box))} is not tied to {name_of(ring['net']) or 'the ring'})")
    return errors


def check_array(trace, cell, ring, mims):
    """The outermost rows and columns of the grid are dummy cells on the ring's net, none missing."""
    errors = []
    columns = sorted({box.center().x for box in mims})
    rows = sorted({box.center().y for box in mims})
    at = {(box.center().x, box.center().y): box for box in mims}
    dbu = trace.layout.dbu
    outer = [(x, y) for x in columns for y in rows if x in (columns[0], columns[-1]) or y in (rows[0], rows[-1])]
    if len(columns) < 3 or len(rows) < 3:
        return [f"{cell}: capacitor array at {place(trace.um(ring['box']))} has no dummy ring "
                f"({len(columns)} by {len(rows)} cells)"]

    tied = 0
    for x, y in outer:
        box = at.get((x, y))
        where = f"({x * dbu:.2f}, {y * dbu:.2f})"
        if box is None:
            errors.append(f"{cell}: dummy ring is incomplete, no cell at {where}")
            continue
        point = db.DPoint(x * dbu, y * dbu)
        plates = (trace.net(trace.mim, point), trace.net(trace.metal5, point))
        if all(same(net, ring["net"]) for net in plates):
            tied += 1
        else:
            names = " and ".join(name_of(net) or "an unlabelled net" for net in plates)
            errors.append(f"{cell}: the dummy ring cell at {where} is on {names}, so it is not on the guard-ring net "
                          f"{name_of(ring['net']) or '(unlabelled)'}")
    if tied == 0:
        return [f"{cell}: capacitor array at {place(trace.um(ring['box']))} has no dummy ring "
                f"(none of its {len(outer)} outer cells is tied to the ring)"]
    return errors


def main(paths):
    if not paths:
        print("usage: python3 checks/layout_rules.py FILE.gds ...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            counts, errors = check(path)
        except CheckError as error:
            print(f"error: {error}")
            failed = True
            continue
        summary = ", ".join(f"{count} {name if count != 1 else name[:-1]}" for name, count in counts.items())
        print(f"layout_rules: {path}: {summary}")
        for error in errors:
            print(f"error: {error}")
        failed = failed or bool(errors)
    print("layout_rules: FAIL" if failed else "layout_rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
