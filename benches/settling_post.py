"""Settling times from the waveforms written by benches/settling.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

TOLERANCE = 1e-3
FINAL_AFTER = 2e-6
BREAK_SLACK = 20e-9
LAST_SLOT = 500e-9

# channel 0 edges after the full-scale steps, in the deck's order, with the break before each
# The break of a stop is the time with run low plus the two cycles that every enable stays low.
RESTARTS = [
    ("restart_20ns", 60e-9),
    ("overload_80ns", 120e-9),
    ("restart_240ns", 280e-9),
    ("restart_600ns", 640e-9),
    ("restart_2us", 2040e-9),
    ("empty_mask", 400e-9),
]
SLOW_CLOCK = ("settle_10mhz", 200e-9)


def restart_edges(t, en0, en1, half, after):
    """Channel 0 edges after `after`, each with its name and the end of its window."""
    rises = measure.edge_times(t, en0, half)
    rises = rises[rises > after]
    falls = measure.edge_times(t, en0, half, rising=False)
    channel1_falls = measure.edge_times(t, en1, half, rising=False)
    cases = RESTARTS + [SLOW_CLOCK]
    if len(rises) != len(cases):
        raise measure.MeasureError(f"{len(rises)} channel 0 edges after the steps, {len(cases)} expected")

    edges = []
    for (name, expected), edge in zip(cases, rises):
        before = channel1_falls[channel1_falls < edge]
        if len(before) == 0:
            raise measure.MeasureError(f"{name}: channel 1 does not turn off before channel 0")
        gap = edge - before[-1]
        if abs(gap - expected) > BREAK_SLACK:
            raise measure.MeasureError(f"{name}: break of {gap * 1e9:.0f} ns, {expected * 1e9:.0f} ns expected")
        later = falls[falls > edge]
        stop = later[0] - 10e-9 if len(later) else t[-1]
        if stop - edge < LAST_SLOT:
            raise measure.MeasureError(f"{name}: the window ends {(stop - edge) * 1e9:.0f} ns after the edge")
        edges.append((name, edge, stop))
    return edges


def main():
    data = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "settling.txt"))
    t, vout, en0, en1 = data["time"], data["vout"], data["en0"], data["en1"]
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])

    # long slots: after idle, then both ways
    idle_edge, first_off, up_edge, second_off, down_edge, down_off = measure.settling_bench_edges(t, en0, en1, half)
    final_time = down_off - 10e-9
    idle_ns, _ = measure.step_settling(t, vout, idle_edge, idle_edge - 1e-9, first_off - 10e-9, TOLERANCE,
                                       FINAL_AFTER)
    up_ns, up_step = measure.step_settling(t, vout, up_edge, first_off - 1e-9, second_off - 10e-9, TOLERANCE,
                                           FINAL_AFTER)
    down_ns, down_step = measure.step_settling(t, vout, down_edge, second_off - 1e-9, final_time, TOLERANCE,
                                               FINAL_AFTER)
    if up_step <= 0 or down_step >= 0:
        raise measure.MeasureError("the steps do not go the expected ways")

    # restarts, each settling to the final value of the long channel 0 slot
    final = float(np.interp(final_time, t, vout))
    figures = {}
    for name, edge, stop in restart_edges(t, en0, en1, half, down_off):
        initial = float(np.interp(edge - 1e-9, t, vout))
        if final - initial >= 0:
            raise measure.MeasureError(f"{name}: the step does not fall")
        try:
            figures[name] = measure.settling_time(t, vout, edge, final, initial, TOLERANCE, stop)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: {error}") from None
    slow_clock = figures.pop(SLOW_CLOCK[0])

    print(f"settle_ns = {measure.worst([up_ns, down_ns]) * 1e9:.5g}")
    print(f"settle_rise_ns = {up_ns * 1e9:.5g}")
    print(f"settle_fall_ns = {down_ns * 1e9:.5g}")
    print(f"settle_idle_ns = {idle_ns * 1e9:.5g}")
    print(f"step_v = {up_step:.5g}")
    print(f"restart_ns = {measure.worst(figures.values()) * 1e9:.5g}")
    for name, value in figures.items():
        print(f"{name}_ns = {value * 1e9:.5g}")
    print(f"settle_10mhz_ns = {slow_clock * 1e9:.5g}")


if __name__ == "__main__":
    main()
