"""Flow bench: the controller through the stock OpenROAD flow on sky130hd, then its slack, DRC, power and area."""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from .corners import ROOT

RESULTS = Path("results") / "sky130hd" / "sar_ctrl" / "base"
LOGS = Path("logs") / "sky130hd" / "sar_ctrl" / "base"

CORNERS = ("slow", "fast")
REPORT_FIGURES = tuple(f"{kind}_slack_{corner}_ns" for corner in CORNERS for kind in ("setup", "hold")) + (
    "constraint_warnings",
    "slew_violations",
    "capacitance_violations",
    "fanout_violations",
    "antenna_nets",
    "power_uw",
    "area_um2",
    "die_area_um2",
    "cell_area_um2",
    "die_width_um",
    "die_height_um",
)
ROUTER_METRIC = "detailedroute__route__drc_errors"

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class ReportError(RuntimeError):
    pass


def read_figures(text, names):
    """The figures printed as 'name = number' under the given names; each must appear once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ReportError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{name} = {value} is not a number") from None
        if number != number or abs(number) == float("inf"):
            raise ReportError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"no {', '.join(missing)} in the report")
    return found


def router_errors(metrics_text):
    """Violations left by the detailed router, from its step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as e:
        raise ReportError(f"router metrics unreadable: {e}") from None
    if ROUTER_METRIC not in metrics:
        raise ReportError(f"no {ROUTER_METRIC} in the router metrics")
    return int(metrics[ROUTER_METRIC])


def worst(figures, kind):
    return min(figures[f"{kind}_slack_{corner}_ns"] for corner in CORNERS)


def run_flow(work):
    """make logic into work; wall and CPU seconds of the flow and every tool under it."""
    command = ["make", "--no-print-directory", "-f", str(ROOT / "flow" / "Makefile.inc"), "logic",
               f"ROOT={ROOT}", f"FLOW_WORK={work}"]
    if os.environ.get("CAMBER_JOBS"):
        command.append(f"NUM_CORES={int(os.environ['CAMBER_JOBS'])}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise ReportError(f"make logic stopped with status {status}; last lines of {log}:\n" + "\n".join(tail))
    return wall, cpu


def read_text(path):
    if not path.is_file():
        raise ReportError(f"no {path}")
    return path.read_text(errors="replace")


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()
    try:
        wall, cpu = run_flow(work)
        figures = read_figures(read_text(work / LOGS / "7_report.log"), REPORT_FIGURES)
        drc = read_figures(read_text(work / "7_drc.log"), ("drc_errors",))["drc_errors"]
        router = router_errors(read_text(work / LOGS / "5_2_route.json"))
    except ReportError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for kind in ("setup", "hold"):
            print(f"{kind}_slack_{corner}_ns = {figures[f'{kind}_slack_{corner}_ns']:.4f}")
    print(f"setup_slack_ns = {worst(figures, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(figures, 'hold'):.4f}")

    # Magic with the kit's full deck on the streamed GDS, which the router's own check never sees
    print(f"drc_errors = {int(drc)}")
    print(f"router_drc_errors = {router}")
    for name in ("antenna_nets", "slew_violations", "capacitance_violations", "fanout_violations",
                 "constraint_warnings"):
        print(f"{name} = {int(figures[name])}")

    print(f"power_uw = {figures['power_uw']:.3f}")
    for name in ("area_um2", "die_area_um2", "cell_area_um2", "die_width_um", "die_height_um"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
