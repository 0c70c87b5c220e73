"""Nonlinearity of a DC sweep over the input range: usage linearity_post.py [TABLE [COLUMN]]."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402


def main(arguments):
    table = arguments[0] if arguments else "linearity.txt"
    column = arguments[1] if len(arguments) > 1 else "vout"
    data = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], table))
    if "v-sweep" not in data or column not in data:
        raise measure.MeasureError(f"{table}: no v-sweep and {column} columns")
    vin, out = data["v-sweep"], data[column]
    if vin.min() > -0.2 + 1e-9 or vin.max() < 0.2 - 1e-9:
        raise measure.MeasureError("the sweep does not cover -200 to +200 mV")
    gain, _ = measure.fit_line(vin, out)
    print(f"nonlinearity_pct = {measure.nonlinearity_pct(vin, out):.5g}")
    print(f"gain = {gain:.5g}")


if __name__ == "__main__":
    main(sys.argv[1:])
