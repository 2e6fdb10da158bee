"""Bias cell of the filter's OTAs with one OTA at every corner: python3 -m gmc_filter.bias {render,check}"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from gmc_filter import decks, ota, synthesis
from gmc_filter.ota import CHOSEN, FOLLOWER_CURRENT_A, VCM, WATCHED, SizingError, device, instance
from sim import ngspice
from sim.corners import LIBRARIES, CornerError, corners, read_table

OTAS = 5
IBIAS_A = 100e-9
VTUNE_MAX = 1.2
VTUNE_STEPS = 13
SWEEP_VTUNE = tuple(round(0.1 * step, 1) for step in range(13))
MIRROR_LIMIT = 0.05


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
    return decks.render(
        "ota_bias.spice.j2", sizes=bias_sizes(chosen), outputs=OTAS,
        title=title or "bias cell: ibias reference, tuning mirror and servoed cascode gates")


# one corner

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
    return decks.render(
        "bias_sizing.cir.j2", name=corner["name"], library=LIBRARIES[corner["process"]], temp=corner["temp"], vdd=float(corner["vdd"]),
        vcm=VCM, ibias=IBIAS_A, gm_target=gm_target, otas=OTAS, tail=sizes["tail"], vtune_max=VTUNE_MAX,
        vtune_steps=VTUNE_STEPS, ota_tail=ota_tail, tuning=tuning, mirrors=mirrors,
        margins=[(group, instance(name, sizes[group]), kind) for group, name, kind in WATCHED], sweep=SWEEP_VTUNE)


def run_bias_corner(chosen, corner, gm_target, folder):
    chosen = chosen or CHOSEN
    os.makedirs(folder, exist_ok=True)
    for name, text in (("ota.spice", ota.render(chosen)), ("ota_bias.spice", render_bias(chosen))):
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
    rows = read_table(table_path or ota.CORNER_TABLE)
    every = corners()
    missing = [corner["name"] for corner in every if corner["name"] not in rows]
    if missing:
        raise SizingError(f"the corner table has no {', '.join(missing)}")

    def one(corner):
        return corner["name"], run_bias_corner(chosen, corner, rows[corner["name"]]["gm_target"],
                                               os.path.join(folder, "bias", corner["name"]))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, every))


# rules and report

def bias_violations(name, figures):
    """The mirror, stack, common-mode and tuning rules at one corner, with the real bias cell."""
    found = []
    for key, value in sorted(figures.items()):
        if key.startswith("error_") and abs(value) > MIRROR_LIMIT:
            found.append(f"{name}: {key[6:]} is {value * 100:+.1f} % from its target")
    found += [line for line in ota.violations(name, {key: value for key, value in figures.items()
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("command", choices=("render", "check"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--folder", default=os.path.join("build", "sizing"))
    args = parser.parse_args(argv)
    try:
        if args.command == "render":
            ota.write(render_bias(), args.out)
            return 0
        table = bias_all(args.workers, args.folder)
        print(bias_report(table))
        found = [line for name, figures in table.items() for line in bias_violations(name, figures)]
        for line in found:
            print(f"rule: bias: {line}")
        return 1 if found else 0
    except (SizingError, CornerError, synthesis.SynthesisError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
