"""Reference netlists, tables and decks of the sizing before its split: python3 tests/cases/split/generate.py

Run from the top of a built checkout of commit 56f4a4c, the last one with gmc_filter/sizing.py. No
simulation runs. The filter offset decks are caught on their way to ngspice, and the run folder in their
.include line is written as RUN_FOLDER.
"""

import os
import shutil
import sys
import tempfile

sys.path.insert(0, os.getcwd())

from benches import ngspice  # noqa: E402
from gmc_filter import buffer, primitive_params, sizing  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)))
BUILT = {
    "netlists/ota.spice": "build/spice/ota.spice",
    "netlists/ota_bias.spice": "build/spice/ota_bias.spice",
    "netlists/out_buffer.spice": "build/spice/out_buffer.spice",
    "netlists/gmc_filter.spice": "build/spice/gmc_filter.spice",
    "netlists/gmc_filter_top.spice": "build/schematic/gmc_filter.spice",
    "tables/ota_corners.csv": "build/sizing/ota_corners.csv",
}
PARAMS = "build/params"
# the gm/ID sweeps that make ran for build/gmid, one deck a device and corner
SWEEPS = "build/gmid/runs"
# the offset deck's operating point at tt, which the mismatch decks take their held nodes from
HELD = {"node_a": 8.483872e-02, "node_vbp": 7.246338e-01}
VTUNE = 0.6123047
SEEDS = (1, 2)


def write(name, text):
    path = os.path.join(OUT, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def filter_decks(corner, netlist):
    """{run folder name: deck} of the filter offset runs, each caught before ngspice would start."""
    caught = {}

    def fake(deck, folder):
        with open(deck) as handle:
            caught[os.path.basename(folder)] = handle.read()
        with open(os.path.join(folder, "start.ic"), "w") as handle:
            handle.write(".ic v(vcm)=0.7\n")
        return {"offset": 0.0}

    original = ngspice.run
    ngspice.run = fake
    try:
        with tempfile.TemporaryDirectory() as folder:
            sizing.filter_offset_samples(corner, VTUNE, SEEDS, folder, workers=1, netlist=netlist)
            return {name: text.replace(folder, "RUN_FOLDER") for name, text in caught.items()}
    finally:
        ngspice.run = original


def main():
    os.makedirs(os.path.join(OUT, "params"), exist_ok=True)
    for name, source in BUILT.items():
        os.makedirs(os.path.dirname(os.path.join(OUT, name)), exist_ok=True)
        shutil.copyfile(source, os.path.join(OUT, name))
    for name in primitive_params.params():
        shutil.copyfile(os.path.join(PARAMS, f"{name}.json"), os.path.join(OUT, "params", f"{name}.json"))
    os.makedirs(os.path.join(OUT, "gmid"), exist_ok=True)
    for run in sorted(os.listdir(SWEEPS)):
        shutil.copyfile(os.path.join(SWEEPS, run, f"{run}.sp"), os.path.join(OUT, "gmid", f"{run}.sp"))

    rows = sizing.read_table(BUILT["tables/ota_corners.csv"])
    for corner in sizing.corners():
        name, row = corner["name"], rows[corner["name"]]
        write(f"decks/sizing_{name}.cir", sizing.corner_deck(sizing.CHOSEN, corner, row["gm_target"]))
        write(f"decks/bias_{name}.cir", sizing.bias_deck(sizing.CHOSEN, corner, row["gm_target"]))
        write(f"decks/offset_{name}.cir", sizing.offset_deck(sizing.CHOSEN, corner, row))
        for run, text in filter_decks(corner, BUILT["netlists/gmc_filter.spice"]).items():
            write(f"decks/filter_offset_{name}_{run}.cir", text)
        write(f"decks/buffer_{name}.cir", buffer.corner_deck(buffer.CHOSEN, corner))

    # 200 copies make a long deck, so the mismatch decks are kept at tt only
    tt = sizing.corner_named("tt")
    for part in sizing.MISMATCH_PARTS:
        write(f"decks/{part}_mismatch_tt.cir", sizing.mismatch_deck(sizing.CHOSEN, tt, part, HELD))
    for candidate in sizing.STUDY:
        write(f"study/ota_{candidate.name}.spice", sizing.render(candidate))
    # the one candidate without PMOS cascodes, and with loads of two fingers in series
    folded = next(candidate for candidate in sizing.STUDY if not candidate.telescopic)
    write(f"study/sizing_{folded.name}_tt.cir", sizing.corner_deck(folded, tt, rows["tt"]["gm_target"]))
    for candidate in buffer.STUDY:
        write(f"study/out_buffer_{candidate.name}.spice", buffer.render(candidate))
        write(f"study/buffer_{candidate.name}_tt.cir", buffer.corner_deck(candidate, tt))


if __name__ == "__main__":
    main()
