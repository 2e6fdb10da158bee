"""Output buffer of the filter at every corner: python3 -m gmc_filter.buffer {render,table,study}"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from gmc_filter import bias, decks, ota, synthesis
from sim import ngspice
from sim.corners import LIBRARIES, MIM_SCALE, CornerError, corners

VCM = ota.VCM
LOAD_F = 0.5e-12
SWING_V = 0.1
BIAS_A = 100e-9
STEP_V = 0.01
# a node with nothing on it but the buffer's own drains still has some wiring
BARE_LOAD_F = 1e-15

ROOM_V = ota.MARGIN_V
CM_LIMIT_V = 3e-3
SUPPLY_LIMIT_A = 4e-6
TAU_LIMIT_S = 0.2e-6

MODELS = ("ihp-sg13g2", "libs.tech", "ngspice", "models")
MISMATCH_PARAMETERS = ("delvto", "factuo", "dw", "dl")


class BufferError(Exception):
    pass


@dataclass
class Candidate:
    """One buffer: its topology, the size of every device group and, for a two-stage buffer, its Miller capacitor."""
    name: str
    topology: str
    sizes: dict
    compensation: dict = None
    notes: str = ""


def device(w, l, count=1, series=1):
    return {"w": w, "l": l, "count": count, "series": series}


# every current is a copy of the bias cell's reference, so each unit is the same composite device
REFERENCE = bias.bias_sizes()["reference"]


def unit(count):
    return device(REFERENCE["w"], REFERENCE["l"], count, REFERENCE["series"])

CHOSEN = Candidate(
    "miller", "miller",
    {"tail": unit(2), "pair": device(2.0, 10.0), "mirror": device(3.0, 4.0),
     "output": device(4.5, 1.0, 2), "sink": unit(6)},
    compensation={"side_um": 13.0},
    notes="two-stage NMOS-input unity-gain OTA on each side, Miller capacitor from the output to the first stage")

STUDY = [
    Candidate("five_transistor", "five_transistor",
              {"tail": unit(4), "pair": device(2.0, 10.0), "mirror": device(4.0, 10.0)},
              notes="five-transistor unity-gain OTA on each side"),
    Candidate("current_mirror", "current_mirror",
              {"tail": unit(4), "pair": device(2.0, 10.0), "mirror": device(3.0, 4.0),
               "cascode": device(1.0, 2.0), "bottom": device(1.0, 10.0)},
              notes="current-mirror OTA on each side, both pair drains on PMOS diodes, cascoded NMOS mirror"),
    CHOSEN,
    Candidate("differential", "differential",
              {"tail": unit(2), "pair": device(2.0, 10.0), "load": device(3.0, 4.0, 2),
               "cmfb_tail": unit(1), "cmfb_pair": device(2.0, 10.0), "cmfb_diode": device(3.0, 4.0)},
              notes="fully differential buffer, input and output pairs cross-connected, CMFB to vcm on the PMOS loads"),
]

# Offset: the matched groups whose mismatch reaches the output, each named by one member.
# The first one is the device whose gm refers every current error to the input.
OFFSET_GROUPS = {
    "miller": (("pair", "MIp", "nmos"), ("mirror", "MDp", "pmos")),
    "five_transistor": (("pair", "MIp", "nmos"), ("mirror", "MDp", "pmos")),
    "current_mirror": (("pair", "MIp", "nmos"), ("mirror", "MDp", "pmos"), ("mirror", "MEp", "pmos"),
                       ("bottom", "MBDp", "nmos")),
    "differential": (("pair", "MIP", "nmos"), ("pair", "MFP", "nmos"), ("load", "MLP", "pmos")),
}

# the device whose gm closes the loop, and for the two-stage buffer the one that drives the load
LOOP_DEVICE = {"miller": "MIp", "five_transistor": "MFp", "current_mirror": "MFp", "differential": "MFP"}
OUTPUT_DEVICE = {"miller": ("output", "MOp")}


# netlist

def render(chosen=None, title=None):
    chosen = chosen or CHOSEN
    return decks.render(
        "out_buffer.spice.j2", sizes=chosen.sizes, topology=chosen.topology, compensation=chosen.compensation,
        title=title or f"{chosen.name}: {chosen.notes}")


DEVICE_LINE = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(nmos|pmos)\b")


def devices(netlist):
    """(name, kind, diode) of every transistor in a rendered netlist, the drain finger of a composite device only."""
    found = []
    for line in netlist.splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            name, drain, gate = match.group(1), match.group(2), match.group(3)
            # the inner fingers of a composite device run in triode by design, so only its drain finger is kept
            if re.search(r"_s\d+$", drain):
                continue
            found.append((name, match.group(6), drain == gate))
    if not found:
        raise BufferError("the netlist holds no transistor")
    return found


def miller_capacitance(chosen, corner):
    """The Miller capacitor, a square MIM cell, at the corner's MIM value."""
    if not chosen.compensation:
        return 0.0
    return synthesis.unit_capacitance(chosen.compensation["side_um"]) * MIM_SCALE[corner.get("cap")]


# mismatch coefficients of the kit

def models_folder():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, *MODELS)


def pelgrom(folder=None):
    """{kind: {parameter: one-sigma value}} from the kit's mismatch library, checked against how its models apply them.

    delvto and factuo are per square root of gate area in um2, dw and dl are absolute metres.
    """
    folder = folder or models_folder()
    values = os.path.join(folder, "sg13g2_moslv_mismatch.lib")
    model = os.path.join(folder, "sg13g2_moslv_mod_mismatch.lib")
    for path in (values, model):
        if not os.path.isfile(path):
            raise BufferError(f"missing {path}")
    with open(values) as handle:
        text = handle.read()
    with open(model) as handle:
        usage = re.sub(r"\s+", "", handle.read())
    result = {}
    for kind in ("nmos", "pmos"):
        result[kind] = {}
        for parameter in MISMATCH_PARAMETERS:
            name = f"sg13g2_lv_{kind}_{parameter}_mm"
            match = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
            if not match:
                raise BufferError(f"{values} does not set {name}")
            result[kind][parameter] = float(match.group(1))
        # the sigma below assumes exactly these forms
        forms = (f"delvto='agauss(0,sg13g2_lv_{kind}_delvto_mm/sqrt(m*l*w*1e12)",
                 f"factuo='agauss(1,sg13g2_lv_{kind}_factuo_mm/sqrt(m*l*w*1e12)",
                 f"w='agauss(w,sg13g2_lv_{kind}_dw_mm,", f"l='agauss(l,sg13g2_lv_{kind}_dl_mm,")
        for form in forms:
            if form not in usage:
                raise BufferError(f"{model} does not apply {form.split('(')[0]} of {kind} as {form}")
    return result


def device_sigmas(spec, coefficients):
    """(threshold sigma in V, current-factor sigma as a fraction) of one group member of `count` units."""
    area = spec["w"] * spec["l"] * spec["count"]
    threshold = coefficients["delvto"] / math.sqrt(area)
    factor = math.sqrt(coefficients["factuo"] ** 2 / area
                       + ((coefficients["dw"] * 1e6 / spec["w"]) ** 2 + (coefficients["dl"] * 1e6 / spec["l"]) ** 2)
                       / spec["count"])
    return threshold, factor


def member(chosen, entry):
    """The ngspice name of the first unit of one group member."""
    group, name = entry[0], entry[1]
    return ota.instance(name, chosen.sizes[group])


def offset_sigma(chosen, figures, coefficients):
    """Analytic sigma of the differential output offset from the matched groups at the operating point."""
    groups = OFFSET_GROUPS[chosen.topology]
    reference = figures[f"gm_{member(chosen, groups[0])}"]
    if not reference > 0:
        raise BufferError(f"{chosen.name}: the reference device has gm {reference}")
    total = 0.0
    for group, name, kind in groups:
        threshold, factor = device_sigmas(chosen.sizes[group], coefficients[kind])
        gm = figures[f"gm_{member(chosen, (group, name, kind))}"] / reference
        current = abs(figures[f"id_{member(chosen, (group, name, kind))}"]) / reference
        # two members per group
        total += 2 * ((gm * threshold) ** 2 + (current * factor) ** 2)
    # the two sides of a single-ended buffer pair are independent
    if chosen.topology != "differential":
        total *= 2
    return math.sqrt(total)


# one corner

def reference_diode():
    """The bias cell's reference diode, fingers in series from vss, as the bench stand-in."""
    return decks.render("reference_diode.j2", reference=REFERENCE).rstrip("\n")


LEVELS = (("low", -SWING_V), ("high", SWING_V), ("mid", 0.0))


def corner_deck(chosen, corner):
    netlist = render(chosen)
    watched = [entry for entry in devices(netlist) if not entry[2]]
    named = {name.lower(): (name, kind) for name, kind, _ in devices(netlist)}
    wanted = {member(chosen, entry) for entry in OFFSET_GROUPS[chosen.topology]} | {LOOP_DEVICE[chosen.topology].lower()}
    if chosen.topology in OUTPUT_DEVICE:
        group, name = OUTPUT_DEVICE[chosen.topology]
        wanted.add(ota.instance(name, chosen.sizes[group]).lower())
    missing = sorted(wanted - set(named))
    if missing:
        raise BufferError(f"{chosen.name}: no device {missing[0]} in the netlist")
    return decks.render(
        "buffer_sizing.cir.j2", name=corner["name"], library=LIBRARIES[corner["process"]], cap=corner.get("cap") or "typ",
        temp=corner["temp"], vdd=float(corner["vdd"]), vcm=VCM, bias=BIAS_A, reference=REFERENCE, step=STEP_V,
        step_mv=STEP_V * 1e3, load=LOAD_F * MIM_SCALE[corner.get("cap")], bare=BARE_LOAD_F, levels=LEVELS,
        watched=[(name.lower(), kind) for name, kind, _ in watched],
        measured=[(name, named[name][1]) for name in sorted(wanted)])


def run_corner(chosen, corner, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "out_buffer.spice"), "w") as handle:
        handle.write(render(chosen))
    deck = os.path.join(folder, "buffer.cir")
    with open(deck, "w") as handle:
        handle.write(corner_deck(chosen, corner))
    figures = ngspice.run(deck, folder)
    needed = ["supply_a", "cm", "gin_p", "gin_n", "gain_10k_db", "cin_p", "cin_n", "bare_overshoot_pct",
              "error_low", "error_mid", "error_high"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BufferError(f"{corner['name']}: the deck printed no {', '.join(missing)}")
    return figures


def corner_figures(chosen, corner, figures, coefficients):
    """The buffer's budget figures at one corner from its deck's printout."""
    names = {name.lower(): name for name, _, _ in devices(render(chosen))}

    def rooms(tag):
        found = {key[len(tag) + 6:]: value for key, value in figures.items() if key.startswith(f"room_{tag}_")}
        if not found:
            raise BufferError(f"{corner['name']}: the deck printed no room at {tag}")
        name = min(found, key=found.get)
        return found[name], names.get(name, name)

    load = LOAD_F * MIM_SCALE[corner.get("cap")]
    loop_gm = figures[f"gm_{LOOP_DEVICE[chosen.topology].lower()}"]
    result = {
        "supply_a": figures["supply_a"],
        "cm_error_v": figures["cm"] - VCM,
        "gain_10k_db": figures["gain_10k_db"],
        "error_low_v": figures["error_low"],
        "error_high_v": figures["error_high"],
        "loop_gm_s": loop_gm,
        "gin_s": max(figures["gin_p"], figures["gin_n"]),
        "cin_f": max(figures["cin_p"], figures["cin_n"]),
        "offset_sigma_v": offset_sigma(chosen, figures, coefficients),
        "bare_overshoot_pct": figures["bare_overshoot_pct"],
    }
    if chosen.compensation:
        group, name = OUTPUT_DEVICE[chosen.topology]
        unit = ota.instance(name, chosen.sizes[group]).lower()
        output_gm = figures[f"gm_{unit}"] * chosen.sizes[group]["count"]
        result["output_gm_s"] = output_gm
        result["tau_s"] = miller_capacitance(chosen, corner) / loop_gm
        result["load_tau_s"] = load / output_gm
    else:
        result["tau_s"] = load / loop_gm
    result["room_mid_v"], result["room_mid_device"] = rooms("mid")
    low, low_name = rooms("low")
    high, high_name = rooms("high")
    result["room_swing_v"], result["room_swing_device"] = min((low, low_name), (high, high_name))
    return result


def size_all(chosen, workers, folder):
    coefficients = pelgrom()
    every = corners()

    def one(corner):
        figures = run_corner(chosen, corner, os.path.join(folder, chosen.name, corner["name"]))
        return corner["name"], corner_figures(chosen, corner, figures, coefficients)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, every))


def budget_rows(workers=3, folder=os.path.join("build", "sizing", "buffer")):
    """{corner: {figure: value}} of the chosen buffer, both sides, in SI units."""
    return size_all(CHOSEN, workers, folder)


# rules

def violations(name, row):
    found = []
    if row["room_mid_v"] < ROOM_V:
        found.append(f"{name}: {row['room_mid_device']} is {row['room_mid_v'] * 1e3:.0f} mV above vdss at vcm, "
                     f"less than {ROOM_V * 1e3:.0f} mV")
    if abs(row["cm_error_v"]) > CM_LIMIT_V:
        found.append(f"{name}: output common mode {row['cm_error_v'] * 1e3:+.2f} mV from vcm, "
                     f"beyond {CM_LIMIT_V * 1e3:.0f} mV")
    if row["supply_a"] > SUPPLY_LIMIT_A:
        found.append(f"{name}: supply {row['supply_a'] * 1e6:.2f} uA above {SUPPLY_LIMIT_A * 1e6:.0f} uA")
    if row["tau_s"] > TAU_LIMIT_S:
        found.append(f"{name}: settling time constant {row['tau_s'] * 1e9:.0f} ns above {TAU_LIMIT_S * 1e9:.0f} ns")
    return found


# reports

def report(chosen, table):
    lines = [f"{chosen.name} ({chosen.notes})"]
    header = ("corner", "I uA", "cm mV", "gain dB", "err- mV", "err+ mV", "tau ns", "load tau ns", "gin nS", "cin fF",
              "sigma mV", "bare os %", "room vcm mV", "room swing mV")
    lines.append(" ".join(f"{item:>11s}" for item in header))
    for name, row in table.items():
        lines.append(" ".join(f"{value:>11s}" for value in (
            name, f"{row['supply_a'] * 1e6:.2f}", f"{row['cm_error_v'] * 1e3:+.2f}", f"{row['gain_10k_db']:+.3f}",
            f"{row['error_low_v'] * 1e3:+.2f}", f"{row['error_high_v'] * 1e3:+.2f}", f"{row['tau_s'] * 1e9:.0f}",
            f"{row['load_tau_s'] * 1e9:.0f}" if "load_tau_s" in row else "-", f"{row['gin_s'] * 1e9:.3f}", f"{row['cin_f'] * 1e15:.1f}", f"{row['offset_sigma_v'] * 1e3:.2f}",
            f"{row['bare_overshoot_pct']:.1f}", f"{row['room_mid_v'] * 1e3:.0f} {row['room_mid_device']}",
            f"{row['room_swing_v'] * 1e3:.0f} {row['room_swing_device']}")))
    return "\n".join(lines)


TABLE_COLUMNS = ("supply_a", "cm_error_v", "gain_10k_db", "loop_gm_s", "output_gm_s", "tau_s", "load_tau_s",
                 "gin_s", "cin_f", "offset_sigma_v", "room_mid_v", "room_swing_v")


def corner_table(table):
    lines = ["# generated by python3 -m gmc_filter.buffer table; the output buffer's figures at each corner, SI units",
             "corner," + ",".join(TABLE_COLUMNS)]
    for name, row in table.items():
        lines.append(",".join([name] + [f"{row[column]:.6g}" for column in TABLE_COLUMNS]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("command", choices=("render", "table", "study"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--folder", default=os.path.join("build", "sizing", "buffer"))
    args = parser.parse_args(argv)
    try:
        if args.command == "study":
            for chosen in STUDY:
                table = size_all(chosen, args.workers, args.folder)
                print(report(chosen, table))
                for name, row in table.items():
                    for line in violations(name, row):
                        print(f"rule: {chosen.name}: {line}")
                print()
            return 0
        text = render() if args.command == "render" else corner_table(size_all(CHOSEN, args.workers, args.folder))
        if args.out:
            os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
            with open(args.out, "w") as handle:
                handle.write(text)
        else:
            sys.stdout.write(text)
        return 0
    except (BufferError, CornerError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
