"""Standby current, levels in power-down and wake-up time, from benches/powerdown.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

PD_FALL = 8e-6
RUN_END = 22e-6
STANDBY = (5.5e-6, 6.9e-6)
STANDBY_BIAS = (7.4e-6, 7.95e-6)
ACTIVE = (21e-6, 22e-6)
LINES = ("vl", "vh", "vm", "outp", "outn")
LINE_BAND = 0.01
STEP_BAND = 0.001
TAIL_STEP = 1e-6
STILL = 1e-5


def average(t, y, window):
    start, stop = window
    return measure.integral(t, y, start, stop) / (stop - start)


def final_value(t, v):
    """The value that v approaches, from its last three microseconds.

    VH and with it the outputs' common mode still creep at the end of the run, with a time constant of
    about 1.7 us at ss_hot, so the last sample would read the wake-up short. An exponential tail through
    samples 1 us apart gives the limit v3 - d2^2 / (d2 - d1).
    """
    v1, v2, v3 = np.interp([t[-1] - 2 * TAIL_STEP, t[-1] - TAIL_STEP, t[-1]], t, v)
    d1, d2 = v2 - v1, v3 - v2
    if abs(d2) <= STILL * abs(v3) or d2 / d1 <= 0:
        return float(v3)
    if d2 / d1 >= 0.9:
        raise measure.MeasureError("a line still creeps at the end of the run, too slowly to extrapolate")
    return float(v3 - d2 ** 2 / (d2 - d1))


def last_exit(t, v, start, band_fraction):
    """Time after which v stays within band_fraction of its final value, counted from start."""
    final = final_value(t, v)
    band = band_fraction * abs(final)
    outside = np.nonzero((t >= start) & (np.abs(v - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise measure.MeasureError("still outside the band at the end of the run")
    return float(t[last + 1] - start)


def main(argv):
    """argv: the deck's table, then the channels that the deck itself enables before PD falls."""
    table = argv[0] if argv else "powerdown.txt"
    driven = {int(index) for index in argv[1:]}
    data = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], table))
    t = data["time"]
    if t[-1] < RUN_END * 0.999:
        raise measure.MeasureError("the run stopped early")
    vdd = float(os.environ["SIGNOFF_VDD"])
    supply = data["idd"] + data["iddd"]

    # PD must have been seen high before the standby window
    asleep = (t > STANDBY[0]) & (t < PD_FALL)
    if np.min(data["pdh"][asleep]) < 0.9 * vdd:
        raise measure.MeasureError("the level-shifted PD is not high in power-down")

    before = t < PD_FALL
    high = sum(int(np.max(data[f"en{index}"][before]) > 0.5 * vdd) for index in range(8) if index not in driven)
    at_rest = np.argmin(np.abs(t - STANDBY_BIAS[1]))

    # wake-up: every line within 1% of its final value, the output step within 0.1%
    lines = [last_exit(t, data[name], PD_FALL, LINE_BAND) for name in LINES]
    differential = data["outp"] - data["outn"]
    step = final_value(t, differential) - differential[np.argmin(np.abs(t - PD_FALL))]
    if abs(step) < 0.5:
        raise measure.MeasureError(f"the output step is only {step:.3f} V")
    output = last_exit(t, differential, PD_FALL, STEP_BAND * abs(step / final_value(t, differential)))

    print(f"standby_ua = {average(t, supply, STANDBY) * 1e6:.5g}")
    print(f"standby_bias_ua = {average(t, supply, STANDBY_BIAS) * 1e6:.5g}")
    print(f"ibias_pd_v = {data['ibias'][at_rest]:.4g}")
    print(f"outp_pd_v = {data['outp'][at_rest]:.4g}")
    print(f"outn_pd_v = {data['outn'][at_rest]:.4g}")
    print(f"vm_pd_v = {data['vm'][at_rest]:.4g}")
    print(f"active_ua = {average(t, supply, ACTIVE) * 1e6:.5g}")
    print(f"lines_us = {measure.worst(lines) * 1e6:.5g}")
    print(f"wakeup_us = {measure.worst(lines + [output]) * 1e6:.5g}")
    print(f"enables_high = {high}")


if __name__ == "__main__":
    main(sys.argv[1:])
