"""Acquisition time of the ADC's sampling capacitor, from the waveforms written by benches/acquisition.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

TOLERANCE = 1e-3
SETTLED_BEFORE = 1e-9
LEAST_AFTER = 200e-9
SPAN_SLACK = 0.05


def switch_edges(t, track):
    """The hold (track falls) and the reconnection (track rises) that the deck gives."""
    falls = measure.edge_times(t, track, 0.5, rising=False)
    rises = measure.edge_times(t, track, 0.5)
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise measure.MeasureError(f"{len(falls)} holds and {len(rises)} reconnections, where the deck gives "
                                   "one of each in that order")
    return float(falls[0]), float(rises[0])


def main():
    data = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "acquisition.txt"))
    t, vout, vhold, track, en4 = data["time"], data["vout"], data["vhold"], data["track"], data["en4"]
    half = 0.5 * float(os.environ["SIGNOFF_VDD"])

    hold, reconnect = switch_edges(t, track)
    edge = measure.edge_time(t, en4, half, after=hold)
    if not hold < edge < reconnect:
        raise measure.MeasureError("channel 4 does not turn on between the hold and the reconnection")
    if t[-1] - reconnect < LEAST_AFTER:
        raise measure.MeasureError(f"the run ends {(t[-1] - reconnect) * 1e9:.0f} ns after the reconnection")

    # what the capacitor held, and the channel's own output just before it comes back
    held = float(np.interp(reconnect - SETTLED_BEFORE, t, vhold))
    before = float(np.interp(reconnect - SETTLED_BEFORE, t, vout))
    final = float(vout[-1])
    span = final - held
    if held >= 0 or final <= 0:
        raise measure.MeasureError("the capacitor does not hold negative full scale, or the output is not positive")
    if abs(final + held) > SPAN_SLACK * span:
        raise measure.MeasureError("the held sample and the final output are not opposite full scales")

    # The output with 1 pF must already sit at its final value, otherwise the time measured below
    # would include the channel's own settling.
    band = TOLERANCE * span
    if abs(before - final) > band:
        raise measure.MeasureError(f"the output is {(before - final) * 1e3:.3g} mV from its final value before "
                                   "the reconnection, so channel 4 has not settled")

    acquisition = measure.settling_time(t, vout, reconnect, final, held, TOLERANCE)
    inside = t >= reconnect
    dip = final - float(np.min(vout[inside]))

    print(f"acquisition_ns = {acquisition * 1e9:.5g}")
    print(f"span_v = {span:.5g}")
    print(f"held_v = {held:.5g}")
    print(f"final_v = {final:.5g}")
    print(f"dip_v = {dip:.5g}")
    print(f"channel_on_ns = {(reconnect - edge) * 1e9:.5g}")


if __name__ == "__main__":
    main()
