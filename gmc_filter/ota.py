"""Sizing of the filter's OTA at every corner: python3 -m gmc_filter.ota {render,table,check,study}"""

import argparse
import functools
import json
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from gmc_filter import decks, synthesis
from sg13g2_primitives import kit
from sim import ngspice
from sim.corners import LIBRARIES, MIM_SCALE, CornerError, corners

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER_TABLE = os.path.join(ROOT, "build", "sizing", "ota_corners.csv")

VCM = 0.70
MARGIN_V = 0.050
CM_WINDOW_V = 0.010
LOSS_LIMIT = 0.08
COPY_LIMIT = 0.05
THD_AMPLITUDE_V = 0.2
FOLLOWER_CURRENT_A = 200e-9

# fixed step counts, so that a search ends the same way on any machine
BIAS_STEPS = 3
ROUNDS = 2


class SizingError(Exception):
    pass


@dataclass
class Candidate:
    """One OTA: its output stage, the size of every device group and the unit capacitor of the array."""
    name: str
    telescopic: bool
    sizes: dict
    unit_um: float
    trim_units: int = 2
    load_units: int = 4
    notes: str = ""


def device(w, l, series=1, count=1):
    return {"w": w, "l": l, "series": series, "count": count}


def candidate(name, telescopic=True, unit_um=21.0, attenuator=(0.15, 8.0), pair=(0.5, 10.0, 1),
              follower=(1.0, 5.0, 1), tail=(0.5, 5.0), cascode_n=(1.0, 1.0), cascode_p=(1.0, 2.0),
              load=(0.5, 5.0, 1), cmfb=(0.5, 2.0), load_units=4, trim_units=2, notes=""):
    """A candidate from a few sizes; M2 of the attenuator is always twice M1's width at the same length."""
    if not 0 < trim_units < load_units:
        raise SizingError(f"the trim takes between 1 and {load_units - 1} of the {load_units} load units, not {trim_units}")
    sizes = {
        "attenuator": device(*attenuator),
        "attenuator_m2": device(2 * attenuator[0], *attenuator[1:]),
        "follower": device(*follower),
        "pair": device(*pair),
        "tail": device(tail[0], tail[1], 1, load_units),
        "cascode_n": device(*cascode_n),
        "cascode_p": device(cascode_p[0], cascode_p[1], 1, load_units),
        "cascode_replica": device(cascode_p[0], cascode_p[1], 1, load_units),
        "cascode_trim": device(cascode_p[0], cascode_p[1], 1, trim_units),
        "load_main": device(load[0], load[1], load[2], load_units - trim_units),
        "load_trim": device(load[0], load[1], load[2], trim_units),
        "load_replica": device(load[0], load[1], load[2], load_units),
        "cmfb_pair": device(*cmfb),
        "cmfb_tail": device(tail[0], tail[1], 1, trim_units),
    }
    return Candidate(name, telescopic, sizes, unit_um, trim_units, load_units, notes)


# the chosen design, from the study below
CHOSEN_SIZES = dict(pair=(0.7, 10.0, 1), tail=(2.0, 5.0), cascode_n=(4.0, 2.0), load=(10.0, 5.0, 1),
                    cascode_p=(8.0, 2.0), attenuator=(0.15, 5.0), cmfb=(1.0, 1.0))
CHOSEN = candidate("chosen", notes="telescopic stack biased for the operating point, 21 um cells", **CHOSEN_SIZES)


def variant(name, notes, **changes):
    """The chosen design with some of its sizes changed."""
    return candidate(name, notes=notes, **dict(CHOSEN_SIZES, **changes))


def attenuator_m2_half(chosen=CHOSEN):
    """The design as the planted fault draws it, with M2 of the attenuator at the width of M1."""
    sizes = dict(chosen.sizes)
    sizes["attenuator_m2"] = dict(sizes["attenuator_m2"], w=sizes["attenuator_m2"]["w"] / 2)
    return replace(chosen, name=f"{chosen.name}_attenuator_m2_half", sizes=sizes,
                   notes="M2 of the attenuator at half width, the planted fault")


# netlist and decks

def render(chosen=None, title=None):
    chosen = chosen or CHOSEN
    return decks.render(
        "ota.spice.j2", sizes=chosen.sizes, telescopic=chosen.telescopic,
        title=title or (f"{chosen.name}: {chosen.notes}" if chosen.notes else chosen.name))


def instance(name, spec):
    """The ngspice path of the first unit of a device group, at its drain-side segment."""
    path = name.lower()
    if spec.get("count", 1) > 1:
        path += "_1"
    series = spec.get("series", 1)
    if series > 1:
        path += f"_{series}"
    return path


def tail_tuning():
    """The bisection of the tail current on Gm, which the sizing deck and the OTA benches both run."""
    return decks.render("ota_tune.ctl.j2")


def tuned_biases(chosen, corner, tail, vcasn, vcasp_source):
    """Supplies and ideal biases of one OTA at a tuned point, for decks of our own."""
    follower = chosen.sizes["follower"]
    return decks.render(
        "tuned_biases.j2", vdd=float(corner["vdd"]), vcm=VCM, tail=tail, follower_current=FOLLOWER_CURRENT_A, follower_w=follower["w"],
        follower_l=follower["l"] * follower["series"], vcasn=vcasn, vcasp_source=vcasp_source)


# one corner

WATCHED = (
    # group, template name, kind
    ("tail", "MTA", "nmos"),
    ("pair", "MPA2", "nmos"),
    ("cascode_n", "MCNP", "nmos"),
    ("cascode_p", "MCPP", "pmos"),
    ("load_main", "MLP", "pmos"),
    ("load_trim", "MKP", "pmos"),
)


def corner_deck(chosen, corner, gm_target):
    sizes = chosen.sizes
    telescopic = chosen.telescopic
    vdd = float(corner["vdd"])
    margins = [(group, instance(name, sizes[group]), kind) for group, name, kind in WATCHED
               if telescopic or group != "cascode_p"]
    return decks.render(
        "ota_sizing.cir.j2", name=corner["name"], library=LIBRARIES[corner["process"]], temp=corner["temp"], vdd=vdd, vcm=VCM,
        gm_target=gm_target, telescopic=telescopic, tail_guess=300e-9, follower_current=FOLLOWER_CURRENT_A,
        follower_w=sizes["follower"]["w"], follower_l=sizes["follower"]["l"] * sizes["follower"]["series"],
        vcasn=0.55, vcasp=round(vdd - 0.55, 3) if telescopic else 0, bias_steps=BIAS_STEPS, rounds=ROUNDS,
        tail_tuning=tail_tuning() + "\n", pair=instance("MPA2", sizes["pair"]),
        cascode_n=instance("MCNP", sizes["cascode_n"]), cascode_p=instance("MCPP", sizes["cascode_p"]),
        load_main=instance("MLP", sizes["load_main"]), load_trim=instance("MKP", sizes["load_trim"]),
        tail=instance("MTA", sizes["tail"]), margins=margins, amplitude_half=THD_AMPLITUDE_V / 2)


def third_harmonic(path, amplitude=THD_AMPLITUDE_V):
    """HD3 in % of the output current at `amplitude` of differential input, from an odd fit of the DC transfer.

    The deck sweeps one side of the first input by half the amplitude, which is the full amplitude differentially.
    """
    if not os.path.isfile(path):
        raise SizingError(f"missing transfer {path}")
    data = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                point = (float(fields[0]), float(fields[1]))
            except (ValueError, IndexError):
                raise SizingError(f"{path}: cannot read the line {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in point):
                raise SizingError(f"{path}: the line {line.strip()!r} holds a value that is not finite")
            data.append(point)
    if len(data) < 9:
        raise SizingError(f"{path}: {len(data)} points are too few for a fit")
    vin = np.array([point[0] for point in data]) * 2
    current = np.array([point[1] for point in data])
    current = current - np.interp(0.0, vin, current)
    basis = np.vstack([vin, vin ** 3, vin ** 5]).T
    a1, a3, a5 = np.linalg.lstsq(basis, current, rcond=None)[0]
    return abs(a3 * amplitude ** 2 / 4 / a1) * 100


def run_ota_deck(chosen, text, folder, name):
    """Write the OTA's netlist and one deck into `folder`, run it, and return its figures."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "ota.spice"), "w") as handle:
        handle.write(render(chosen))
    deck = os.path.join(folder, name)
    with open(deck, "w") as handle:
        handle.write(text)
    return ngspice.run(deck, folder)


def run_corner(chosen, corner, gm_target, folder):
    figures = run_ota_deck(chosen, corner_deck(chosen, corner, gm_target), folder, "sizing.cir")
    needed = ["tuned_tail", "tuned_gm", "vcasn", "supply_a", "gout", "gin", "cin", "cout", "cm", "main_a", "tail_unit_a"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SizingError(f"{corner['name']}: the deck printed no {', '.join(missing)}")
    figures["hd3_pct"] = third_harmonic(os.path.join(folder, "transfer.txt"))
    return figures


# node budget

def node_model(chosen, corner, figures, gm):
    """The ladder with this OTA's conductances and capacitances on every node side, at the corner's MIM."""
    unit = synthesis.unit_capacitance(chosen.unit_um) * MIM_SCALE[corner.get("cap")]
    gout, gin, cout, cin = figures["gout"], figures["gin"], figures["cout"], figures["cin"]
    # each node side carries the outputs that drive it and two channel inputs
    drivers = {"v1": 2, "vL": 1, "v3": 2}
    capacitance = {node: cells * unit + drivers[node] * cout + 2 * cin
                   for node, cells in (("v1", 3), ("vL", 2), ("v3", 3))}
    extra = {node: 2 * gin for node in synthesis.NODES}
    return synthesis.Ladder(capacitance=capacitance, gm=gm, gout=gout, extra_conductance=extra)


def gm_target(chosen, corner, figures=None):
    """The Gm that centres the ladder on this OTA's node loads (MIM alone when no figures are given)."""
    unit = synthesis.unit_capacitance(chosen.unit_um) * MIM_SCALE[corner.get("cap")]

    def make(gm):
        if figures is None:
            return synthesis.Ladder(capacitance={"v1": 3 * unit, "vL": 2 * unit, "v3": 3 * unit}, gm=gm)
        return node_model(chosen, corner, figures, gm)
    # a first guess from the MIM alone keeps every edge that the search tries on the frequency grid
    g1 = synthesis.chebyshev(synthesis.ORDER, synthesis.RIPPLE_DB)[0]
    guess = 2 * math.pi * synthesis.EDGE_HZ * 3 * unit / (2 * g1)
    return synthesis.centring_gm(make, guess=guess, span=2.5)


def size_corner(chosen, corner, folder):
    """Two passes: a Gm target on the MIM alone, then one with the OTA's own loads added."""
    first = gm_target(chosen, corner)
    figures = run_corner(chosen, corner, first, folder)
    second = gm_target(chosen, corner, figures)
    figures = run_corner(chosen, corner, second, folder)
    figures["gm_mim_only"] = first
    figures["gm_target"] = second
    model = figures_of_ladder(node_model(chosen, corner, figures, second))
    figures.update(model)
    figures["loss"] = (figures["gout"] + 2 * figures["gin"]) / second
    # how far each cascode gate may stray from its centred value before a device drops below the margin
    rooms = {key[7:]: value for key, value in figures.items() if key.startswith("margin_")}
    figures["vcasn_window"] = min(rooms["pair"], rooms["cascode_n"]) - MARGIN_V
    if chosen.telescopic:
        figures["vcasp_window"] = min(rooms["cascode_p"], rooms["load_main"], rooms["load_trim"]) - MARGIN_V
    figures["copy_error"] = figures["main_a"] / figures["tail_unit_a"] - 1
    return figures


def figures_of_ladder(ladder):
    result = synthesis.figures(ladder)
    return {"model_edge_hz": result["edge_hz"], "model_ripple_db": result["ripple_db"],
            "model_attenuation_db": result["attenuation_db"]}


# rules

def violations(name, figures):
    """Every rule that one corner's figures break, each naming the device or node and the corner."""
    found = []
    for key, value in sorted(figures.items()):
        if key.startswith("margin_") and value < MARGIN_V:
            found.append(f"{name}: {key[7:]} is {value * 1e3:.0f} mV above vdss, less than {MARGIN_V * 1e3:.0f} mV")
    if "cm" in figures and abs(figures["cm"] - VCM) > CM_WINDOW_V:
        found.append(f"{name}: output common mode {figures['cm']:.4f} V is {(figures['cm'] - VCM) * 1e3:+.1f} mV from vcm")
    if "loss" in figures and figures["loss"] > LOSS_LIMIT:
        found.append(f"{name}: node loss {figures['loss'] * 100:.1f} % of Gm is above {LOSS_LIMIT * 100:.0f} %")
    if "copy_error" in figures and abs(figures["copy_error"]) > COPY_LIMIT:
        found.append(f"{name}: load copy {figures['copy_error'] * 100:+.1f} % from the tail current")
    return found


def worst(table, key, lowest=True):
    """(corner, value) with the least (or greatest) value of `key` over the corners of a table."""
    rows = [(name, figures[key]) for name, figures in table.items() if key in figures]
    if not rows:
        raise SizingError(f"no corner has a figure {key}")
    return (min if lowest else max)(rows, key=lambda row: row[1])


@functools.lru_cache(maxsize=None)
def area_um2(unit_um):
    """Area of the capacitor array drawn at this unit cell, with its dummy ring, guard ring and buses.

    The kit's cmim PCell does not draw its top plate at a fixed margin from the
    unit, and the top plate sets the pitch, so the figure is read from a drawn
    cell instead of a formula.
    """
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "cap_array.gds")
        environment = dict(os.environ, KLAYOUT_PATH=kit.klayout_path())
        command = ["klayout", "-zz", "-r", os.path.join(ROOT, "sg13g2_primitives", "build.py"), "-rd", "cell=cap_array",
                   "-rd", f"out={path}", "-rd", "params=" + json.dumps({"unit": unit_um})]
        try:
            result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SizingError(f"the {unit_um:g} um capacitor array could not be drawn: {error}") from None
        if result.returncode != 0 or not os.path.isfile(path):
            raise SizingError(f"the {unit_um:g} um capacitor array could not be drawn: {result.stderr.strip()}")
        layout = kit.db.Layout()
        layout.read(path)
        box = layout.top_cell().dbbox()
    return box.width() * box.height()


# runs

def size_all(chosen, workers, folder):
    table = {}
    every = corners()

    def one(corner):
        return corner["name"], size_corner(chosen, corner, os.path.join(folder, chosen.name, corner["name"]))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for name, figures in pool.map(one, every):
            table[name] = figures
    return table


def report(chosen, table):
    lines = [f"{chosen.name} ({'telescopic' if chosen.telescopic else 'NMOS cascode, PMOS load'}, {chosen.unit_um:g} um cells, "
             f"array {area_um2(chosen.unit_um):.0f} um2)"]
    header = ("corner", "MIM Gm", "Gm nA/V", "tail nA", "I uA", "cm mV", "loss %", "copy %", "HD3 %", "att dB", "ripple dB", "min room mV")
    lines.append(" ".join(f"{item:>11s}" for item in header))
    for name, figures in table.items():
        rooms = [value for key, value in figures.items() if key.startswith("margin_")]
        room_name = min((key for key in figures if key.startswith("margin_")), key=lambda key: figures[key])
        lines.append(" ".join(f"{value:>11s}" for value in (
            name, f"{figures['gm_mim_only'] * 1e9:.1f}", f"{figures['gm_target'] * 1e9:.1f}", f"{figures['tuned_tail'] * 1e9:.0f}", f"{figures['supply_a'] * 1e6:.2f}",
            f"{(figures['cm'] - VCM) * 1e3:+.1f}", f"{figures['loss'] * 100:.1f}", f"{figures['copy_error'] * 100:+.1f}",
            f"{figures['hd3_pct']:.2f}", f"{figures['model_attenuation_db']:.1f}", f"{figures['model_ripple_db']:.2f}",
            f"{min(rooms) * 1e3:.0f} {room_name[7:]}")))
    loss, hd3 = worst(table, "loss", lowest=False), worst(table, "hd3_pct", lowest=False)
    supply, attenuation = worst(table, "supply_a", lowest=False), worst(table, "model_attenuation_db")
    lines.append(f"worst: loss {loss[1] * 100:.1f} % ({loss[0]}), HD3 {hd3[1]:.2f} % ({hd3[0]}), "
                 f"five OTAs {5 * supply[1] * 1e6:.1f} uA ({supply[0]}), attenuation {attenuation[1]:.1f} dB ({attenuation[0]})")
    return "\n".join(lines)


TABLE_COLUMNS = ("gm_mim_only", "gm_target", "tuned_tail", "vcasn", "vcasp", "vcasn_window", "vcasp_window",
                 "gout", "gin", "cout", "cin", "loss", "cm")


def corner_table(table):
    """The chosen design's biases and node figures at each corner, for the OTA benches."""
    lines = ["# generated by python3 -m gmc_filter.ota table; the OTA benches read their bias and Gm target here",
             "corner," + ",".join(TABLE_COLUMNS) + ",follower_w,follower_l"]
    follower = CHOSEN.sizes["follower"]
    for name, figures in table.items():
        values = [f"{figures[column]:.6g}" for column in TABLE_COLUMNS]
        lines.append(",".join([name] + values + [f"{follower['w']:g}", f"{follower['l'] * follower['series']:g}"]))
    return "\n".join(lines) + "\n"


def write(text, out):
    """`text` into the file `out`, or to standard output without one."""
    if out:
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        with open(out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("command", choices=("render", "table", "check", "study"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--folder", default=os.path.join("build", "sizing"))
    args = parser.parse_args(argv)
    try:
        if args.command == "render":
            write(render(), args.out)
            return 0
        if args.command == "table":
            write(corner_table(size_all(CHOSEN, args.workers, args.folder)), args.out)
            return 0
        chosen_list = [CHOSEN] if args.command == "check" else STUDY
        failed = False
        for chosen in chosen_list:
            try:
                table = size_all(chosen, args.workers, args.folder)
            except (SizingError, CornerError, synthesis.SynthesisError) as error:
                # a candidate that cannot be tuned is a row of the study, and fails a check
                print(f"{chosen.name}: not sized ({error})\n")
                failed = failed or args.command == "check"
                continue
            print(report(chosen, table))
            for name, figures in table.items():
                for line in violations(name, figures):
                    print(f"rule: {chosen.name}: {line}")
                    failed = failed or args.command == "check"
            print()
        return 1 if failed else 0
    except (SizingError, CornerError, synthesis.SynthesisError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


STUDY = [
    candidate("baseline", notes="the third probe's sizes on 21 um cells"),
    candidate("follower_long", follower=(0.5, 10.0, 1), notes="longer, narrower followers lift the pair gates"),
    candidate("wide_stack", pair=(1.0, 10.0, 1), tail=(2.0, 5.0), cascode_n=(2.0, 1.0), load=(2.0, 2.0, 1),
              cascode_p=(4.0, 1.0), notes="wider pair, tail and PMOS for less vdss"),
    variant("narrow_load", "a 5/5 um PMOS load and a 0.3/1 um CMFB pair", load=(5.0, 5.0, 1), cmfb=(0.3, 1.0)),
    variant("wide_cascode_p", "a 16/2 um PMOS cascode", load=(5.0, 5.0, 1), cascode_p=(16.0, 2.0), cmfb=(0.3, 1.0)),
    variant("small_cmfb", "a 0.3/1 um CMFB pair", cmfb=(0.3, 1.0)),
    CHOSEN,
    attenuator_m2_half(),
    variant("pair_0p5", "a 0.5/10 um pair", pair=(0.5, 10.0, 1)),
    variant("pair_1p0", "a 1/10 um pair", pair=(1.0, 10.0, 1)),
    variant("attenuator_8um", "a 0.15/8 um attenuator", attenuator=(0.15, 8.0)),
    variant("attenuator_4um", "a 0.15/4 um attenuator", attenuator=(0.15, 4.0)),
    variant("unit_15um", "on 15 um cells", unit_um=15.0),
    variant("unit_18um", "on 18 um cells", unit_um=18.0),
    variant("unit_23um", "on 23 um cells", unit_um=23.0),
    variant("cascode_load", "one NMOS cascode under 0.5/20 um PMOS loads", telescopic=False, load=(0.5, 10.0, 2)),
]

if __name__ == "__main__":
    sys.exit(main())
