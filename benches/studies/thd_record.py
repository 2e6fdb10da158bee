"""THD of the thd bench against a run with twice the record at half the step: python3 benches/studies/thd_record.py CORNER...

Run `signoff sim signoff/gmc_filter.toml thd --schematic` first; each corner's run
folder gives the models and cells. Both decks run here in build/studies/thd_record/.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from benches import filter_bench  # noqa: E402
from sim.corners import corner_named  # noqa: E402

DECK = os.path.join("build", "benches", "gmc_filter_thd_tb.spice")
RUNS = os.path.join("build", "signoff", "gmc_filter.sim.thd", "spec", "thd")
FOLDER = os.path.join("build", "studies", "thd_record")
DOUBLE = {"let record_periods = 8": "let record_periods = 16", "let period_points = 200": "let period_points = 400"}
AGREEMENT = 0.02


def doubled(text):
    for old, new in DOUBLE.items():
        if text.count(old) != 1:
            raise SystemExit(f"{DECK} holds '{old}' {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def thd(deck, corner, folder):
    run = os.path.join(RUNS, corner)
    header, cells = os.path.join(run, "header.spice"), os.path.join(run, "cells.spice")
    vdd = corner_named(corner)["vdd"]
    figures, _ = filter_bench.run(deck, header, cells, vdd, folder)
    return dict(filter_bench.distortion(figures, folder, deck))


def main(corners):
    os.makedirs(FOLDER, exist_ok=True)
    double = os.path.join(FOLDER, "gmc_filter_thd_tb.spice")
    with open(DECK) as source, open(double, "w") as target:
        target.write(doubled(source.read()))
    status = 0
    print(f"{'corner':8} {'8 periods %':>12} {'16 periods %':>13} {'difference %':>13}")
    for corner in corners:
        base = thd(DECK, corner, os.path.join(FOLDER, corner, "base"))["thd_pct"]
        long = thd(double, corner, os.path.join(FOLDER, corner, "double"))["thd_pct"]
        difference = (base / long - 1) * 100
        print(f"{corner:8} {base:12.4f} {long:13.4f} {difference:13.2f}")
        if abs(difference) > AGREEMENT * 100:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["tt", "ff_cold"]))
