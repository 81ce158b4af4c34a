"""gm/ID, fT and intrinsic-delay tables of the kit's 1.8 V devices, swept in ngspice."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .corners import ROOT, header, resolve_or_report, run_ngspice

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = (0.15, 0.25, 0.5, 1.0, 1.5, 2.0)
MIN_LENGTH = {"pfet_01v8_lvt": 0.35}  # the kit has no shorter lvt PMOS model
WIDTH = 4.0  # um; per-width quantities are taken from this width
VDS = 0.6  # |Vds| at which the tables are taken (the preamp's and the latch's operating region)
COLUMNS = ("vgs", "id_per_w", "gm_id", "ft_ghz", "delay_ps", "gds_id", "vth")
TABLES = ROOT / "build" / "tables"


def deck(device, length, c, vds, saves, columns, out):
    """A Vgs sweep of one device at a fixed |Vds|, written to OUT as the given columns."""
    p = device.startswith("p")
    sign = -1 if p else 1
    rail = c["vdd"] if p else 0
    body = f"""* {device} l={length} at |Vds| = {vds} V
XM1 d g s b sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 ad={WIDTH*0.29} as={WIDTH*0.29} pd={2*(WIDTH+0.29)} ps={2*(WIDTH+0.29)}
vs s 0 {rail}
vb b 0 {rail}
vd d s {sign*vds}
vg g s 0
.save v(g) v(s) {saves}
.control
dc vg 0 {sign*c['vdd']} {sign*0.01}
wrdata {out} abs(v(g)-v(s)) {columns}
.endc
.end
"""
    return f"device sweep\n{header(c)}{body}"


def probe(device, quantity):
    return f"@m.xm1.msky130_fd_pr__{device}[{quantity}]"


def sweep(device, length, c, workdir):
    q = {k: probe(device, k) for k in ("gm", "id", "gds", "cgg", "vth")}
    saves = " ".join(q.values())
    columns = f"abs({q['id']}) {q['gm']} {q['gds']} abs({q['cgg']}) abs({q['vth']})"
    run_ngspice(deck(device, length, c, VDS, saves, columns, "table.txt"), workdir)
    raw = np.loadtxt(Path(workdir) / "table.txt")
    vgs, idd, gm, gds, cgg, vth = raw[:, 1], raw[:, 3], raw[:, 5], raw[:, 7], raw[:, 9], raw[:, 11]
    keep = idd > 1e-12
    vgs, idd, gm, gds, cgg, vth = (a[keep] for a in (vgs, idd, gm, gds, cgg, vth))
    return np.column_stack([
        vgs,
        idd / WIDTH,  # A per um
        gm / idd,
        gm / (2 * np.pi * cgg) / 1e9,
        cgg * c["vdd"] / idd * 1e12,  # time for the device's own current to slew its gate by VDD
        gds / idd,
        vth,
    ])


def triode(device, length, c, workdir):
    """Resistance times width (ohm um) at 10 mV across the channel, against |Vgs|."""
    run_ngspice(deck(device, length, c, 0.01, "i(vd)", f"abs(0.01/i(vd))*{WIDTH}", "triode.txt"), workdir)
    raw = np.loadtxt(Path(workdir) / "triode.txt")
    return np.column_stack([raw[:, 1], raw[:, 3]])


def ron_w(device, length, vgs, corner):
    """On-resistance times width at a gate drive, from the triode table."""
    f = path(device, length, corner).with_name(f"{device}_l{length:g}_triode.csv")
    if not f.exists():
        raise FileNotFoundError(f"{f} is missing: run make tables")
    data = np.loadtxt(f, delimiter=",", skiprows=1)
    return float(np.interp(vgs, data[:, 0], data[:, 1]))


def path(device, length, corner="tt"):
    return TABLES / corner / f"{device}_l{length:g}.csv"


def load(device, length, corner="tt"):
    """Table of one device at one length, as a dict of columns."""
    f = path(device, length, corner)
    if not f.exists():
        raise FileNotFoundError(f"{f} is missing: run make tables")
    data = np.loadtxt(f, delimiter=",", skiprows=1)
    return {name: data[:, i] for i, name in enumerate(COLUMNS)}


def at_gm_id(device, length, gm_id, corner="tt"):
    """Operating point of a device at a chosen gm/ID (moderate or strong inversion side)."""
    t = load(device, length, corner)
    order = np.argsort(t["gm_id"])
    g = t["gm_id"][order]
    if not g[0] <= gm_id <= g[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {device} l={length}'s table ({g[0]:.1f} .. {g[-1]:.1f})")
    return {k: float(np.interp(gm_id, g, v[order])) for k, v in t.items()}


# THRESHOLD MISMATCH
# The kit's mismatch does not follow one area law over width and length, so each pair is sized from seeded
# samples at its own length: the preamplifier's pair at l=1.5, the latch's input pair at l=1.
MISMATCH_DEVICE = "pfet_01v8_lvt"
MISMATCH_WIDTHS = {1.5: (20, 40, 60, 80, 120), 1.0: (2, 3, 4, 5, 6, 8)}
MISMATCH_LENGTH = 1.5  # the preamplifier's pair
LATCH_MISMATCH_LENGTH = 1.0  # the latch's input pair
MISMATCH_SEEDS = 48


def mismatch_pairs():
    return [(l, w) for l, widths in MISMATCH_WIDTHS.items() for w in widths]


def pair_name(l, w):
    return f"{w:g}_{l:g}".replace(".", "p")


def mismatch_deck(c, seed):
    lines = [f"threshold mismatch of {MISMATCH_DEVICE} pairs", header(c, mismatch=True, seed=seed).rstrip(),
             "vs s 0 {vdd}", "vg g 0 {vdd/2}", "vd d 0 {vdd/2}"]
    for l, w in mismatch_pairs():
        for side in "ab":
            lines.append(f"XM{side}{pair_name(l, w)} d g s s sky130_fd_pr__{MISMATCH_DEVICE} w={w} l={l} nf=1")
    lines += [".control", "op"]
    for l, w in mismatch_pairs():
        a, b = (probe(MISMATCH_DEVICE, "vth").replace("xm1", f"xm{side}{pair_name(l, w)}") for side in "ab")
        lines += [f"let d{pair_name(l, w)} = ({a} - {b}) * 1e3", f'echo "dvth_{pair_name(l, w)} = $&d{pair_name(l, w)}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_path(length, corner="tt"):
    return TABLES / corner / f"mismatch_{MISMATCH_DEVICE}_l{length:g}.csv"


def mismatch(c, corner):
    """Sigma of the threshold difference of a pair, against width at each length, over seeded samples."""
    pairs = mismatch_pairs()
    def one(seed):
        log = run_ngspice(mismatch_deck(c, seed), ROOT / "build" / "run" / "tables" / f"mismatch_{seed}")
        values = dict(line.split(" = ") for line in log.splitlines() if line.startswith("dvth_"))
        if len(values) != len(pairs):
            raise RuntimeError(f"mismatch sample {seed} printed {len(values)} of {len(pairs)} pairs")
        return [float(values[f"dvth_{pair_name(l, w)}"]) for l, w in pairs]
    with ThreadPoolExecutor(int(os.environ.get("CAMBER_JOBS", "6"))) as pool:
        samples = np.array(list(pool.map(one, range(1, MISMATCH_SEEDS + 1))))
    sigma = samples.std(axis=0, ddof=1)
    for length, widths in MISMATCH_WIDTHS.items():
        rows = [i for i, (l, _) in enumerate(pairs) if l == length]
        table = np.column_stack([widths, sigma[rows]])
        np.savetxt(mismatch_path(length, corner), table, delimiter=",", header="w,sigma_dvth_mv", comments="", fmt="%.6g")
        for w, s in table:
            print(f"{MISMATCH_DEVICE} {w:g}/{length:g} pair: threshold difference sigma {s:.2f} mV over {MISMATCH_SEEDS} seeds")


def load_mismatch(length, corner="tt"):
    f = mismatch_path(length, corner)
    if not f.exists():
        raise FileNotFoundError(f"{f} is missing: run make tables")
    return np.loadtxt(f, delimiter=",", skiprows=1)


def main(argv=None):
    ap = argparse.ArgumentParser(description="sweep the kit's devices into gm/ID tables under build/tables/CORNER/")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd")
    ap.add_argument("--temp")
    a = ap.parse_args(argv)
    c = resolve_or_report(a.corner, a.vdd, a.temp)
    if c is None:
        return 2
    for device in DEVICES:
        for length in sorted({l for l in LENGTHS if l >= MIN_LENGTH.get(device, 0)} | {MIN_LENGTH.get(device, 0.15)}):
            out = path(device, length, a.corner)
            out.parent.mkdir(parents=True, exist_ok=True)
            table = sweep(device, length, c, ROOT / "build" / "run" / "tables" / f"{device}_l{length:g}")
            np.savetxt(out, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
            on = triode(device, length, c, ROOT / "build" / "run" / "tables" / f"{device}_l{length:g}_triode")
            np.savetxt(out.with_name(f"{device}_l{length:g}_triode.csv"), on, delimiter=",", header="vgs,ron_w", comments="", fmt="%.6g")
            best = table[np.argmax(table[:, 2])]
            print(f"{device:15s} l={length:<5g} gm/ID max {best[2]:5.1f} /V  fT at gm/ID 10: "
                  f"{np.interp(10, table[::-1, 2], table[::-1, 3]):6.2f} GHz  -> {out.relative_to(ROOT)}")
    if a.corner == "tt":
        mismatch(c, a.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
