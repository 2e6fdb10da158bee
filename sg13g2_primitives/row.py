"""Dense device row: fingers on shared diffusion, matched groups interdigitated, dummies at the two ends.

A row holds groups of one device type. Each group is `fingers` gates of
W/L, drawn as chains of `series` gates in series, so a chain of two is one
device of twice the length. The placer orders the chains, and each chain is
turned so that it shares its outer diffusions with its neighbours where the
nets agree. Where they do not, the diffusion breaks. Consecutive chains of
one size are one multi-finger PCell. A dummy with every terminal on the
ring's net ends the row on both sides, sharing the outer diffusion when that
is on the ring's net too.

Wiring stays on Metal1 and Metal2. Gates of one net that stand side by side
share a Metal1 bar over their contacts, and every net that leaves the row
has a Metal2 lane, gates above the row and sources and drains below it. A
source or drain on the ring's net runs straight down to the ring on Metal1.
"""

import json
import os

import klayout.db as db

from sg13g2_primitives import guard_ring, kit, mos, place
from sg13g2_primitives.route import Router

RING = {"nmos": ("ptap", "vss"), "pmos": ("ntap", "vdd")}
DEFAULTS = {"name": "row", "kind": "nmos", "groups": None, "sections": None}
GROUP_KEYS = ("name", "w", "l", "fingers", "series", "d", "g", "s")

# space between a lane's via landing and the nearest Metal1 of another net
LANE_CLEARANCE = 0.35
RING_MARGIN = 0.5
MIN_LANE_LENGTH = 0.5


class RowError(kit.KitError):
    pass


# parameters

def device_limits(kind):
    """(least W, largest W, least L, largest L) in micrometres of one finger, from the kit's PCell parameters."""
    path = os.path.join(kit.klayout_path(), "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    if not os.path.isfile(path):
        raise kit.KitError(f"kit '{kit.KIT}' has no {path}")
    with open(path) as handle:
        params = json.load(handle)["techParams"]
    return tuple(kit.spice_to_um(params[f"{kind}_{key}"]) for key in ("minW", "maxW", "minL", "maxL"))


def whole(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise RowError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return value


def check_group(group, kind, limits):
    if not isinstance(group, dict):
        raise RowError(f"a group is an object with {', '.join(GROUP_KEYS)}, not {group!r}")
    missing = [key for key in GROUP_KEYS if key not in group and key != "series"]
    unknown = set(group) - set(GROUP_KEYS)
    if missing or unknown:
        raise RowError(f"group {group.get('name', '?')}: " + (f"missing {', '.join(missing)}" if missing else
                                                            f"no key {', '.join(sorted(unknown))}"))
    name = kit.net_name("group name", group["name"])
    w, l = mos.check(kind, group["w"], group["l"])
    least_w, most_w, least_l, most_l = limits
    if not least_w - 1e-9 <= w <= most_w + 1e-9:
        raise RowError(f"group {name}: w {w:g} um is outside the kit's {least_w:g} to {most_w:g} um for {kind}")
    if not least_l - 1e-9 <= l <= most_l + 1e-9:
        raise RowError(f"group {name}: l {l:g} um is outside the kit's {least_l:g} to {most_l:g} um for {kind}")
    # the PCell draws no contacts on a narrow finger off the 10 nm grid
    if w < 0.3 and abs(w * 100 - round(w * 100)) > 1e-6:
        raise RowError(f"group {name}: w {w:g} um under 0.3 um must be a multiple of 0.01 um")
    fingers = whole(f"group {name}: fingers", group["fingers"])
    series = whole(f"group {name}: series", group.get("series", 1))
    if fingers % series:
        raise RowError(f"group {name}: {fingers} fingers cannot form chains of {series} in series")
    nets = {key: kit.net_name(f"group {name}: {key}", group[key]) for key in "dgs"}
    return dict(name=name, w=w, l=l, fingers=fingers, series=series, **nets)


def check(params):
    unknown = set(params) - set(DEFAULTS) - {"net"}
    if unknown:
        raise RowError(f"row has no parameter {', '.join(sorted(unknown))}")
    values = dict(DEFAULTS, **params)
    kit.net_name("name", values["name"])
    kind = values["kind"]
    if kind not in RING:
        raise RowError(f"row kind must be one of {', '.join(RING)}, not {kind!r}")
    body = RING[kind][1]
    values["net"] = kit.net_name("net", values.get("net", body), allowed={body})
    groups = values["groups"]
    if not isinstance(groups, (list, tuple)) or not groups:
        raise RowError("a row needs a list of groups")
    for group in groups:
        if isinstance(group, dict) and group.get("kind", kind) != kind:
            raise RowError(f"group {group.get('name')} is {group['kind']}, but the row is {kind}: one row holds one type")
    limits = device_limits(kind)
    values["groups"] = [check_group({key: value for key, value in group.items() if key != "kind"}
                                    if isinstance(group, dict) else group, kind, limits) for group in groups]
    names = [group["name"] for group in values["groups"]]
    if len(set(names)) != len(names):
        raise RowError(f"group names repeat: {' '.join(names)}")
    rules = kit.Kit()
    minimum_pitch = mos.gate_pad(rules) + rules.rule("M1_b")
    for group in values["groups"]:
        if values["net"] == group["g"] and values["net"] in (group["d"], group["s"]):
            raise RowError(f"group {group['name']} has every terminal on {values['net']}: it would be a dummy")
        if gate_pitch(group["l"], group["w"], rules) < minimum_pitch - 1e-9:
            raise RowError(f"group {group['name']}: l {group['l']:g} um is too short for a gate contact on every finger")
    values["sections"] = check_sections(values["sections"], values["groups"])
    return values


def check_sections(sections, groups):
    """Sections of the row from left to right.

    A section is one group alone, two matched groups in a placer pattern
    (ABBA or ABAB, in units of two chains on a shared drain), or any groups in
    a written order, one letter a chain, A for the first group named. Two odd
    chain counts can never share a centroid in one row, so the placer refuses
    them in a pattern. A section of two or more groups must
    put every group's centroid at the same place.
    """
    by_name = {group["name"]: group for group in groups}
    if sections is None:
        sections = [{"groups": [name]} for name in by_name]
    if not isinstance(sections, (list, tuple)) or not sections:
        raise RowError("sections must be a list")
    result = []
    seen = []
    for section in sections:
        if not isinstance(section, dict) or set(section) - {"groups", "pattern", "order"} or "groups" not in section:
            raise RowError(f"a section is {{'groups': [...]}} with a 'pattern' or an 'order', not {section!r}")
        names = section["groups"]
        if not isinstance(names, (list, tuple)) or not names:
            raise RowError(f"a section names its groups in a list, not {names!r}")
        for name in names:
            if name not in by_name:
                raise RowError(f"section names an unknown group {name!r}")
        seen += names
        members = [by_name[name] for name in names]
        if "pattern" in section and "order" in section:
            raise RowError(f"section {' '.join(names)} takes a 'pattern' or an 'order', not both")
        if len(members) > 1:
            sizes = {(group["w"], group["l"], group["series"]) for group in members}
            if len(sizes) > 1:
                raise RowError(f"matched groups {' '.join(names)} differ in size or series count")
        if "pattern" in section:
            sequence = pattern_sequence(section["pattern"], members)
        elif "order" in section:
            sequence = order_sequence(section["order"], members)
        elif len(members) == 1:
            sequence = [names[0]] * chains(members[0])
        else:
            raise RowError(f"matched groups {' '.join(names)} take a 'pattern' or an 'order'")
        if len(members) > 1:
            place.check_common_centroid([(place.DUMMY, *sequence, place.DUMMY)])
        result.append({"groups": list(names), "chains": expand(sequence, members)})
    if sorted(seen) != sorted(by_name):
        raise RowError(f"every group stands in exactly one section: sections hold {' '.join(seen)}")
    return result


def chains(group):
    return group["fingers"] // group["series"]


def units(group):
    """Placer units of a group: pairs of chains on a shared drain, or single chains when the count is odd."""
    count = chains(group)
    return (count // 2, 2) if count % 2 == 0 else (count, 1)


def pattern_sequence(name, members):
    """Units of two matched groups in the placer's pattern."""
    if len(members) != 2:
        raise RowError(f"a pattern places two matched groups, not {len(members)}")
    first, second = members
    if units(first)[1] != units(second)[1]:
        raise RowError(f"matched groups {first['name']} and {second['name']} need chain counts both even or both odd")
    if name not in ("ABBA", "ABAB"):
        raise RowError(f"a row pattern is ABBA or ABAB, not {name!r}")
    row, = place.pattern(name, {first["name"]: units(first)[0], second["name"]: units(second)[0]})
    return list(row[1:-1])


def order_sequence(order, members):
    """Chains of the groups in a written order, one letter a chain."""
    letters = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[:len(members)]
    if not isinstance(order, str) or not order or set(order) - set(letters):
        raise RowError(f"the order of {len(members)} groups is a string of {', '.join(letters)}, not {order!r}")
    for letter, group in zip(letters, members):
        if order.count(letter) != chains(group):
            raise RowError(f"order {order} holds {order.count(letter)} chains of {group['name']} ({letter}), "
                           f"not {chains(group)}")
    return [members[letters.index(letter)]["name"] for letter in order]


def expand(sequence, members):
    """Group name of every chain of a section, placer units opened into their chains."""
    by_name = {group["name"]: group for group in members}
    if len(sequence) == sum(chains(group) for group in members):
        return list(sequence)
    return [name for name in sequence for _ in range(units(by_name[name])[1])]


# geometry from the kit's rules

def contact_land(rules):
    """Least Activ height that holds a contact: the PCell widens a narrower finger to it at the contacts."""
    return round(rules.rule("Cnt_a") + 2 * rules.rule("Cnt_c"), 3)


def gate_contact_space(w, rules):
    """Space from the gate to the source and drain contacts, which the PCell widens on a narrow finger."""
    if w < contact_land(rules) - 1e-9:
        return rules.rule("Cnt_c") + rules.rule("Gat_d")
    return rules.rule("Cnt_f")


def gate_pitch(l, w, rules=None):
    rules = rules or kit.Kit()
    return round(l + rules.rule("Cnt_a") + 2 * gate_contact_space(w, rules), 3)


def pcell_outline(kind, w, l, rules=None):
    """Width and height in micrometres of the kit's one-finger PCell of this size, from the rules it draws by."""
    rules = rules or kit.Kit()
    width = l + 2 * (rules.rule("Cnt_c") + rules.rule("Cnt_a") + gate_contact_space(w, rules))
    height = w + 2 * rules.rule("Gat_c")
    if kind == "pmos":
        well = rules.rule("NW_c")
        width, height = width + 2 * well, max(height, max(w, contact_land(rules)) + 2 * well)
    return round(width, 6), round(height, 6)


def outline_um2(kind, groups):
    """Summed outline of the one-finger PCells of every signal finger (dummies left out)."""
    rules = kit.Kit()
    total = 0.0
    for group in groups:
        width, height = pcell_outline(kind, group["w"], group["l"], rules)
        total += group["fingers"] * width * height
    return total


# chain order and diffusion sharing

def chain_list(values):
    """(group, chain index) of every chain from left to right."""
    by_name = {group["name"]: group for group in values["groups"]}
    taken = {name: 0 for name in by_name}
    result = []
    for section in values["sections"]:
        for name in section["chains"]:
            result.append((by_name[name], taken[name]))
            taken[name] += 1
    return result


def fewest_breaks(chain_groups, ring, limit=4096):
    """Every way of turning the chains (True puts the source on the left) with the fewest diffusion breaks.

    The two row ends count as a neighbour on the ring's net, because a dummy
    stands there. At most `limit` of the equal solutions are listed.
    """
    def right_of(group, source_left):
        return group["d"] if source_left else group["s"]

    def left_of(group, source_left):
        return group["s"] if source_left else group["d"]

    # least breaks up to each chain for each way round, with every way of the chain before that gives it
    costs = []
    for index, group in enumerate(chain_groups):
        row = {}
        for way in (True, False):
            if index == 0:
                row[way] = (int(left_of(group, way) != ring), [])
                continue
            previous = chain_groups[index - 1]
            options = {before: costs[-1][before][0] + (right_of(previous, before) != left_of(group, way))
                       for before in (True, False)}
            least = min(options.values())
            row[way] = (least, [before for before in (True, False) if options[before] == least])
        costs.append(row)
    last = chain_groups[-1]
    totals = {way: costs[-1][way][0] + (right_of(last, way) != ring) for way in (True, False)}
    least = min(totals.values())

    solutions = []
    stack = [[way] for way in (True, False) if totals[way] == least]
    while stack and len(solutions) < limit:
        tail = stack.pop()
        index = len(chain_groups) - len(tail)
        if index == 0:
            solutions.append(tail)
            continue
        for before in costs[index][tail[0]][1]:
            stack.append([before] + tail)
    return solutions


def breaks_of(chain_groups, ways, ring):
    """Whether the diffusion breaks before each chain, and after the last."""
    edges = [ring] + [net for group, way in zip(chain_groups, ways)
                      for net in ((group["s"], group["d"]) if way else (group["d"], group["s"]))] + [ring]
    return [edges[2 * index] != edges[2 * index + 1] for index in range(len(chain_groups) + 1)]


def centroid_spread(chain_groups, ways, ring, sections, rules=None):
    """Sum over the sections of several groups of the spread of their gate centroids, in micrometres."""
    rules = rules or kit.Kit()
    extra = rules.rule("Act_b") + rules.rule("Cnt_a") + 2 * rules.rule("Cnt_c")
    breaks = breaks_of(chain_groups, ways, ring)
    x = 0.0
    centres = []
    for group, broken in zip(chain_groups, breaks):
        x += extra if broken else 0.0
        pitch = gate_pitch(group["l"], group["w"], rules)
        centres.append(x + pitch * group["series"] / 2)
        x += pitch * group["series"]
    spread = 0.0
    start = 0
    for section in sections:
        count = len(section["chains"])
        if len(section["groups"]) > 1:
            found = {}
            for name, centre in zip(section["chains"], centres[start:start + count]):
                found.setdefault(name, []).append(centre)
            means = [sum(values) / len(values) for values in found.values()]
            spread += max(means) - min(means)
        start += count
    return spread


def orient(chain_groups, ring, sections):
    """Of the ways round with the fewest breaks, the one that keeps matched centroids closest."""
    rules = kit.Kit()
    return min(fewest_breaks(chain_groups, ring),
               key=lambda ways: (round(centroid_spread(chain_groups, ways, ring, sections, rules), 6),
                                 [not way for way in ways]))


def layout_plan(values):
    """Runs of gates on one diffusion, each a list of fingers (gate net, left net, right net, group or None)."""
    ring = values["net"]
    listed = chain_list(values)
    ways = orient([group for group, _ in listed], ring, values["sections"])
    fingers = []
    for (group, index), source_left in zip(listed, ways):
        inner = [f"{group['name']}_{index + 1}_{segment}" for segment in range(1, group["series"])]
        nodes = [group["s"], *inner, group["d"]]
        if not source_left:
            nodes = nodes[::-1]
        for segment in range(group["series"]):
            fingers.append({"g": group["g"], "left": nodes[segment], "right": nodes[segment + 1], "group": group})
    dummy = {"g": ring, "left": ring, "right": ring, "group": None}
    fingers = [dict(dummy, w=fingers[0]["group"]["w"], l=fingers[0]["group"]["l"])] + \
        [dict(finger, w=finger["group"]["w"], l=finger["group"]["l"]) for finger in fingers] + \
        [dict(dummy, w=fingers[-1]["group"]["w"], l=fingers[-1]["group"]["l"])]

    runs = [[fingers[0]]]
    for finger in fingers[1:]:
        previous = runs[-1][-1]
        if previous["right"] == finger["left"] and (previous["w"], previous["l"]) == (finger["w"], finger["l"]):
            runs[-1].append(finger)
        else:
            runs.append([finger])
    return runs


# drawing

def draw(layout, name, kind, net, groups, sections):
    values = dict(name=name, kind=kind, net=net, groups=groups, sections=sections)
    rules = kit.Kit()
    ring_kind = RING[kind][0]
    top = layout.create_cell(name)
    router = Router(layout, top, rules)
    runs = layout_plan(values)

    pad = mos.gate_pad(rules)
    metal1 = layout.layer(*rules.layer("Metal1"))
    poly = layout.layer(*rules.layer("GatPoly"))
    via = kit.pcell(layout, "via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    via_poly = db.Region(via.begin_shapes_rec(poly)).bbox().to_dtype(layout.dbu)
    break_gap = max(rules.rule("Act_b"), rules.rule("pSD_b") if kind == "pmos" else 0.0)
    lane_width = router.width("Metal2")
    lane_pitch = round(lane_width + rules.rule("Mn_b") + 0.01, 3)
    tallest = max(finger["w"] for run in runs for finger in run)

    # devices, active bottoms on y = 0
    x = 0.0
    strips = []       # (net, Metal1 box) of every diffusion
    gates = []        # (net, x centre, pad box, finger) of every gate
    actives = []
    for run in runs:
        w, l = run[0]["w"], run[0]["l"]
        device = kit.pcell(layout, kind, w=kit.um_to_spice(w * len(run)), l=kit.um_to_spice(l), ng=len(run))
        active = db.Region(device.begin_shapes_rec(layout.layer(*rules.layer("Activ")))).bbox().to_dtype(layout.dbu)
        dx = kit.dbu_to_um(kit.um_to_dbu(round(x - active.left, 3)))
        dy = kit.dbu_to_um(kit.um_to_dbu(round(-active.bottom, 3)))
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(dx, dy)))
        actives.append(active.moved(dx, dy))
        x = round(active.right + dx + break_gap, 3)

        poly_boxes = sorted((polygon.bbox().to_dtype(layout.dbu).moved(dx, dy)
                             for polygon in db.Region(device.begin_shapes_rec(poly)).merged().each()), key=lambda box: box.left)
        metal_boxes = sorted((polygon.bbox().to_dtype(layout.dbu).moved(dx, dy)
                              for polygon in db.Region(device.begin_shapes_rec(metal1)).merged().each()), key=lambda box: box.left)
        if len(poly_boxes) != len(run) or len(metal_boxes) != len(run) + 1:
            raise RowError(f"the {kind} PCell of {len(run)} gates drew {len(poly_boxes)} gates and {len(metal_boxes)} strips")
        nets = [run[0]["left"]] + [finger["right"] for finger in run]
        for net_name, box in zip(nets, metal_boxes):
            router.claim(net_name, "Metal1", box)
            strips.append((net_name, box))

        # gate contacts above the channel, as in mos.py
        via_y = mos.gate_contact_y(rules, w)
        for finger, gate in zip(run, poly_boxes):
            centre = round((gate.left + gate.right) / 2, 3)
            top.insert(db.DCellInstArray(via.cell_index(), db.DTrans(centre, via_y)))
            top.shapes(poly).insert(db.DBox(gate.left, gate.top - 0.01, gate.right, via_y + via_poly.top))
            box = db.DBox(centre - pad / 2, via_y - pad / 2, centre + pad / 2, via_y + pad / 2)
            gates.append((finger["g"], centre, box, finger))

    # gate pads, with a Metal1 bar over each stretch of one net
    pad_top = max(box.top for _, _, box, _ in gates)
    stretches = []
    for net_name, centre, box, finger in gates:
        box = db.DBox(box.left, pad_top - pad, box.right, pad_top)
        if stretches and stretches[-1]["net"] == net_name and stretches[-1]["finger"]["group"] is not None \
                and finger["group"] is not None:
            stretches[-1]["boxes"].append(box)
            stretches[-1]["centres"].append(centre)
        else:
            stretches.append({"net": net_name, "boxes": [box], "centres": [centre], "finger": finger})
    for stretch in stretches:
        bar = db.DBox(stretch["boxes"][0].left, pad_top - pad, stretch["boxes"][-1].right, pad_top)
        router.draw(stretch["net"], "Metal1", bar)

    ring = net
    ports = port_order(groups, ring)

    # a diffusion under a bar of its own net (a diode) rises to the bar
    stub = max(rules.rule("M1_a"), 0.26)
    bars = [(stretch["net"], stretch["boxes"][0].left, stretch["boxes"][-1].right) for stretch in stretches]
    tied_up = set()
    for index, (net_name, box) in enumerate(strips):
        x_strip = box.center().x
        if any(net_name == bar_net and left < x_strip < right for bar_net, left, right in bars):
            router.draw(net_name, "Metal1", db.DBox(x_strip - stub / 2, box.top - 0.2, x_strip + stub / 2, pad_top))
            tied_up.add(index)
        elif net_name != ring and any(net_name == bar_net for bar_net, _, _ in bars):
            raise RowError(f"{net_name} is a gate and a diffusion, but no gate of it stands over the diffusion at x {x_strip:g}")

    # lanes: an interval of x for each net that leaves the row on each side
    taps_below = {}
    for index, (net_name, box) in enumerate(strips):
        if net_name != ring and net_name in ports and index not in tied_up:
            taps_below.setdefault(net_name, []).append(round(box.center().x, 3))
    taps_above = {}
    for stretch in stretches:
        if stretch["net"] != ring:
            centres = stretch["centres"]
            taps_above.setdefault(stretch["net"], []).append(centres[len(centres) // 2])
    lanes_below = assign_lanes(taps_below, lane_width, rules.rule("Mn_b"))
    lanes_above = assign_lanes(taps_above, lane_width, rules.rule("Mn_b"))

    bottom_of_devices = min(min(box.bottom for _, box in strips), -rules.rule("Gat_c"))
    first_below = round(bottom_of_devices - LANE_CLEARANCE, 3)
    lane_y = {}
    for net_name, lane in lanes_below.items():
        lane_y["below", net_name] = round(first_below - lane * lane_pitch, 3)
    first_above = round(pad_top + LANE_CLEARANCE, 3)
    for net_name, lane in lanes_above.items():
        lane_y["above", net_name] = round(first_above + lane * lane_pitch, 3)

    for net_name, xs in taps_below.items():
        y = lane_y["below", net_name]
        strip_bottom = min(box.bottom for name_, box in strips if name_ == net_name)
        for x_tap in xs:
            router.draw(net_name, "Metal1", db.DBox(x_tap - stub / 2, y, x_tap + stub / 2, strip_bottom + 0.2))
            router.via_stack(net_name, "Metal1", "Metal2", (x_tap, y))
        draw_lane(router, net_name, xs, y, lane_width)
    for net_name, xs in taps_above.items():
        y = lane_y["above", net_name]
        for x_tap in xs:
            router.draw(net_name, "Metal1", db.DBox(x_tap - stub / 2, pad_top - 0.1, x_tap + stub / 2, y))
            router.via_stack(net_name, "Metal1", "Metal2", (x_tap, y))
        draw_lane(router, net_name, xs, y, lane_width)

    # ring round everything, tied by Metal1 from the ring-net diffusions and the dummy gates
    content = top.dbbox()
    landing = router.width("Metal1") / 2
    lowest = min([y for (side, _), y in lane_y.items() if side == "below"], default=first_below)
    highest = max([y for (side, _), y in lane_y.items() if side == "above"], default=first_above)
    clear = rules.rule("M1_b")
    inner = db.DBox(min(content.left, actives[0].left - RING_MARGIN),
                    min(content.bottom - clear, lowest - landing - clear),
                    max(content.right, actives[-1].right + RING_MARGIN),
                    max(content.top + clear, highest + landing + clear))
    inner = db.DBox(*(kit.dbu_to_um(kit.um_to_dbu(round(value, 3))) for value in (inner.left, inner.bottom, inner.right, inner.top)))
    outer = guard_ring.add_ring(layout, top, inner, ring, ring_kind)
    for side in (db.DBox(outer.left, outer.bottom, outer.right, inner.bottom), db.DBox(outer.left, inner.top, outer.right, outer.top),
                 db.DBox(outer.left, inner.bottom, inner.left, inner.top), db.DBox(inner.right, inner.bottom, outer.right, inner.top)):
        router.claim(ring, "Metal1", side)
    for net_name, box in strips:
        if net_name == ring:
            router.draw(ring, "Metal1", db.DBox(box.center().x - stub / 2, inner.bottom, box.center().x + stub / 2, box.bottom + 0.2))
    for stretch in stretches:
        if stretch["net"] == ring:
            for centre in stretch["centres"]:
                router.draw(ring, "Metal1", db.DBox(centre - stub / 2, pad_top - 0.1, centre + stub / 2, inner.top))

    # pins at the left end of every lane
    half = lane_width / 2
    for (side, net_name), y in lane_y.items():
        xs = (taps_below if side == "below" else taps_above)[net_name]
        left = min(xs) - half
        router.pin(net_name, "Metal2", db.DBox(left, y - half, left + lane_width, y + half))

    for line in summary(values, top, runs, gates, outline_um2(kind, groups)):
        print(line)
    return top


def draw_lane(router, net_name, xs, y, width):
    left, right = min(xs), max(xs)
    if right - left < MIN_LANE_LENGTH:
        right = left + MIN_LANE_LENGTH
    router.wire(net_name, "Metal2", (left, y), (right, y), width)


def assign_lanes(taps, width, space):
    """Lane index of each net: nets whose spans do not come within the Metal2 space share a lane."""
    spans = []
    for net_name, xs in taps.items():
        left, right = min(xs), max(max(xs), min(xs) + MIN_LANE_LENGTH)
        spans.append((left - width / 2, right + width / 2, net_name))
    lanes = []
    result = {}
    for left, right, net_name in sorted(spans):
        for index, end in enumerate(lanes):
            if left > end + space + 0.01:
                lanes[index] = right
                result[net_name] = index
                break
        else:
            lanes.append(right)
            result[net_name] = len(lanes) - 1
    return result


def port_order(groups, ring):
    """Drains, then gates, then sources, each in the order the groups come, then the ring's net."""
    ports = []
    for key in "dgs":
        for group in groups:
            if group[key] != ring and group[key] not in ports:
                ports.append(group[key])
    return tuple(ports) + (ring,)


def centroid_offsets(gates):
    """x of each group's gate centroid from the centre of all signal gates, in micrometres."""
    signal = [(finger["group"]["name"], centre) for _, centre, _, finger in gates if finger["group"] is not None]
    middle = (min(centre for _, centre in signal) + max(centre for _, centre in signal)) / 2
    result = {}
    for name, centre in signal:
        result.setdefault(name, []).append(centre - middle)
    return {name: sum(offsets) / len(offsets) for name, offsets in result.items()}


def summary(values, top, runs, gates, outline):
    box = top.dbbox()
    area = box.width() * box.height()
    breaks = len(runs) - 1
    signal = sum(group["fingers"] for group in values["groups"])
    lines = [f"{values['name']}: {values['kind']} row of {sum(len(run) for run in runs)} gates "
             f"({signal} signal, 2 dummies) in {len(runs)} diffusion{'s' if len(runs) != 1 else ''}, "
             f"{breaks} break{'s' if breaks != 1 else ''}, cell {box.width():g} by {box.height():g} um"]
    offsets = centroid_offsets(gates)
    for section in values["sections"]:
        names = section["groups"]
        text = ", ".join(f"{name} centroid offset x {offsets[name]:+.3f} um" for name in names)
        if len(names) == 2:
            text += f", difference {offsets[names[0]] - offsets[names[1]]:+.3f} um"
        lines.append(f"  {text}")
    lines.append(f"  area {area:.1f} um2, summed PCell outline {outline:.1f} um2, ratio {area / outline:.2f}")
    return lines


def schematic(name, kind, net, groups, sections):
    ports = port_order(groups, net)
    lines = [f"* {name}: dense {kind} row, {len(groups)} groups, dummies and ring on {net}\n",
             f".subckt {name} {' '.join(ports)}\n"]
    for group in groups:
        for chain in range(chains(group)):
            for segment in range(group["series"]):
                source = group["s"] if segment == 0 else f"{group['name']}_{chain + 1}_{segment}"
                drain = group["d"] if segment == group["series"] - 1 else f"{group['name']}_{chain + 1}_{segment + 1}"
                lines.append(mos.spice_line(f"X{group['name']}_{chain + 1}_{segment + 1}", drain, group["g"], source,
                                            net, kind, group["w"], group["l"]))
    lines.append(".ends\n")
    return "".join(lines)
