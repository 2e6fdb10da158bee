"""Cascoded NMOS current mirror: interdigitated mirror and cascode rows with dummies, inside its guard ring."""

from sg13g2_primitives import array, kit, mos, place

DEFAULTS = {"w": 0.3, "l": 10.0, "fingers": 2, "series": 2,
            "cascode_w": 2.0, "cascode_l": 2.0, "cascode_fingers": 2, "pattern": "ABBA", "net": "vss"}
PORTS = ("iin", "iout", "vcas", "vss")

# The input cascode's drain is the mirror gate, so the mirror devices sit at a
# drain voltage set by vcas and not by their own gate voltage.
MIRROR = {"m1": {"s": "vss", "g": "iin", "d": "x1"}, "m2": {"s": "vss", "g": "iin", "d": "x2"}}
CASCODE = {"m3": {"s": "x1", "g": "vcas", "d": "iin"}, "m4": {"s": "x2", "g": "vcas", "d": "iout"}}


def check(params):
    unknown = set(params) - set(DEFAULTS)
    if unknown:
        raise kit.KitError(f"cascode_mirror has no parameter {', '.join(sorted(unknown))}")
    values = dict(DEFAULTS, **params)
    values["w"], values["l"] = mos.check("nmos", values["w"], values["l"])
    values["cascode_w"], values["cascode_l"] = mos.check("nmos", values["cascode_w"], values["cascode_l"])
    kit.net_name("net", values["net"], allowed={"vss"})
    for name in ("fingers", "series", "cascode_fingers"):
        if isinstance(values[name], bool) or not isinstance(values[name], int) or values[name] < 1:
            raise kit.KitError(f"{name} must be a whole number, not {values[name]!r}")
    for rows, devices, series in patterns(values):
        for device in devices:
            place.segments(rows, device, series)
        place.check_common_centroid(rows)
    return values


def patterns(values):
    """(rows, devices, series) of the mirror row and of the cascode row."""
    mirror = place.pattern(values["pattern"], {"m1": values["fingers"], "m2": values["fingers"]})
    cascode = place.pattern(values["pattern"], {"m3": values["cascode_fingers"], "m4": values["cascode_fingers"]})
    return ((mirror, MIRROR, values["series"]), (cascode, CASCODE, 1))


def draw(layout, w, l, fingers, series, cascode_w, cascode_l, cascode_fingers, pattern, net):
    values = dict(w=w, l=l, fingers=fingers, series=series, cascode_w=cascode_w, cascode_l=cascode_l,
                  cascode_fingers=cascode_fingers, pattern=pattern)
    rows = []
    for (pattern_rows, devices, chain), (width, length) in zip(patterns(values), ((w, l), (cascode_w, cascode_l))):
        for slots in array.fingers(pattern_rows, devices, {device: chain for device in devices}):
            rows.append(array.Row(width, length, slots))
    top = array.draw(layout, "cascode_mirror", "nmos", rows, PORTS)
    box = top.dbbox()
    print(f"cascode_mirror: mirror {fingers} fingers of {w:g}/{l:g} um, {series} in series, "
          f"cascode {cascode_fingers} fingers of {cascode_w:g}/{cascode_l:g} um, {pattern}, cell {box.width():g} by {box.height():g} um")
    for pattern_rows, _, _ in patterns(values):
        for device, (x, y) in sorted(place.centroids(pattern_rows).items()):
            print(f"  {device} centroid offset x {x:+.3f} y {y:+.3f} slots")
    return top


def schematic(w, l, fingers, series, cascode_w, cascode_l, cascode_fingers, pattern, net):
    lines = [f"* cascode_mirror: {fingers} fingers {w:g}/{l:g} um ({series} in series) under "
             f"{cascode_fingers} fingers {cascode_w:g}/{cascode_l:g} um, {pattern}, ring on {net}\n",
             f".subckt cascode_mirror {' '.join(PORTS)}\n"]
    for device, nets in MIRROR.items():
        lines += array.chain_lines(f"X{device}_", device, nets, net, "nmos", w, l, fingers, series)
    for device, nets in CASCODE.items():
        for finger in range(cascode_fingers):
            lines.append(mos.spice_line(f"X{device}_{finger + 1}", nets["d"], nets["g"], nets["s"], net, "nmos", cascode_w, cascode_l))
    lines.append(".ends\n")
    return "".join(lines)
