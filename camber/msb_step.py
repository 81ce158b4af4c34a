"""MSB-step bench: inputs just inside the quarter-scale carries, where the decision after the MSB step is small."""

import sys

from .static import INPUTS as STATIC_INPUTS
from .static import measure, mid_code

# After the MSB step the residue of code 257 or 766 is 1.5 LSB against the last decision's sign, which a
# comparator that keeps part of its last decision reads wrong: the code then lands on the carry. The ends
# of full scale hold the fitted gain, so the two errors cannot pass as a gain error.
CODES = (257, 766)

INPUTS = (STATIC_INPUTS[0],) + tuple(mid_code(code) for code in CODES) + (STATIC_INPUTS[-1],)


def main():
    return measure("msb_step", INPUTS)


if __name__ == "__main__":
    sys.exit(main())
