import os

import pytest

from conftest import ROOT, klayout_batch
from sg13g2_primitives import kit


def test_units_round_trip():
    assert kit.um_to_dbu(15) == 15000
    assert kit.dbu_to_um(15000) == 15.0
    assert kit.um_to_spice(15) == "15u"
    assert kit.um_to_spice(0.5) == "0.5u"
    assert kit.spice_to_um("15u") == pytest.approx(15.0)
    assert kit.spice_to_um("1.5e-05") == pytest.approx(15.0)
    assert kit.metres_to_um(kit.um_to_metres(2.5)) == pytest.approx(2.5)


def test_off_grid_length_is_refused():
    with pytest.raises(kit.KitError, match="grid"):
        kit.um_to_dbu(0.0005)


@pytest.mark.parametrize("value", [-1, 0, "abc", None, float("nan"), float("inf"), True])
def test_bad_size_is_refused(value):
    with pytest.raises(kit.KitError):
        kit.positive_um("size", value)


def test_garbled_spice_length_is_refused():
    with pytest.raises(kit.KitError, match="SPICE length"):
        kit.spice_to_um("15 micro")


def test_net_names():
    assert kit.net_name("net", "vss", allowed={"vss"}) == "vss"
    with pytest.raises(kit.KitError, match="not a known net"):
        kit.net_name("net", "vdd", allowed={"vss"})
    with pytest.raises(kit.KitError, match="lower-case"):
        kit.net_name("net", "1vss")


def test_rules_and_layers_come_from_the_kit():
    rules = kit.Kit()
    assert rules.layer("Metal1") == (8, 0)
    assert rules.layer("Metal1", "pin") == (8, 2)
    assert rules.layer("TopMetal1", "text") == (126, 25)
    assert rules.layer("MIM") == (36, 0)
    assert rules.rule("Cnt_a") == pytest.approx(0.16)
    assert rules.rule("TM1_a") == pytest.approx(1.64)


def test_unknown_rule_and_layer_fail():
    rules = kit.Kit()
    with pytest.raises(kit.KitError, match="no design rule"):
        rules.rule("M99_a")
    with pytest.raises(kit.KitError, match="no layer"):
        rules.layer("Metal99")


def test_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.Kit("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.Kit()


def test_pcell_needs_the_library():
    # plain python3 has no SG13_dev library loaded, which must be said plainly
    with pytest.raises(kit.KitError, match="SG13_dev"):
        kit.pcell(kit.new_layout(), "cmim", w="15u", l="15u")


PROBE = os.path.join(ROOT, "tests", "cases", "pcell_probe.py")


@pytest.fixture(scope="module")
def probes(tmp_path_factory):
    names = ("cmim", "nopcell")
    runs = klayout_batch([(PROBE, {"name": name}) for name in names], tmp_path_factory.mktemp("probes"))
    return dict(zip(names, runs))


def test_known_pcell_is_made_under_klayout(probes):
    result = probes["cmim"]
    assert result.returncode == 0, result.stderr
    assert "made cmim" in result.stdout


def test_unknown_pcell_name_fails_under_klayout(probes):
    result = probes["nopcell"]
    assert result.returncode != 0
    assert "has no PCell 'nopcell'" in result.stderr
