import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


def kit_environment(**changes):
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    environment["KLAYOUT_PATH"] = os.path.join(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    environment.update(changes)
    return environment


def build_layout(cell, out, params=None, **changes):
    """Run the layout runner under klayout and return the finished process."""
    command = ["klayout", "-zz", "-r", os.path.join(ROOT, "sg13g2_primitives", "build.py"),
               "-rd", f"cell={cell}", "-rd", f"out={out}"]
    if params is not None:
        command += ["-rd", "params=" + (params if isinstance(params, str) else json.dumps(params))]
    return subprocess.run(command, cwd=ROOT, env=kit_environment(**changes), capture_output=True, text=True, timeout=300)


@pytest.fixture
def kit_env():
    return kit_environment()
