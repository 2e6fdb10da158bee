"""Run the output buffer testbench at one corner: python3 benches/buffer_bench.py DECK [--corner C --header H --netlist N --vdd V]

signoff calls it once a corner with SIGNOFF_CORNER, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR set. The deck is netlisted by
xschem from xschem/buffer_tb.sch, and the held samples of its switched load
are judged here from the waveforms it writes.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import held_samples  # noqa: E402
from benches.runner import BenchError, assemble, options, read  # noqa: E402
from gmc_filter import buffer  # noqa: E402
from sim import ngspice  # noqa: E402
from sim.corners import MIM_SCALE, CornerError, corner_named  # noqa: E402

WAVEFORMS = "buffer_tran.txt"
VECTORS = 4

# The runner adds the connect switch's control to the deck's record, because the held samples are
# placed by its edges.
RECORD_LINE = "wrdata buffer_tran.txt input_d fixed_d held_d"
CONTROL = "v(con)"
DECK_FIGURES = ("cm_error_mv", "gain_10k_db", "cin_ff", "gin_ns", "supply_ua")

# Half a period of the 10 kHz input from the start. The buffer's start-up is over well before
# the first sample at 5 us, and the deck's record ends at 50 us.
START_S = 0.0
STOP_S = 50e-6
# the connected window that ends on the first crest of the input
CREST_S = 25e-6

# A dead buffer leaves both copies near vcm, which reads as a perfect settling error, so the run
# fails unless the fixed-load copy follows the input to within this share of its peak.
FOLLOW_LIMIT_PCT = 50.0


def held_figures(path):
    """Held-sample error against the input and against the fixed-load copy, and the settling time constant."""
    if not os.path.isfile(path):
        raise BenchError(f"the deck wrote no waveforms {path}")
    time, (source, fixed, held, control) = held_samples.read_wrdata(path, VECTORS)
    window = (time >= START_S) & (time <= STOP_S)
    if not window.any():
        raise BenchError(f"{path} holds no point between {START_S:g} and {STOP_S:g} s")
    peak = float(abs(source[window]).max())
    following = held_samples.held_error(time, fixed, source, control, START_S, STOP_S, peak)
    if following["error_pct"] > FOLLOW_LIMIT_PCT:
        raise BenchError(f"the fixed-load copy does not follow the input: {following['error_pct']:.4g} % of its peak "
                         f"at {following['worst_time_s']:.6g} s, at most {FOLLOW_LIMIT_PCT:g} %")
    against_input = held_samples.held_error(time, held, source, control, START_S, STOP_S, peak)
    against_fixed = held_samples.held_error(time, held, fixed, control, START_S, STOP_S, peak)
    tau = held_samples.settling_tau(time, held, fixed, CREST_S - held_samples.HOLD, CREST_S)
    return [("held_error_pct", against_input["error_pct"]), ("settling_error_pct", against_fixed["error_pct"]),
            ("settling_tau_ns", tau * 1e9)]


def with_control(text, deck="the deck"):
    """The deck with the connect switch's control added to its record."""
    lines = text.splitlines()
    if lines.count(RECORD_LINE) != 1:
        raise BenchError(f"{deck} has {lines.count(RECORD_LINE)} lines {RECORD_LINE!r}, not one")
    return "\n".join(f"{line} {CONTROL}" if line == RECORD_LINE else line for line in lines) + "\n"


def run(deck, corner, header, netlist, vdd, folder):
    load = buffer.LOAD_F * MIM_SCALE[corner_named(corner).get("cap")]
    for path, what in ((header, "header"), (netlist, "netlist")):
        read(path, what)
    text = assemble(with_control(read(deck, "deck"), deck), os.path.abspath(header), os.path.abspath(netlist),
                    [f".param vdd={vdd}", f".param cload={load:.6g}"])
    os.makedirs(folder, exist_ok=True)
    waveforms = os.path.join(folder, WAVEFORMS)
    if os.path.exists(waveforms):
        os.remove(waveforms)
    target = os.path.join(folder, os.path.basename(deck))
    with open(target, "w") as handle:
        handle.write(text)
    figures = ngspice.run_all(target, folder)
    names = [name for name, _ in figures]
    for name in DECK_FIGURES:
        if names.count(name) != 1:
            raise BenchError(f"{deck} printed {name} {names.count(name)} times, not once")
    return figures + held_figures(waveforms)


def main(argv=None):
    try:
        args = options(__doc__.splitlines()[0], os.path.join("build", "buffer_bench"), argv)
        figures = run(args.deck, args.corner, args.header, args.netlist, args.vdd, args.folder)
    except (BenchError, held_samples.HeldSampleError, CornerError, ngspice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
