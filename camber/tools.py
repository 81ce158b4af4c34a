"""Tools, kit and built files that a bench or make target needs, each refused with one line when missing."""

import argparse
import functools
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The drawn core's netlist, once make core has extracted it
EXTRACTED_ARRAY = ROOT / "build" / "extracted" / "cdac.spice"

# what make core reads of the kit, besides the models that every bench reads
KIT_FILES = {
    "models": "sky130A/libs.tech/combined/continuous/models_fet.spice",
    "magic": "sky130A/libs.tech/magic/sky130A.magicrc",
    "netgen": "sky130A/libs.tech/netgen/sky130A_setup.tcl",
}


class Missing(RuntimeError):
    """A tool, the kit or a built file that is not there; its text is the one line to print."""


def need_tools(*names):
    for name in names:
        if shutil.which(name) is None:
            raise Missing(f"{name} is not installed or not on PATH")


def need_kit(*parts):
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise Missing("PDK_ROOT is not set: point it at the folder that holds sky130A")
    for part in parts or ("models",):
        path = Path(pdk) / KIT_FILES[part]
        if not path.is_file():
            raise Missing(f"PDK_ROOT={pdk} holds no sky130A {part} ({path} is missing)")


def need_array():
    """The extracted array; the benches never fall back to the schematic array of spice/cdac.spice."""
    if not EXTRACTED_ARRAY.is_file():
        shown = EXTRACTED_ARRAY.relative_to(ROOT) if EXTRACTED_ARRAY.is_relative_to(ROOT) else EXTRACTED_ARRAY
        raise Missing(f"{shown} is missing: run make core, "
                      "as the benches simulate the drawn array and never its schematic")
    return EXTRACTED_ARRAY


def one_line_errors(main):
    """A command's main that prints a missing tool, kit or file as one error line and exits 2."""
    @functools.wraps(main)
    def wrapped(*args, **kwargs):
        try:
            return main(*args, **kwargs)
        except Missing as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
    return wrapped


@one_line_errors
def main(argv=None):
    ap = argparse.ArgumentParser(description="refuse with one line when a tool, the kit or the extracted array is missing")
    ap.add_argument("tools", nargs="*", help="commands that must be on PATH")
    ap.add_argument("--kit", nargs="*", choices=sorted(KIT_FILES), help="parts of sky130A that must be under PDK_ROOT")
    ap.add_argument("--array", action="store_true", help="the extracted array of make core")
    a = ap.parse_args(argv)
    need_tools(*a.tools)
    if a.kit is not None:
        need_kit(*a.kit)
    if a.array:
        need_array()
    return 0


if __name__ == "__main__":
    sys.exit(main())
