import math
import subprocess
import sys

import pytest

from bench_runs import ROOT
from benches import noise_groups

SCRIPT = ROOT / "benches" / "noise_groups.py"

# one device of each kind that the filter's noise printout holds, with a generator line under each
DEVICES = {
    ("x1", "ma1_in1p"): 3e-4,
    ("x2", "mf_in2n"): 4e-4,
    ("x3", "mpa1"): 1e-4,
    ("x4", "mkp_2"): 2e-4,
    ("xo", "mn1"): 5e-5,
    ("xc", "c1a_1"): 1e-9,
}


def device_line(cell, device, value, generator=""):
    model = "r.xdut.{cell}.x{device}.r1" if cell == "xc" else "n.xdut.{cell}.x{device}.nsg13_lv_nmos"
    return f"inoise_total_{model.format(cell=cell, device=device)}{generator} = {value:.6e}\n"


def printout(devices=None, total=None, extra=""):
    devices = DEVICES if devices is None else devices
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in devices.values()))
    lines = [f"inoise_total = {total:.6e}\n", f"onoise_total = {total / 2:.6e}\n"]
    for (cell, device), value in devices.items():
        lines.append(device_line(cell, device, value))
        # correlated generators of one device need not add up to its total
        lines.append(device_line(cell, device, 0.9 * value, "_flicker" if cell != "xc" else "_thermal"))
        lines.append(device_line(cell, device, 0.6 * value, "_idid" if cell != "xc" else "_1overf"))
    return "".join(lines) + extra


def written(tmp_path, text):
    path = tmp_path / "noise_by_device.txt"
    path.write_text(text)
    return path


def test_groups_add_their_devices_in_power(tmp_path):
    total, devices = noise_groups.read(written(tmp_path, printout()))
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in DEVICES.values())), rel=1e-6)
    shares = noise_groups.groups(devices)
    assert list(shares) == list(noise_groups.GROUPS)
    assert shares["attenuators"] == pytest.approx(3e-4, rel=1e-6)
    assert shares["followers"] == pytest.approx(4e-4, rel=1e-6)
    assert shares["loads"] == pytest.approx(2e-4, rel=1e-6)
    assert shares["buffer"] == pytest.approx(5e-5, rel=1e-6)
    assert shares["capacitors"] == pytest.approx(1e-9, rel=1e-6)
    assert shares["tails"] == 0.0


def test_two_devices_of_one_group_add_in_power(tmp_path):
    devices = {("x1", "mpa1"): 3e-4, ("x5", "mpb2"): 4e-4}
    _, found = noise_groups.read(written(tmp_path, printout(devices)))
    assert noise_groups.groups(found)["pairs"] == pytest.approx(5e-4, rel=1e-6)


def test_figures_are_in_microvolts(tmp_path):
    figures = dict(noise_groups.figures(written(tmp_path, printout())))
    assert figures["noise_followers_uvrms"] == pytest.approx(400.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3e-4, 2e-4), (2e-4, 3e-4)])
def test_largest_groups_either_way(first, second):
    shares = {"pairs": first, "loads": second, "followers": 1e-4, "buffer": 0.0}
    expected = ["pairs", "loads"] if first > second else ["loads", "pairs"]
    assert noise_groups.largest(shares) == expected + ["followers"]


def test_equal_groups_keep_their_order():
    assert noise_groups.largest({"loads": 1e-4, "pairs": 1e-4}, count=2) == ["pairs", "loads"]


# printouts that must fail

BAD = {
    "empty": ("", "holds no inoise_total"),
    "no_devices": ("inoise_total = 1.0e-03\n", "holds no device's noise"),
    "garbled": (printout(extra="inoise_total_n.xdut.x1.xmpa2.nsg13_lv_nmos = 1.2x-04\n"), "is not a number"),
    "no_value": (printout(extra="inoise_total_n.xdut.x1.xmpa2.nsg13_lv_nmos\n"), "cannot read"),
    "nan": (printout(extra="inoise_total_n.xdut.x1.xmpa2.nsg13_lv_nmos = nan\n"), "is not a noise voltage"),
    "negative": (printout(extra="inoise_total_n.xdut.x1.xmpa2.nsg13_lv_nmos = -1e-4\n"), "is not a noise voltage"),
    "unknown_kind": (printout(extra="inoise_total_d.xdut.x1.d1 = 1e-9\n"), "is not a device of the filter"),
    "unknown_cell": (printout({("x9", "mpa1"): 1e-4}), "belongs to no cell"),
    "unknown_device": (printout({("x1", "mzz"): 1e-4}), "belongs to no group"),
    "twice": (printout(extra=device_line("x1", "ma1_in1p", 3e-4)), "printed twice"),
    "sum_low": (printout(total=1.01 * math.sqrt(sum(value ** 2 for value in DEVICES.values()))), "add up to"),
    "sum_high": (printout(total=0.99 * math.sqrt(sum(value ** 2 for value in DEVICES.values()))), "add up to"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_printout_fails(tmp_path, case):
    text, message = BAD[case]
    with pytest.raises(noise_groups.NoiseError, match=message):
        noise_groups.groups(noise_groups.read(written(tmp_path, text))[1])


def test_missing_printout_fails(tmp_path):
    with pytest.raises(noise_groups.NoiseError, match="cannot read"):
        noise_groups.read(tmp_path / "absent.txt")


def test_sum_just_inside_the_tolerance_passes(tmp_path):
    exact = math.sqrt(sum(value ** 2 for value in DEVICES.values()))
    noise_groups.read(written(tmp_path, printout(total=exact * (1 + 0.9 * noise_groups.SUM_TOLERANCE))))


def test_command_line(tmp_path):
    good = subprocess.run([sys.executable, str(SCRIPT), str(written(tmp_path, printout()))], capture_output=True,
                          text=True)
    assert good.returncode == 0
    assert "noise_followers_uvrms = 400" in good.stdout
    bad = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stderr.startswith("error: ")


def test_noise_deck_fails_on_a_device_of_no_cell(tmp_path):
    # the ideal ladder's only noisy devices are its supply and bias resistors, outside every cell
    from bench_runs import build, run

    deck = ROOT / "build" / "benches" / "gmc_filter_noise_tb.spice"
    build(deck)
    result = run(ROOT / "benches" / "filter_bench.py", deck, tmp_path, ROOT / "tests" / "cases" / "gmc_filter_ideal.spice")
    assert result.returncode == 1
    assert "inoise_total_r.xdut.rbias is not a device of the filter" in result.stderr
