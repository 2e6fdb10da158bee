import os
import subprocess
import sys

import pytest

from conftest import ROOT, kit_environment
from sim import ngspice

DECK = os.path.join(ROOT, "tests", "cases", "nmos_op.sp")


def test_operating_point_runs_with_the_kit(tmp_path, monkeypatch):
    for name, value in kit_environment().items():
        monkeypatch.setenv(name, value)
    figures = ngspice.run(DECK, str(tmp_path))
    # 1/1 um NMOS at VGS 0.5 V and VDS 0.6 V: a few microamps at tt
    assert 1e-6 < figures["drain_current"] < 50e-6


def test_wrong_pdk_names_the_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sim.ngspice", DECK, "--folder", str(tmp_path)],
                            cwd=ROOT, env=kit_environment(PDK="nokit"), capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit/libs.tech/ngspice/osdi/psp103.osdi" in result.stderr


def test_make_stops_on_a_wrong_pdk():
    result = subprocess.run(["make", "-s", "kit", "PDK=nokit"], cwd=ROOT, env=kit_environment(),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit/libs.tech/ngspice/osdi/psp103.osdi" in result.stderr


def test_missing_deck_fails(tmp_path, monkeypatch):
    for name, value in kit_environment().items():
        monkeypatch.setenv(name, value)
    with pytest.raises(ngspice.SimulationError, match="missing deck"):
        ngspice.run(str(tmp_path / "none.sp"), str(tmp_path))


def test_garbled_deck_fails(tmp_path, monkeypatch):
    for name, value in kit_environment().items():
        monkeypatch.setenv(name, value)
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\nXM1 d g 0 0 nokit_device w=1u l=1u\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(str(deck), str(tmp_path / "run"))


# starting points from wrnodev

def test_nodesets_from_the_written_solution(tmp_path):
    solution = tmp_path / "start.ic"
    solution.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n.ic v(xdut.v1p) = 0.7\n")
    target = ngspice.write_nodesets(str(solution), str(tmp_path / "start.nodeset"))
    assert open(target).read() == ".nodeset v(vdd) = 1.2\n.nodeset v(xdut.v1p) = 0.7\n"


@pytest.mark.parametrize("text", [None, "* nothing solved\n"])
def test_missing_or_empty_solution_fails(tmp_path, text):
    solution = tmp_path / "start.ic"
    if text is not None:
        solution.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_nodesets(str(solution), str(tmp_path / "start.nodeset"))


def test_nodesets_path_is_absolute(tmp_path, monkeypatch):
    # the deck that includes it runs in another folder
    monkeypatch.chdir(tmp_path)
    (tmp_path / "start.ic").write_text(".ic v(a) = 1\n")
    assert os.path.isabs(ngspice.write_nodesets("start.ic", "start.nodeset"))
