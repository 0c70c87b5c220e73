"""Refuses a noise run whose operating point came from ngspice's transient start."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

# ngspice prints this only when gmin and source stepping have both failed. The run then goes on from
# the end of a short transient, which need not be a DC solution, and says nothing else about it.
TRANSIENT_START = "Transient op started"


def check_log(text):
    if "input_uvrms" not in text:
        raise measure.MeasureError("the log holds no noise figure")
    if TRANSIENT_START in text:
        raise measure.MeasureError("the operating point came from the transient start, not the DC search")


def main():
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")) as handle:
        check_log(handle.read())


if __name__ == "__main__":
    main()
