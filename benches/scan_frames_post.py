"""Largest change of a sample from the first frame of benches/scan_frames.sp or scan_lone.sp to the last."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.scan import circuit_frames  # noqa: E402


def main():
    samples = circuit_frames(os.path.join(os.environ["SIGNOFF_DIR"], "scan_frames.txt"))["output"]
    if len(samples) < 2:
        sys.exit("scan_frames_post: fewer than two frames of holds")
    print(f"drift_uv = {np.max(np.abs(samples[-1] - samples[0])) * 1e6:.4g}")


if __name__ == "__main__":
    main()
