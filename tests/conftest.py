import fcntl
import json
import os
import shutil
import subprocess
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

BATCH = os.path.join(ROOT, "tests", "cases", "klayout_batch.py")
BUILD = os.path.join(ROOT, "sg13g2_primitives", "build.py")

# Each test module is one unit of work under pytest-xdist (--dist loadgroup). The modules that need the bias
# deck at tt share a group, so that its one run serves all three on one worker.
GROUPS = {"test_bias_budget": "bias_tt", "test_offset_budget": "bias_tt", "test_filter_supply": "bias_tt"}


def pytest_configure(config):
    # The kit's PCell library writes preprocessed modules into the temporary folder under fixed names and
    # deletes them again, so two klayout processes that start together can break each other's library.
    # Each pytest process (each pytest-xdist worker) gives what it starts a temporary folder of its own.
    # tempfile looks up its folder before the change, so that this process and pytest keep theirs.
    tempfile.gettempdir()
    config.private_temporary = tempfile.mkdtemp(prefix="klayout-")
    os.environ["TMPDIR"] = config.private_temporary


def pytest_unconfigure(config):
    shutil.rmtree(config.private_temporary, ignore_errors=True)


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    if not config.pluginmanager.hasplugin("xdist"):
        return
    for item in items:
        item.add_marker(pytest.mark.xdist_group(GROUPS.get(item.path.stem, item.path.stem)))


def kit_environment(**changes):
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    environment["KLAYOUT_PATH"] = os.path.join(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    environment.update(changes)
    return environment


@contextmanager
def build_lock():
    """Held while make writes into build/, so that two pytest-xdist workers never build the same file at once."""
    folder = os.path.join(ROOT, "build")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".make.lock"), "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def make(*targets):
    """make in the project folder under the build lock; the finished process is returned."""
    with build_lock():
        return subprocess.run(["make", *targets], cwd=ROOT, env=kit_environment(PYTHON=sys.executable),
                              capture_output=True, text=True, timeout=300)


def params_text(params):
    return params if params is None or isinstance(params, str) else json.dumps(params)


def build_layout(cell, out, params=None, **changes):
    """Run the layout runner under klayout and return the finished process."""
    command = ["klayout", "-zz", "-r", BUILD, "-rd", f"cell={cell}", "-rd", f"out={out}"]
    if params is not None:
        command += ["-rd", "params=" + params_text(params)]
    return subprocess.run(command, cwd=ROOT, env=kit_environment(**changes), capture_output=True, text=True,
                          timeout=300)


def klayout_batch(jobs, folder):
    """Run each (script, variables) of `jobs` in turn in one klayout process.

    A klayout start with the kit takes about two seconds, so the tests draw their cells in batches. The
    variables are what -rd would give the script. Each job gives a CompletedProcess with the exit status,
    stdout and stderr that the script gives in a klayout process of its own.
    """
    os.makedirs(folder, exist_ok=True)
    listing = os.path.join(folder, "jobs.json")
    results = os.path.join(folder, "results.json")
    with open(listing, "w") as handle:
        json.dump([{"script": str(script), "variables": {name: str(value) for name, value in variables.items()}}
                   for script, variables in jobs], handle)
    if os.path.exists(results):
        os.remove(results)
    run = subprocess.run(["klayout", "-zz", "-r", BATCH, "-rd", f"jobs={listing}", "-rd", f"results={results}"],
                         cwd=ROOT, env=kit_environment(), capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not os.path.isfile(results):
        pytest.fail(f"the klayout batch in {folder} stopped (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    with open(results) as handle:
        found = json.load(handle)
    if len(found) != len(jobs):
        pytest.fail(f"the klayout batch in {folder} ran {len(found)} of {len(jobs)} jobs")
    return [subprocess.CompletedProcess([script], result["returncode"], result["stdout"], result["stderr"])
            for (script, _), result in zip(jobs, found)]


class Layouts(dict):
    """{(cell, params as text): (out, finished run)} of one batch of drawn cells."""

    also = ()

    def of(self, cell, params=None):
        return self[cell, params_text(params)]


def build_layouts(cells, folder, also=()):
    """Draw every (cell, params) of `cells` in one klayout process, each into a folder of its own.

    The (script, variables) jobs of `also` run after them in the same process, and their finished runs are
    kept in order as the result's `also`.
    """
    jobs, outs = [], []
    for index, (cell, params) in enumerate(cells):
        out = Path(folder) / str(index) / f"{cell}.gds"
        out.parent.mkdir(parents=True)
        variables = {"cell": cell, "out": out}
        if params is not None:
            variables["params"] = params_text(params)
        jobs.append((BUILD, variables))
        outs.append(out)
    runs = klayout_batch(jobs + list(also), folder)
    layouts = Layouts({(cell, params_text(params)): (out, run) for (cell, params), out, run in zip(cells, outs, runs)})
    layouts.also = runs[len(cells):]
    return layouts


@pytest.fixture
def kit_env():
    return kit_environment()


@pytest.fixture(scope="session")
def bias_at_tt(tmp_path_factory):
    """The sizing's bias deck at tt on the corner table's Gm target: one OTA tuned by vtune on the real bias cell."""
    from gmc_filter import bias, ota
    from sim.corners import corner_named, read_table

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    rows = read_table(ota.CORNER_TABLE)
    folder = tmp_path_factory.mktemp("bias_tt")
    with pytest.MonkeyPatch.context() as patch:
        for name, value in kit_environment(OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1").items():
            patch.setenv(name, value)
        return bias.run_bias_corner(None, corner_named("tt"), rows["tt"]["gm_target"], str(folder))
