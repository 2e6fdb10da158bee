"""The start-up bench at the ends of the tuning range: python3 benches/studies/startup_range.py [CORNER]

Run `signoff sim signoff/gmc_filter.toml startup --schematic --corner CORNER` first; its run
folder gives the models and cells. The deck is tuned as usual, then vtune is moved to 0 and to
1.2 V before the expected output is taken, so the start-up runs at that end of the range.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from benches import filter_bench, startup  # noqa: E402
from benches.runner import BenchError  # noqa: E402
from sim.corners import corner_named  # noqa: E402

DECK = os.path.join("build", "benches", "gmc_filter_startup_tb.spice")
RUNS = os.path.join("build", "signoff", "gmc_filter.sim.startup", "spec", "startup")
FOLDER = os.path.join("build", "studies", "startup_range")
MARK = "* the expected final output"


def held_at(text, vtune):
    if text.count(MARK) != 1:
        raise SystemExit(f"{DECK} holds '{MARK}' {text.count(MARK)} times, not once")
    return text.replace(MARK, f"alter @vtune[dc] = {vtune:g}\nset tuned_vtune = {vtune:g}\n{MARK}")


def main(corner):
    run = os.path.join(RUNS, corner)
    vdd = corner_named(corner)["vdd"]
    with open(DECK) as handle:
        text = handle.read()
    print(f"{'vtune V':>8} {'startup ms':>11} {'expected mV':>12} {'end mV':>8} {'end cm v1, vL, v3 mV':>24}")
    for vtune in (0.0, 1.2):
        folder = os.path.abspath(os.path.join(FOLDER, corner, f"vtune_{vtune:g}"))
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, "gmc_filter_startup_tb.spice")
        with open(deck, "w") as handle:
            handle.write(held_at(text, vtune))
        figures, _ = filter_bench.run(deck, os.path.join(run, "header.spice"), os.path.join(run, "cells.spice"),
                                      vdd, folder)
        expected = dict(figures)["startup_expected_mv"]
        try:
            found = dict(startup.figures(os.path.join(folder, "bench", filter_bench.STARTUP), expected, vdd))
            cms = ", ".join(f"{found[f'end_cm_{node}_mv']:.1f}" for node in startup.NODES)
            print(f"{vtune:8.1f} {found['startup_ms']:11.3f} {expected:12.2f} {found['end_output_mv']:8.2f} {cms:>24}")
        except (startup.StartupError, BenchError) as error:
            print(f"{vtune:8.1f} {'failed':>11} {expected:12.2f}  {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "tt"))
