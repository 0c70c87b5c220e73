"""Start-up time of the bias generator's lines, from benches/bias_startup.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

BAND = 0.01
LINES = ("vl", "vh", "vht", "vm")
RUN_END = 15e-6


def last_exit(t, v, band_fraction):
    """Time after which v stays within band_fraction of its final value."""
    outside = np.nonzero(np.abs(v - v[-1]) > band_fraction * abs(v[-1]))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise measure.MeasureError("still outside the band at the end of the run")
    return float(t[last + 1])


def main():
    data = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "bias_startup.txt"))
    t = data["time"]
    if t[-1] < RUN_END * 0.999:
        raise measure.MeasureError("the run stopped early")
    for name in LINES:
        print(f"{name}_us = {last_exit(t, data[name], BAND) * 1e6:.5g}")
    print(f"settle_us = {measure.worst(last_exit(t, data[name], BAND) for name in LINES) * 1e6:.5g}")


if __name__ == "__main__":
    main()
