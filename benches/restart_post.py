"""Settling of channel 0 as the scan restarts, from the waveforms written by benches/restart.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

TOLERANCE = 1e-3
FINAL_AFTER = 2e-6
BREAK_SLACK = 20e-9

# channel 0 edges after the first, in the deck's order, with the break before each
# The break of a stop is the time with run low plus the two cycles that every enable stays low.
CASES = [
    ("restart_20ns", 60e-9),
    ("restart_80ns", 120e-9),
    ("restart_240ns", 280e-9),
    ("restart_600ns", 640e-9),
    ("restart_2us", 2040e-9),
    ("empty_mask", 400e-9),
    ("settle_10mhz", 200e-9),
]


def channel0_edges(t, en0, en1, half):
    """Rising edges of channel 0 after the first, each with the break before it and the end of its slot."""
    rises = measure.edge_times(t, en0, half)
    falls = measure.edge_times(t, en0, half, rising=False)
    channel1_falls = measure.edge_times(t, en1, half, rising=False)
    if len(rises) != len(CASES) + 1:
        raise measure.MeasureError(f"{len(rises)} channel 0 edges, {len(CASES) + 1} expected")

    edges = []
    for (name, expected), edge in zip(CASES, rises[1:]):
        before = channel1_falls[channel1_falls < edge]
        if len(before) == 0:
            raise measure.MeasureError(f"{name}: channel 1 does not turn off before channel 0")
        gap = edge - before[-1]
        if abs(gap - expected) > BREAK_SLACK:
            raise measure.MeasureError(f"{name}: break of {gap * 1e9:.0f} ns, {expected * 1e9:.0f} ns expected")
        after = falls[falls > edge]
        edges.append((name, edge, after[0] if len(after) else None))
    return edges


def main():
    data = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "restart.txt"))
    t, vout, en0, en1 = data["time"], data["vout"], data["en0"], data["en1"]
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])

    edges = channel0_edges(t, en0, en1, half)

    # final value from the last slot, which runs to the end
    *restarts, (_, last_edge, last_off) = edges
    if last_off is not None:
        raise measure.MeasureError("the last channel 0 slot ends before the run")
    last_ns, last_step = measure.step_settling(t, vout, last_edge, last_edge - 1e-9, t[-1], TOLERANCE,
                                               FINAL_AFTER)
    final = float(np.interp(t[-1], t, vout))

    # each restart within its own slot
    figures = {}
    for name, edge, off in restarts:
        if off is None:
            raise measure.MeasureError(f"{name}: the channel 0 slot does not end")
        initial = float(np.interp(edge - 1e-9, t, vout))
        if final - initial <= 0:
            raise measure.MeasureError(f"{name}: the step does not rise")
        try:
            figures[name] = measure.settling_time(t, vout, edge, final, initial, TOLERANCE, off - 10e-9)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: {error}") from None
    if last_step <= 0:
        raise measure.MeasureError("settle_10mhz: the step does not rise")

    print(f"restart_ns = {measure.worst(figures.values()) * 1e9:.5g}")
    for name, value in figures.items():
        print(f"{name}_ns = {value * 1e9:.5g}")
    print(f"settle_10mhz_ns = {last_ns * 1e9:.5g}")
    print(f"step_v = {last_step:.5g}")


if __name__ == "__main__":
    main()
