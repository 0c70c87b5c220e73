"""Settling times from the waveforms written by benches/settling.sp."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

TOLERANCE = 1e-3
FINAL_AFTER = 2e-6


def settle(t, vout, edge, initial_time, final_time):
    return measure.step_settling(t, vout, edge, initial_time, final_time, TOLERANCE, FINAL_AFTER)


def main():
    data = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "settling.txt"))
    t, vout, en0, en1 = data["time"], data["vout"], data["en0"], data["en1"]
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])

    idle_edge, first_off, up_edge, second_off, down_edge = measure.settling_bench_edges(t, en0, en1, half)

    idle_ns, idle_step = settle(t, vout, idle_edge, idle_edge - 1e-9, first_off - 10e-9)
    up_ns, up_step = settle(t, vout, up_edge, first_off - 1e-9, second_off - 10e-9)
    down_ns, down_step = settle(t, vout, down_edge, second_off - 1e-9, t[-1])
    if up_step <= 0 or down_step >= 0:
        raise measure.MeasureError("the steps do not go the expected ways")

    print(f"settle_ns = {measure.worst([up_ns, down_ns]) * 1e9:.5g}")
    print(f"settle_rise_ns = {up_ns * 1e9:.5g}")
    print(f"settle_fall_ns = {down_ns * 1e9:.5g}")
    print(f"settle_idle_ns = {idle_ns * 1e9:.5g}")
    print(f"step_v = {up_step:.5g}")


if __name__ == "__main__":
    main()
