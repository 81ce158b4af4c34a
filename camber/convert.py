"""Convert bench: sixteen DC inputs at the typical corner, each its own run; the static bench's fit and error."""

import sys

from .static import INPUTS as STATIC_INPUTS
from .static import measure, mid_code
from .tools import one_line_errors

# first codes above the mid-scale, quarter-scale and eighth-scale carries
CARRIES = (512, 256, 768, 128, 896)

# the static bench's six, and the centres of the codes on each side of every carry
INPUTS = tuple(sorted(STATIC_INPUTS + tuple(mid_code(code + side) for code in CARRIES for side in (-1, 0))))


@one_line_errors
def main():
    return measure("convert", INPUTS)


if __name__ == "__main__":
    sys.exit(main())
