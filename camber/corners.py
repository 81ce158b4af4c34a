"""Process, supply and temperature corners, and the ngspice model header for each."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from .tools import need_kit, need_tools

ROOT = Path(__file__).resolve().parent.parent

# Specification's corners (locked limits file)
CORNERS = {
    "tt": dict(process="tt", vdd=1.80, temp=27, rescap="typical"),
    "ss_hot": dict(process="ss", vdd=1.62, temp=85, rescap="high"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-40, rescap="high"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=85, rescap="low"),
    "fs_hot": dict(process="fs", vdd=1.62, temp=85, rescap="high"),
}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VDD_RANGE = (1.62, 1.98)
TEMP_RANGE = (-40.0, 85.0)
VREFP = 1.2

# Resistor and capacitor skew that goes with each process
RESCAP_OF_PROCESS = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}


class CornerError(ValueError):
    pass


def resolve(corner="tt", vdd=None, temp=None, rescap=None):
    """A corner name or a bare process, with optional supply, temperature and passives, checked against the specification's range."""
    if corner in CORNERS:
        c = dict(CORNERS[corner])
    elif corner in PROCESSES:
        c = dict(process=corner, vdd=1.80, temp=27, rescap=RESCAP_OF_PROCESS[corner])
    else:
        raise CornerError(f"unknown corner '{corner}': use one of {', '.join(list(CORNERS) + [p for p in PROCESSES if p not in CORNERS])}")
    for key, value, unit in (("vdd", vdd, "V"), ("temp", temp, "C")):
        if value is None:
            continue
        try:
            c[key] = float(value)
        except (TypeError, ValueError):
            raise CornerError(f"{key.upper()}={value!r} is not a number in {unit}") from None
    if rescap is not None:
        if rescap not in ("typical", "high", "low"):
            raise CornerError(f"passives '{rescap}' are not one of typical, high, low")
        c["rescap"] = rescap
    if not VDD_RANGE[0] - 1e-9 <= c["vdd"] <= VDD_RANGE[1] + 1e-9:
        raise CornerError(f"VDD={c['vdd']} V is outside the specification's {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
    if not TEMP_RANGE[0] <= c["temp"] <= TEMP_RANGE[1]:
        raise CornerError(f"TEMP={c['temp']} C is outside the specification's {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    c["name"] = corner
    c["vrefp"] = VREFP
    return c


def resolve_or_report(corner="tt", vdd=None, temp=None, note="", rescap=None):
    """resolve(), or None after printing why, for a command's exit code 2."""
    try:
        return resolve(corner, vdd, temp, rescap)
    except CornerError as e:
        print(f"error: {e}{note}", file=sys.stderr)
        return None


def from_environment():
    """The corner that sign-off sets for a command bench (tt when run outside sign-off)."""
    return resolve_or_report(os.environ.get("SIGNOFF_CORNER", "tt"), os.environ.get("SIGNOFF_VDD"), os.environ.get("SIGNOFF_TEMP"))


def pdk_combined():
    need_kit("models")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def header(c, mismatch=False, seed=1):
    """Model includes, temperature and parameters for one corner (the combined models load fastest)."""
    lib = pdk_combined()
    p = c["process"]
    res = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[c["rescap"]]
    resnom = {"typical": "nom", "high": "high", "low": "low"}[c["rescap"]]
    lines = [
        f"* models: {p}, {c['vdd']} V, {c['temp']} C, res and cap {c['rescap']}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {lib}/continuous/parameters_fet_{p}.spice",
        f".include {lib}/continuous/parameters_res_{resnom}.spice",
        f".include {lib}/continuous/parameters_cap_{resnom}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {lib}/continuous/models_{part}.spice")
    lines += [
        f".include {lib}/corners/{p}.spice",
        f".include {lib}/corners/{p}/specialized_cells.spice",
        f".include {lib}/rescap/{res}.spice",
        f".include {lib}/rescap/{res}__lin.spice",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vrefp={c['vrefp']}",
    ]
    return "\n".join(lines) + "\n"


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def run_ngspice(deck, workdir, timeout=3600):
    """Run one deck in batch mode in its own folder; returns the log text, raises on any failure."""
    need_tools("ngspice")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    deck_path = workdir / "run.sp"
    deck_path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (workdir / "run.log").write_text(log)
    bad = [l for l in log.splitlines() if l.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in l.lower()]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {workdir}: " + ("; ".join(bad[:3]) or f"exit {proc.returncode}"))
    return log


def main(argv=None):
    ap = argparse.ArgumentParser(description="print the model header of a corner")
    ap.add_argument("corner", nargs="?", default="tt")
    ap.add_argument("--vdd")
    ap.add_argument("--temp")
    ap.add_argument("--mismatch", action="store_true")
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    c = resolve_or_report(a.corner, a.vdd, a.temp)
    if c is None:
        return 2
    sys.stdout.write(header(c, a.mismatch, a.seed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
