"""Filter noise from the PSP model's own sid and sfl of each OTA device at the tuned op: python3 -m gmc_filter.noise

The method is that of the noise paper, "Estimation of the Noise Characteristics of Gm-C Filters".
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from gmc_filter import buffer, decks, ota, synthesis
from sim import ngspice
from sim.corners import LIBRARIES, LIMITS, MIM_SCALE, CornerError, corner_named, corners, read_limits, read_table

BAND_HZ = (1.0, 30e3)
POINTS_PER_DECADE = 50
LIMIT_ROW = "noise_uvrms"

# the same names as the bench's groups, in its order
GROUPS = ("attenuators", "followers", "pairs", "tails", "loads", "cascodes", "cmfb", "buffer", "bias", "capacitors")
LEFT_OUT = {
    "tails": "the current of each tail splits evenly between the two sides",
    "cmfb": "the sense pairs and the trim diode move vcmfb, which drives both trim loads alike",
    "bias": "every bias line is shared by both sides of each OTA",
    "capacitors": "the series resistor of a MIM cell is 55 mOhm",
}

# One member of each group on the in1p channel or the outp side: role, template name, size group, kind.
# The load replica is left out of the loads, because vload drives both sides alike.
NOISE_DEVICES = (
    ("source", "MA1_in1p", "attenuator", "nmos"),
    ("triode", "MA2_in1p", "attenuator_m2", "nmos"),
    ("follower", "MF_in1p", "follower", "pmos"),
    ("current_source", "MS_in1p", "follower", "pmos"),
    ("pair", "MPA2", "pair", "nmos"),
    ("load", "MLP", "load_main", "pmos"),
    ("trim", "MKP", "load_trim", "pmos"),
    ("cascode_n", "MCNP", "cascode_n", "nmos"),
    ("cascode_p", "MCPP", "cascode_p", "pmos"),
)
# sid is the white drain-current density (A2/Hz), sfl the flicker density at 1 Hz; the kit's ef is 1
QUANTITIES = ("gm", "gmb", "gds", "ids", "sid", "sfl")
OTA_FIGURES = ("gain_attenuator", "gain_channel", "gm")

# the two-stage buffer: its input pair and mirror, each side on its own
BUFFER_DEVICES = (("input", "MIp", "pair", "nmos"), ("feedback", "MFp", "pair", "nmos"),
                  ("diode", "MDp", "mirror", "pmos"), ("mirror", "MMp", "mirror", "pmos"))


class NoiseError(Exception):
    pass


# operating points

def device_lines(prefix, devices, sizes):
    lines = []
    for role, name, group, kind in devices:
        path = f"@n.{prefix}.x{ota.instance(name, sizes[group])}.nsg13_lv_{kind}"
        names = [f"{quantity}_{role}" for quantity in QUANTITIES]
        lines += [f"let {label} = {path}[{quantity}]" for label, quantity in zip(names, QUANTITIES)]
        lines.append("print " + " ".join(names))
    return "\n".join(lines)


def ota_deck(chosen, corner, row):
    if not chosen.telescopic:
        raise NoiseError(f"{chosen.name}: the noise deck drives vcasp, which only the telescopic stack has")
    return decks.render("ota_noise.cir.j2",
        name=corner["name"], library=LIBRARIES[corner["process"]], temp=corner["temp"],
        biases=ota.tuned_biases(chosen, corner, row["tuned_tail"], row["vcasn"], f"vcasp vcasp 0 {row['vcasp']}"),
        device_lines=device_lines("xo", NOISE_DEVICES, chosen.sizes))


def buffer_deck(chosen, corner):
    if chosen.topology != "miller":
        raise NoiseError(f"{chosen.name}: the noise estimate knows the two-stage buffer only, not {chosen.topology}")
    cap = corner.get("cap") or "typ"
    return decks.render("buffer_noise.cir.j2",
        name=corner["name"], library=LIBRARIES[corner["process"]], cap=cap, temp=corner["temp"],
        vdd=float(corner["vdd"]), vcm=ota.VCM, bias=buffer.BIAS_A, reference=buffer.reference_diode(),
        load=buffer.LOAD_F * MIM_SCALE[corner.get("cap")],
        device_lines=device_lines("xbuf", BUFFER_DEVICES, chosen.sizes))


PRINTED = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


def read_printout(path, needed):
    """{name: value} of the figures in an ngspice log; each of `needed` must be printed once as a finite number."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise NoiseError(f"{path} is empty")
    wanted = set(needed)
    found = {}
    for row, line in enumerate(text.splitlines(), 1):
        name = line.split("=")[0].strip()
        if name not in wanted:
            continue
        match = PRINTED.match(line)
        if not match:
            raise NoiseError(f"{path}:{row}: cannot read {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path}:{row}: {name} is {match.group(2)!r}, not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}:{row}: {name} is {match.group(2)}")
        if name in found:
            raise NoiseError(f"{path}:{row}: {name} is printed twice")
        found[name] = value
    missing = [name for name in needed if name not in found]
    if missing:
        raise NoiseError(f"{path} holds no {', '.join(missing)}")
    return found


def needed_names(devices, extra=()):
    return list(extra) + [f"{quantity}_{role}" for role, *_ in devices for quantity in QUANTITIES]


def run_deck(text, netlist_name, netlist, folder, deck_name):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, netlist_name), "w") as handle:
        handle.write(netlist)
    deck = os.path.join(folder, deck_name)
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        ngspice.run(deck, folder)
    except ngspice.SimulationError as error:
        raise NoiseError(str(error)) from None
    return os.path.join(folder, "ngspice.log")


def ota_point(chosen, corner, row, folder):
    log = run_deck(ota_deck(chosen, corner, row), "ota.spice", ota.render(chosen), folder, "noise_point.cir")
    return read_printout(log, needed_names(NOISE_DEVICES, OTA_FIGURES))


def buffer_point(chosen, corner, folder):
    log = run_deck(buffer_deck(chosen, corner), "out_buffer.spice", buffer.render(chosen), folder, "buffer_point.cir")
    return read_printout(log, needed_names(BUFFER_DEVICES))


# one OTA

def group_point(figures, role, spec):
    """gm, gmb, gds, |ids|, sid and sfl of a whole group of `count` equal units, from one unit's printout."""
    if spec.get("series", 1) != 1:
        raise NoiseError(f"the noise estimate takes single-finger units, and the {role} has {spec['series']} in series")
    point = {}
    for quantity in QUANTITIES:
        name = f"{quantity}_{role}"
        if name not in figures:
            raise NoiseError(f"the operating point has no {name}")
        point[quantity] = figures[name] * spec.get("count", 1)
    point["ids"] = abs(point["ids"])
    if not point["gm"] > 0:
        raise NoiseError(f"gm_{role} is {figures[f'gm_{role}']:g}, where a positive figure is needed")
    for quantity in ("gmb", "gds", "sid", "sfl"):
        if point[quantity] < 0:
            raise NoiseError(f"{quantity}_{role} is {figures[f'{quantity}_{role}']:g}, below zero")
    return point


def positive(figures, name):
    if name not in figures:
        raise NoiseError(f"the operating point has no {name}")
    if not (math.isfinite(figures[name]) and figures[name] > 0):
        raise NoiseError(f"{name} is {figures[name]:g}, where a positive figure is needed")
    return figures[name]


def referred(white, flicker, scale):
    """(white in V2/Hz, flicker in V2 at 1 Hz) of a drain-current density over scale squared."""
    return white / scale ** 2, flicker / scale ** 2


def ota_sources(figures, chosen=None):
    """{group: (white, flicker)} of one OTA, referred to its differential input (vd1 - vd2)."""
    sizes = (chosen or ota.CHOSEN).sizes
    point = {role: group_point(figures, role, sizes[group]) for role, _, group, _ in NOISE_DEVICES}
    attenuation = positive(figures, "gain_attenuator")
    gain = positive(figures, "gain_channel")

    def current(*roles):
        return sum(point[role]["sid"] for role in roles), sum(point[role]["sfl"] for role in roles)

    # a channel's devices load their own node; the follower's well sits on its source, so its gmb does not enter
    at_a = point["source"]["gm"] + point["source"]["gmb"] + point["source"]["gds"] + point["triode"]["gds"]
    at_l = point["follower"]["gm"] + point["follower"]["gds"] + point["current_source"]["gds"]

    # A pair device's current splits half and half with its partner through the common source, and a load
    # current enters one output only; either is a differential current of half its size, against
    # Gm = gain * gm / 2 of the pair.
    pair_gm = point["pair"]["gm"] * gain

    # a cascode passes the share of its current that the node beneath it does not absorb
    under_n = 2 * point["pair"]["gds"]
    under_p = point["load"]["gds"] + point["trim"]["gds"]
    share_n = under_n / (point["cascode_n"]["gm"] + point["cascode_n"]["gmb"] + point["cascode_n"]["gds"] + under_n)
    share_p = under_p / (point["cascode_p"]["gm"] + point["cascode_p"]["gmb"] + point["cascode_p"]["gds"] + under_p)
    cascode = tuple(share_n ** 2 * n + share_p ** 2 * p for n, p in zip(current("cascode_n"), current("cascode_p")))

    # four channels, four pair devices, two sides of loads and cascodes
    return {
        "attenuators": referred(*current("source", "triode"), at_a * attenuation / 2),
        "followers": referred(*current("follower", "current_source"), at_l * gain / 2),
        "pairs": referred(*current("pair"), pair_gm / 2),
        "loads": referred(*current("load", "trim"), pair_gm / math.sqrt(2)),
        "cascodes": referred(*cascode, pair_gm / math.sqrt(2)),
    }


def buffer_source(figures, chosen=None):
    """(white, flicker) of the buffer referred to its differential input: the input pair and mirror of both sides."""
    sizes = (chosen or buffer.CHOSEN).sizes
    point = {role: group_point(figures, role, sizes[group]) for role, _, group, _ in BUFFER_DEVICES}
    white = sum(item["sid"] for item in point.values())
    flicker = sum(item["sfl"] for item in point.values())
    # the second stage is referred through the first stage's gain and the tail splits evenly, so both are left out
    return referred(white, flicker, point["input"]["gm"] / math.sqrt(2))


# the ladder

def transfers(ladder, frequencies):
    """{OTA: dv3/de} of a source e in series with an input of each OTA, and v3/vin, at each frequency."""
    gm = ladder.per_ota(ladder.gm, "gm")
    gout = ladder.per_ota(ladder.gout, "gout")
    gcm = ladder.per_ota(ladder.gcm if ladder.gcm is not None else {ota: 10 * gm[ota] for ota in gm}, "gcm")
    quiet = tuple((ota, None if first == "vin" else first, second, output)
                  for ota, first, second, output in ladder.otas)
    result = {}
    for ota, _, _, output in ladder.otas:
        # a sixth OTA of the same Gm drives the same output from vin, with vin at X1 held at vcm
        probe = replace(ladder, otas=quiet + (("source", "vin", None, output),),
                        gm=dict(gm, source=gm[ota]), gout=dict(gout, source=0.0), gcm=dict(gcm, source=0.0))
        result[ota] = probe.response(frequencies)
    return result, ladder.response(frequencies)


# integration

def frequency_grid(band=BAND_HZ, per_decade=POINTS_PER_DECADE):
    start, stop = band
    count = max(2, int(math.ceil(math.log10(stop / start) * per_decade)) + 1)
    return np.logspace(math.log10(start), math.log10(stop), count)


def band_power(frequencies, density):
    """The integral of a density (V2/Hz) over the grid, a power law between neighbouring points.

    The power law is exact for white and 1/f noise alike, so a coarse grid loses nothing on either.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or len(frequencies) < 2:
        raise NoiseError(f"a spectrum needs two points at least and one density a frequency, "
                         f"not {frequencies.shape} and {density.shape}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("the frequencies of a spectrum must be positive and rising")
    if np.any(density < 0):
        raise NoiseError("the spectrum holds a negative density")
    total = 0.0
    for f0, f1, s0, s1 in zip(frequencies[:-1], frequencies[1:], density[:-1], density[1:]):
        if s0 == 0 or s1 == 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        ratio = f1 / f0
        slope = math.log(s1 / s0) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(ratio)
        else:
            total += s0 * f0 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def filter_noise(ota, buffer_noise, otas, response, frequencies):
    """Input-referred noise powers (V2) by group and part, and their totals, over the band of the grid.

    `ota` holds one OTA's (white, flicker) by group, `otas` the transfer from each OTA's input to v3, and
    the buffer's own noise sits on v3 already.
    """
    unknown = sorted(set(ota) - set(GROUPS) | set(ota) & (set(LEFT_OUT) | {"buffer"}))
    if unknown:
        raise NoiseError(f"{', '.join(unknown)} cannot be a group of the OTA's own noise")
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.abs(np.asarray(response)) ** 2
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise NoiseError("the filter's gain is zero or not finite somewhere in the band")
    spread = sum(np.abs(np.asarray(transfer)) ** 2 for transfer in otas.values()) / gain
    weights = {group: spread for group in ota}
    weights["buffer"] = 1 / gain
    sources = dict(ota, buffer=buffer_noise)
    groups = {}
    for group in GROUPS:
        if group not in sources:
            groups[group] = {"white": 0.0, "flicker": 0.0}
            continue
        white, flicker = sources[group]
        groups[group] = {"white": band_power(frequencies, white * weights[group]),
                         "flicker": band_power(frequencies, flicker / frequencies * weights[group])}
    white = sum(item["white"] for item in groups.values())
    flicker = sum(item["flicker"] for item in groups.values())
    return {"groups": groups, "white": white, "flicker": flicker, "total": white + flicker}


def rms(power):
    return math.sqrt(power)


# picking and limits

def largest(powers, count=3):
    """The names of the `count` largest groups, largest first; equal powers keep the order of GROUPS."""
    order = sorted(powers, key=lambda name: (-powers[name], GROUPS.index(name) if name in GROUPS else len(GROUPS)))
    return order[:count]


def group_powers(result):
    return {group: item["white"] + item["flicker"] for group, item in result["groups"].items()}


def worst_corner(table):
    """(corner, rms volts) of the noisiest corner."""
    if not table:
        raise NoiseError("no corner to pick from")
    name = max(table, key=lambda corner: table[corner]["total"])
    return name, rms(table[name]["total"])


def stretch_limit_v(path=LIMITS):
    """The stretch row's bound on the input-referred noise, in V rms."""
    for spec in read_limits(path).get("spec", []):
        if spec.get("name") == LIMIT_ROW and "max" in spec:
            return float(spec["max"]) * 1e-6
    raise NoiseError(f"{path} has no {LIMIT_ROW} row with a max")


def misses(name, result, limit):
    total = rms(result["total"])
    if total <= limit:
        return []
    group = largest(group_powers(result), 1)[0]
    share = group_powers(result)[group] / result["total"]
    return [f"{name}: {total * 1e6:.1f} uVrms is above {limit * 1e6:.0f} uVrms "
            f"({group}: {share * 100:.0f} % of the power)"]


def difference_db(estimate, bench):
    """The estimate over the bench's figure, both rms, in dB."""
    if not (estimate > 0 and bench > 0):
        raise NoiseError(f"an rms figure must be positive, not {estimate:g} and {bench:g}")
    return 20 * math.log10(estimate / bench)


# one corner and all of them

def corner_noise(chosen, corner, row, folder):
    figures = ota_point(chosen, corner, row, os.path.join(folder, "ota"))
    buffer_figures = buffer_point(buffer.CHOSEN, corner, os.path.join(folder, "buffer"))
    frequencies = frequency_grid()
    otas, response = transfers(ota.node_model(chosen, corner, row, row["gm_target"]), frequencies)
    result = filter_noise(ota_sources(figures, chosen), buffer_source(buffer_figures), otas, response, frequencies)
    result["figures"] = figures
    return result


def noise_all(workers, folder, names=None, table_path=None, chosen=None):
    chosen = chosen or ota.CHOSEN
    rows = read_table(table_path or ota.CORNER_TABLE)
    every = [corner_named(name) for name in names] if names else corners()
    missing = [corner["name"] for corner in every if corner["name"] not in rows]
    if missing:
        raise NoiseError(f"the corner table has no {', '.join(missing)}")

    def one(corner):
        return corner["name"], corner_noise(chosen, corner, rows[corner["name"]], os.path.join(folder, corner["name"]))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, every))


def report(table):
    lines = []
    for corner, result in table.items():
        lines.append(f"{corner}: {rms(result['total']) * 1e6:.1f} uVrms input-referred from {BAND_HZ[0]:g} Hz to "
                     f"{BAND_HZ[1] / 1e3:g} kHz, white {rms(result['white']) * 1e6:.1f}, "
                     f"flicker {rms(result['flicker']) * 1e6:.1f}")
        lines.append(f"  {'group':12s} {'uVrms':>8s} {'white':>8s} {'flicker':>8s} {'power %':>8s}")
        powers = group_powers(result)
        for group in GROUPS:
            item = result["groups"][group]
            if group in LEFT_OUT:
                lines.append(f"  {group:12s} {'-':>8s}")
                continue
            lines.append(f"  {group:12s} {rms(powers[group]) * 1e6:8.1f} {rms(item['white']) * 1e6:8.1f} "
                         f"{rms(item['flicker']) * 1e6:8.1f} {powers[group] / result['total'] * 100:8.1f}")
        lines.append(f"  largest: {', '.join(largest(powers))}")
    if len(table) > 1:
        name, value = worst_corner(table)
        lines.append(f"worst corner: {name}, {value * 1e6:.1f} uVrms")
    lines.append("left out:")
    lines += [f"  {group}: {reason}" for group, reason in LEFT_OUT.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="extend", nargs="+", default=None, help="these corners only")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", default=os.path.join("build", "noise_estimate"))
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error(f"--workers must be 1 or more, not {args.workers}")
    try:
        table = noise_all(args.workers, args.folder, args.corner)
        limit = stretch_limit_v()
    except (NoiseError, ota.SizingError, CornerError, buffer.BufferError, synthesis.SynthesisError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(table))
    for name, result in table.items():
        for line in misses(name, result, limit):
            print(f"stretch: noise: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
