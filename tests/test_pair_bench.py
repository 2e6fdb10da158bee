import math
import os
import re
import statistics
from pathlib import Path

import pytest

from conftest import ROOT, kit_environment
from sim import ngspice

ROOT = Path(ROOT)
SCHEMATIC = ROOT / "build" / "spice" / "diff_pair.spice"
BENCH = ROOT / "benches" / "pair.sp"
SAMPLES = 30

# each device is two chains of two 0.5/10 um fingers
GATE_AREA_UM2 = 2 * 0.5 * 2 * 10


def kit_avt_mv_um():
    """The kit's NMOS VT mismatch of one device at W L = 1 um2, in mV um.

    The kit draws delvto for each finger as agauss(0, delvto_mm / sqrt(W L), 1)
    with W L in um2, so its parameter is the one-device figure and the pair's
    difference is sqrt(2) times larger.
    """
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        pytest.fail(f"missing the kit's mismatch library {path}")
    match = re.search(r"^\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*([0-9.eE+-]+)", path.read_text(), re.MULTILINE)
    assert match, f"no sg13g2_lv_nmos_delvto_mm in {path}"
    return float(match.group(1)) * 1e3


def pelgrom_sigma_mv(avt_mv_um, area_um2):
    return math.sqrt(2) * avt_mv_um / math.sqrt(area_um2)


def offset_mv(figures):
    if "pair_offset_mv" not in figures:
        raise ngspice.SimulationError("the run printed no readable pair_offset_mv")
    return figures["pair_offset_mv"]


def sample_offsets(netlist, folder, monkeypatch, bench=BENCH, seeds=range(1, SAMPLES + 1)):
    """pair_offset_mv of each seed at tt with the kit's mismatch models.

    The header is the one that signoff writes for a sample (mos_tt_mismatch and
    .option seed=N for sample N), so these are the samples that the sign-off judges.
    """
    lines = Path(bench).read_text().splitlines()
    folder.mkdir(parents=True, exist_ok=True)
    for name, value in kit_environment().items():
        monkeypatch.setenv(name, value)
    offsets = []
    for seed in seeds:
        deck = folder / f"pair_seed{seed}.sp"
        deck.write_text("\n".join([lines[0], ".lib cornerMOSlv.lib mos_tt_mismatch", f".option seed={seed}",
                                   ".temp 27", ".param vdd=1.2", f".include {netlist}"] + lines[1:]) + "\n")
        offsets.append(offset_mv(ngspice.run(str(deck), str(folder / f"seed{seed}"))))
    return offsets


def test_kit_avt_is_the_planned_figure():
    assert kit_avt_mv_um() == pytest.approx(3.9)
    assert pelgrom_sigma_mv(3.9, GATE_AREA_UM2) == pytest.approx(1.233, abs=1e-3)


def test_offset_sigma_against_pelgrom(tmp_path, monkeypatch):
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing: run 'make {SCHEMATIC.relative_to(ROOT)}' first")
    offsets = sample_offsets(SCHEMATIC, tmp_path, monkeypatch)
    assert len(offsets) == SAMPLES
    mean = statistics.mean(offsets)
    sigma = statistics.stdev(offsets)
    estimate = pelgrom_sigma_mv(kit_avt_mv_um(), GATE_AREA_UM2)
    print(f"pair offset over {SAMPLES} seeds: mean {mean:+.3f} mV, sigma {sigma:.3f} mV, Pelgrom {estimate:.3f} mV")

    # sigma of 30 samples scatters by about 13 %, and the kit's width mismatch adds a little
    assert 0.7 * estimate < sigma < 1.4 * estimate
    assert abs(mean) < 3 * sigma / math.sqrt(SAMPLES)


def test_samples_differ_by_seed_and_repeat(tmp_path, monkeypatch):
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing: run 'make {SCHEMATIC.relative_to(ROOT)}' first")
    first = sample_offsets(SCHEMATIC, tmp_path / "first", monkeypatch, seeds=(1, 2))
    again = sample_offsets(SCHEMATIC, tmp_path / "again", monkeypatch, seeds=(1,))
    assert first[0] != first[1]
    assert again[0] == first[0]


def test_missing_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(ngspice.SimulationError, match="Could not find include file"):
        sample_offsets(tmp_path / "absent.spice", tmp_path, monkeypatch, seeds=(1,))


def test_garbled_figure_fails(tmp_path, monkeypatch):
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing: run 'make {SCHEMATIC.relative_to(ROOT)}' first")
    text = BENCH.read_text()
    assert "print pair_offset_mv\n" in text
    garbled = tmp_path / "pair_garbled.sp"
    garbled.write_text(text.replace("print pair_offset_mv\n", 'echo "pair_offset_mv = 1.2.3 mV"\n'))
    with pytest.raises(ngspice.SimulationError, match="no readable pair_offset_mv"):
        sample_offsets(SCHEMATIC, tmp_path, monkeypatch, bench=garbled, seeds=(1,))
