"""Run a filter testbench at one corner: python3 benches/filter_bench.py DECK [--corner C --header H --netlist N --vdd V]

signoff calls it once a corner and sample with SIGNOFF_CORNER, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR set. The deck's marker lines
('* tune', '* watch', '* edge') are replaced by the shared control scripts in
benches/. Before the deck runs, its circuit is solved once at mid-range vtune
('* check'). A ladder node pair whose common mode sits more than 15 mV off vcm
there is given a .nodeset at vcm and solved again, and a point that stays off
fails the run, as does a tuned point that is off.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import fft, held_samples, noise_groups, startup  # noqa: E402
from benches.runner import BenchError, assemble, options, read  # noqa: E402
from gmc_filter import ota  # noqa: E402
from sim import ngspice  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
MARKERS = {"* tune": "filter_tune.ctl", "* check": "filter_check.ctl", "* watch": "filter_watch.ctl",
           "* edge": "filter_edge.ctl"}
NODES = ("v1", "vl", "v3")
CM_WINDOW_MV = 15.0
EDGE_TARGET_HZ = 30e3
VTUNE_MAX_V = 1.2

# the figures each bench must print, by the deck's name
FIGURES = {
    "gmc_filter_response_tb": ("vtune_v", "edge_error_pct", "ripple_db", "attenuation_100k_db",
                               "supply_current_ua", "offset_mv", "psrr_db"),
    "gmc_filter_tuning_sweep_tb": ("tune_low_khz", "tune_high_khz"),
    "gmc_filter_thd_tb": ("vtune_v", "thd_f0_hz", "record_periods"),
    "gmc_filter_noise_tb": ("vtune_v", "noise_uvrms", "sampled_noise_uvrms"),
    "gmc_filter_startup_tb": ("vtune_v", "startup_expected_mv"),
    "gmc_filter_switched_load_tb": ("vtune_v", "input_hz", "input_peak_mv", "record_periods"),
}
# Benches whose last op is the tuned point, where the rows are read. Between the checked start and that op,
# the bisection and the sweep visit vtune far from the tuned point, where the common mode may drift.
TUNED = ("gmc_filter_response_tb", "gmc_filter_thd_tb", "gmc_filter_noise_tb", "gmc_filter_startup_tb",
         "gmc_filter_switched_load_tb")
# files that the thd, noise, start-up and switched-load decks write in their run folder
RECORD = "thd_record.txt"
BY_DEVICE = "noise_by_device.txt"
STARTUP = "startup.txt"
SWITCHED = "switched_load.txt"
# A dead filter leaves both copies near vcm, which reads as no sampled error, so the fixed copy's peak must
# reach this share of the input's. The ladder's passband gain is one half.
FOLLOW_SHARE = 0.25


def expand(text, depth=0):
    """The deck with every marker line replaced by its script, which may hold markers itself."""
    if depth > len(MARKERS):
        raise BenchError("the control scripts refer to each other in a loop")
    lines = []
    for line in text.splitlines():
        name = MARKERS.get(line.strip())
        if name:
            lines.append(expand(read(os.path.join(HERE, name), "control script"), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def nodeset(nodes, vcm=ota.VCM):
    return ".nodeset " + " ".join(f"v(xdut.{node}{side})={vcm:g}" for node in nodes for side in "pn")


def node_checks(figures, deck="the deck"):
    """{node: [distance of its common mode from vcm at each op, in mV]}."""
    checks = {}
    for node in NODES:
        checks[node] = [value for name, value in figures if name == f"node_cm_{node}_mv"]
        if not checks[node]:
            raise BenchError(f"{deck} printed no node_cm_{node}_mv, so its operating point was never checked")
    if len({len(values) for values in checks.values()}) != 1:
        raise BenchError(f"{deck} checked the node pairs a different number of times")
    return checks


def worst_cm(figures, deck="the deck"):
    """The largest distance from vcm that each node pair's common mode reached over the run, in mV."""
    return {node: max(values) for node, values in node_checks(figures, deck).items()}


def last_cm(figures, deck="the deck"):
    """Each node pair's distance from vcm at the last op of the run, in mV."""
    return {node: values[-1] for node, values in node_checks(figures, deck).items()}


def simulate(text, folder, name):
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, name)
    with open(target, "w") as handle:
        handle.write(text)
    return ngspice.run_all(target, folder)


def check_deck(body):
    """The bench's circuit with the checked operating point as its only control script."""
    circuit = body.split("\n.control", 1)[0]
    if circuit == body:
        raise BenchError("the deck has no .control block")
    return "\n".join([circuit, ".control", expand("* check"), ".endc", ".end"])


def checked(text, folder, name, deck):
    figures = simulate(text, folder, name)
    worst = worst_cm(figures, deck)
    return [node for node in NODES if worst[node] > CM_WINDOW_MV], worst


def run(deck, header, netlist, vdd, folder):
    """Figures of the deck, with the nodes that needed a .nodeset; a hung point raises BenchError.

    The checked operating point is solved in a run of its own. Its solution becomes the .nodeset of the
    bench's run, which starts every op from a healthy point instead of falling back to gmin stepping.
    """
    for path, what in ((header, "header"), (netlist, "netlist")):
        read(path, what)
    name = os.path.basename(deck)
    values = [f".param vdd={vdd}",
              f".csparam cm_window_mv={CM_WINDOW_MV:g} edge_target_hz={EDGE_TARGET_HZ:g} vtune_max={VTUNE_MAX_V:g}"]
    body = expand(read(deck, "deck"))
    check = check_deck(body)

    start = os.path.join(folder, "check")
    off, _ = checked(assemble(check, os.path.abspath(header), os.path.abspath(netlist), values), start, name, deck)
    retried = off
    if off:
        start = os.path.join(folder, "nodeset")
        text = assemble(check, os.path.abspath(header), os.path.abspath(netlist), values + [nodeset(off)])
        still, worst = checked(text, start, name, deck)
        if still:
            found = ", ".join(f"{node} {worst[node]:.1f} mV" for node in still)
            raise BenchError(f"operating point off vcm, hung or latched: with .nodeset at vcm on {', '.join(off)}, "
                             f"the common mode is still off vcm by {found} (limit {CM_WINDOW_MV:g} mV)")
    guess = ngspice.write_nodesets(os.path.join(start, "start.ic"), os.path.join(folder, "start.nodeset"))

    text = assemble(body, os.path.abspath(header), os.path.abspath(netlist), values + [f".include {guess}"])
    for written in (RECORD, BY_DEVICE, STARTUP, SWITCHED):
        stale = os.path.join(folder, "bench", written)
        if os.path.exists(stale):
            os.remove(stale)
    figures = simulate(text, os.path.join(folder, "bench"), name)
    last = last_cm(figures, deck)
    left = [f"{node} {last[node]:.1f} mV" for node in NODES if last[node] > CM_WINDOW_MV]
    if os.path.splitext(name)[0] in TUNED and left:
        raise BenchError(f"at the tuned operating point the common mode is off vcm by {', '.join(left)} "
                         f"(limit {CM_WINDOW_MV:g} mV)")
    return figures, retried


def distortion(figures, folder, deck):
    """The record's THD figures; its fundamental and length are those that the deck printed."""
    last = dict(figures)
    found = fft.analyse(*fft.read(os.path.join(folder, "bench", RECORD)), last["thd_f0_hz"])
    if found["record_periods"] != last["record_periods"]:
        raise BenchError(f"{deck} recorded {last['record_periods']:g} periods, the record holds "
                         f"{found['record_periods']}")
    return [(name, float(value)) for name, value in found.items() if name != "record_periods"]


def sampled_error(figures, folder, deck):
    """Largest error of the switched copy's held samples against the fixed copy, in % of the fixed copy's peak."""
    last = dict(figures)
    path = os.path.join(folder, "bench", SWITCHED)
    time, (fixed, held, control) = held_samples.read_wrdata(path, 3)
    peak = float(abs(fixed).max())
    least = FOLLOW_SHARE * last["input_peak_mv"] / 1000
    if peak < least:
        raise BenchError(f"the fixed copy peaks at {peak * 1000:.4g} mV, below {least * 1000:.4g} mV, "
                         f"so the filter does not follow its input")
    found = held_samples.held_error(time, held, fixed, control, float(time[0]), float(time[-1]), peak)
    expected = round(last["record_periods"] / last["input_hz"] / held_samples.PERIOD)
    if found["samples"] != expected:
        raise BenchError(f"{deck} recorded {found['samples']} held samples, {expected} expected "
                         f"in {last['record_periods']:g} input periods")
    return [("sampled_error_pct", found["error_pct"]), ("sampled_worst_us", found["worst_time_s"] * 1e6),
            ("held_samples", found["samples"]), ("fixed_peak_mv", peak * 1000)]


def report(figures, deck):
    """One line a figure: the last value printed under each name, the node checks of the last op and their worst."""
    key = os.path.splitext(os.path.basename(deck))[0]
    if key not in FIGURES:
        raise BenchError(f"{deck} is not a filter bench that this runner knows ({', '.join(FIGURES)})")
    last = dict(figures)
    missing = [name for name in FIGURES[key] if name not in last]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    for node, value in last_cm(figures, deck).items():
        last[f"node_cm_{node}_mv"] = value
    last["node_cm_worst_mv"] = max(worst_cm(figures, deck).values())
    return last


def main(argv=None):
    try:
        args = options(__doc__.splitlines()[0], os.path.join("build", "filter_bench"), argv)
        figures, retried = run(args.deck, args.header, args.netlist, args.vdd, args.folder)
        result = report(figures, args.deck)
        if "thd_f0_hz" in result:
            result.update(distortion(figures, args.folder, args.deck))
        if "noise_uvrms" in result:
            result.update(noise_groups.figures(os.path.join(args.folder, "bench", BY_DEVICE)))
        if "startup_expected_mv" in result:
            result.update(startup.figures(os.path.join(args.folder, "bench", STARTUP), result["startup_expected_mv"],
                                          float(args.vdd)))
        if "input_peak_mv" in result:
            result.update(sampled_error(figures, args.folder, args.deck))
    except (BenchError, fft.RecordError, noise_groups.NoiseError, startup.StartupError,
            held_samples.HeldSampleError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    result["nodeset_pairs"] = len(retried)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
