"""Chebyshev ladder prototype, capacitor ratio and the gm-C model of the filter: python3 -m gmc_filter.synthesis

The gm-C model is nodal and single-ended, so that a fault on one side (a
plate short) can be put in. Each OTA drives Gm (vd1 - vd2) out of its outp
and into its outn, holds its output common mode with a conductance gcm, and
loads each output with gout. Every node side has its capacitance and an
extra conductance to AC ground.
"""

import math
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

EDGE_HZ = 30e3
RIPPLE_DB = 0.5
ORDER = 3
STOP_HZ = 100e3

# the reference thesis, Tables III.1 and III.2 and Section IV
THESIS = {"c1_uf": 8.462, "l2_uh": 5.814, "c1a_pf": 1.057, "c3a_pf": 0.727, "split_error_pct": 3.16}

# unit MIM cell by the reference thesis, eq. IV.1
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 0.04e-15
CELLS = 16

# X1 to X5: (name, input 1, input 2, output); None is an input tied to vcm
OTAS = (
    ("X1", "vin", "v1", "v1"),
    ("X2", "v1", "v3", "vL"),
    ("X3", None, "vL", "v1"),
    ("X4", "vL", None, "v3"),
    ("X5", None, "v3", "v3"),
)
NODES = ("v1", "vL", "v3")


class SynthesisError(ValueError):
    pass


def number(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SynthesisError(f"{name} must be a number, not {value!r}")
    if positive and value <= 0:
        raise SynthesisError(f"{name} must be positive, not {value!r}")
    return float(value)


# prototype

def chebyshev(order, ripple_db):
    """Element values g1 .. gn of the doubly terminated Chebyshev low-pass ladder (1 ohm, 1 rad/s)."""
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise SynthesisError(f"order must be a positive whole number, not {order!r}")
    ripple_db = number("ripple", ripple_db)
    beta = math.log(1 / math.tanh(ripple_db / (40 / math.log(10))))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    values = [2 * a[0] / gamma]
    for k in range(1, order):
        values.append(4 * a[k - 1] * a[k] / (b[k - 1] * values[k - 1]))
    return values


def scaled(values, resistance=1.0, edge_hz=EDGE_HZ):
    """Shunt capacitors (F) and series inductors (H) of the ladder at `resistance` and the edge."""
    omega = 2 * math.pi * number("edge", edge_hz)
    resistance = number("resistance", resistance)
    return [value / (resistance * omega) if index % 2 == 0 else value * resistance / omega
            for index, value in enumerate(values)]


def unit_capacitance(unit_um):
    """A square MIM cell by eq. IV.1 of the reference thesis."""
    unit_um = number("unit", unit_um)
    return AREA_F_PER_UM2 * unit_um ** 2 + PERIMETER_F_PER_UM * 4 * unit_um


def splits(cells=CELLS):
    """(end cells, middle cells, ratio) for every split of `cells` into four equal end capacitors and two middle ones."""
    result = []
    for end in range(1, cells // 4 + 1):
        middle, rest = divmod(cells - 4 * end, 2)
        if middle >= 1 and rest == 0:
            result.append((end, middle, end / middle))
    return result


def best_split(target, cells=CELLS):
    return min(splits(cells), key=lambda split: abs(split[2] / target - 1))


def error_pct(value, reference):
    return (value / reference - 1) * 100


# gm-C model

@dataclass
class Ladder:
    """The five-OTA ladder, every value per side: capacitance (F) and extra conductance (S) of each node,
    and Gm, gout and gcm of each OTA (S), a scalar standing for all five."""
    capacitance: dict
    gm: object
    gout: object = 0.0
    extra_conductance: dict = field(default_factory=dict)
    gcm: object = None
    otas: tuple = OTAS
    shorts: tuple = ()

    def per_ota(self, value, name):
        if isinstance(value, dict):
            missing = {ota for ota, *_ in self.otas} - set(value)
            if missing:
                raise SynthesisError(f"{name} has no value for {', '.join(sorted(missing))}")
            return {ota: number(f"{name} of {ota}", value[ota], positive=(name == "gm")) for ota, *_ in self.otas}
        return {ota: number(name, value, positive=(name == "gm")) for ota, *_ in self.otas}

    def matrices(self):
        """(C, M, B, out) of C s v = M v + B vin over the node sides, after the shorts are merged."""
        gm = self.per_ota(self.gm, "gm")
        gout = self.per_ota(self.gout, "gout")
        gcm = self.per_ota(self.gcm if self.gcm is not None else {ota: 10 * gm[ota] for ota in gm}, "gcm")
        for node in NODES:
            if node not in self.capacitance:
                raise SynthesisError(f"no capacitance is given for node {node}")
        sides = [f"{node}{side}" for node in NODES for side in "pn"]
        index = {name: position for position, name in enumerate(sides)}
        size = len(sides)
        capacitance = np.diag([number(f"capacitance of {side[:-1]}", self.capacitance[side[:-1]]) for side in sides])
        conductance = np.zeros((size, size))
        drive = np.zeros(size)
        for side in sides:
            extra = number(f"extra conductance of {side[:-1]}", self.extra_conductance.get(side[:-1], 0.0), positive=False)
            conductance[index[side], index[side]] -= extra

        for ota, first, second, output in self.otas:
            p, n = index[output + "p"], index[output + "n"]
            for sign, node in ((1, first), (-1, second)):
                if node == "vin":
                    # vin splits as +1/2 and -1/2 on the two sides
                    drive[p] += sign * gm[ota]
                    drive[n] -= sign * gm[ota]
                elif node is not None:
                    for polarity, side in ((1, "p"), (-1, "n")):
                        conductance[p, index[node + side]] += sign * polarity * gm[ota]
                        conductance[n, index[node + side]] -= sign * polarity * gm[ota]
            for row in (p, n):
                conductance[row, row] -= gout[ota]
                conductance[row, p] -= gcm[ota] / 2
                conductance[row, n] -= gcm[ota] / 2

        # a short merges two node sides into one: sum their equations, share their voltage
        merge = np.eye(size)
        for first, second in self.shorts:
            if first not in index or second not in index:
                raise SynthesisError(f"a short joins node sides such as v1p and vLp, not {first} and {second}")
            keep, drop = index[first], index[second]
            merge[:, keep] += merge[:, drop]
            merge[:, drop] = 0
        kept = [column for column in range(size) if merge[:, column].any()]
        merge = merge[:, kept]
        out = merge[index["v3p"]] - merge[index["v3n"]]
        return merge.T @ capacitance @ merge, merge.T @ conductance @ merge, merge.T @ drive, out

    def response(self, frequencies):
        """v3 over vin, differential, at each frequency (Hz)."""
        capacitance, conductance, drive, out = self.matrices()
        result = []
        for frequency in np.atleast_1d(frequencies):
            system = 2j * math.pi * frequency * capacitance - conductance
            result.append(out @ np.linalg.solve(system, drive))
        return np.array(result)

    def gain_db(self, frequencies):
        return 20 * np.log10(np.abs(self.response(frequencies)))


def grid(start_hz=1.0, stop_hz=200e3, per_decade=2000):
    count = int(round(math.log10(stop_hz / start_hz) * per_decade)) + 1
    return np.logspace(math.log10(start_hz), math.log10(stop_hz), count)


def figures(ladder, per_decade=2000):
    """Edge (Hz), ripple (dB), attenuation at 100 kHz (dB) and DC gain of one ladder, by the plan's definitions."""
    frequencies = grid(per_decade=per_decade)
    gain = ladder.gain_db(frequencies)
    dc = float(ladder.gain_db([1e-3])[0])
    floor = dc - RIPPLE_DB
    above = np.nonzero(gain >= floor)[0]
    if len(above) == 0 or above[-1] == len(frequencies) - 1:
        raise SynthesisError("the gain never falls 0.5 dB below its DC value up to 200 kHz")
    last = above[-1]

    def excess(frequency):
        return float(ladder.gain_db([frequency])[0]) - floor

    edge = brentq(excess, frequencies[last], frequencies[last + 1], xtol=1e-6)
    band = gain[frequencies <= edge]
    ripple = float(max(band.max(), excess(edge) + floor) - min(band.min(), floor))
    attenuation = dc - float(ladder.gain_db([STOP_HZ])[0])
    return {"edge_hz": edge, "ripple_db": ripple, "attenuation_db": attenuation, "dc_gain": 10 ** (dc / 20)}


def centring_gm(make, edge_hz=EDGE_HZ, guess=70e-9, span=3.0):
    """The Gm, the same in all five OTAs, that puts the edge of `make(gm)` at `edge_hz`.

    The search stays within `span` of `guess`, which keeps every edge it tries
    inside the 200 kHz of the frequency grid.
    """
    low, high = guess / span, guess * span

    def miss(gm):
        return figures(make(gm))["edge_hz"] - edge_hz
    try:
        return brentq(miss, low, high, rtol=1e-9)
    except ValueError:
        raise SynthesisError(f"no Gm between {low:g} and {high:g} A/V puts the edge at {edge_hz:g} Hz") from None


def array_ladder(unit_um, gm, end_cells=3, middle_cells=2, extra_f=0.0, **options):
    """The ladder on the 16-cell array: C1 and C2 of `end_cells` units, C3 of `middle_cells`, plus `extra_f` a node."""
    unit = unit_capacitance(unit_um)
    capacitance = {"v1": end_cells * unit + extra_f, "vL": middle_cells * unit + extra_f, "v3": end_cells * unit + extra_f}
    return Ladder(capacitance=capacitance, gm=gm, **options)


def ideal_ladder(gm, ratio=None):
    """The gm-C ladder with the exact prototype values (or the given C1 over C3 ratio) for `gm`."""
    g1, g2, g3 = chebyshev(ORDER, RIPPLE_DB)
    omega = 2 * math.pi * EDGE_HZ
    c1 = 2 * g1 * gm / omega
    c3 = c1 / ratio if ratio else 2 * g2 * gm / omega
    return Ladder(capacitance={"v1": c1, "vL": c3, "v3": 2 * g3 * gm / omega}, gm=gm)


# table

def table():
    g = chebyshev(ORDER, RIPPLE_DB)
    c1, l2, _ = scaled(g)
    ratio = g[0] / g[1]
    thesis_ratio = THESIS["c1a_pf"] / THESIS["c3a_pf"]
    end, middle, split_ratio = best_split(thesis_ratio)
    lines = [f"Chebyshev prototype, order {ORDER}, {RIPPLE_DB} dB: " + ", ".join(f"g{k + 1} = {value:.4f}" for k, value in enumerate(g)),
             "",
             f"{'Value':44s} {'ours':>10s} {'thesis':>10s} {'difference':>11s}",
             f"{'C1 = C3 at 1 ohm and 30 kHz (uF), Table III.1':44s} {c1 * 1e6:10.4f} {THESIS['c1_uf']:10.3f} {error_pct(c1 * 1e6, THESIS['c1_uf']):+10.3f} %",
             f"{'L2 at 1 ohm and 30 kHz (uH), Table III.1':44s} {l2 * 1e6:10.4f} {THESIS['l2_uh']:10.3f} {error_pct(l2 * 1e6, THESIS['l2_uh']):+10.3f} %",
             f"{'C1 over C3 (g1 over g2), Table III.2':44s} {ratio:10.4f} {thesis_ratio:10.4f} {error_pct(ratio, thesis_ratio):+10.3f} %",
             "",
             "Splits of 16 unit cells with C1a = C1b = C2a = C2b:"]
    for split in splits():
        lines.append(f"  {split[0]} end cells, {split[1]} middle cells: ratio {split[2]:.4f}, "
                     f"{error_pct(split[2], thesis_ratio):+.2f} % against {thesis_ratio:.4f} (1.057 over 0.727), "
                     f"{error_pct(split[2], ratio):+.2f} % against {ratio:.4f}")
    lines += [f"  best: {end} and {middle} cells, {error_pct(split_ratio, round(thesis_ratio, 3)):+.2f} % against 1.454 "
              f"(thesis, Section IV: {THESIS['split_error_pct']} %), {error_pct(split_ratio, ratio):+.2f} % against the exact ratio",
              ""]

    unit_um = 15.0
    unit = unit_capacitance(unit_um)
    lines.append(f"gm-C ladder on {unit_um:g} um cells ({unit * 1e15:.1f} fF a cell), every OTA at the same Gm:")
    lines.append(f"  {'case':44s} {'Gm (nA/V)':>10s} {'edge (kHz)':>11s} {'ripple (dB)':>12s} {'att. 100 kHz (dB)':>18s}")
    exact = figures(ideal_ladder(60e-9))
    lines.append(f"  {'exact ratio (capacitors follow Gm)':44s} {'any':>10s} {exact['edge_hz'] / 1e3:11.3f} "
                 f"{exact['ripple_db']:12.3f} {exact['attenuation_db']:18.2f}")
    gm_plain = centring_gm(lambda gm: array_ladder(unit_um, gm))
    cases = [("3:2 split, MIM only", lambda gm: array_ladder(unit_um, gm))]
    cases.append(("3:2 split, 184 fF of devices a node", lambda gm: array_ladder(unit_um, gm, extra_f=184e-15)))
    for loss in (0.0, 2e-9, 4e-9, 5e-9, 7.5e-9, 10e-9):
        cases.append((f"150 fF a node, {loss * 1e9:g} nS a side on each output",
                      lambda gm, loss=loss: array_ladder(unit_um, gm, extra_f=150e-15, gout=loss)))
    cases.append(("3:2 split, top plates of C1a and C3a shorted",
                  lambda gm: array_ladder(unit_um, gm, shorts=(("v1p", "vLp"),))))
    for name, make in cases:
        gm = centring_gm(make, span=5)
        result = figures(make(gm))
        lines.append(f"  {name:44s} {gm * 1e9:10.2f} {result['edge_hz'] / 1e3:11.3f} {result['ripple_db']:12.3f} {result['attenuation_db']:18.2f}")
    fixed = figures(array_ladder(unit_um, gm_plain, extra_f=184e-15))
    plain = figures(array_ladder(unit_um, gm_plain))
    lines.append(f"  at a fixed Gm of {gm_plain * 1e9:.2f} nA/V, 184 fF a node moves the edge from "
                 f"{plain['edge_hz'] / 1e3:.2f} to {fixed['edge_hz'] / 1e3:.2f} kHz")
    return "\n".join(lines)


def main(argv):
    if argv:
        print("usage: python3 -m gmc_filter.synthesis", file=sys.stderr)
        return 2
    print(table())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
