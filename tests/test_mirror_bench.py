import re
from pathlib import Path

import pytest

from conftest import ROOT, kit_environment
from sim import ngspice

ROOT = Path(ROOT)
SCHEMATIC = ROOT / "build" / "spice" / "cascode_mirror.spice"
BENCH = ROOT / "benches" / "mirror.sp"

# Xm1_2_1 is chain 2, segment 1 of the input device
MIRROR_DEVICE = re.compile(r"^X(m[12])_(\d+)_(\d+)\s.*\bw=([0-9.]+)u\s+l=([0-9.]+)u", re.MULTILINE)


def schematic_text():
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing: run 'make {SCHEMATIC.relative_to(ROOT)}' first")
    return SCHEMATIC.read_text()


def aspect_ratios(text):
    """W/L of M1 and M2 in um/um: parallel chains add their widths, series segments their lengths."""
    chains = {}
    for device, chain, _, width, length in MIRROR_DEVICE.findall(text):
        widths, lengths = chains.setdefault((device, chain), ([], []))
        widths.append(float(width))
        lengths.append(float(length))
    ratios = {"m1": 0.0, "m2": 0.0}
    for (device, _), (widths, lengths) in chains.items():
        assert len(set(widths)) == 1, f"{device} has segments of unequal width"
        ratios[device] += widths[0] / sum(lengths)
    assert ratios["m1"] > 0 and ratios["m2"] > 0, "no mirror devices found in the netlist"
    return ratios


def hand_ratio(text):
    ratios = aspect_ratios(text)
    return ratios["m2"] / ratios["m1"]


def measured_ratio(netlist, folder, monkeypatch):
    """iout/iin at tt, 1.2 V, 27 C with iout held at 0.6 V, from the bench's own circuit."""
    lines = BENCH.read_text().splitlines()
    circuit = lines[1:lines.index(".control")]
    assert any(re.match(r"Vout iout 0 dc 0\.6\b", line) for line in circuit)
    deck = folder / "mirror_op.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.2", ".temp 27", ".lib cornerMOSlv.lib mos_tt",
                               f".include {netlist}"] + circuit + [
        ".control", "op", "let ratio = -i(vout) / @iin[dc]", "print ratio", ".endc", ".end"]) + "\n")
    for name, value in kit_environment().items():
        monkeypatch.setenv(name, value)
    figures = ngspice.run(str(deck), str(folder / "run"))
    if "ratio" not in figures:
        raise ngspice.SimulationError(f"{deck.name} printed no ratio")
    return figures["ratio"]


def check_ratio(measured, expected):
    # 2 % holds the cascode's finite output resistance and catches a factor of 2
    assert measured == pytest.approx(expected, rel=0.02), f"iout/iin {measured:.4f}, hand calculation {expected:g}"


def doubled_copy(text):
    """The schematic with a second M2 chain beside the first, on the same nets."""
    lines = text.splitlines(keepends=True)
    chain = [index for index, line in enumerate(lines) if line.startswith("Xm2_1_")]
    assert chain, "no M2 chain to copy"
    copy = [lines[index].replace("Xm2_1_", "Xm2_2_", 1) for index in chain]
    return "".join(lines[:chain[-1] + 1] + copy + lines[chain[-1] + 1:])


def test_hand_calculation_of_the_schematic():
    ratios = aspect_ratios(schematic_text())
    assert ratios["m1"] == pytest.approx(0.3 / 20)
    assert ratios["m2"] == pytest.approx(0.3 / 20)


def test_ratio_against_the_hand_calculation(tmp_path, monkeypatch):
    text = schematic_text()
    measured = measured_ratio(SCHEMATIC, tmp_path, monkeypatch)
    print(f"iout/iin at 0.6 V out, tt: {measured:.5f}, hand calculation {hand_ratio(text):g}")
    check_ratio(measured, hand_ratio(text))


def test_doubled_output_device_is_refused_as_one_to_one(tmp_path, monkeypatch):
    copy = tmp_path / "cascode_mirror_doubled.spice"
    copy.write_text(doubled_copy(schematic_text()))
    expected = hand_ratio(copy.read_text())
    assert expected == pytest.approx(2)

    measured = measured_ratio(copy, tmp_path, monkeypatch)
    print(f"iout/iin with M2 doubled: {measured:.5f}, hand calculation {expected:g}")
    check_ratio(measured, expected)
    with pytest.raises(AssertionError, match="hand calculation 1"):
        check_ratio(measured, 1)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(ngspice.SimulationError, match="Could not find include file"):
        measured_ratio(tmp_path / "absent.spice", tmp_path, monkeypatch)
