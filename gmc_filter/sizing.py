"""Sizing of the filter's OTA at every corner: python3 -m gmc_filter.sizing {render,check,study}

Each corner runs one ngspice deck that tunes the tail current by bisection
until the OTA's Gm meets its target, centres the cascode biases on the
stack margins, and then measures the stack, the output common mode, the
conductances and capacitances on the nodes, the third harmonic and the
supply current. The rules below are checked on those figures.
"""

import argparse
import functools
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import jinja2
import numpy as np

from benches import ngspice
from gmc_filter import synthesis
from sg13g2_primitives import kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "gmc_filter.limits.toml")
TEMPLATES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "templates")
LIBRARIES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
MIM_SCALE = {None: 1.0, "typ": 1.0, "wcs": 1.1, "bcs": 0.9}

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


# netlist

def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True, lstrip_blocks=True,
                              keep_trailing_newline=True, undefined=jinja2.StrictUndefined)


def render(chosen=None, title=None):
    chosen = chosen or CHOSEN
    return environment().get_template("ota.spice.j2").render(
        sizes=chosen.sizes, telescopic=chosen.telescopic,
        title=title or (f"{chosen.name}: {chosen.notes}" if chosen.notes else chosen.name))


# bias cell

OTAS = 5
IBIAS_A = 100e-9


def bias_sizes(chosen=None):
    """The bias cell's devices; its replicas take the sizes of the OTA they copy."""
    sizes = (chosen or CHOSEN).sizes
    tail, pair, attenuator = sizes["tail"], sizes["pair"], sizes["attenuator"]
    return {
        "reference": device(2.0, 5.0, 6),
        "follower_sink": device(2.0, 5.0, 6, round(FOLLOWER_CURRENT_A / IBIAS_A)),
        "follower": sizes["follower"],
        "tuning": device(0.3, 10.0),
        "mirror": device(4.0, 5.0),
        "cascode_p": sizes["cascode_p"],
        "cascode_n": sizes["cascode_n"],
        "tail": tail,
        "tail_half": device(tail["w"], tail["l"], tail["series"], tail["count"] // 2),
        "pair": pair,
        "pair_pair": device(pair["w"], pair["l"], pair["series"], 2),
        # the replica channel runs at half the current of an OTA's channel, at the same ratio
        "attenuator": device(attenuator["w"], attenuator["l"], 2 * attenuator["series"]),
        "attenuator_m2": device(sizes["attenuator_m2"]["w"], attenuator["l"], 2 * attenuator["series"]),
        "column_diode": device(1.0, 2.0),
        "column_source": device(1.0, 5.0),
        "divider_n_top": device(0.45, 10.0),
        "divider_n_bottom": device(0.25, 10.0),
        "divider_p": device(1.0, 4.0),
        "shifter": device(1.0, 1.0),
        "amplifier_pair": device(2.0, 8.0),
        "amplifier_mirror": device(2.0, 8.0),
    }


def render_bias(chosen=None, title=None):
    return environment().get_template("ota_bias.spice.j2").render(
        sizes=bias_sizes(chosen), outputs=OTAS,
        title=title or "bias cell: ibias reference, tuning mirror and servoed cascode gates")


def instance(name, spec):
    """The ngspice path of the first unit of a device group, at its drain-side segment."""
    path = name.lower()
    if spec.get("count", 1) > 1:
        path += "_1"
    series = spec.get("series", 1)
    if series > 1:
        path += f"_{series}"
    return path


# corners

def read_limits(path=LIMITS):
    if not os.path.isfile(path):
        raise SizingError(f"missing limits file {path}")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"{path}: {error}") from None


def corners(path=LIMITS):
    limits = read_limits(path)
    result = []
    for corner in limits.get("corner", []):
        if corner.get("process") not in LIBRARIES:
            raise SizingError(f"corner {corner.get('name')!r} has an unknown process {corner.get('process')!r}")
        result.append(dict(corner))
    if not result:
        raise SizingError(f"{path} lists no corner")
    return result


def corner_named(name, path=LIMITS):
    for corner in corners(path):
        if corner["name"] == name:
            return corner
    raise SizingError(f"unknown corner {name!r}")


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

DECK = """OTA sizing at {name}
.lib cornerMOSlv.lib {library}
.temp {temp}
.option tnom=27 gmin=1e-15
.include ota.spice
.csparam gm_target={gm_target}

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* ideal bench biases: the tail current, a 0.2 uA follower bias and the cascode gates
itail vbias itail {tail_guess}
ibp vbp 0 {follower_current}
xbp vbp vbp vbias vbias sg13_lv_pmos w={follower_w}u l={follower_l}u ng=1
vcasn vcasn 0 {vcasn}
{vcasp_source}

* in1n mirrors in1p about vcm, so vi1p alone sets vd1 = 2 vi1p
vi1p in1p vcm dc 0 ac 0
ei1n in1n vcm in1p vcm -1
vi2p in2p vcm dc 0
vi2n in2n vcm dc 0

* outputs held at vcm through rhold; rhold opens to let the common-mode loop set them
vop hp vcm dc 0 ac 0
von hn vcm dc 0 ac 0
rholdp outp hp 1
rholdn outn hn 1

xo in1p in1n in2p in2n outp outn itail vbp vcasn {vcasp_port}vcm vdd vss ota

.control
* every op makes a new plot, so figures that cross an op are kept as variables
set vcasn_now = {vcasn}
set vcasp_now = {vcasp}
alter @itail[dc] = {tail_guess}

{rounds}
* Gm again at these biases
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let gm = ($plus - i(vop)) / 0.004
set gm = "$&gm"
alter @vi1p[dc] = 0

* operating point with the outputs at vcm
op
let supply_a = -i(vdd)
{margin_lines}
let main_a = @n.xo.x{load_main}.nsg13_lv_pmos[ids]
let trim_a = @n.xo.x{load_trim}.nsg13_lv_pmos[ids]
let tail_unit_a = @n.xo.x{tail}.nsg13_lv_nmos[ids]
let node_pair_gate = v(xo.l_in1p)
let node_tail = v(xo.sa)
let node_pair_drain = v(xo.xp)
print supply_a main_a trim_a tail_unit_a {margin_names} node_pair_gate node_tail node_pair_drain

* output conductance of one side, from 1 mV each way on the two outputs
alter @vop[dc] = 0.001
alter @von[dc] = -0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vop[dc] = -0.001
alter @von[dc] = 0.001
op
let gout = abs($plus - i(vop)) / 0.002
print gout
alter @vop[dc] = 0
alter @von[dc] = 0

* input conductance of the in1p channel, from 10 mV each way
alter @vi1p[dc] = 0.01
op
let plus = i(vi1p)
set plus = "$&plus"
alter @vi1p[dc] = -0.01
op
let gin = abs($plus - i(vi1p)) / 0.02
print gin
alter @vi1p[dc] = 0

* capacitances at 10 kHz
alter @vi1p[acmag] = 1
ac lin 1 10k 10k
let cin = abs(imag(i(vi1p))) / (2 * pi * 10k)
print cin
alter @vi1p[acmag] = 0
alter @vop[acmag] = 1
alter @von[acmag] = -1
ac lin 1 10k 10k
let cout = abs(imag(i(vop))) / (2 * pi * 10k)
print cout
alter @vop[acmag] = 0
alter @von[acmag] = 0

* transfer from vd1 of -0.2 to 0.2 V, outputs held
dc vi1p -{amplitude_half} {amplitude_half} 0.005
wrdata transfer.txt i(vop)

* outputs free
alter rholdp = 1e9
alter rholdn = 1e9
op
let cm = (v(outp) + v(outn)) / 2
print cm
let tuned_tail = $tail
print tuned_tail
let tuned_gm = $gm
print tuned_gm
let vcasn = $vcasn_now
print vcasn
{vcasp_print}
.endc
.end
"""


BIAS_BLOCK = """* cascode gates moved to share the room between the two devices of each half of the stack
repeat {bias_steps}
  alter @vcasn[dc] = $vcasn_now
{vcasp_alter}
  op
  let room_pair = abs(@n.xo.x{pair}.nsg13_lv_nmos[vds]) - abs(@n.xo.x{pair}.nsg13_lv_nmos[vdss])
  let room_cascode = abs(@n.xo.x{cascode_n}.nsg13_lv_nmos[vds]) - abs(@n.xo.x{cascode_n}.nsg13_lv_nmos[vdss])
  let next = $vcasn_now + (room_cascode - room_pair) / 2
  set vcasn_now = "$&next"
{vcasp_step}
end
alter @vcasn[dc] = $vcasn_now
{vcasp_alter}

"""

# the same bisection as the OTA benches run, so that the sizing and the benches tune alike
TUNE_SCRIPT = os.path.join(ROOT, "benches", "ota_tune.ctl")


def tune_block():
    if not os.path.isfile(TUNE_SCRIPT):
        raise SizingError(f"missing tuning script {TUNE_SCRIPT}")
    with open(TUNE_SCRIPT) as handle:
        return handle.read() + "\n"


def corner_deck(chosen, corner, gm_target):
    sizes = chosen.sizes
    telescopic = chosen.telescopic
    vdd = float(corner["vdd"])
    margins = []
    names = []
    for group, name, kind in WATCHED:
        if not telescopic and group == "cascode_p":
            continue
        path = instance(name, sizes[group])
        label = f"margin_{group}"
        names.append(label)
        margins.append(f"let {label} = abs(@n.xo.x{path}.nsg13_lv_{kind}[vds]) - abs(@n.xo.x{path}.nsg13_lv_{kind}[vdss])")
        margins.append(f"let vdss_{group} = abs(@n.xo.x{path}.nsg13_lv_{kind}[vdss])")
        names.append(f"vdss_{group}")
    if telescopic:
        vcasp = round(vdd - 0.55, 3)
        vcasp_source = f"vcasp vcasp 0 {vcasp}"
        vcasp_alter = "  alter @vcasp[dc] = $vcasp_now"
        load = instance("MLP", sizes["load_main"])
        cascode = instance("MCPP", sizes["cascode_p"])
        vcasp_step = (f"  let room_load = abs(@n.xo.x{load}.nsg13_lv_pmos[vds]) - abs(@n.xo.x{load}.nsg13_lv_pmos[vdss])\n"
                      f"  let room_cascode_p = abs(@n.xo.x{cascode}.nsg13_lv_pmos[vds]) - abs(@n.xo.x{cascode}.nsg13_lv_pmos[vdss])\n"
                      f"  let next = $vcasp_now + (room_load - room_cascode_p) / 2\n"
                      f"  set vcasp_now = \"$&next\"")
        vcasp_print = "let vcasp = $vcasp_now\nprint vcasp"
        vcasp_port = "vcasp "
    else:
        vcasp = 0
        vcasp_source = vcasp_alter = vcasp_step = vcasp_print = vcasp_port = ""
    blocks = dict(vcasp_alter=vcasp_alter, vcasp_step=vcasp_step, bias_steps=BIAS_STEPS,
                  pair=instance("MPA2", sizes["pair"]), cascode_n=instance("MCNP", sizes["cascode_n"]))
    # the biases move Gm and Gm moves the biases, so each is set twice in turn
    rounds = "".join(BIAS_BLOCK.format(**blocks) + tune_block() for _ in range(ROUNDS))
    rounds += BIAS_BLOCK.format(**blocks)
    return DECK.format(
        rounds=rounds, name=corner["name"], library=LIBRARIES[corner["process"]], temp=corner["temp"], vdd=vdd, vcm=VCM,
        tail_guess=300e-9, follower_current=FOLLOWER_CURRENT_A,
        follower_w=sizes["follower"]["w"], follower_l=sizes["follower"]["l"] * sizes["follower"]["series"],
        vcasn=0.55, vcasp=vcasp, vcasp_source=vcasp_source, vcasp_alter=vcasp_alter, vcasp_step=vcasp_step,
        vcasp_print=vcasp_print, vcasp_port=vcasp_port, gm_target=gm_target,
        bias_steps=BIAS_STEPS,
        pair=instance("MPA2", sizes["pair"]), cascode_n=instance("MCNP", sizes["cascode_n"]),
        load_main=instance("MLP", sizes["load_main"]), load_trim=instance("MKP", sizes["load_trim"]),
        tail=instance("MTA", sizes["tail"]), margin_lines="\n".join(margins), margin_names=" ".join(names),
        amplitude_half=THD_AMPLITUDE_V / 2)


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


# bias cell with one OTA

BIAS_DECK = """Bias cell and one OTA at {name}
.lib cornerMOSlv.lib {library}
.temp {temp}
.option tnom=27 gmin=1e-15
.include ota.spice
.include ota_bias.spice
.csparam gm_target={gm_target}

* the bias cell has its own supply source, so that its current is read apart from the OTA's
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vtune vtune 0 0.6
iref vddb ibias {ibias}
xb ibias vtune vcm itail {loads} vbp vcasn vcasp vddb vss ota_bias
{load_diodes}
vi1p in1p vcm dc 0
ei1n in1n vcm in1p vcm -1
vi2p in2p vcm dc 0
vi2n in2n vcm dc 0
vop hp vcm dc 0
von hn vcm dc 0
rholdp outp hp 1
rholdn outn hn 1
xo in1p in1n in2p in2n outp outn itail vbp vcasn vcasp vcm vdd vss ota

.control
* bisection on vtune for the Gm target, outputs held at vcm
set low = 0
set high = {vtune_max}
repeat {vtune_steps}
  let vt = ($low + $high) / 2
  alter @vtune[dc] = vt
  alter @vi1p[dc] = 0.001
  op
  let plus = i(vop)
  set plus = "$&plus"
  alter @vi1p[dc] = -0.001
  op
  let gm = ($plus - i(vop)) / 0.004
  let vt = ($low + $high) / 2
  if gm > gm_target
    set high = "$&vt"
  else
    set low = "$&vt"
  end
end
let vt = ($low + $high) / 2
set vtune_now = "$&vt"
alter @vtune[dc] = vt
alter @vi1p[dc] = 0.001
op
let plus = i(vop)
set plus = "$&plus"
alter @vi1p[dc] = -0.001
op
let tuned_gm = ($plus - i(vop)) / 0.004
print tuned_gm
alter @vi1p[dc] = 0

* currents and stack at the tuned vtune
op
let tuned_vtune = $vtune_now
print tuned_vtune
let bias_supply_a = -i(vddb)
let ota_supply_a = -i(vdd)
let vcasn_v = v(vcasn)
let vcasp_v = v(vcasp)
print bias_supply_a ota_supply_a vcasn_v vcasp_v
{current_lines}
{margin_lines}

* outputs free
alter rholdp = 1e9
alter rholdn = 1e9
op
let cm = (v(outp) + v(outn)) / 2
print cm
alter rholdp = 1
alter rholdn = 1

* Gm against vtune
{sweep_lines}
.endc
.end
"""

VTUNE_MAX = 1.2
VTUNE_STEPS = 13
SWEEP_VTUNE = tuple(round(0.1 * step, 1) for step in range(13))
MIRROR_LIMIT = 0.05


def current_sum(path, spec, kind):
    """ngspice expression of the current through every unit of a device group (drain-side segments)."""
    count = spec.get("count", 1)
    series = spec.get("series", 1)
    names = []
    for unit in range(count):
        name = path if count == 1 else f"{path}_{unit + 1}"
        if series > 1:
            name += f"_{series}"
        names.append(f"abs(@n.{name}.nsg13_lv_{kind}[ids])")
    return " + ".join(names)


def bias_mirrors(chosen=None):
    """(name, current, target) of every mirrored current, as ngspice expressions.

    The tuning mirror's outputs are judged against the tuning device, the ibias copies against ibias, and
    the replica columns against the OTA's own tail, which they copy at the same drain voltage.
    """
    chosen = chosen or CHOSEN
    bias = bias_sizes(chosen)
    ota_tail = current_sum("xo.xmta", chosen.sizes["tail"], "nmos")
    tuning = current_sum("xb.xmtune", bias["tuning"], "nmos")
    ibias = current_sum("xb.xmref", bias["reference"], "nmos")
    mirrors = [("follower_bias", current_sum("xb.xmbp", bias["follower"], "pmos"), f"{FOLLOWER_CURRENT_A / IBIAS_A:g} * ({ibias})"),
               ("follower_copy", current_sum("xo.xms_in1p", chosen.sizes["follower"], "pmos"), f"{FOLLOWER_CURRENT_A / IBIAS_A:g} * ({ibias})"),
               ("itail1", current_sum("xo.xmtd", chosen.sizes["tail"], "nmos"), tuning)]
    for k in range(2, OTAS + 1):
        mirrors.append((f"itail{k}", current_sum(f"xd{k}", chosen.sizes["tail"], "nmos"), tuning))
    mirrors += [("tail_diode", current_sum("xb.xmtd", bias["tail"], "nmos"), tuning),
                ("column_n", current_sum("xb.xmnt", bias["tail"], "nmos"), ota_tail),
                ("column_p", current_sum("xb.xmpt", bias["tail"], "nmos"), ota_tail),
                ("divider_source", current_sum("xb.xmst", bias["tail_half"], "nmos"), f"0.5 * ({ota_tail})")]
    for name, path in (("amplifier_n", "xb.xmns"), ("amplifier_p", "xb.xmps"), ("shifter_1", "xb.xmfs1"), ("shifter_2", "xb.xmfs2")):
        mirrors.append((name, current_sum(path, bias["reference"], "nmos"), ibias))
    return mirrors, ota_tail, tuning


def bias_deck(chosen, corner, gm_target):
    chosen = chosen or CHOSEN
    sizes = chosen.sizes
    mirrors, ota_tail, tuning = bias_mirrors(chosen)
    current_lines = [f"let ota_tail_a = {ota_tail}", f"let tuning_a = {tuning}", "print ota_tail_a tuning_a"]
    for name, current, target in mirrors:
        current_lines += [f"let current_{name} = {current}", f"let target_{name} = {target}",
                          f"print current_{name} target_{name}"]
    margin_lines = []
    for group, name, kind in WATCHED:
        path = instance(name, sizes[group])
        margin_lines.append(f"let margin_{group} = abs(@n.xo.x{path}.nsg13_lv_{kind}[vds]) - abs(@n.xo.x{path}.nsg13_lv_{kind}[vdss])")
        margin_lines.append(f"print margin_{group}")
    sweep_lines = []
    for index, vtune in enumerate(SWEEP_VTUNE):
        sweep_lines += [f"alter @vtune[dc] = {vtune}", "alter @vi1p[dc] = 0.001", "op", "let plus = i(vop)",
                        'set plus = "$&plus"', "alter @vi1p[dc] = -0.001", "op",
                        f"let gm_sweep_{index} = ($plus - i(vop)) / 0.004", f"print gm_sweep_{index}",
                        "alter @vi1p[dc] = 0", "op", f"let tail_sweep_{index} = {ota_tail}", f"print tail_sweep_{index}"]
    loads = " ".join(f"itail{k}" for k in range(2, OTAS + 1))
    # every other tuning output enters a copy of the OTA's tail diode
    diodes = []
    tail = sizes["tail"]
    for k in range(2, OTAS + 1):
        for unit in range(tail["count"]):
            diodes.append(f"xd{k}_{unit + 1} itail{k} itail{k} vss vss sg13_lv_nmos w={tail['w']}u l={tail['l']}u ng=1")
    return BIAS_DECK.format(
        name=corner["name"], library=LIBRARIES[corner["process"]], temp=corner["temp"], vdd=float(corner["vdd"]),
        vcm=VCM, ibias=IBIAS_A, gm_target=gm_target, loads=loads, load_diodes="\n".join(diodes),
        vtune_max=VTUNE_MAX, vtune_steps=VTUNE_STEPS, current_lines="\n".join(current_lines),
        margin_lines="\n".join(margin_lines), sweep_lines="\n".join(sweep_lines))


def run_bias_corner(chosen, corner, gm_target, folder):
    chosen = chosen or CHOSEN
    os.makedirs(folder, exist_ok=True)
    for name, text in (("ota.spice", render(chosen)), ("ota_bias.spice", render_bias(chosen))):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    deck = os.path.join(folder, "bias.cir")
    with open(deck, "w") as handle:
        handle.write(bias_deck(chosen, corner, gm_target))
    figures = ngspice.run(deck, folder)
    mirrors, _, _ = bias_mirrors(chosen)
    needed = ["tuned_gm", "tuned_vtune", "bias_supply_a", "ota_supply_a", "cm", "ota_tail_a", "tuning_a"]
    needed += [f"{kind}_{name}" for name, _, _ in mirrors for kind in ("current", "target")]
    needed += [f"gm_sweep_{index}" for index in range(len(SWEEP_VTUNE))]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SizingError(f"{corner['name']}: the bias deck printed no {', '.join(missing)}")
    for name, _, _ in mirrors:
        target = figures[f"target_{name}"]
        if target <= 0:
            raise SizingError(f"{corner['name']}: the target of {name} is {target:g} A")
        figures[f"error_{name}"] = figures[f"current_{name}"] / target - 1
    figures["gm_target"] = gm_target
    return figures


def bias_all(workers, folder, table_path=None, chosen=None):
    rows = read_table(table_path or os.path.join(ROOT, "build", "sizing", "ota_corners.csv"))
    every = corners()
    missing = [corner["name"] for corner in every if corner["name"] not in rows]
    if missing:
        raise SizingError(f"the corner table has no {', '.join(missing)}")

    def one(corner):
        return corner["name"], run_bias_corner(chosen, corner, rows[corner["name"]]["gm_target"],
                                               os.path.join(folder, "bias", corner["name"]))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, every))


def bias_violations(name, figures):
    """The mirror, stack, common-mode and tuning rules at one corner, with the real bias cell."""
    found = []
    for key, value in sorted(figures.items()):
        if key.startswith("error_") and abs(value) > MIRROR_LIMIT:
            found.append(f"{name}: {key[6:]} is {value * 100:+.1f} % from its target")
    found += [line for line in violations(name, {key: value for key, value in figures.items()
                                                  if key.startswith("margin_") or key == "cm"})]
    if abs(figures["tuned_gm"] / figures["gm_target"] - 1) > 0.01:
        found.append(f"{name}: vtune up to {VTUNE_MAX} V reaches {figures['tuned_gm'] * 1e9:.1f} nA/V against "
                     f"{figures['gm_target'] * 1e9:.1f} nA/V")
    return found


def bias_report(table):
    mirrors, _, _ = bias_mirrors()
    names = [name for name, _, _ in mirrors]
    lines = ["bias cell with one OTA tuned by vtune (errors of each mirrored current against its target, %)"]
    lines.append(" ".join(f"{item:>10s}" for item in ("corner", "vtune V", "bias uA", "OTA uA", "vcasn V", "vcasp V",
                                                       "cm mV", "room mV", "worst mirror")))
    for corner, figures in table.items():
        rooms = {key[7:]: value for key, value in figures.items() if key.startswith("margin_")}
        least = min(rooms, key=rooms.get)
        worst = max(names, key=lambda name: abs(figures[f"error_{name}"]))
        lines.append(" ".join(f"{value:>10s}" for value in (
            corner, f"{figures['tuned_vtune']:.3f}", f"{figures['bias_supply_a'] * 1e6:.2f}",
            f"{figures['ota_supply_a'] * 1e6:.2f}", f"{figures['vcasn_v']:.3f}", f"{figures['vcasp_v']:.3f}",
            f"{(figures['cm'] - VCM) * 1e3:+.1f}", f"{rooms[least] * 1e3:.0f} {least}",
            f"{worst} {figures[f'error_{worst}'] * 100:+.1f}")))
    lines.append("")
    lines.append(" ".join(f"{item:>15s}" for item in ["mirror"] + list(table)))
    for name in names:
        lines.append(" ".join(f"{value:>15s}" for value in [name] + [f"{table[corner][f'error_{name}'] * 100:+.2f}" for corner in table]))
    lines.append("")
    lines.append("Gm of one OTA over its target against vtune")
    lines.append(" ".join(f"{item:>8s}" for item in ["vtune V"] + list(table)))
    for index, vtune in enumerate(SWEEP_VTUNE):
        lines.append(" ".join(f"{value:>8s}" for value in [f"{vtune:.1f}"] + [
            f"{table[corner][f'gm_sweep_{index}'] / table[corner]['gm_target']:.3f}" for corner in table]))
    return "\n".join(lines)


# supply and buffer budgets

SUPPLY_LIMIT_A = 50e-6


def budget(bias_table, buffer_table, corner_rows):
    """Per corner: five OTAs and the bias cell at the tuned vtune, the two buffers, and the buffer's share of v3."""
    result = {}
    for corner, figures in bias_table.items():
        if corner not in buffer_table or corner not in corner_rows:
            raise SizingError(f"the buffer or corner table has no corner {corner!r}")
        buffer_row, row = buffer_table[corner], corner_rows[corner]
        unit = synthesis.unit_capacitance(CHOSEN.unit_um) * MIM_SCALE[corner_named(corner).get("cap")]
        v3 = 3 * unit + 2 * row["cout"] + 2 * row["cin"]
        result[corner] = {
            "otas_a": OTAS * figures["ota_supply_a"],
            "bias_a": figures["bias_supply_a"],
            "buffers_a": buffer_row["supply_a"],
            "total_a": OTAS * figures["ota_supply_a"] + figures["bias_supply_a"] + buffer_row["supply_a"],
            "buffer_cm_v": buffer_row["cm_error_v"],
            "buffer_offset_sigma_v": buffer_row["offset_sigma_v"],
            "buffer_loss": buffer_row["gin_s"] / row["gm_target"],
            "buffer_cin_share": buffer_row["cin_f"] / v3,
            "buffer_tau_s": buffer_row.get("load_tau_s", buffer_row["tau_s"]),
        }
    return result


def budget_report(table):
    lines = ["supply and buffer budget (five OTAs and the bias cell at the tuned vtune, both buffers)"]
    header = ("corner", "OTAs uA", "bias uA", "buffers uA", "total uA", "buf cm mV", "buf sigma mV",
              "buf gin %", "buf cin %", "tau ns")
    lines.append(" ".join(f"{item:>12s}" for item in header))
    for corner, row in table.items():
        lines.append(" ".join(f"{value:>12s}" for value in (
            corner, f"{row['otas_a'] * 1e6:.2f}", f"{row['bias_a'] * 1e6:.2f}", f"{row['buffers_a'] * 1e6:.2f}",
            f"{row['total_a'] * 1e6:.2f}", f"{row['buffer_cm_v'] * 1e3:+.2f}", f"{row['buffer_offset_sigma_v'] * 1e3:.2f}",
            f"{row['buffer_loss'] * 100:.3f}", f"{row['buffer_cin_share'] * 100:.2f}", f"{row['buffer_tau_s'] * 1e9:.0f}")))
    parts = []
    for key, label in (("otas_a", "five OTAs"), ("bias_a", "bias cell"), ("buffers_a", "buffers"), ("total_a", "total")):
        corner, value = worst(table, key, lowest=False)
        parts.append(f"{label} {value * 1e6:.2f} uA ({corner})")
    lines.append("largest: " + ", ".join(parts))
    return "\n".join(lines)


def budget_violations(table):
    return [f"{corner}: total supply {row['total_a'] * 1e6:.2f} uA is above {SUPPLY_LIMIT_A * 1e6:.0f} uA"
            for corner, row in table.items() if row["total_a"] > SUPPLY_LIMIT_A]


# offset budget

OFFSET_TARGET_V = 0.030
OFFSET_COPIES = 200
OFFSET_SEED = 7
FILTER_NETLIST = os.path.join(ROOT, "build", "spice", "gmc_filter.spice")
FILTER_LOAD_F = 0.5e-12

# one member of each matched group, on the in1p channel or the outp side: role, template name, size group, kind
OFFSET_DEVICES = (
    ("source", "MA1_in1p", "attenuator", "nmos"),
    ("triode", "MA2_in1p", "attenuator_m2", "nmos"),
    ("follower", "MF_in1p", "follower", "pmos"),
    ("current_source", "MS_in1p", "follower", "pmos"),
    ("pair", "MPA2", "pair", "nmos"),
    ("load", "MLP", "load_main", "pmos"),
    ("trim", "MKP", "load_trim", "pmos"),
)
OFFSET_QUANTITIES = ("gm", "gmb", "gds", "ids")
OFFSET_GROUPS = ("attenuators", "followers", "pairs", "loads", "cmfb", "buffer")

# CMFB counts the trim loads MKP and MKN, which share vcmfb but each carry current into one output only.
# Left out: the CMFB sense pairs, their tails and the vcmfb diode, which move only the common mode.
# Left out: the tails MTA and MTB and the diode MTD, whose currents split evenly between the outputs at balance.
# Left out: the NMOS cascodes MCNP and MCNN, degenerated by the pair drains beneath them.
# Left out: the PMOS cascodes MCPP and MCPN, degenerated by the load drains above them.
# Left out: the load replica, which sets vload for both sides alike.

OFFSET_DECK = """OTA offset at {name}
.lib cornerMOSlv.lib {library}
.temp {temp}
.option tnom=27 gmin=1e-15
.include ota.spice

{biases}

vi1p in1p vcm dc 0
ei1n in1n vcm in1p vcm -1
vi2p in2p vcm dc 0
vi2n in2n vcm dc 0
vop outp vcm dc 0
von outn vcm dc 0
xo in1p in1n in2p in2n outp outn itail vbp vcasn vcasp vcm vdd vss ota

.control
* gains of the in1p channel and Gm from a two-point sweep of 1 mV each way, which keeps every digit in one plot
dc vi1p -0.001 0.001 0.002
let gain_attenuator = (v(xo.a_in1p)[1] - v(xo.a_in1p)[0]) / 0.002
let gain_channel = (v(xo.l_in1p)[1] - v(xo.l_in1p)[0]) / 0.002
let gm = (i(vop)[1] - i(vop)[0]) / 0.004
print gain_attenuator gain_channel gm

* devices at vcm, outputs held
op
let node_a = v(xo.a_in1p)
let node_l = v(xo.l_in1p)
let node_vbp = v(vbp)
let systematic_a = (i(vop) - i(von)) / 2
print node_a node_l node_vbp systematic_a
{device_lines}
.endc
.end
"""


TUNED_BIASES = """vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* the tuned tail and cascode gates, and the sizing's follower bias
itail vbias itail {tail}
ibp vbp 0 {follower_current}
xbp vbp vbp vbias vbias sg13_lv_pmos w={follower_w}u l={follower_l}u ng=1
vcasn vcasn 0 {vcasn}
{vcasp_source}"""


def tuned_biases(chosen, corner, tail, vcasn, vcasp_source):
    """Supplies and ideal biases of one OTA at a tuned point, for decks of our own."""
    follower = chosen.sizes["follower"]
    return TUNED_BIASES.format(vdd=float(corner["vdd"]), vcm=VCM, tail=tail, follower_current=FOLLOWER_CURRENT_A,
                               follower_w=follower["w"], follower_l=follower["l"] * follower["series"], vcasn=vcasn,
                               vcasp_source=vcasp_source)


def offset_deck(chosen, corner, row):
    if not chosen.telescopic:
        raise SizingError(f"{chosen.name}: the offset deck drives vcasp, which only the telescopic stack has")
    sizes = chosen.sizes
    lines = []
    for role, name, group, kind in OFFSET_DEVICES:
        path = f"@n.xo.x{instance(name, sizes[group])}.nsg13_lv_{kind}"
        names = [f"{quantity}_{role}" for quantity in OFFSET_QUANTITIES]
        lines += [f"let {label} = {path}[{quantity}]" for label, quantity in zip(names, OFFSET_QUANTITIES)]
        lines.append("print " + " ".join(names))
    return OFFSET_DECK.format(
        name=corner["name"], library=LIBRARIES[corner["process"]], temp=corner["temp"],
        biases=tuned_biases(chosen, corner, row["tuned_tail"], row["vcasn"], f"vcasp vcasp 0 {row['vcasp']}"),
        device_lines="\n".join(lines))


def run_offset_corner(chosen, corner, row, folder):
    """The offset deck's printout: gains, Gm, node voltages and every watched device at vcm."""
    figures = run_ota_deck(chosen, offset_deck(chosen, corner, row), folder, "offset.cir")
    needed = ["gain_attenuator", "gain_channel", "gm", "node_a", "node_l", "node_vbp", "systematic_a"]
    needed += [f"{quantity}_{role}" for role, *_ in OFFSET_DEVICES for quantity in OFFSET_QUANTITIES]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SizingError(f"{corner['name']}: the offset deck printed no {', '.join(missing)}")
    return figures


# analytic sigma

def positive(figures, name):
    if name not in figures:
        raise SizingError(f"the operating point has no {name}")
    value = figures[name]
    if not (math.isfinite(value) and value > 0):
        raise SizingError(f"{name} is {value:g}, where a positive figure is needed")
    return value


def device_point(figures, role, spec):
    """gm, gmb, gds and |ids| of a whole device group, from the printout of one of its units."""
    if spec.get("series", 1) != 1:
        raise SizingError(f"the offset budget takes single-finger units, and the {role} has {spec['series']} in series")
    point = {}
    for quantity in OFFSET_QUANTITIES:
        name = f"{quantity}_{role}"
        if name not in figures:
            raise SizingError(f"the operating point has no {name}")
        if not math.isfinite(figures[name]):
            raise SizingError(f"{name} is {figures[name]}")
        point[quantity] = figures[name] * spec.get("count", 1)
    positive(figures, f"gm_{role}")
    for quantity in ("gmb", "gds"):
        if point[quantity] < 0:
            raise SizingError(f"{quantity}_{role} is {figures[f'{quantity}_{role}']:g}, below zero")
    point["ids"] = abs(point["ids"])
    return point


def current_sigma(point, spec, coefficients):
    """Sigma (A) of a group's drain current at fixed terminal voltages: threshold, mobility, width and length."""
    from gmc_filter import buffer
    threshold, factor = buffer.device_sigmas(spec, coefficients)
    return math.hypot(point["gm"] * threshold, point["ids"] * factor)


def attenuator_sigma(figures, coefficients, chosen=None):
    """Sigma (V) of a_* from MA1 and MA2 with the input held: their current error over the conductance at a_*."""
    sizes = (chosen or CHOSEN).sizes
    source = device_point(figures, "source", sizes["attenuator"])
    triode = device_point(figures, "triode", sizes["attenuator_m2"])
    conductance = source["gm"] + source["gmb"] + source["gds"] + triode["gds"]
    current = math.hypot(current_sigma(source, sizes["attenuator"], coefficients["nmos"]),
                         current_sigma(triode, sizes["attenuator_m2"], coefficients["nmos"]))
    return current / conductance


def shifter_sigma(figures, coefficients, chosen=None):
    """Sigma (V) of l_* from MF and MS with a_* held; the follower's well sits on its source, so gmb does not enter."""
    spec = (chosen or CHOSEN).sizes["follower"]
    follower = device_point(figures, "follower", spec)
    source = device_point(figures, "current_source", spec)
    conductance = follower["gm"] + follower["gds"] + source["gds"]
    current = math.hypot(current_sigma(follower, spec, coefficients["pmos"]),
                         current_sigma(source, spec, coefficients["pmos"]))
    return current / conductance


def ota_offset(figures, coefficients, chosen=None):
    """Input-referred offset sigma (V) of one OTA by group, every channel and side biased alike."""
    sizes = (chosen or CHOSEN).sizes
    attenuation = positive(figures, "gain_attenuator")
    gain = positive(figures, "gain_channel")
    pair = device_point(figures, "pair", sizes["pair"])
    load = device_point(figures, "load", sizes["load_main"])
    trim = device_point(figures, "trim", sizes["load_trim"])

    # at the pair gates: a pair device's own error, and a load's current over the pair's gm
    pair_gate = current_sigma(pair, sizes["pair"], coefficients["nmos"]) / pair["gm"]
    load_gate = current_sigma(load, sizes["load_main"], coefficients["pmos"]) / pair["gm"]
    trim_gate = current_sigma(trim, sizes["load_trim"], coefficients["pmos"]) / pair["gm"]

    # four channels, four pair devices, one main and one trim load a side
    return {
        "attenuators": 2 * attenuator_sigma(figures, coefficients, chosen) / attenuation,
        "followers": 2 * shifter_sigma(figures, coefficients, chosen) / gain,
        "pairs": 2 * pair_gate / gain,
        "loads": math.sqrt(2) * load_gate / gain,
        "cmfb": math.sqrt(2) * trim_gate / gain,
    }


def ladder_weights(ladder):
    """{OTA: dv3/dvos} at DC, for an offset vos in series with an input of each OTA."""
    gm = ladder.per_ota(ladder.gm, "gm")
    gout = ladder.per_ota(ladder.gout, "gout")
    # the model's own default when no gcm is given
    gcm = ladder.per_ota(ladder.gcm if ladder.gcm is not None else {ota: 10 * gm[ota] for ota in gm}, "gcm")
    quiet = tuple((ota, None if first == "vin" else first, second, output) for ota, first, second, output in ladder.otas)
    weights = {}
    for ota, _, _, output in ladder.otas:
        # The offset enters as a sixth OTA of the same Gm, driven by vin into the same output with no gout or gcm
        # of its own, while the vin input of X1 is held at vcm.
        probe = replace(ladder, otas=quiet + (("offset", "vin", None, output),),
                        gm=dict(gm, offset=gm[ota]), gout=dict(gout, offset=0.0), gcm=dict(gcm, offset=0.0))
        weights[ota] = float(probe.response([0.0])[0].real)
    return weights


def filter_offset(ota, weights, buffer_sigma, systematic_v=0.0):
    """The filter's output offset: sigma (V) by group, total, 3 sigma, mean and |mean| + 3 sigma."""
    missing = [group for group in OFFSET_GROUPS if group != "buffer" and group not in ota]
    if missing:
        raise SizingError(f"the OTA's offset has no {', '.join(missing)}")
    scale = math.sqrt(sum(weight ** 2 for weight in weights.values()))
    shares = {group: scale * ota[group] for group in OFFSET_GROUPS if group != "buffer"}
    shares["buffer"] = buffer_sigma
    if not all(math.isfinite(value) and value >= 0 for value in shares.values()):
        raise SizingError(f"an offset share is not a sigma: {shares}")
    sigma = math.sqrt(sum(value ** 2 for value in shares.values()))
    mean = systematic_v * sum(weights.values())
    return {"shares": shares, "sigma": sigma, "three_sigma": 3 * sigma, "mean": mean,
            "mean_three_sigma": abs(mean) + 3 * sigma, "weights": dict(weights)}


def largest_share(shares):
    return max(shares, key=shares.get)


def offset_stretch_v(path=LIMITS):
    """The stretch row's bound on |mean| + 3 sigma of the output offset."""
    for spec in read_limits(path).get("spec", []):
        if spec.get("name") == "offset_mv" and "max" in spec:
            return float(spec["max"]) * 1e-3
    raise SizingError(f"{path} has no offset_mv row with a max")


def offset_misses(name, result, target=OFFSET_TARGET_V, stretch=None):
    """(target misses, stretch misses) of one corner."""
    stretch = offset_stretch_v() if stretch is None else stretch
    largest = largest_share(result["shares"])
    detail = f"{largest} gives {result['shares'][largest] * 1e3:.1f} mV of sigma"
    target_misses, stretch_misses = [], []
    if result["three_sigma"] > target:
        target_misses.append(f"{name}: 3 sigma of {result['three_sigma'] * 1e3:.1f} mV is above "
                             f"{target * 1e3:.0f} mV ({detail})")
    if result["mean_three_sigma"] > stretch:
        stretch_misses.append(f"{name}: |mean| + 3 sigma of {result['mean_three_sigma'] * 1e3:.1f} mV is above "
                              f"{stretch * 1e3:.0f} mV ({detail})")
    return target_misses, stretch_misses


# one corner and all of them

def offset_corner(chosen, corner, row, folder, coefficients):
    from gmc_filter import buffer
    figures = run_offset_corner(chosen, corner, row, folder)
    ota = ota_offset(figures, coefficients, chosen)
    weights = ladder_weights(node_model(chosen, corner, row, row["gm_target"]))
    try:
        buffer_figures = buffer.run_corner(buffer.CHOSEN, corner, os.path.join(folder, "buffer"))
        buffer_sigma = buffer.offset_sigma(buffer.CHOSEN, buffer_figures, coefficients)
    except buffer.BufferError as error:
        raise SizingError(f"{corner['name']}: buffer: {error}") from None
    result = filter_offset(ota, weights, buffer_sigma, figures["systematic_a"] / positive(figures, "gm"))
    result["ota"] = ota
    result["figures"] = figures
    return result


def offset_all(workers, folder, names=None, table_path=None, chosen=None):
    from gmc_filter import buffer
    chosen = chosen or CHOSEN
    rows = read_table(table_path or os.path.join(ROOT, "build", "sizing", "ota_corners.csv"))
    every = [corner_named(name) for name in names] if names else corners()
    missing = [corner["name"] for corner in every if corner["name"] not in rows]
    if missing:
        raise SizingError(f"the corner table has no {', '.join(missing)}")
    try:
        coefficients = buffer.pelgrom()
    except buffer.BufferError as error:
        raise SizingError(str(error)) from None

    def one(corner):
        return corner["name"], offset_corner(chosen, corner, rows[corner["name"]],
                                             os.path.join(folder, "offset", corner["name"]), coefficients)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, every))


def offset_report(table, target=OFFSET_TARGET_V, stretch=None):
    stretch = offset_stretch_v() if stretch is None else stretch
    lines = ["output offset of the filter, sigma in mV at the differential output by group "
             "(five OTAs at their ladder weights, and the buffer)"]
    header = ("corner",) + OFFSET_GROUPS + ("sigma", "3 sigma", "|mean|", "|mean|+3s", "largest")
    lines.append(" ".join(f"{item:>11s}" for item in header))
    for corner, result in table.items():
        values = [f"{result['shares'][group] * 1e3:.2f}" for group in OFFSET_GROUPS]
        values += [f"{result['sigma'] * 1e3:.2f}", f"{result['three_sigma'] * 1e3:.1f}",
                   f"{abs(result['mean']) * 1e3:.2f}", f"{result['mean_three_sigma'] * 1e3:.1f}",
                   largest_share(result["shares"])]
        lines.append(" ".join(f"{value:>11s}" for value in [corner] + values))
    lines.append("")
    lines.append(f"3 sigma against the plan's {target * 1e3:.0f} mV, |mean| + 3 sigma against the stretch row's "
                 f"{stretch * 1e3:.0f} mV:")
    for corner, result in table.items():
        lines.append(f"  {corner}: {result['three_sigma'] * 1e3:.1f} mV "
                     f"({'within' if result['three_sigma'] <= target else 'over'}), "
                     f"{result['mean_three_sigma'] * 1e3:.1f} mV "
                     f"({'within' if result['mean_three_sigma'] <= stretch else 'over'})")
    lines.append("")
    lines.append("one OTA, input-referred sigma in mV by group, and the ladder weights of X1 to X5")
    for corner, result in table.items():
        ota = ", ".join(f"{group} {value * 1e3:.2f}" for group, value in result["ota"].items())
        weights = " ".join(f"{weight:.4f}" for weight in result["weights"].values())
        lines.append(f"  {corner}: {ota}; weights {weights}")
    return "\n".join(lines)


# Monte Carlo with the kit's mismatch

MISMATCH_DECK = """{title} at {name}, {copies} copies
.lib cornerMOSlv.lib {library}_mismatch
.option seed={seed}
.temp {temp}
.option tnom=27 gmin=1e-15

vdd vdd 0 {vdd}
vss vss 0 0
{sources}

{devices}
.control
op
{outputs}
.endc
.end
"""

# per part: title, held nodes (source, node, figure of the offset deck) and devices (name, four nodes, kind, group)
MISMATCH_PARTS = {
    "shifter": ("level shifter MF and MS", (("va", "a", "node_a"), ("vbp", "vbp", "node_vbp")),
                (("MF", "vss", "a", "out", "out", "pmos", "follower"),
                 ("MS", "out", "vbp", "vdd", "vdd", "pmos", "follower"))),
    "attenuator": ("attenuator MA1 and MA2", (("vin", "in", None),),
                   (("MA1", "vdd", "in", "out", "vss", "nmos", "attenuator"),
                    ("MA2", "out", "in", "vss", "vss", "nmos", "attenuator_m2"))),
}


def mismatch_deck(chosen, corner, part, figures, copies=OFFSET_COPIES, seed=OFFSET_SEED):
    """Copies of one part, each with its own draw of the kit's mismatch, their inputs held at the operating point."""
    if part not in MISMATCH_PARTS:
        raise SizingError(f"unknown part {part!r}, not one of {', '.join(MISMATCH_PARTS)}")
    if copies < 2:
        raise SizingError(f"a sigma needs two copies at least, not {copies}")
    title, held, parts = MISMATCH_PARTS[part]
    sources = []
    for source, node, figure in held:
        sources.append(f"{source} {node} 0 {VCM if figure is None else figures[figure]:.9g}")
    template = environment().from_string(
        '{% from "devices.j2" import mos %}{{ mos(name, drain, gate, source, body, kind, spec) }}')
    devices = []
    for copy in range(1, copies + 1):
        for name, *nodes, kind, group in parts:
            drain, gate, source, body = (f"out_{copy}" if node == "out" else node for node in nodes)
            devices.append(template.render(name=f"{name}_{copy}", drain=drain, gate=gate, source=source, body=body,
                                           kind=kind, spec=chosen.sizes[group]))
    outputs = []
    for copy in range(1, copies + 1):
        outputs += [f"let sample_{copy} = v(out_{copy})", f"print sample_{copy}"]
    return MISMATCH_DECK.format(
        title=title, name=corner["name"], copies=copies, library=LIBRARIES[corner["process"]], seed=seed,
        temp=corner["temp"], vdd=float(corner["vdd"]), sources="\n".join(sources), devices="".join(devices),
        outputs="\n".join(outputs))


def mismatch_samples(chosen, corner, part, figures, folder, copies=OFFSET_COPIES, seed=OFFSET_SEED):
    """The output voltage of every copy of one part, one op of one deck."""
    if part not in MISMATCH_PARTS:
        raise SizingError(f"unknown part {part!r}, not one of {', '.join(MISMATCH_PARTS)}")
    missing = [figure for _, _, figure in MISMATCH_PARTS[part][1] if figure is not None and figure not in figures]
    if missing:
        raise SizingError(f"the operating point has no {', '.join(missing)}")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{part}_mismatch.cir")
    with open(deck, "w") as handle:
        handle.write(mismatch_deck(chosen, corner, part, figures, copies, seed))
    printed = ngspice.run(deck, folder)
    samples = [printed.get(f"sample_{copy}") for copy in range(1, copies + 1)]
    if any(sample is None for sample in samples):
        found = sum(sample is not None for sample in samples)
        raise SizingError(f"the {part} deck printed {found} of {copies} samples")
    return np.array(samples)


FILTER_DECK = """Filter output offset at {name}, {sample}
.lib cornerMOSlv.lib {library}
.lib cornerCAP.lib {capacitors}
{seed}
.temp {temp}
.option tnom=27 gmin=1e-15
.include gmc_filter.spice
{start}

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vtune vtune 0 {vtune}
iref vdd ibias {ibias}
xf vcm vcm voutp voutn vtune vcm ibias vdd vss gmc_filter
cloadp voutp vss {load}
cloadn voutn vss {load}

.control
op
let offset = v(voutp) - v(voutn)
print offset
wrnodev start.ic
.endc
.end
"""


def filter_offset_samples(corner, vtune, seeds, folder, workers=3, netlist=FILTER_NETLIST):
    """v(voutp) - v(voutn) of the whole filter with its inputs at vcm, one ngspice run for each seed.

    The nominal filter is solved first, and its node voltages start every sample as a .nodeset. From zero
    volts each op falls back to gmin stepping, which takes far longer.
    """
    if not os.path.isfile(netlist):
        raise SizingError(f"missing filter netlist {netlist} (make builds it)")
    if not seeds or min(seeds) < 1:
        raise SizingError(f"the seeds must be whole numbers from 1, not {list(seeds)}")
    cap = corner.get("cap") or "typ"

    def one(seed, start=""):
        run_folder = os.path.join(folder, f"seed_{seed}" if seed else "nominal")
        os.makedirs(run_folder, exist_ok=True)
        shutil.copy(netlist, os.path.join(run_folder, "gmc_filter.spice"))
        deck = os.path.join(run_folder, "offset.cir")
        library = LIBRARIES[corner["process"]]
        with open(deck, "w") as handle:
            handle.write(FILTER_DECK.format(
                name=corner["name"], sample=f"seed {seed}" if seed else "no mismatch",
                library=f"{library}_mismatch" if seed else library,
                capacitors=f"cap_{cap}_mismatch" if seed else f"cap_{cap}", seed=f".option seed={seed}" if seed else "",
                start=start, temp=corner["temp"], vdd=float(corner["vdd"]), vcm=VCM, vtune=vtune, ibias=IBIAS_A,
                load=FILTER_LOAD_F))
        figures = ngspice.run(deck, run_folder)
        if "offset" not in figures:
            raise SizingError(f"{os.path.basename(run_folder)}: the filter deck printed no offset")
        return figures["offset"], os.path.join(run_folder, "start.ic")

    _, solution = one(0)
    guess = ngspice.write_nodesets(solution, os.path.join(folder, "start.nodeset"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return np.array([offset for offset, _ in pool.map(lambda seed: one(seed, f".include {guess}"), seeds)])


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
    lines = ["# generated by python3 -m gmc_filter.sizing table; the OTA benches read their bias and Gm target here",
             "corner," + ",".join(TABLE_COLUMNS) + ",follower_w,follower_l"]
    follower = CHOSEN.sizes["follower"]
    for name, figures in table.items():
        values = [f"{figures[column]:.6g}" for column in TABLE_COLUMNS]
        lines.append(",".join([name] + values + [f"{follower['w']:g}", f"{follower['l'] * follower['series']:g}"]))
    return "\n".join(lines) + "\n"


def read_table(path):
    """{corner: {column: value}} of a table written by corner_table."""
    if not os.path.isfile(path):
        raise SizingError(f"missing corner table {path} (make builds it)")
    rows = {}
    header = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split(",")
            if header is None:
                header = fields
                continue
            if len(fields) != len(header):
                raise SizingError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
            try:
                values = {key: float(value) for key, value in zip(header[1:], fields[1:])}
            except ValueError:
                raise SizingError(f"{path}:{number}: cannot read {line!r}") from None
            if not all(math.isfinite(value) for value in values.values()):
                raise SizingError(f"{path}:{number}: a value is not finite")
            rows[fields[0]] = values
    if not rows:
        raise SizingError(f"{path} holds no corner")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("command", choices=("render", "render-bias", "table", "check", "study", "bias", "budget",
                                            "offset"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--folder", default=os.path.join("build", "sizing"))
    parser.add_argument("--corner", action="append", default=None, help="offset: this corner only (repeatable)")
    args = parser.parse_args(argv)
    try:
        if args.command == "offset":
            table = offset_all(args.workers, args.folder, args.corner)
            print(offset_report(table))
            failed = False
            for name, result in table.items():
                target_misses, stretch_misses = offset_misses(name, result)
                for line in target_misses:
                    print(f"rule: offset: {line}")
                    failed = True
                for line in stretch_misses:
                    print(f"stretch: offset: {line}")
            return 1 if failed else 0
        if args.command in ("bias", "budget"):
            table = bias_all(args.workers, args.folder)
            print(bias_report(table))
            found = [line for name, figures in table.items() for line in bias_violations(name, figures)]
            if args.command == "budget":
                # imported here, because the buffer's own sizing imports this module
                from gmc_filter import buffer
                rows = budget(table, buffer.budget_rows(args.workers, os.path.join(args.folder, "buffer")),
                              read_table(os.path.join(ROOT, "build", "sizing", "ota_corners.csv")))
                print()
                print(budget_report(rows))
                found += budget_violations(rows)
            for line in found:
                print(f"rule: bias: {line}")
            return 1 if found else 0
        if args.command in ("render", "render-bias", "table"):
            if args.command == "table":
                text = corner_table(size_all(CHOSEN, args.workers, args.folder))
            else:
                text = render() if args.command == "render" else render_bias()
            if args.out:
                os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
                with open(args.out, "w") as handle:
                    handle.write(text)
            else:
                sys.stdout.write(text)
            return 0
        chosen_list = [CHOSEN] if args.command == "check" else STUDY
        failed = False
        for chosen in chosen_list:
            try:
                table = size_all(chosen, args.workers, args.folder)
            except (SizingError, synthesis.SynthesisError) as error:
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
    except (SizingError, synthesis.SynthesisError, ngspice.SimulationError) as error:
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
