"""Input-referred noise of a sample over the whole band, from the spectra written by benches/noise_wide.sp."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

GAIN_AT = 1e3
BAND_EDGE = 1e4
FLOOR_AT = 1e6
TAIL_SHARE = 0.01
INTEGRAL_SLACK = 0.02
INPUT_SPAN = 0.4
ADC_BITS = (12, 16)
TRANSIENT_START = "Transient op started"
TOTAL_LINE = re.compile(r"^output_uvrms\s*=\s*(\S+)", re.MULTILINE)


def output_total(text):
    """ngspice's own integral of the output noise, in uVrms."""
    if TRANSIENT_START in text:
        raise measure.MeasureError("the operating point came from the transient start, not the DC search")
    found = TOTAL_LINE.findall(text)
    if len(found) != 1:
        raise measure.MeasureError("the log holds no integrated output noise")
    return float(found[0])


def power(frequency, density, start, stop):
    """Integral of density squared from start to stop, two points of the run.

    The run's points are spaced in decades, so we integrate S f over ln f, which is far closer to
    ngspice's own total than a straight trapezoid over f.
    """
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if inside.sum() < 2:
        raise measure.MeasureError(f"fewer than two points from {start:g} to {stop:g} Hz")
    return measure.integral(np.log(frequency[inside]), density[inside] ** 2 * frequency[inside],
                            math.log(frequency[inside][0]), math.log(frequency[inside][-1]))


def effective_bits(noise, bits):
    """Bits left when the noise adds to the quantization noise of an ideal converter over the span."""
    lsb = INPUT_SPAN / 2 ** bits
    return math.log2(INPUT_SPAN / math.sqrt(12 * noise ** 2 + lsb ** 2))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "run.log")) as handle:
        total_uvrms = output_total(handle.read())
    data = measure.read_table(os.path.join(folder, "noise_wide.txt"))
    frequency, output, inputs = data["frequency"], data["onoise_spectrum"], data["inoise_spectrum"]
    start, stop = float(frequency[0]), float(frequency[-1])

    gain = float(np.interp(GAIN_AT, frequency, output / inputs))
    whole = power(frequency, output, start, stop)
    if abs(math.sqrt(whole) * 1e6 / total_uvrms - 1) > INTEGRAL_SLACK:
        raise measure.MeasureError("the integral of the spectrum does not match ngspice's total")
    if power(frequency, output, stop / math.sqrt(10), stop) > TAIL_SHARE * whole:
        raise measure.MeasureError("the output noise has not died out by the end of the run")

    # referred to the input through the gain in the band
    wide = math.sqrt(whole) / gain
    above = math.sqrt(power(frequency, output, BAND_EDGE, stop)) / gain
    band = math.sqrt(power(frequency, inputs, start, BAND_EDGE))
    floor = float(np.interp(FLOOR_AT, frequency, inputs))
    bandwidth = whole / (gain * floor) ** 2

    print(f"wide_uvrms = {wide * 1e6:.5g}")
    print(f"above_band_uvrms = {above * 1e6:.5g}")
    print(f"band_uvrms = {band * 1e6:.5g}")
    print(f"output_uvrms = {total_uvrms:.5g}")
    print(f"gain = {gain:.5g}")
    print(f"floor_nv = {floor * 1e9:.5g}")
    print(f"noise_bandwidth_mhz = {bandwidth / 1e6:.5g}")
    for bits in ADC_BITS:
        lsb = INPUT_SPAN / 2 ** bits
        print(f"lsb{bits}_rms = {wide / lsb:.4g}")
        print(f"bits{bits} = {effective_bits(wide, bits):.4g}")


if __name__ == "__main__":
    main()
