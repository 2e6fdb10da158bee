"""Differential pair in common centroid, with dummies at both ends of every row, inside its guard ring."""

from sg13g2_primitives import array, kit, mos, place

KINDS = ("nmos", "pmos")
DEFAULTS = {"kind": "nmos", "w": 0.5, "l": 10.0, "fingers": 4, "series": 2, "pattern": "cross"}

# the signed-off instance of each kind
INSTANCE = {"nmos": "diff_pair", "pmos": "diff_pair_pmos"}
NETS = {"a": {"s": "s", "g": "g1", "d": "d1"}, "b": {"s": "s", "g": "g2", "d": "d2"}}


def check(params):
    unknown = set(params) - set(DEFAULTS) - {"net"}
    if unknown:
        raise kit.KitError(f"diff_pair has no parameter {', '.join(sorted(unknown))}")
    values = dict(DEFAULTS, **params)
    if values["kind"] not in KINDS:
        raise kit.KitError(f"pair kind must be one of {', '.join(KINDS)}, not {values['kind']!r}")
    values["w"], values["l"] = mos.check(values["kind"], values["w"], values["l"])
    body = array.RING[values["kind"]][1]
    values["net"] = kit.net_name("net", values.get("net", body), allowed={body})
    for name in ("fingers", "series"):
        if isinstance(values[name], bool) or not isinstance(values[name], int) or values[name] < 1:
            raise kit.KitError(f"{name} must be a whole number, not {values[name]!r}")
    rows = place.pattern(values["pattern"], {"a": values["fingers"], "b": values["fingers"]})
    for device in NETS:
        place.segments(rows, device, values["series"])
    place.check_common_centroid(rows)
    return values


def ports(net):
    return ("d1", "d2", "g1", "g2", "s", net)


def draw(layout, kind, w, l, fingers, series, pattern, net):
    rows = place.pattern(pattern, {"a": fingers, "b": fingers})
    slots = array.fingers(rows, NETS, {"a": series, "b": series})
    top = array.draw(layout, INSTANCE[kind], kind, [array.Row(w, l, row) for row in slots], ports(net))
    found = place.centroids(rows, 1, 1)
    top_box = top.dbbox()
    print(f"{INSTANCE[kind]}: {pattern}, {len(rows)} row(s) of {len(rows[0])} slots, "
          f"{fingers} fingers of {w:g}/{l:g} um a device, {series} in series, cell {top_box.width():g} by {top_box.height():g} um")
    for device, (x, y) in sorted(found.items()):
        print(f"  {device} centroid offset x {x:+.3f} y {y:+.3f} slots")
    return top


def schematic(kind, w, l, fingers, series, pattern, net):
    name = INSTANCE[kind]
    lines = [f"* {name}: two {kind.upper()} of {fingers} fingers {w:g}/{l:g} um, {series} in series, {pattern}, ring on {net}\n",
             f".subckt {name} {' '.join(ports(net))}\n"]
    for device, nets in NETS.items():
        lines += array.chain_lines(f"XM{device}", device, nets, net, kind, w, l, fingers, series)
    lines.append(".ends\n")
    return "".join(lines)
