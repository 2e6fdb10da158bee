"""What every bench runner shares: its options under signoff, reading its inputs, and a deck after the header and netlist."""

import argparse
import os


class BenchError(Exception):
    pass


def read(path, what):
    if not os.path.isfile(path):
        raise BenchError(f"missing {what} {path}")
    with open(path) as handle:
        return handle.read()


def assemble(deck_text, header, netlist, values):
    """The deck to run: title, models, cell, the corner's values, then the bench without its .end."""
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError("the deck is empty")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *values, *body, ".end", ""])


def options(description, folder, argv=None, extra=()):
    """The deck and the corner's settings, from the command line or from signoff's environment.

    `extra` holds (flag, default) pairs of options that one runner adds.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("deck")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", folder))
    for flag, default in extra:
        parser.add_argument(flag, default=default)
    args = parser.parse_args(argv)
    for name in ("corner", "header", "netlist", "vdd"):
        if not getattr(args, name):
            raise BenchError(f"no {name}: give --{name} or run under signoff")
    return args
