"""Static bench: six DC inputs across full scale, each its own run; worst error after offset and gain removal."""

import sys

import numpy as np

from .converter import bench_folder, convert_many
from .corners import from_environment

INPUTS = (-1.1, -0.66, -0.22, 0.22, 0.66, 1.1)  # V differential
LSB = 2.4 / 1024  # the row's unit, 2.34 mV
FRAME = 3  # the third frame's code is taken, after wake


def line_error(inputs, codes):
    """Worst distance of an input from the straight line fitted through (code, input), in LSB of 2.34 mV."""
    x = np.asarray(codes, dtype=float)
    y = np.asarray(inputs, dtype=float)
    if x.shape != y.shape or len(x) < 3:
        raise ValueError("need one code for each of at least three inputs")
    if np.ptp(x) == 0:
        raise ValueError("every input gave the same code")
    slope, offset = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (offset + slope * x))) / LSB), slope, offset


def main():
    corner = from_environment()
    if corner is None:
        return 2
    results = convert_many(INPUTS, corner, bench_folder(corner, "static") / "static")
    codes = []
    for vd, (frame_codes, times) in zip(INPUTS, results):
        if len(frame_codes) < FRAME:
            print(f"error: {vd:+.2f} V gave {len(frame_codes)} conversions, not {FRAME}", file=sys.stderr)
            return 1
        codes.append(frame_codes[FRAME - 1])
        print(f"code_{'m' if vd < 0 else 'p'}{abs(vd) * 1000:04.0f}mv = {frame_codes[FRAME - 1]}")
    err, slope, offset = line_error(INPUTS, codes)
    print(f"gain_lsb_per_code = {slope / LSB:.5f}")
    print(f"offset_mv = {(offset + slope * 511.5) * 1e3:.3f}")
    print(f"err_lsb = {err:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
