"""Start-up time of the filter from the waveforms that the start-up deck writes.

The record holds, against time, vdd, the differential output, the output common
mode and the common modes of v1, vL and v3 (each against vcm). The start-up ends
when the output common mode stays within 10 mV of vcm and the differential
output within 5 mV of its expected final value, and is counted from vdd at 90 %.
"""

import numpy as np

from benches import held_samples

VECTORS = 6
SUPPLY_SHARE = 0.9
OUTPUT_CM_LIMIT_V = 0.010
OUTPUT_LIMIT_V = 0.005
NODE_CM_LIMIT_V = 0.015
NODES = ("v1", "vl", "v3")
# a node pair whose common mode ends this far from vcm sits at a rail: the ladder has latched
RAIL_V = 0.3


class StartupError(Exception):
    pass


def read(path):
    try:
        time, traces = held_samples.read_wrdata(path, VECTORS)
    except held_samples.HeldSampleError as error:
        raise StartupError(str(error)) from None
    return time, dict(zip(("vdd", "output", "output_cm", *NODES), traces))


def supply_time(time, vdd, final_vdd):
    """When vdd first reaches 90 % of its final value."""
    reached = np.flatnonzero(vdd >= SUPPLY_SHARE * final_vdd)
    if not len(reached):
        raise StartupError(f"vdd never reaches {SUPPLY_SHARE:.0%} of {final_vdd:g} V")
    return float(time[reached[0]])


def settled_time(time, traces, expected_v):
    """The first time after which the outputs stay inside their windows; the record's end if they never do."""
    outside = (np.abs(traces["output_cm"]) > OUTPUT_CM_LIMIT_V) | (np.abs(traces["output"] - expected_v) > OUTPUT_LIMIT_V)
    if not outside.any():
        return float(time[0])
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        return float(time[-1])
    return float(time[last + 1])


def node_faults(traces):
    """One sentence for each node pair whose common mode ends outside its window, telling a latch from an offset."""
    faults = []
    for node in NODES:
        end = float(traces[node][-1])
        if abs(end) >= RAIL_V:
            faults.append(f"{node} latched: its common mode ends {end * 1e3:+.0f} mV from vcm, at a rail")
        elif abs(end) > NODE_CM_LIMIT_V:
            faults.append(f"{node} common mode ends {end * 1e3:+.1f} mV from vcm, outside the "
                          f"{NODE_CM_LIMIT_V * 1e3:g} mV window")
    return faults


def figures(path, expected_mv, final_vdd):
    """startup_ms and the end common modes; a node pair that ends off vcm fails the run."""
    time, traces = read(path)
    start = supply_time(time, traces["vdd"], final_vdd)
    settled = settled_time(time, traces, expected_mv / 1e3)
    faults = node_faults(traces)
    if faults:
        raise StartupError("; ".join(faults))
    result = [("startup_ms", max(settled - start, 0.0) * 1e3),
              ("end_output_mv", float(traces["output"][-1]) * 1e3)]
    result += [(f"end_cm_{node}_mv", float(traces[node][-1]) * 1e3) for node in NODES]
    return result
