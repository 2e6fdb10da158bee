import os
import re
import subprocess

import pytest

from conftest import ROOT

DECK = os.path.join(ROOT, "benches", "studies", "ladder_load.sp")
GM = 74e-9


def figures(name, log):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)]


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ladder_load")
    result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_dc_gain_against_the_node_equations(log):
    # with a load G on v3 (G/2 in the differential half model) the DC gain is 1 / (2 + G / (2 Gm))
    unloaded, resistive, capacitive, retuned = figures("dc_gain", log)
    assert unloaded == pytest.approx(0.5, rel=1e-4)
    assert resistive == pytest.approx(1 / (2 + 100e-9 / (2 * GM)), rel=1e-3)
    assert capacitive == pytest.approx(0.5, rel=1e-4)


def test_unloaded_ladder_is_the_prototype(log):
    edge = figures("edge_hz", log)[0]
    ripple = figures("ripple_db", log)[0]
    attenuation = figures("dc_gain_db", log)[0] - figures("gain_100k_db", log)[0]
    assert edge == pytest.approx(30e3, rel=0.005)
    assert ripple == pytest.approx(0.5, abs=0.01)
    assert attenuation == pytest.approx(33.7, abs=0.1)


def test_fixed_load_ripple_is_not_restored_by_retuning(log):
    edges = figures("edge_hz", log)
    ripples = figures("ripple_db", log)
    assert edges[3] == pytest.approx(30e3, rel=0.005)
    assert ripples[3] > 0.7
