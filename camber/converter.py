"""Whole-converter transient runs: one DC input a run, codes read at each done."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .corners import ROOT, header, run_ngspice
from .run import cells_text
from .tools import need_tools

CLOCK_NS = 62.5
CLOCK_FALL_NS = 41.75  # the bench clock's first fall through mid-supply, where the controller samples en
# en rises 34 ns after rst_n is high and 29 ns before the clock's second fall, which takes it; the converter sleeps at
# its operating point until then, and every nanosecond of a run costs about the same CPU
EN_RISE_NS = 75.0
CODE_BITS = [f"code{i}" for i in range(9, -1, -1)]
WAKE_CYCLES = 11  # the controller's extra tracking cycles in the first frame after en (rtl/sar_ctrl.sv)


# The host's bias as the bench gives it: 10 uA times scale, arriving bias_ns after en's rise as a ramp from
# zero, or as a step where step is set
IDEAL_BIAS = dict(scale=1.0, bias_ns=1.0, step=False)


def bench_netlist(vd, rref=10.0, en_rise_ns=EN_RISE_NS, bias=IDEAL_BIAS, params=None):
    """The converter in the shared bench with one DC input, and any other parameter of the bench."""
    others = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    return f"""
.include {ROOT}/spice/sar_adc.spice
.include {ROOT}/spice/ctrl_io.spice
.include {ROOT}/spice/sar_ctrl_cosim.spice
.model sar_ctrl_vvp d_cosim(simulation="ivlng" sim_args=["{ROOT}/build/cosim/sar_ctrl.vvp"] delay=0.3n)
.include {ROOT}/benches/converter_bench.inc
.param vd={vd} rref={rref} t_en={en_rise_ns}n t_cut=1 t_back=2 t_last=3
.param ibias_scale={bias["scale"]} t_bias={max(bias["bias_ns"], 1.0)}n bias_step={int(bool(bias["step"]))}
{others}"""


def bench_body(vd, t_stop_ns, rref=10.0, en_rise_ns=EN_RISE_NS, probes=(), bias=IDEAL_BIAS, params=None):
    """The shared converter bench with one DC input; saves done, the code bits and any probed nets."""
    bits = " ".join(f"v({b})" for b in CODE_BITS)
    probed = " ".join(f"v({p})" for p in probes)
    probe_line = f"wrdata probes.txt {probed}\n" if probes else ""
    return bench_netlist(vd, rref, en_rise_ns, bias, params) + f"""
* KLU solver: 10 to 17 % less CPU a run; a longer maximum step flips marginal decisions (design notes, Benches)
.option klu
.save v(done) {bits} {probed}
.control
tran 0.2n {t_stop_ns}n 0 0.5n
linearize
wrdata codes.txt v(done) {bits}
{probe_line}.endc
.end
"""


def front(corner):
    """Models and cells: under sign-off its header and netlist files, else the corner's models and every cell."""
    head = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if head and netlist:
        return f".include {head}\n.include {netlist}\n"
    # outside sign-off, SIGNOFF_SEED draws the mismatch sample that sign-off's sample of that number draws
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    return header(corner, mismatch=seed > 0, seed=max(seed, 1)) + cells_text()


def deck(vd, t_stop_ns, corner, rref=10.0, en_rise_ns=EN_RISE_NS, probes=(), bias=IDEAL_BIAS, params=None):
    """A run's deck with the shared bench and its measurements."""
    body = bench_body(vd, t_stop_ns, rref, en_rise_ns, probes, bias, params)
    return f"sar_adc, {vd:+.5f} V differential\n{front(corner)}{body}"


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


def read_probes(path, names):
    """Time in ns and the waveform of each probed net, from a run's probes.txt."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path} is missing: the run wrote no probed nets")
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * len(names) or len(raw) < 2:
        raise RuntimeError(f"{path} has {raw.shape} columns, not time and value of {', '.join(names)}")
    return raw[:, 0] * 1e9, {name: raw[:, 2 * k + 1] for k, name in enumerate(names)}


def stop_time(frames, en_rise_ns=EN_RISE_NS):
    """End of a run that holds the given number of frames after en, with the code read 20 ns after done."""
    # up to a cycle to the first edge that samples en, two of synchroniser, the first frame's wake cycles, then 16 a
    # frame; done rises some 2 ns after its edge and read_codes reads the code 20 ns after done
    return en_rise_ns + 3 * CLOCK_NS + (WAKE_CYCLES + 16 * frames) * CLOCK_NS + 40


def convert(vd, corner, workdir, frames=3, rref=10.0, en_rise_ns=EN_RISE_NS, probes=(), bias=IDEAL_BIAS, params=None):
    """Codes of the first frames after enable for one DC input, with their done times in ns."""
    t_stop = stop_time(frames, en_rise_ns)
    run_ngspice(deck(vd, t_stop, corner, rref, en_rise_ns, probes, bias, params), workdir)
    return read_codes(Path(workdir) / "codes.txt", corner["vdd"])


def run_folder(folder, vd):
    return Path(folder) / f"vd{vd:+.5f}"


def run_workers():
    """ngspice runs a bench may keep going at once. Sign-off already runs as many benches, corners and samples at once
    as the machine has cores, so under it each bench runs one at a time: runs beyond the cores share them and cost
    some 40 % more CPU each (16 copies of one converter run on 8 cores against 8). Outside sign-off, six; CAMBER_JOBS
    sets it."""
    return int(os.environ.get("CAMBER_JOBS") or (1 if os.environ.get("SIGNOFF_HEADER") else 6))


def convert_many(inputs, corner, folder, frames=3, rref=10.0, workers=None, en_rise_ns=EN_RISE_NS, probes=(), bias=IDEAL_BIAS,
                 params=None):
    """One run a DC input, each in its own folder, run side by side."""
    workers = workers or min(len(inputs), run_workers())
    # a missing tool, kit or array is refused once, before any run starts
    need_tools("ngspice")
    deck(inputs[0], 0, corner)
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(convert, vd, corner, run_folder(folder, vd), frames, rref, en_rise_ns, probes, bias, params)
                for vd in inputs]
        return [j.result() for j in jobs]


def bench_folder(corner, bench):
    """Sign-off's run folder for a command bench, or build/run/BENCH-CORNER when run outside sign-off."""
    return Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / f"{bench}-{corner['name']}"))
