"""make sim: the whole converter at one corner, a few inputs, codes beside their ideal values."""

import argparse
import sys

from .converter import convert_many
from .corners import ROOT, resolve_or_report
from .static import ideal_code
from .tools import one_line_errors

INPUTS = (-1.3, -0.6, -0.05, 0.3, 0.9, 1.3)  # V differential; the ends lie past full scale


@one_line_errors
def main(argv=None):
    ap = argparse.ArgumentParser(description="run the whole converter and print its codes")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd")
    ap.add_argument("--temp")
    ap.add_argument("--frames", type=int, default=3)
    a = ap.parse_args(argv)
    corner = resolve_or_report(a.corner, a.vdd or None, a.temp or None, note="; nothing was run")
    if corner is None:
        return 2
    print(f"corner {corner['name']}: {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C")
    results = convert_many(INPUTS, corner, ROOT / "build" / "run" / f"sim-{corner['name']}", frames=a.frames)
    print(f"{'vin (V)':>8} {'ideal':>6}  codes by frame (done at us)")
    for vd, (codes, times) in zip(INPUTS, results):
        frames = "  ".join(f"{c:4d} ({t / 1000:.2f})" for c, t in zip(codes, times))
        print(f"{vd:+8.3f} {ideal_code(vd):6d}  {frames}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
