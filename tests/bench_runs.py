"""Building and running a bench runner the way signoff calls it, shared by the bench tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, build_lock, kit_environment
from sim.corners import LIBRARIES, corners

ROOT = Path(ROOT)
CORNERS = {corner["name"]: corner for corner in corners()}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SYNTHETIC = ROOT / "tests" / "cases" / "synthetic_ota.spice"
OTA_PORTS = "in1p in1n in2p in2n outp outn itail vbp vcasn vcasp vcm vdd vss"

# The runner imports numpy, whose OpenBLAS otherwise starts a busy thread on every core.
RUNNER_ENVIRONMENT = kit_environment(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")


def build(*paths):
    """Make the paths when any is missing; a failed build fails the test.

    The paths are looked for under the build lock, so that a file which another pytest-xdist worker is
    still writing is waited for rather than read half made.
    """
    with build_lock():
        if all(path.is_file() for path in paths):
            return
        result = subprocess.run(["make", *(str(path.relative_to(ROOT)) for path in paths)], cwd=ROOT,
                                env=kit_environment(PYTHON=sys.executable), capture_output=True, text=True)
    if result.returncode or not all(path.is_file() for path in paths):
        pytest.fail(f"make left no bench deck or netlist:\n{result.stderr[-2000:]}")


def header(folder, corner):
    """The models and temperature of one corner, as signoff writes them."""
    models = Path(kit_environment()["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = folder / f"{corner['name']}.lib"
    path.write_text(f".lib {models / 'cornerMOSlv.lib'} {LIBRARIES[corner['process']]}\n"
                    f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}\n"
                    f".temp {corner['temp']}\n")
    return path


def run(runner, deck, folder, netlist, corner="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(runner), str(deck), "--corner", corner,
               "--header", str(header(folder, CORNERS[corner])), "--netlist", str(netlist),
               "--vdd", str(CORNERS[corner]["vdd"]), "--folder", str(folder / "run")]
    return subprocess.run(command, cwd=ROOT, env=RUNNER_ENVIRONMENT, capture_output=True, text=True)


def synthetic_netlist(folder, name, **parameters):
    """An `ota` that wraps the behavioural OTA of tests/cases with the given parameters."""
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    path = folder / f"synthetic_{name}.spice"
    path.write_text(f"* synthetic OTA, {name}\n.include {SYNTHETIC}\n"
                    f".subckt ota {OTA_PORTS}\nxmodel {OTA_PORTS} synthetic_ota {values}\n.ends ota\n")
    return path


def printed(result):
    """The figures a successful run printed once each."""
    assert result.returncode == 0, f"the runner failed:\n{result.stderr}"
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return {name: values[0] for name, values in figures.items() if len(values) == 1}
