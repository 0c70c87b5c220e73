"""Impedance of VM and the load currents that move the gain or the output common mode, from
benches/vm_load.sp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

INPUTS = (-0.2, 0.0, 0.2)
LIMIT = 1e-3
TRANSIENT_START = "Transient op started"


def check_log(text):
    if "vm_op" not in text:
        raise measure.MeasureError("the log holds no operating point")
    if TRANSIENT_START in text:
        raise measure.MeasureError("the operating point came from the transient start, not the DC search")


def sweep(path):
    """Load current and, for each input of the deck, the output, common mode and VM over it."""
    data = measure.read_table(path)
    current = data["i-sweep"]
    points = len(current) // len(INPUTS)
    if points * len(INPUTS) != len(current) or points < 3:
        raise measure.MeasureError(f"{path}: {len(current)} rows do not split into {len(INPUTS)} sweeps")
    blocks = {name: data[name].reshape(len(INPUTS), points) for name in ("vout", "vcm", "vmid")}
    currents = current.reshape(len(INPUTS), points)
    if np.any(currents != currents[0]):
        raise measure.MeasureError(f"{path}: the sweeps do not share one current axis")
    return currents[0], blocks


def both_ways(folder, name):
    """The sweeps out of VM and into it, each from zero, joined on one rising current axis."""
    out_current, out_blocks = sweep(os.path.join(folder, f"vm_load_{name}_out.txt"))
    in_current, in_blocks = sweep(os.path.join(folder, f"vm_load_{name}_in.txt"))
    if out_current[0] != 0 or in_current[0] != 0 or np.any(np.diff(out_current) >= 0) \
            or np.any(np.diff(in_current) <= 0):
        raise measure.MeasureError(f"the {name} sweeps do not run from zero out of VM and into it")
    current = np.concatenate([out_current[::-1], in_current[1:]])
    blocks = {key: np.concatenate([out_blocks[key][:, ::-1], in_blocks[key][:, 1:]], axis=1) for key in in_blocks}
    return current, blocks


def limit_current(current, deviation, limit):
    """The smallest load current into VM and out of it at which |deviation| reaches limit,
    interpolated, or None on a side where the sweep never reaches it."""
    zero = int(np.argmin(np.abs(current)))
    found = []
    for step in (1, -1):
        index = zero + step
        answer = None
        while 0 <= index < len(current):
            if abs(deviation[index]) >= limit:
                previous = index - step
                fraction = (limit - abs(deviation[previous])) / (abs(deviation[index]) - abs(deviation[previous]))
                answer = abs(current[previous] + fraction * (current[index] - current[previous]))
                break
            index += step
        found.append(answer)
    return found


def limits(current, blocks):
    zero = int(np.argmin(np.abs(current)))
    vout, vcm, vmid = blocks["vout"], blocks["vcm"], blocks["vmid"]
    gain = (vout[2] - vout[0]) / (INPUTS[2] - INPUTS[0])
    if gain[zero] <= 0:
        raise measure.MeasureError("the gain is not positive without load")
    gain_shift = gain / gain[zero] - 1
    cm_shift = (vcm[1] - vcm[1][zero]) / vmid[1][zero]
    return limit_current(current, gain_shift, LIMIT), limit_current(current, cm_shift, LIMIT), gain[zero]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "run.log")) as handle:
        check_log(handle.read())

    # impedance from the AC run, and its corner where it falls by 3 dB
    impedance = measure.read_table(os.path.join(folder, "vm_impedance.txt"))
    frequency, magnitude = impedance["frequency"], impedance["zvm"]
    low = float(magnitude[0])
    below = np.nonzero(magnitude < low / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("the impedance of VM does not fall by 3 dB within the AC run")
    index = below[0]
    corner = 10 ** float(np.interp(low / np.sqrt(2), magnitude[[index, index - 1]],
                                   np.log10(frequency[[index, index - 1]])))

    # the same impedance from the DC slope, at zero input
    fine_current, fine = both_ways(folder, "fine")
    slope, _ = measure.fit_line(fine_current, fine["vmid"][1])

    # common mode from the fine sweep, gain from the coarse one
    coarse_current, coarse = both_ways(folder, "coarse")
    _, (cm_in, cm_out), gain = limits(fine_current, fine)
    (gain_in, gain_out), _, _ = limits(coarse_current, coarse)
    if cm_in is None or cm_out is None:
        raise measure.MeasureError("the common mode moves by less than 0.1% of VM over the fine sweep")
    if gain_in is None or gain_out is None:
        raise measure.MeasureError("the gain moves by less than 0.1% over the coarse sweep")

    print(f"vm_v = {float(fine['vmid'][1][np.argmin(np.abs(fine_current))]):.5g}")
    print(f"zvm_kohm = {low / 1e3:.5g}")
    print(f"zvm_dc_kohm = {slope / 1e3:.5g}")
    print(f"zvm_corner_khz = {corner / 1e3:.5g}")
    print(f"gain = {gain:.5g}")
    print(f"cm_limit_in_na = {cm_in * 1e9:.5g}")
    print(f"cm_limit_out_na = {cm_out * 1e9:.5g}")
    print(f"gain_limit_in_ua = {gain_in * 1e6:.5g}")
    print(f"gain_limit_out_ua = {gain_out * 1e6:.5g}")
    print(f"load_limit_na = {min(cm_in, cm_out, gain_in, gain_out) * 1e9:.5g}")


if __name__ == "__main__":
    main()
