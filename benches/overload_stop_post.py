"""Recovery after an overloaded channel across a stop and in a plain scan, from benches/overload_stop.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

TOLERANCE = 1e-3
FINAL_AFTER = 2e-6
BREAK_SLACK = 20e-9
OVERLOAD_V = 2.0
PROBE = 250e-9
FINAL_MARGIN = 10e-9

# the deck's cases in time order, each with the break between channel 0 and channel 1
CASES = [
    ("stop_80ns", 120e-9),
    ("stop_240ns", 280e-9),
    ("scan", 40e-9),
]


def slots(t, en0, en1, half):
    """Each case's channel 0 fall, channel 1 edge and the end of that channel 1 slot (or of the data)."""
    rises0 = measure.edge_times(t, en0, half)
    falls0 = measure.edge_times(t, en0, half, rising=False)
    rises1 = measure.edge_times(t, en1, half)
    falls1 = measure.edge_times(t, en1, half, rising=False)
    if len(rises0) != len(CASES) or len(rises1) != len(CASES):
        raise measure.MeasureError(f"{len(rises0)} channel 0 and {len(rises1)} channel 1 edges, "
                                   f"{len(CASES)} of each expected")

    found = []
    for (name, expected), on0, edge in zip(CASES, rises0, rises1):
        off0 = falls0[(falls0 > on0) & (falls0 < edge)]
        if len(off0) != 1:
            raise measure.MeasureError(f"{name}: channel 0 does not turn off once before channel 1")
        gap = edge - off0[0]
        if abs(gap - expected) > BREAK_SLACK:
            raise measure.MeasureError(f"{name}: break of {gap * 1e9:.0f} ns, {expected * 1e9:.0f} ns expected")
        off1 = falls1[falls1 > edge]
        end = off1[0] if len(off1) else t[-1]
        found.append((name, off0[0], edge, end))
    return found


def recovery(t, data, off0, edge, end):
    """Settling time, output error at PROBE after the edge, the overloaded output, and the offsets of VM
    and VL from their final values at PROBE."""
    vout = data["vout"]
    final_time = end - FINAL_MARGIN
    settle, step = measure.step_settling(t, vout, edge, edge - 1e-9, final_time, TOLERANCE, FINAL_AFTER)
    if step >= 0:
        raise measure.MeasureError("the step does not fall")
    probe = {name: float(np.interp(edge + PROBE, t, data[name]) - np.interp(final_time, t, data[name]))
             for name in ("vout", "vm", "vl")}
    overload = float(np.interp(off0 - 1e-9, t, vout))
    return settle, abs(probe["vout"]), overload, probe["vm"], probe["vl"]


def main():
    data = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "overload_stop.txt"))
    t = data["time"]
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])

    figures = {}
    for name, off0, edge, end in slots(t, data["en0"], data["en1"], half):
        try:
            figures[name] = recovery(t, data, off0, edge, end)
        except measure.MeasureError as problem:
            raise measure.MeasureError(f"{name}: {problem}") from None
        if figures[name][2] < OVERLOAD_V:
            raise measure.MeasureError(f"{name}: channel 0 reaches only {figures[name][2]:.3g} V, not overloaded")

    print(f"settle_ns = {measure.worst(value[0] for value in figures.values()) * 1e9:.5g}")
    for name, (settle, error, overload, vm, vl) in figures.items():
        print(f"{name}_ns = {settle * 1e9:.5g}")
        print(f"{name}_error_250ns_mv = {error * 1e3:.4g}")
        print(f"{name}_overload_v = {overload:.4g}")
        print(f"{name}_vm_250ns_mv = {vm * 1e3:.4g}")
        print(f"{name}_vl_250ns_mv = {vl * 1e3:.4g}")


if __name__ == "__main__":
    main()
