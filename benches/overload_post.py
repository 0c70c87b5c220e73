"""Recovery of a normal channel after an overloaded one, from benches/overload.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

TOLERANCE = 1e-3
FINAL_AFTER = 2e-6
SCAN_ROUNDS = 2


def main():
    data = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "overload.txt"))
    t, vout, en0, en1, sample = data["time"], data["vout"], data["en0"], data["en1"], data["sample"]
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])
    logic_half = 0.5 * float(os.environ["SIGNOFF_VDDD"])

    # dwell 14, the hold of the second channel 1 slot
    edge = 0.0
    for _ in range(SCAN_ROUNDS):
        on = measure.edge_time(t, en0, half, after=edge)
        off = measure.edge_time(t, en0, half, after=on, rising=False)
        edge = measure.edge_time(t, en1, half, after=off)
    hold = measure.edge_time(t, sample, logic_half, after=edge, rising=False)
    short_end = measure.edge_time(t, en1, half, after=edge, rising=False)
    if not edge < hold < short_end:
        raise measure.MeasureError("the hold does not fall inside the channel 1 slot")

    # dwell 110, channel 1 after a long overload
    first_on = measure.edge_time(t, en0, half, after=short_end)
    first_off = measure.edge_time(t, en0, half, after=first_on, rising=False)
    long_edge = measure.edge_time(t, en1, half, after=first_off)
    if np.min(en1[t > long_edge + 1e-9]) < half:
        raise measure.MeasureError("channel 1 turns off before the end of the run")
    settle, _ = measure.step_settling(t, vout, long_edge, first_off - 1e-9, t[-1], TOLERANCE, FINAL_AFTER)

    final = float(np.interp(t[-1], t, vout))
    held = float(np.interp(hold, t, vout))
    overloaded = (t > first_on + 100e-9) & (t < first_off)

    print(f"settle_ns = {settle * 1e9:.5g}")
    print(f"hold_ns = {(hold - edge) * 1e9:.5g}")
    # error in % of the span from negative to positive full scale, the step of the settling row
    print(f"hold_error_pct = {abs(held - final) / (2 * abs(final)) * 100:.5g}")
    print(f"overload_v = {np.interp(first_off - 1e-9, t, vout):.5g}")
    print(f"outp_max_v = {np.max(data['outp'][overloaded]):.5g}")
    print(f"outn_min_v = {np.min(data['outn'][overloaded]):.5g}")


if __name__ == "__main__":
    main()
