"""Whole-converter transient runs: one DC input a run, codes read at each done."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .corners import ROOT, header, run_ngspice
from .run import cells_text

CLOCK_NS = 62.5
EN_RISE_NS = 200.0
CODE_BITS = [f"code{i}" for i in range(9, -1, -1)]


def bench_body(vd, t_stop_ns, rref=10.0):
    """The shared converter bench with one DC input, en at 0.2 us; saves done and the code bits."""
    return f"""
.include {ROOT}/spice/sar_adc.spice
.include {ROOT}/spice/ctrl_io.spice
.include {ROOT}/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vvp d_cosim(simulation="ivlng" sim_args=["{ROOT}/build/cosim/sar_ctrl.vvp"] delay=0.3n)
.param vd={vd} rref={rref} t_en={EN_RISE_NS}n t_cut=1 t_back=2 t_last=3
.include {ROOT}/benches/converter_bench.inc

.save v(done) {' '.join(f'v({b})' for b in CODE_BITS)}
.control
tran 0.2n {t_stop_ns}n 0 0.5n
linearize
wrdata codes.txt v(done) {' '.join(f'v({b})' for b in CODE_BITS)}
.endc
.end
"""


def deck(vd, t_stop_ns, corner, rref=10.0):
    """A run's deck: under sign-off its header and netlist files, else the corner's models and every cell."""
    head = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if head and netlist:
        front = f".include {head}\n.include {netlist}\n"
    else:
        front = header(corner) + cells_text()
    return f"sar_adc, {vd:+.4f} V differential\n{front}{bench_body(vd, t_stop_ns, rref)}"


def read_codes(path, vdd):
    """Codes registered at every rising edge of done, read 20 ns after it, with the edge times in ns."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} is missing: the run wrote no waveforms")
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * (1 + len(CODE_BITS)):
        raise RuntimeError(f"{path} has {raw.shape} columns, not time and value of done and ten code bits")
    t = raw[:, 0] * 1e9
    done = raw[:, 1] > vdd / 2
    bits = raw[:, 3::2] > vdd / 2
    rises = np.flatnonzero(~done[:-1] & done[1:]) + 1
    codes, times = [], []
    for r in rises:
        i = np.searchsorted(t, t[r] + 20.0)
        if i >= len(t):
            break
        codes.append(int(sum(int(b) << (9 - k) for k, b in enumerate(bits[i]))))
        times.append(float(t[r]))
    return codes, times


def convert(vd, corner, workdir, frames=3, rref=10.0):
    """Codes of the first frames after enable for one DC input."""
    t_stop = EN_RISE_NS + 3 * CLOCK_NS + (8 + 16 * frames) * CLOCK_NS + 120
    run_ngspice(deck(vd, t_stop, corner, rref=rref), workdir)
    return read_codes(Path(workdir) / "codes.txt", corner["vdd"])


def convert_many(inputs, corner, folder, frames=3, rref=10.0, workers=None):
    """One run a DC input, each in its own folder, run side by side."""
    workers = workers or min(len(inputs), int(os.environ.get("CAMBER_JOBS", "6")))
    folder = Path(folder)
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(convert, vd, corner, folder / f"vd{vd:+.4f}", frames, rref) for vd in inputs]
        return [j.result() for j in jobs]


def bench_folder(corner, bench):
    """Sign-off's run folder for a command bench, or build/run/BENCH-CORNER when run by hand."""
    return Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / f"{bench}-{corner['name']}"))
