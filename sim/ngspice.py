"""Run a plain ngspice deck with the kit's models and read the figures it prints as 'name = number'."""

import argparse
import os
import re
import shutil
import subprocess
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(Exception):
    pass


def kit_folder():
    """The kit's ngspice folder, checked before any run.

    The kit's .spiceinit builds its model and OSDI paths from $PDK_ROOT/$PDK,
    and this machine sets PDK to another kit, so a wrong PDK is caught here
    with the name of the missing file rather than deep in an ngspice log.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK")
    if not pdk_root or not pdk:
        raise SimulationError("PDK_ROOT and PDK must be set (PDK=ihp-sg13g2)")
    folder = os.path.join(pdk_root, pdk, "libs.tech", "ngspice")
    osdi = os.path.join(folder, "osdi", "psp103.osdi")
    if not os.path.isfile(osdi):
        raise SimulationError(f"missing {osdi} (PDK={pdk})")
    return folder


def run(deck, folder):
    """Run `deck` (a path) in `folder` and return its figures; any ngspice error fails."""
    return dict(run_all(deck, folder))


def run_all(deck, folder):
    """The same run, returning every (name, value) in the order printed, a name printed twice kept twice."""
    if not os.path.isfile(deck):
        raise SimulationError(f"missing deck {deck}")
    kit = kit_folder()
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(kit, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    target = os.path.join(folder, os.path.basename(deck))
    if os.path.abspath(target) != os.path.abspath(deck):
        shutil.copy(deck, target)
    # this ngspice build keeps a second busy thread unless OMP_THREAD_LIMIT is set too
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1")
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*Error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail}")
    figures = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.append((match.group(1), float(match.group(2))))
    return figures


def write_nodesets(solution, target):
    """Turn the node voltages that ngspice's wrnodev wrote as .ic lines into .nodeset lines in `target`.

    A deck that includes `target` starts every op from that solution, which spares the gmin stepping that
    a large circuit needs from zero volts. Returns the absolute path of `target`.
    """
    if not os.path.isfile(solution):
        raise SimulationError(f"missing operating point {solution}")
    with open(solution) as handle:
        lines = [line.replace(".ic ", ".nodeset ", 1) for line in handle if line.startswith(".ic ")]
    if not lines:
        raise SimulationError(f"{solution} holds no node voltage")
    target = os.path.abspath(target)
    with open(target, "w") as handle:
        handle.writelines(lines)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--folder", default="build/sim")
    args = parser.parse_args(argv)
    try:
        figures = run(args.deck, args.folder)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
