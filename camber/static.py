"""Static bench: six DC inputs across full scale, each its own run; worst error after offset and gain removal."""

import sys

import numpy as np

from model.records import COMMON

from .converter import IDEAL_BIAS, bench_folder, convert_many
from .corners import from_environment
from .model_bench import BlockRunError, fit
from .tools import one_line_errors

INPUTS = (-1.1, -0.66, -0.22, 0.22, 0.66, 1.1)  # V differential
LSB = 2.4 / 1024  # the row's unit, 2.34 mV
FULL_SCALE = 1.2 * 512 / 496  # V, set by the capacitor ratio
STEP = 2 * FULL_SCALE / 1024  # V a code of the ideal transfer, 2.42 mV
FRAME = 2  # the second frame's code is taken, the first after wake

# Full scale is Vrefp times 512 units over Cs's 496, so parasitics on x do not move it. Only tracking,
# charge injection and the reference's drop can, by a few percent at most: a fitted step outside
# 0.9 to 1.1 of STEP, or falling codes, is a broken converter, never a gain for the fit to remove.
SLOPE_BAND = (0.9, 1.1)


class TransferError(ValueError):
    pass


def ideal_code(vd):
    """Code of the ideal transfer for a differential input in V."""
    return min(1023, max(0, int(512 + vd / STEP // 1)))


def mid_code(code):
    """Differential input at the centre of a code of the ideal transfer."""
    return (code - 512 + 0.5) * STEP


def line_error(inputs, codes):
    """Worst distance of an input from the straight line fitted through (code, input), in LSB of 2.34 mV."""
    x = np.asarray(codes, dtype=float)
    y = np.asarray(inputs, dtype=float)
    if x.shape != y.shape or len(x) < 3:
        raise ValueError("need one code for each of at least three inputs")
    if np.ptp(x) == 0:
        raise ValueError("every input gave the same code")
    slope, offset = np.polyfit(x, y, 1)
    if not SLOPE_BAND[0] <= slope / STEP <= SLOPE_BAND[1]:
        raise TransferError(
            f"fitted step {slope * 1e3:+.4f} mV a code is {slope / STEP:+.3f} of the ideal {STEP * 1e3:.4f} mV,"
            f" outside {SLOPE_BAND[0]:g} to {SLOPE_BAND[1]:g}"
        )
    return float(np.max(np.abs(y - (offset + slope * x))) / LSB), slope, offset


def input_name(vd):
    """Figure name of an input: whole millivolts as 1100mv, others as 0001p21mv."""
    mv = abs(vd) * 1e3
    text = f"{mv:04.0f}" if abs(mv - round(mv)) < 1e-6 else f"{mv:07.2f}".replace(".", "p")
    return f"{'m' if vd < 0 else 'p'}{text}mv"


def measure(bench, inputs, frame=FRAME, agree=False, bias=IDEAL_BIAS, params=None):
    """Run the inputs at the sign-off corner, print each code and the fit, and with agree the noise-free model's
    codes fitted at the same corner; the exit code of the bench."""
    corner = from_environment()
    if corner is None:
        return 2
    results = convert_many(inputs, corner, bench_folder(corner, bench) / bench, frames=frame, bias=bias, params=params)
    codes = []
    for vd, (frame_codes, _) in zip(inputs, results):
        if len(frame_codes) < frame:
            print(f"error: {vd:+.5f} V gave {len(frame_codes)} conversions, not {frame}", file=sys.stderr)
            return 1
        codes.append(frame_codes[frame - 1])
        print(f"code_{input_name(vd)} = {frame_codes[frame - 1]}")
    try:
        err, slope, offset = line_error(inputs, codes)
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"gain_lsb_per_code = {slope / LSB:.5f}")
    print(f"offset_mv = {round((offset + slope * 511.5) * 1e3, 3) + 0.0:.3f}")
    print(f"err_lsb = {err:.4f}")
    return agreement(corner, bench_folder(corner, bench) / "model", inputs, codes) if agree else 0


def agreement(corner, folder, inputs, codes):
    """Noise-free model codes of the inputs, fitted from block runs at the corner, against the transistors' codes."""
    try:
        converters, _ = fit(corner, folder, with_noise=False, references=(10.0,))
    except (BlockRunError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    model_codes = [converters[10.0].convert(COMMON + vd / 2, COMMON - vd / 2) for vd in inputs]
    for vd, code in zip(inputs, model_codes):
        print(f"model_code_{input_name(vd)} = {code}")
    print(f"model_diff_lsb = {max(abs(m - c) for m, c in zip(model_codes, codes))}")
    return 0


@one_line_errors
def main():
    return measure("static", INPUTS, agree=True)


if __name__ == "__main__":
    sys.exit(main())
