"""make review: the design review's guard runs, each at the corners its finding names."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from .corners import ROOT, resolve, run_ngspice
from .run import compose

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# finding, deck, corners, mismatch seeds (0 = none)
GUARDS = [
    ("R1", "benches/headroom.sp", ("tt", "ss_hot", "ss_cold", "ff_hot"), (0,)),
    ("R3", "benches/track.sp", ("ss_hot", "ss_cold"), (0,)),
    ("R4", "benches/offset.sp", ("tt",), tuple(range(1, 11))),
    ("R5", "benches/abort.sp", ("tt",), (0,)),
    ("R7", "benches/stress.sp", ("ff_hot",), (0,)),
]


def run_one(finding, deck, corner, seed):
    folder = ROOT / "build" / "run" / "review" / f"{finding}-{corner}-{seed}"
    text = compose((ROOT / deck).read_text(), resolve(corner), mismatch=seed > 0, seed=max(seed, 1))
    log = run_ngspice(text, folder)
    return {m.group(1): m.group(2) for m in map(FIGURE.match, log.splitlines()) if m}


def main():
    jobs = [(f, d, c, s) for f, d, corners, seeds in GUARDS for c in corners for s in seeds]
    workers = int(os.environ.get("CAMBER_JOBS", "6"))
    failed = 0
    with ThreadPoolExecutor(workers) as pool:
        results = [(job, pool.submit(run_one, *job)) for job in jobs]
        for (finding, deck, corner, seed), future in results:
            try:
                figures = future.result()
            except RuntimeError as e:
                print(f"{finding} {deck} {corner}: FAILED TO RUN: {e}")
                failed += 1
                continue
            tag = f" seed {seed}" if seed else ""
            print(f"{finding} {deck} {corner}{tag}: " + ", ".join(f"{k} = {v}" for k, v in figures.items()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
