"""Centroid of every capacitor of a cap_array GDS, traced from the drawn shapes: python3 checks/cap_centroids.py FILE.gds"""

import os
import re
import sys
from collections import Counter

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sg13g2_primitives import kit  # noqa: E402

CAPACITOR = re.compile(r"(c\d+)([ab])")
CONDUCTORS = (("MIM", "drawing"), ("Vmim", "drawing"), ("TopMetal1", "drawing"),
              ("TopVia2", "drawing"), ("TopMetal2", "drawing"))


class CheckError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path}: the file is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def trace(path):
    """MIM boxes of each labelled net, in micrometres, and the boxes of every MIM in the file."""
    layout, top = read(path)
    rules = kit.Kit()
    top.flatten(True)

    # MIM -> Vmim -> TopMetal1 -> TopVia2 -> TopMetal2, named by the TopMetal1 texts
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [extractor.make_layer(layout.layer(*rules.layer(name, purpose)), name) for name, purpose in CONDUCTORS]
    for layer in layers:
        extractor.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        extractor.connect(lower, upper)
    texts = extractor.make_text_layer(layout.layer(*rules.layer("TopMetal1", "text")), "TopMetal1_text")
    extractor.connect(layers[2], texts)
    extractor.extract_netlist()

    mim = layers[0]
    every = [polygon.bbox().to_dtype(layout.dbu)
             for polygon in db.Region(top.begin_shapes_rec(layout.layer(*rules.layer("MIM")))).merged().each()]
    if not every:
        raise CheckError(f"{path}: the layout holds no MIM")

    nets = {}
    circuit = extractor.netlist().circuit_by_name(top.name)
    for net in circuit.each_net():
        name = net.name or ""
        boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in extractor.shapes_of_net(net, mim, True).each()]
        if boxes and name:
            nets.setdefault(name, []).extend(boxes)
    return nets, every


def centroids(path):
    """Offset of each capacitor's centroid from the array centre: {net: (dx_um, dy_um, dx_pitch, dy_pitch)}."""
    nets, every = trace(path)
    array = db.DBox()
    for box in every:
        array += box
    centre = array.center()
    columns = sorted({round(box.center().x, 3) for box in every})
    steps = [round(right - left, 2) for left, right in zip(columns, columns[1:])]
    if not steps:
        raise CheckError(f"{path}: the MIM cells do not form an array")
    # the commonest step, so that one cell off its place does not set the pitch
    pitch = Counter(steps).most_common(1)[0][0]

    result = {}
    for name, boxes in sorted(nets.items()):
        x = sum(box.center().x for box in boxes) / len(boxes) - centre.x
        y = sum(box.center().y for box in boxes) / len(boxes) - centre.y
        result[name] = (round(x, 4), round(y, 4), round(x / pitch, 4), round(y / pitch, 4))
    return result, nets, centre, pitch


def check(path):
    """Centroids of a cap_array GDS; raises CheckError naming every fault found."""
    result, nets, centre, pitch = centroids(path)
    errors = []
    capacitors = {}
    for name in result:
        match = CAPACITOR.fullmatch(name)
        if match:
            capacitors.setdefault(match.group(1), {})[match.group(2)] = name
        elif "," in name:
            errors.append(f"MIM cells of {name.replace(',', ' and ')} are joined")
    if not capacitors:
        errors.append(f"{path}: no MIM cell is wired to a labelled capacitor pin")

    limit = pitch / 6 + 0.0005
    for name in sorted(n for n in result if CAPACITOR.fullmatch(n)):
        dx, dy, _, _ = result[name]
        if abs(dx) > limit or abs(dy) > limit:
            errors.append(f"{name}: centroid {dx:+.3f}, {dy:+.3f} um is more than 1/6 pitch ({pitch / 6:.3f} um) off the centre")

    for base, halves in sorted(capacitors.items()):
        if set(halves) != {"a", "b"}:
            errors.append(f"{base}: only the {''.join(halves)} half has MIM cells")
            continue
        left = sorted((round(2 * centre.x - box.center().x, 3), round(box.center().y, 3)) for box in nets[halves["a"]])
        right = sorted((round(box.center().x, 3), round(box.center().y, 3)) for box in nets[halves["b"]])
        if left != right:
            errors.append(f"{base}: the cells of {halves['a']} and {halves['b']} are not mirror images about the centre line")

    if errors:
        raise CheckError("\n".join(errors))
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: python3 checks/cap_centroids.py FILE.gds", file=sys.stderr)
        return 2
    try:
        result = check(argv[0])
    except (CheckError, kit.KitError) as error:
        print(f"cap_centroids: FAIL\n{error}", file=sys.stderr)
        return 1
    for name, (dx, dy, px, py) in result.items():
        print(f"{name}: x {dx:+.3f} um ({px:+.3f} pitch), y {dy:+.3f} um ({py:+.3f} pitch)")
    print("cap_centroids: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
