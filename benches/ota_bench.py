"""Run one OTA testbench at one corner: python3 benches/ota_bench.py DECK [--corner C --header H --netlist N]

signoff calls it once a corner with SIGNOFF_CORNER, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. The deck is netlisted by xschem from a testbench
schematic. Its line '* tune' is replaced by the sizing's tail search, and the
corner's Gm target and bench biases come from the sizing's corner table.
"""

import os
import sys

import jinja2

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches.runner import BenchError, options, read  # noqa: E402
from gmc_filter import ota  # noqa: E402
from sim import ngspice  # noqa: E402
from sim.corners import CornerError, read_table  # noqa: E402

TABLE = ota.CORNER_TABLE
MARKER = "* tune"
# the tuning stops after a fixed number of steps, so a Gm it cannot reach is caught here
TUNE_TOLERANCE = 0.01


def assemble(deck_text, tune_text, header, netlist, row, vdd):
    """The deck to run: title, models, cells, the corner's values, then the bench with its tuning in place."""
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError("the deck is empty")
    if sum(line.strip() == MARKER for line in lines) != 1:
        raise BenchError(f"the deck must hold the line '{MARKER}' exactly once, where the tuning goes")
    body = []
    for line in lines[1:]:
        if line.strip() == MARKER:
            body.extend(tune_text.splitlines())
        elif line.strip().lower() != ".end":
            body.append(line)
    values = [
        f".param vdd={vdd}",
        f".param tail_guess={row['tuned_tail']:.6g} vcasn={row['vcasn']:.6g} vcasp={row['vcasp']:.6g}",
        f".param follower_w={row['follower_w'] * 1e-6:.6g} follower_l={row['follower_l'] * 1e-6:.6g}",
        f".csparam gm_target={row['gm_target']:.6g}",
    ]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *values, *body, ".end", ""])


def run(deck, corner, header, netlist, vdd, folder, table=TABLE):
    rows = read_table(table)
    if corner not in rows:
        raise BenchError(f"the corner table {table} has no corner {corner!r}")
    text = assemble(read(deck, "deck"), ota.tail_tuning(), os.path.abspath(header),
                    os.path.abspath(netlist), rows[corner], vdd)
    target = os.path.join(folder, os.path.basename(deck))
    os.makedirs(folder, exist_ok=True)
    with open(target, "w") as handle:
        handle.write(text)
    return ngspice.run_all(target, folder)


def main(argv=None):
    try:
        args = options(__doc__.splitlines()[0], os.path.join("build", "ota_bench"), argv, extra=(("--table", TABLE),))
        figures = run(args.deck, args.corner, args.header, args.netlist, args.vdd, args.folder, args.table)
    except (BenchError, CornerError, jinja2.TemplateError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not figures:
        print(f"error: {args.deck} printed no figure", file=sys.stderr)
        return 1
    tuned = [value for name, value in figures if name == "tuned_gm"]
    target = read_table(args.table)[args.corner]["gm_target"]
    if len(tuned) != 1 or abs(tuned[0] / target - 1) > TUNE_TOLERANCE:
        found = f"{tuned[0]:.4g} A/V" if len(tuned) == 1 else "no single tuned Gm"
        print(f"error: the tuning reached {found} against a target of {target:.4g} A/V", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
