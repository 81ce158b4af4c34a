"""make review: the design review's guard benches, each at the corners its finding names, by signoff sim.

CI runs the same benches as rows of the sign-off configuration; this prints every figure while designing."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from .corners import ROOT

CONFIG = "signoff/camber-sar.toml"

FIVE = ("tt", "ss_hot", "ss_cold", "ff_hot", "fs_hot")

# finding, bench, corners, and the settings a row's at gives it
GUARDS = [
    ("R1", "headroom", FIVE, ()),
    ("R3", "track", ("ss_hot", "ss_cold"), ()),
    ("R4", "offset", FIVE, ()),
    ("R5", "abort", ("tt",), ()),
    ("R7/V2", "stress", ("ff_hot",), ()),
    ("V1/W1", "wake", FIVE, ()),
    ("W1", "wake_mismatch", ("ss_hot",), ()),
    ("V1", "startup", FIVE, ()),
    ("V3", "msb_step_hot", ("ss_hot", "fs_hot"), ("ibias_scale=0.8", "ibias_scale=1.2")),
]


# mismatch samples of a row's samples, for the benches whose row has them
SAMPLES = {"wake_mismatch": 2}


def run_one(finding, bench, corner, setting=None):
    name = f"{finding.replace('/', '-')}-{bench}-{corner}" + (f"-{setting.replace('=', '')}" if setting else "")
    out = ROOT / "build" / "run" / "review" / name
    extra = ["--at", setting] if setting else []
    if bench in SAMPLES:
        extra += ["--samples", str(SAMPLES[bench])]
    proc = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)] + extra,
                          cwd=ROOT, capture_output=True, text=True)
    lines = [l for l in proc.stdout.splitlines() if l.startswith(f"{bench} {corner}") or l.startswith("row ")]
    if proc.returncode != 0 or not lines:
        raise RuntimeError(f"signoff sim {bench} --corner {corner} failed: {(proc.stdout + proc.stderr).strip()[-400:]}")
    return lines


def main():
    jobs = [(f, b, c, s) for f, b, corners, settings in GUARDS for c in corners for s in (settings or (None,))]
    failed = 0
    with ThreadPoolExecutor(int(os.environ.get("CAMBER_JOBS", "4"))) as pool:
        results = [(job, pool.submit(run_one, *job)) for job in jobs]
        for (finding, bench, corner, _), future in results:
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
