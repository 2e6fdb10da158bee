"""Input-referred noise of the filter by device group, from ngspice's integrated noise by device.

The noise deck prints the integrated-noise plot with `print all > FILE`. Each MOS
device gives one line `inoise_total_n.xdut.CELL.xDEVICE.nsg13_lv_Xmos = V` and a
line for each of its generators, which are left out here, because the generators
of one PSP device are correlated and only the device's total adds in power. The
kit's capacitors hold a series resistor, printed as `inoise_total_r...r1`.
"""

import math
import re
import sys

GROUPS = ("attenuators", "followers", "pairs", "tails", "loads", "cascodes", "cmfb", "buffer", "bias", "capacitors")

# the OTA's devices by the first letters of their names in gmc_filter/templates/ota.spice.j2
OTA_PREFIXES = (
    ("ma1_", "attenuators"), ("ma2_", "attenuators"),
    ("mf_", "followers"), ("ms_", "followers"),
    ("mpa", "pairs"), ("mpb", "pairs"),
    ("mta", "tails"), ("mtb", "tails"), ("mtd", "tails"),
    ("mcn", "cascodes"), ("mcp", "cascodes"),
    ("mlp", "loads"), ("mln", "loads"), ("mkp", "loads"), ("mkn", "loads"),
    # the replica branch that biases the loads
    ("mr", "loads"),
    ("mq", "cmfb"),
)
CELLS = {"x1": "ota", "x2": "ota", "x3": "ota", "x4": "ota", "x5": "ota", "xb": "bias", "xo": "buffer",
         "xc": "capacitors"}

LINE = re.compile(r"^\s*(inoise_total\S*)\s*=\s*(\S+)\s*$")
# a MOS device of the kit, or the series resistor inside a kit capacitor (MIM cells, the buffer's Miller caps)
DEVICE = re.compile(r"^inoise_total_[nr]\.xdut\.(\w+)\.x(\w+)\.(?:nsg13_lv_[np]mos|r\d+)(_\w+)?$")
# ngspice's own sum and the sum of the device totals differ only by rounding of the printed values
SUM_TOLERANCE = 1e-3


class NoiseError(Exception):
    pass


def group_of(cell, device):
    kind = CELLS.get(cell)
    if kind is None:
        raise NoiseError(f"device {device} of cell {cell} belongs to no cell of the filter")
    if kind != "ota":
        return kind
    for prefix, group in OTA_PREFIXES:
        if device.startswith(prefix):
            return group
    raise NoiseError(f"OTA device {cell}.{device} belongs to no group")


def read(path):
    """(total, {(cell, device): volts rms}) from a `print all` file of the integrated-noise plot."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    total, devices = None, {}
    for number, line in enumerate(lines, start=1):
        if not line.strip().startswith("inoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: cannot read {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}:{number}: {text!r} is not a noise voltage")
        if name == "inoise_total":
            total = value
            continue
        device = DEVICE.match(name)
        if not device:
            raise NoiseError(f"{path}:{number}: {name} is not a device of the filter")
        cell, instance, generator = device.groups()
        if generator is None:
            if (cell, instance) in devices:
                raise NoiseError(f"{path}:{number}: {cell}.{instance} is printed twice")
            devices[cell, instance] = value
    if total is None:
        raise NoiseError(f"{path} holds no inoise_total")
    if not devices:
        raise NoiseError(f"{path} holds no device's noise")
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if total == 0 or abs(summed / total - 1) > SUM_TOLERANCE:
        raise NoiseError(f"the devices add up to {summed:.6g} V, ngspice's total is {total:.6g} V")
    return total, devices


def groups(devices):
    """{group: volts rms} in the order of GROUPS, each the power sum of its devices."""
    power = dict.fromkeys(GROUPS, 0.0)
    for (cell, device), value in devices.items():
        power[group_of(cell, device)] += value ** 2
    return {group: math.sqrt(value) for group, value in power.items()}


def largest(shares, count=3):
    """The names of the `count` largest groups, largest first; equal shares keep the order of GROUPS."""
    order = sorted(shares, key=lambda name: (-shares[name], GROUPS.index(name) if name in GROUPS else len(GROUPS)))
    return order[:count]


def figures(path):
    """noise_GROUP_uvrms for every group, from the file that the noise deck wrote."""
    _, devices = read(path)
    return [(f"noise_{group}_uvrms", value * 1e6) for group, value in groups(devices).items()]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 benches/noise_groups.py FILE", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except NoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
