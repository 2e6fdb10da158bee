"""Straight and L-shaped wires, via stacks and rails on Metal1 to Metal4, refusing any short between nets."""

import klayout.db as db

from sg13g2_primitives import kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}


class RouteError(kit.KitError):
    pass


class Router:
    """Draws wires into one cell and keeps, for each metal, the shapes of every net.

    Shapes that are already there (device terminals, a ring) are claimed for
    their nets first, so that a wire touching another net's shape is refused
    before it is drawn.
    """

    def __init__(self, layout, cell, rules=None):
        self.layout = layout
        self.cell = cell
        self.rules = rules or kit.Kit()
        self.nets = {metal: {} for metal in METALS}

    # layers

    def metal(self, name):
        if name not in METALS:
            raise RouteError(f"the router draws on {', '.join(METALS)}, not {name!r}")
        return name

    def width(self, metal):
        """The default wire width: the width that holds a via with its end enclosure on both sides."""
        self.metal(metal)
        cut = self.rules.rule("V1_a")
        enclosure = self.rules.rule("V1_c1") if metal == "Metal1" else self.rules.rule("Vn_c1")
        return snap(max(cut + 2 * enclosure, self.rules.rule("M1_a" if metal == "Metal1" else "Mn_a")) + 0.01)

    # nets

    def claim(self, net, metal, box):
        """Record a shape that is already in the cell (micrometres) as part of `net`."""
        kit.net_name("net", net)
        self._check(net, metal, box)
        self.nets[metal].setdefault(net, db.Region()).insert(box.to_itype(self.layout.dbu))

    def _check(self, net, metal, box):
        self.metal(metal)
        shape = db.Region(box.to_itype(self.layout.dbu))
        for other, region in self.nets[metal].items():
            if other != net and not (region & shape.sized(1)).is_empty():
                raise RouteError(f"a {metal} shape of {net} at {box} would short {other}")

    def draw(self, net, metal, box):
        self.claim(net, metal, box)
        self.cell.shapes(self.layout.layer(*self.rules.layer(metal))).insert(box)
        return box

    # wires

    def wire(self, net, metal, start, end, width=None):
        """A straight wire between two points of one line, its ends covered by half its width."""
        width = width or self.width(metal)
        (x1, y1), (x2, y2) = start, end
        if x1 != x2 and y1 != y2:
            raise RouteError(f"a straight wire runs along x or y, not from {start} to {end}")
        half = width / 2
        box = db.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        return self.draw(net, metal, box)

    def l_wire(self, net, first, second, start, end, corner="xy"):
        """Two wires joined at a corner: along x on `first` then along y on `second`, or
        the other way round for corner 'yx'. A via stack joins them when the metals differ."""
        (x1, y1), (x2, y2) = start, end
        if corner not in ("xy", "yx"):
            raise RouteError(f"corner must be 'xy' or 'yx', not {corner!r}")
        bend = (x2, y1) if corner == "xy" else (x1, y2)
        self.wire(net, first, start, bend)
        self.wire(net, second, bend, end)
        if first != second:
            self.via_stack(net, first, second, bend)

    def via_stack(self, net, bottom, top, point):
        """Cuts from `bottom` up to `top` at `point`, each with a square landing on both metals."""
        low, high = METALS.index(self.metal(bottom)), METALS.index(self.metal(top))
        if low >= high:
            raise RouteError(f"a via stack goes up from {bottom} to a higher metal, not to {top}")
        x, y = point
        for lower, upper in zip(METALS[low:high], METALS[low + 1:high + 1]):
            cut_layer = VIAS[lower, upper]
            cut = self.rules.rule("V1_a" if cut_layer == "Via1" else "Vn_a")
            for metal in (lower, upper):
                half = self.width(metal) / 2
                self.draw(net, metal, db.DBox(x - half, y - half, x + half, y + half))
            self.cell.shapes(self.layout.layer(*self.rules.layer(cut_layer))).insert(
                db.DBox(x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2))

    def rail(self, net, metal, left, right, y, width):
        """A horizontal rail of the given width from x = left to x = right."""
        if right <= left or width <= 0:
            raise RouteError(f"a rail needs left < right and a positive width, not {left}, {right}, {width}")
        return self.draw(net, metal, db.DBox(left, y - width / 2, right, y + width / 2))

    def pin(self, net, metal, box):
        """A pin and its text on a shape of `net` that is already drawn."""
        region = self.nets[self.metal(metal)].get(net)
        shape = db.Region(box.to_itype(self.layout.dbu))
        if region is None or not (shape - region).is_empty():
            raise RouteError(f"the {metal} pin of {net} at {box} is not inside a drawn shape of {net}")
        self.cell.shapes(self.layout.layer(*self.rules.layer(metal, "pin"))).insert(box)
        self.cell.shapes(self.layout.layer(*self.rules.layer(metal, "text"))).insert(
            db.DText(net, db.DTrans(box.center().x, box.center().y)))


def snap(value, grid=0.005):
    """Up to the next multiple of the drawing grid, in micrometres."""
    steps = -(-round(value / grid, 6) // 1)
    return kit.dbu_to_um(kit.um_to_dbu(round(steps * grid, 3)))
