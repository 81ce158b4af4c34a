"""Run a bench deck outside sign-off: the corner's models and every cell of spice/ go in front of it."""

import argparse
import sys
from pathlib import Path

import re

from .corners import ROOT, header, resolve_or_report, run_ngspice
from .tools import EXTRACTED_ARRAY, Missing, need_array, one_line_errors


# Included by the decks themselves, as under sign-off
TOP_FILES = {"sar_adc.spice", "sar_ctrl_cosim.spice", "ctrl_io.spice"}


# The drawn core's netlist, once make core has extracted it
EXTRACTED = {"cdac.spice": EXTRACTED_ARRAY}


def places_array(deck_text):
    """Whether a deck places the array, itself or through the converter's top."""
    return "sar_adc.spice" in deck_text or re.search(r"^x\S*\s.*\scdac\s*$", deck_text, re.M | re.I) is not None


def cells_text(array=True):
    """Every leaf cell of spice/, as sign-off puts them in front of a deck, with the extracted core in place of
    the array's schematic; without array, the deck places no array and gets none."""
    paths = [p for p in sorted((ROOT / "spice").glob("*.spice")) if p.name not in TOP_FILES | set(EXTRACTED)]
    if array:
        paths += [need_array()]
    return "".join(f".include {p}\n" for p in paths)


def compose(deck_text, c, mismatch=False, seed=1):
    lines = deck_text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n{header(c, mismatch, seed)}{cells_text(places_array(body))}{body}\n"


@one_line_errors
def main(argv=None):
    ap = argparse.ArgumentParser(description="run one bench deck at a corner, in its own folder")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd")
    ap.add_argument("--temp")
    ap.add_argument("--rescap", choices=("typical", "high", "low"), help="resistors and capacitors, against the process's own")
    ap.add_argument("--seed", type=int, default=0, help="mismatch sample; 0 runs without mismatch")
    ap.add_argument("--dir", help="run folder (default build/run/DECK-CORNER)")
    a = ap.parse_args(argv)
    c = resolve_or_report(a.corner, a.vdd, a.temp, rescap=a.rescap)
    if c is None:
        return 2
    deck = Path(a.deck)
    workdir = Path(a.dir) if a.dir else ROOT / "build" / "run" / f"{deck.stem}-{a.corner}"
    text = compose(deck.read_text(), c, mismatch=a.seed > 0, seed=max(a.seed, 1))
    try:
        log = run_ngspice(text, workdir)
    except RuntimeError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
