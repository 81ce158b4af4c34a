"""Reference bench: three mid-scale inputs with Vrefp through 10 ohm, then through 200 ohm and no buffer."""

import sys

from .converter import bench_folder, convert_many
from .corners import from_environment
from .static import FRAME
from .tools import one_line_errors

INPUTS = (-0.1, 0.0, 0.1)  # V differential, mid-scale
RESISTANCES = (10.0, 200.0)


def code_difference(stiff, soft):
    """Largest code difference between the two reference impedances, input by input."""
    if len(stiff) != len(soft) or not stiff:
        raise ValueError("need the same inputs at both reference impedances")
    return max(abs(a - b) for a, b in zip(stiff, soft))


@one_line_errors
def main():
    corner = from_environment()
    if corner is None:
        return 2
    folder = bench_folder(corner, "reference")
    codes = {}
    for rref in RESISTANCES:
        results = convert_many(INPUTS, corner, folder / f"rref{rref:g}", frames=FRAME, rref=rref)
        codes[rref] = []
        for vd, (frame_codes, _) in zip(INPUTS, results):
            if len(frame_codes) < FRAME:
                print(f"error: {vd:+.2f} V through {rref:g} ohm gave {len(frame_codes)} conversions", file=sys.stderr)
                return 1
            codes[rref].append(frame_codes[FRAME - 1])
            print(f"code_{rref:g}ohm_{'m' if vd < 0 else 'p'}{abs(vd) * 1000:03.0f}mv = {frame_codes[FRAME - 1]}")
    print(f"code_diff_lsb = {code_difference(codes[10.0], codes[200.0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
