"""Charge drawn from the inputs at enable edges, from the currents written by benches/input_charge.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

# Each window opens before the edge at the cell. The edge current dies within tens of ns, and the
# window runs on until VM has recovered from the edge's small kick as well. An input returns at the
# fall what it drew at the rise, so the net charge of each input shows how well the run integrated.
BEFORE_EDGE = 20e-9
WINDOW = 1e-6
TAIL = 0.5e-6

CHANNELS = {"zero": 3, "full": 4}


def edges(t, enable, half):
    """The one rising and the one falling edge of an enable that the deck gives."""
    rises = measure.edge_times(t, enable, half)
    falls = measure.edge_times(t, enable, half, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise measure.MeasureError(f"{len(rises)} rising and {len(falls)} falling edges, where the deck gives "
                                   "one rise and then one fall")
    return float(rises[0]), float(falls[0])


def main():
    data = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "input_charge.txt"))
    t = data["time"]
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])

    windows = {}
    for case, channel in CHANNELS.items():
        rise, fall = edges(t, data[f"en{channel}"], half)
        windows[case] = {"rise": rise, "fall": fall}
    every_edge = sorted(edge for case in windows.values() for edge in case.values())
    for edge in every_edge:
        if edge - BEFORE_EDGE < t[0] or edge + WINDOW > t[-1]:
            raise measure.MeasureError(f"the window of the edge at {edge * 1e9:.1f} ns leaves the run")
    if np.min(np.diff(every_edge)) < BEFORE_EDGE + WINDOW:
        raise measure.MeasureError("two edges share a window")

    figures = {}
    tails = []
    nets = []
    peaks = []
    for case, channel in CHANNELS.items():
        for side in ("inp", "inn"):
            current = data[f"{side}{channel}"]
            charges = {}
            for direction, edge in windows[case].items():
                charges[direction] = measure.integral(t, current, edge - BEFORE_EDGE, edge + WINDOW)
                tails.append(abs(measure.integral(t, current, edge + WINDOW - TAIL, edge + WINDOW)))
                inside = (t >= edge - BEFORE_EDGE) & (t <= edge + WINDOW)
                peaks.append(np.max(np.abs(current[inside])))
                figures[f"charge_{direction}_{side}_{case}_fc"] = charges[direction] * 1e15
            nets.append(abs(charges["rise"] + charges["fall"]))

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"charge_tail_fc = {measure.worst(tails) * 1e15:.5g}")
    print(f"charge_net_fc = {measure.worst(nets) * 1e15:.5g}")
    print(f"peak_current_ua = {measure.worst(peaks) * 1e6:.5g}")


if __name__ == "__main__":
    main()
