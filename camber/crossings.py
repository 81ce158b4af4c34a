"""make crossings: each block's shortest bench at the crossings of the specification's ranges that no corner reaches."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from .corners import ROOT, resolve, run_ngspice
from .run import compose
from .tools import one_line_errors

# name, process, supply, temperature, passives
CROSSINGS = [
    ("ss_cold", "ss", 1.62, -40, "high"),
    ("sf_cold", "sf", 1.62, -40, "typical"),
    ("ff_hot_low", "ff", 1.62, 85, "low"),
    ("fs_hot", "fs", 1.62, 85, "high"),
    ("ss_cold_high", "ss", 1.98, -40, "high"),
    ("ff_hot_slow_passives", "ff", 1.98, 85, "high"),
    ("ss_cold_fast_passives", "ss", 1.62, -40, "low"),
]

# bench, figure, bound, limit: the block budgets of the architecture
BUDGETS = {
    "switch_tb": [("ron_boot_max", "max", 500), ("ron_reset", "max", 400), ("leak_reset_na", "max", 0.5),
                  ("tau_hold_ns", "max", 3), ("t_settle_ns", "max", 25)],
    "latch_tb": [("t_resolve_ns", "max", 25)],
    "preamp_tb": [("gain", "min", 5), ("tail_ua", "max", 40), ("i_off_ua", "max", 0.2), ("t_settle_ns", "max", 800)],
    "headroom": [("gain_min", "min", 5), ("margin_min_mv", "min", 0)],
}


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def run_one(crossing, bench):
    name, process, vdd, temp, rescap = crossing
    corner = resolve(process, vdd, temp, rescap)
    corner["name"] = name
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    log = run_ngspice(compose(deck, corner), ROOT / "build" / "run" / "crossings" / name / bench)
    found = figures(log)
    rows = []
    for figure, bound, limit in BUDGETS[bench]:
        if figure not in found:
            raise RuntimeError(f"{bench} at {name} printed no {figure}")
        value = found[figure]
        ok = value <= limit if bound == "max" else value >= limit
        rows.append((figure, value, bound, limit, ok))
    return rows


@one_line_errors
def main(argv=None):
    benches = (argv if argv is not None else sys.argv[1:]) or list(BUDGETS)
    unknown = [b for b in benches if b not in BUDGETS]
    if unknown:
        print(f"error: no budgets for {', '.join(unknown)}; benches are {', '.join(BUDGETS)}", file=sys.stderr)
        return 2
    jobs = [(c, b) for c in CROSSINGS for b in benches]
    with ThreadPoolExecutor(int(os.environ.get("CAMBER_JOBS", "4"))) as pool:
        results = [(c, b, pool.submit(run_one, c, b)) for c, b in jobs]
    print("| crossing | process, supply, temperature, passives | bench | figure | value | budget | status |")
    print("|---|---|---|---|---|---|---|")
    missed = 0
    for (name, process, vdd, temp, rescap), bench, future in results:
        try:
            rows = future.result()
        except RuntimeError as e:
            print(f"| {name} | {process}, {vdd:g} V, {temp:g} C, {rescap} | {bench} | | | | failed: {e} |")
            missed += 1
            continue
        for figure, value, bound, limit, ok in rows:
            sign = "<=" if bound == "max" else ">="
            print(f"| {name} | {process}, {vdd:g} V, {temp:g} C, {rescap} | {bench} | {figure} | {value:.4g} | {sign} {limit:g} | {'met' if ok else 'missed'} |")
            missed += not ok
    print(f"\n{missed} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
