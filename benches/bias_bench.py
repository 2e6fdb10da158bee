"""Run the bias cell testbench at one corner: python3 benches/bias_bench.py DECK [--corner C --header H --netlist N --vdd V]

signoff calls it once a corner with SIGNOFF_CORNER, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR set. The deck is netlisted by
xschem from xschem/bias_tb.sch. A cell whose mirrors have stopped, as with
ibias left open, fails here rather than in the figures' limits.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches.runner import BenchError, assemble, options, read  # noqa: E402
from sim import ngspice  # noqa: E402

OUTPUTS = 5
MIRRORS = ("follower", *(f"itail{k}" for k in range(1, OUTPUTS + 1)))
FIGURES = (*(f"error_{name}_pct" for name in MIRRORS), "bias_supply_ua", "vcasn_v", "vcasp_v",
           "tail_vtune_0_na", "tail_vtune_0p6_na", "tail_vtune_1p2_na", "tuning_na",
           *(f"{name}_na" for name in MIRRORS))
# a mirror this far below its target has lost its bias, so no limit downstream is worth reading
DEAD_PCT = -50.0


def check(figures, deck="the deck"):
    """Every figure printed once, and no mirror dead; the reasons found, in the order of MIRRORS."""
    names = [name for name, _ in figures]
    problems = [f"{deck} printed {name} {names.count(name)} times, not once" for name in FIGURES
                if names.count(name) != 1]
    values = dict(figures)
    for name in MIRRORS:
        error = values.get(f"error_{name}_pct")
        if error is not None and error < DEAD_PCT:
            problems.append(f"dead cell: {name} is {error:+.1f} % from its target (limit {DEAD_PCT:g} %)")
    return problems


def run(deck, header, netlist, vdd, folder):
    for path, what in ((header, "header"), (netlist, "netlist")):
        read(path, what)
    text = assemble(read(deck, "deck"), os.path.abspath(header), os.path.abspath(netlist), [f".param vdd={vdd}"])
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, os.path.basename(deck))
    with open(target, "w") as handle:
        handle.write(text)
    return ngspice.run_all(target, folder)


def main(argv=None):
    try:
        args = options(__doc__.splitlines()[0], os.path.join("build", "bias_bench"), argv)
        figures = run(args.deck, args.header, args.netlist, args.vdd, args.folder)
    except (BenchError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    problems = check(figures, args.deck)
    if problems:
        for line in problems:
            print(f"error: {args.corner}: {line}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
