"""MSB-step bench: inputs just inside the quarter-scale carries, where the decision after the MSB step is small."""

import argparse
import os
import sys

from .converter import IDEAL_BIAS
from .static import INPUTS as STATIC_INPUTS
from .static import measure, mid_code
from .tools import one_line_errors

# After the MSB step the residue of code 257 or 766 is 1.5 LSB against the last decision's sign, which a
# comparator that keeps part of its last decision reads wrong: the code then lands on the carry. The ends
# of full scale hold the fitted gain, so the two errors cannot pass as a gain error.
CODES = (257, 766)
CARRIES = (256, 768)


def inputs(codes):
    return (STATIC_INPUTS[0],) + tuple(mid_code(code) for code in codes) + (STATIC_INPUTS[-1],)


INPUTS = inputs(CODES)


@one_line_errors
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", default="msb_step", help="bench name, for the run folder")
    parser.add_argument("--codes", type=int, nargs=2, default=CODES, metavar="CODE",
                        help="one code above the 256 carry and one below the 768 carry")
    # a row's at = {ibias_scale = [..]} sets SIGNOFF_IBIAS_SCALE
    parser.add_argument("--ibias-scale", type=float, default=float(os.environ.get("SIGNOFF_IBIAS_SCALE", "1")),
                        help="the host's bias as a share of its 10 uA")
    parser.add_argument("--clk-high", type=float, default=0.5, help="the clock's high share of its period")
    arguments = parser.parse_args(argv)
    if not 0.4 <= arguments.clk_high <= 0.6:
        parser.error(f"a clock high for {arguments.clk_high:g} of its period is outside any duty cycle the port could state")
    if not 0.5 <= arguments.ibias_scale <= 1.5:
        parser.error(f"a bias of {arguments.ibias_scale:g} times 10 uA is outside any tolerance the port could state")
    low, high = arguments.codes
    if not (CARRIES[0] <= low < 512 and 512 <= high < CARRIES[1]):
        parser.error(f"codes {low} and {high} do not lie just inside the carries at {CARRIES[0]} and {CARRIES[1]}")
    bias = dict(IDEAL_BIAS, scale=arguments.ibias_scale)
    print(f"ibias_ua = {10 * arguments.ibias_scale:g}")
    print(f"clk_high = {arguments.clk_high:g}")
    return measure(arguments.name, inputs((low, high)), bias=bias, params=dict(clk_high=arguments.clk_high))


if __name__ == "__main__":
    sys.exit(main())
