"""Corners of the filter's limits file, and the tables of figures written at them."""

import math
import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "gmc_filter.limits.toml")
LIBRARIES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
MIM_SCALE = {None: 1.0, "typ": 1.0, "wcs": 1.1, "bcs": 0.9}


class CornerError(Exception):
    pass


def read_limits(path=LIMITS):
    if not os.path.isfile(path):
        raise CornerError(f"missing limits file {path}")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CornerError(f"{path}: {error}") from None


def corners(path=LIMITS):
    limits = read_limits(path)
    result = []
    for corner in limits.get("corner", []):
        if corner.get("process") not in LIBRARIES:
            raise CornerError(f"corner {corner.get('name')!r} has an unknown process {corner.get('process')!r}")
        result.append(dict(corner))
    if not result:
        raise CornerError(f"{path} lists no corner")
    return result


def corner_named(name, path=LIMITS):
    for corner in corners(path):
        if corner["name"] == name:
            return corner
    raise CornerError(f"unknown corner {name!r}")


def read_table(path):
    """{corner: {column: value}} of a CSV table with one row a corner and a header line."""
    if not os.path.isfile(path):
        raise CornerError(f"missing corner table {path} (make builds it)")
    rows = {}
    header = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split(",")
            if header is None:
                header = fields
                continue
            if len(fields) != len(header):
                raise CornerError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
            try:
                values = {key: float(value) for key, value in zip(header[1:], fields[1:])}
            except ValueError:
                raise CornerError(f"{path}:{number}: cannot read {line!r}") from None
            if not all(math.isfinite(value) for value in values.values()):
                raise CornerError(f"{path}:{number}: a value is not finite")
            rows[fields[0]] = values
    if not rows:
        raise CornerError(f"{path} holds no corner")
    return rows
