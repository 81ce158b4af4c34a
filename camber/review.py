"""make review: the design review's guard benches, each at the corners its finding names, by signoff sim.

CI runs the same benches as rows of the sign-off configuration; this prints every figure while designing."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from .corners import ROOT

CONFIG = "signoff/camber-sar.toml"

# finding, bench, corners
GUARDS = [
    ("R1", "headroom", ("tt", "ss_hot", "ss_cold", "ff_hot", "fs_hot")),
    ("R3", "track", ("ss_hot", "ss_cold")),
    ("R4", "offset", ("tt", "ss_hot", "ss_cold", "ff_hot", "fs_hot")),
    ("R5", "abort", ("tt",)),
    ("R7", "stress", ("ff_hot",)),
]


def run_one(finding, bench, corner):
    out = ROOT / "build" / "run" / "review" / f"{finding}-{bench}-{corner}"
    proc = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    lines = [l for l in proc.stdout.splitlines() if l.startswith(f"{bench} {corner}") or l.startswith("row ")]
    if proc.returncode != 0 or not lines:
        raise RuntimeError(f"signoff sim {bench} --corner {corner} failed: {(proc.stdout + proc.stderr).strip()[-400:]}")
    return lines


def main():
    jobs = [(f, b, c) for f, b, corners in GUARDS for c in corners]
    failed = 0
    with ThreadPoolExecutor(int(os.environ.get("CAMBER_JOBS", "4"))) as pool:
        results = [(job, pool.submit(run_one, *job)) for job in jobs]
        for (finding, bench, corner), future in results:
            try:
                lines = future.result()
            except RuntimeError as e:
                print(f"{finding}: {e}")
                failed += 1
                continue
            for line in lines:
                print(f"{finding}: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
