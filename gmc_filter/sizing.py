"""Sizing of the filter's OTA at every corner: python3 -m gmc_filter.sizing {render,check,study}

Each corner runs one ngspice deck that tunes the tail current by bisection
until the OTA's Gm meets its target, centres the cascode biases on the
stack margins, and then measures the stack, the output common mode, the
conductances and capacitances on the nodes, the third harmonic and the
supply current. The rules below are checked on those figures.
"""

import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import jinja2
import numpy as np

from benches import ngspice
from gmc_filter import synthesis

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

def corners(path=LIMITS):
    if not os.path.isfile(path):
        raise SizingError(f"missing limits file {path}")
    with open(path, "rb") as handle:
        try:
            limits = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise SizingError(f"{path}: {error}") from None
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


def run_corner(chosen, corner, gm_target, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "ota.spice"), "w") as handle:
        handle.write(render(chosen))
    deck = os.path.join(folder, "sizing.cir")
    with open(deck, "w") as handle:
        handle.write(corner_deck(chosen, corner, gm_target))
    figures = ngspice.run(deck, folder)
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


def area_um2(unit_um):
    """The capacitor array with its dummy ring, guard ring and buses, from the drawn 15 um array (102.48 by 130.28 um)."""
    pitch = unit_um + 1.76
    return (6 * pitch + 1.92) * (6 * pitch + 29.72)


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
    parser.add_argument("command", choices=("render", "render-bias", "table", "check", "study", "bias", "budget"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--folder", default=os.path.join("build", "sizing"))
    args = parser.parse_args(argv)
    try:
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
