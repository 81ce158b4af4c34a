"""Model bench: fit the model from block runs at the corner, then the 8192-point sine and the ramp records."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure, records
from model.array import ArrayError, bit_index, from_netlist, spice_number
from model.comparator import Comparator
from model.converter import Converter
from model.frame import CLOCK, LOW_HALF, Settling, Tracking

from .converter import bench_folder, run_workers
from .corners import ROOT, from_environment, header, resolve_or_report, run_ngspice
from .run import EXTRACTED, cells_text
from .tools import Missing, one_line_errors

SWITCHES = ROOT / "benches" / "model_switches.sp"
DRIVERS = ROOT / "benches" / "model_drivers.sp"
TRIP = ROOT / "benches" / "model_trip.sp"
NOISE = ROOT / "benches" / "noise.sp"
TOP = ROOT / "spice" / "sar_adc.spice"

STEP_NETS = ("p8", "n7", "p6", "n5", "p4", "n3", "p2", "n1", "p0")  # the drivers run's order, a clock apart
FIRST_STEP = 100e-9  # s, the drivers run's first step
QUIET = 1e-3  # share of the last step still to come, under which the next step's move at x is its own
REFERENCES = (10.0, 200.0)  # ohm, the bench's reference impedance and the specification's unbuffered case
BOOTSTRAP_LEVELS = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)  # V, inputs of the switch run
TRIP_LEVELS = (0.14, 0.24, 0.34, 0.44)  # V, common modes of the trip run
MISMATCH_SEED = 1
NOISE_SEED = 2
RAMP_SEED = 3
STEP_TOLERANCE = 0.05  # the model's array against the transistors' steps at x
RAMP_HITS = 128  # a code; fewer leave the comparator's noise in the histogram's INL


class BlockRunError(RuntimeError):
    pass


# BLOCK RUNS


def front(corner):
    """Models and cells: sign-off's header and netlist files, or the corner's models and every cell when run outside sign-off."""
    head, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if head and netlist:
        return f".include {head}\n.include {netlist}\n"
    try:
        return header(corner) + cells_text()
    except Missing as e:
        raise BlockRunError(str(e)) from None


def compose(path, corner, params=None):
    lines = Path(path).read_text().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    for name, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", body, flags=re.MULTILINE)
        if count != 1:
            raise BlockRunError(f"{path.name} has no single '.param {name}=' line")
    return f"{title}\n{front(corner)}{body.replace('$ROOT', str(ROOT))}\n"


def figures(log, names, source):
    """The 'name = number' lines of a run's log; a missing or unreadable figure raises."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                found[match.group(1)] = math.nan
    missing = [n for n in names if n not in found or not math.isfinite(found[n])]
    if missing:
        raise BlockRunError(f"{source} printed no number for {', '.join(missing)}")
    return {n: found[n] for n in names}


def block_run(path, corner, folder, names, params=None, tag=None):
    workdir = Path(folder) / (tag or path.stem)
    try:
        log = run_ngspice(compose(path, corner, params), workdir)
    except (RuntimeError, OSError) as e:
        raise BlockRunError(f"{path.name}: {e}") from None
    return log, figures(log, names, path.name)


def level_name(volts):
    return f"{volts:.2f}".replace(".", "v").rstrip("0") if volts else "0v0"


def switches(corner, folder):
    names = [f"ron_boot_{v:.1f}".replace(".", "v") for v in BOOTSTRAP_LEVELS]
    names += ["t_on_ns", "ron_reset", "ron_hold", "unit_ff", "reset_off_ff", "preamp_in_ff", "plate_off_ff"]
    return block_run(SWITCHES, corner, folder, names)[1]


def drivers(corner, folder, rref):
    """Each step's share left when the comparator decides, a single pole fitted to its tail, x's move per volt of
    its plate, and Vrefp's droop at the decision and deepest drop."""
    workdir = Path(folder) / f"model_drivers_{rref:g}ohm"
    block_run(DRIVERS, corner, folder, [], {"rref": f"{rref:g}"}, workdir.name)
    try:
        raw = np.loadtxt(workdir / "drivers.txt")
    except (OSError, ValueError) as e:
        raise BlockRunError(f"{DRIVERS.name} wrote no readable waveforms: {e}") from None
    if raw.ndim != 2 or raw.shape[1] != 2 * (len(STEP_NETS) + 3) or raw[-1, 0] < FIRST_STEP + len(STEP_NETS) * CLOCK - 2e-9:
        raise BlockRunError(f"{DRIVERS.name} waveforms of shape {raw.shape} do not hold the whole sequence")
    t = raw[:, 0]
    waves = raw[:, 1::2]
    xd = waves[:, len(STEP_NETS)] - waves[:, len(STEP_NETS) + 1]
    vrefp = waves[:, -1]

    def at(wave, time):
        return float(np.interp(time, t, wave))

    found = {}
    earlier = []
    for k, net in enumerate(STEP_NETS):
        bit = 8 - k
        edge = FIRST_STEP + k * CLOCK
        decide, final = edge + LOW_HALF, edge + CLOCK - 1e-9
        plate = waves[:, k]
        before = at(plate, edge - 0.5e-9)
        rail = 0.0 if bit == 8 else at(vrefp, final)
        left = (rail - plate) / (rail - before)
        window = (t >= edge) & (t <= final)
        first = t[window & (np.abs(left) < 0.5)]
        second = t[window & (np.abs(left) < 0.1)]
        t_a = first[0] if len(first) else edge
        t_b = second[0] if len(second) else final
        ratio = abs(at(left, t_a) / at(left, t_b))
        found[f"residual_bit{bit}"] = at(left, decide)
        found[f"tau_ns_bit{bit}"] = (t_b - t_a) / math.log(ratio) * 1e9 if ratio > 1 else math.inf
        # x follows its plate alone, and linearly, once this step and every earlier one have settled
        quiet = all(abs(at(other, edge)) < QUIET and abs(at(other, final)) < QUIET for other in earlier)
        if quiet and abs(at(left, final)) < QUIET:
            found[f"x_gain_bit{bit}"] = (at(xd, final) - at(xd, edge - 0.5e-9)) / (at(plate, final) - before)
        earlier.append(left)
        found[f"droop_mv_bit{bit}"] = (at(vrefp, final) - at(vrefp, decide)) * 1e3
        found[f"drop_mv_bit{bit}"] = (at(vrefp, final) - float(vrefp[window].min())) * 1e3
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BlockRunError(f"{DRIVERS.name} gave no number for {', '.join(bad)}")
    return found


def trip(corner, folder):
    names = [f"trip_mv_{v:.2f}".replace(".", "v") for v in TRIP_LEVELS]
    return block_run(TRIP, corner, folder, names)[1]


def noise(corner, folder):
    """Comparator input noise at each common mode of the noise bench: sqrt(vn_pre^2 + (vn_latch / gain)^2)."""
    log, latch = block_run(NOISE, corner, folder, ["vn_latch_mv"], tag="model_noise")
    rows = re.findall(r"at x = (\S+) V: gain (\S+), vn_pre_mv (\S+)", log)
    try:
        table = sorted((float(x), float(g), float(v)) for x, g, v in rows)
    except ValueError:
        raise BlockRunError(f"noise.sp printed an unreadable common-mode line: {rows}") from None
    if len(table) < 2 or not all(math.isfinite(g) and g > 0 and math.isfinite(v) for _, g, v in table):
        raise BlockRunError(f"noise.sp printed {len(table)} usable common-mode lines, not two")
    return {
        f"noise_mv_{level_name(x)}": math.hypot(v, latch["vn_latch_mv"] / g) for x, g, v in table
    } | {f"gain_{level_name(x)}": g for x, g, _ in table} | latch


# ARRAY


def array_netlist():
    """Text that holds the array's subcircuit: sign-off's netlist, or the extracted core of make core outside sign-off."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        path = Path(netlist)
    else:
        path = EXTRACTED["cdac.spice"]
    if not path.exists():
        raise BlockRunError(f"{path} is missing: run make core, as the model reads the extracted array")
    return path.read_text()


def route(net):
    """The top level's estimated route capacitance on a net, from spice/sar_adc.spice."""
    values = [spice_number(l.split()[3]) for l in TOP.read_text().splitlines() if l.split()[:3] == [f"Cwire_{net}", net, "vss"]]
    if len(values) != 1:
        raise BlockRunError(f"{TOP.name} holds {len(values)} route estimates for {net}, not one")
    return values[0]


# FIT


def fit(corner, folder, with_noise=True, references=REFERENCES, jobs=None):
    """Converters fitted at the corner, one for each reference impedance, and each parameter with the run it came from.

    with_noise=False leaves out the noise run and the mismatch: the array is the netlist's own.
    """
    jobs = jobs or run_workers()
    folder = Path(folder)
    with ThreadPoolExecutor(max(1, min(jobs, 2))) as pool:
        runs = {"trip": pool.submit(trip, corner, folder)}
        if with_noise:
            runs["noise"] = pool.submit(noise, corner, folder)
        for rref in references:
            runs[rref] = pool.submit(drivers, corner, folder, rref)
        runs["switches"] = pool.submit(switches, corner, folder)
        results = {key: job.result() for key, job in runs.items()}

    sources = {"switches": SWITCHES.name, "trip": TRIP.name, "noise": NOISE.name}
    sources.update({rref: f"{DRIVERS.name}, rref {rref:g}" for rref in references})
    parameters = [(name + suffix(key), value, sources[key]) for key, found in results.items() for name, value in found.items()]

    s = results["switches"]
    try:
        text = array_netlist()
        nominal = from_netlist(text, s["unit_ff"] * 1e-15)
        drawn = from_netlist(text, s["unit_ff"] * 1e-15, rng=np.random.default_rng(MISMATCH_SEED)) if with_noise else nominal
    except ArrayError as e:
        raise BlockRunError(f"array netlist: {e}") from None
    x_load = (s["preamp_in_ff"] + s["reset_off_ff"]) * 1e-15 + route("xp")
    plate_load = s["plate_off_ff"] * 1e-15 + route("sp")
    nominal = nominal.with_loads(x_load, plate_load)
    drawn = drawn.with_loads(x_load, plate_load)

    vrefp = corner["vrefp"]
    tracking = Tracking(
        levels=np.array(BOOTSTRAP_LEVELS),
        bootstrap=np.array([s[f"ron_boot_{v:.1f}".replace(".", "v")] for v in BOOTSTRAP_LEVELS]),
        reset=s["ron_reset"],
        turn_on=s["t_on_ns"] * 1e-9,
        sampling=drawn.sampling,
        plate=drawn.plates,
        total=drawn.total,
        vrefp=vrefp,
    )

    t = results["trip"]
    if with_noise:
        n = results["noise"]
        levels = sorted(float(k.split("_")[-1].replace("v", ".")) for k in n if k.startswith("noise_mv_"))
        noise_table = dict(noise_common=np.array(levels), noise=np.array([n[f"noise_mv_{level_name(v)}"] for v in levels]) * 1e-3)
    else:
        noise_table = {}
    comparator = Comparator(
        common=np.array(TRIP_LEVELS), trip=np.array([t[f"trip_mv_{v:.2f}".replace(".", "v")] for v in TRIP_LEVELS]) * 1e-3, **noise_table
    )

    converters = {}
    for rref in references:
        d = results[rref]
        sampling, total = drawn.sampling.mean(), drawn.total.mean()
        # both sides' hold currents pass the reference's impedance
        hold_tau = (s["ron_hold"] + 2 * rref) * (drawn.plates.mean() + sampling * (total - sampling) / total)
        settling = Settling(
            hold=math.exp(-LOW_HALF / hold_tau),
            bits=np.array([d[f"residual_bit{bit}"] for bit in range(9)]),
            droop=np.array([d[f"droop_mv_bit{bit}"] for bit in range(9)]) * 1e-3,
        )
        converters[rref] = Converter(
            array=drawn, comparator=comparator, tracking=tracking, settling=settling, vrefp=vrefp, kelvin=corner["temp"] + 273.15
        )

    # the array's steps at x against the drivers run's, bits 8 to 4 (the smaller ones move x a few mV)
    measured = results[references[0]]
    errors = [abs(model_gain(nominal, bit) / measured[f"x_gain_bit{bit}"] - 1) for bit in range(4, 9) if f"x_gain_bit{bit}" in measured]
    if errors and max(errors) > STEP_TOLERANCE:
        raise BlockRunError(f"the array's steps at x differ from those of {DRIVERS.name} by {100 * max(errors):.1f} %")
    parameters += [
        ("cs_pf", float(drawn.sampling.mean() * 1e12), "array netlist"),
        ("ct_pf", float(drawn.total.mean() * 1e12), "array netlist and model_switches.sp"),
        ("full_scale_v", drawn.full_scale(vrefp), "array netlist"),
        ("mismatch_msb_lsb", msb_error(drawn, nominal), "array netlist, seed 1"),
        ("x_step_checked", len(errors), f"settled steps of bits 8 to 4 in {DRIVERS.name}"),
    ]
    parameters += [("x_step_error_pct", 100 * max(errors), f"array netlist against {DRIVERS.name}")] if errors else []
    parameters += [
        ("ktc_uv", float(np.sqrt(1.380649e-23 * (corner["temp"] + 273.15) / drawn.total.mean()) * 1e6), "array netlist"),
        ("tau_track_ns", float(max(sum(tracking.poles(v, 0)) for v in BOOTSTRAP_LEVELS) * 1e9), SWITCHES.name),
        ("hold_left", converters[references[0]].settling.hold, SWITCHES.name),
    ]
    return converters, parameters


def suffix(key):
    """Figure names of a drivers run at another reference impedance than the bench's carry it."""
    return f"_{key:g}ohm" if key in REFERENCES[1:] else ""


def model_gain(array, bit):
    """Move of xp - xn for a volt on the plate that the drivers run steps for this bit."""
    column = array.gain[:, bit_index((8 - bit) % 2, bit)]
    return float(column[0] - column[1])


def msb_error(drawn, nominal):
    """Largest MSB error of the drawn sample against the netlist's own array, in the netlist's LSB capacitor."""
    return float(max(abs(drawn.bit(side, 8) - nominal.bit(side, 8)) / nominal.bit(side, 0) for side in range(2)))


# RECORDS AND FIGURES


def run(corner, folder, wanted=("sndr", "inl"), show_sources=False, plot=None):
    """Fit, the wanted records and their figures, and a plot of the one record wanted; the exit code of the bench."""
    try:
        converters, parameters = fit(corner, folder)
    except (BlockRunError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    label = f"model at {corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"
    results = []
    try:
        if "sndr" in wanted:
            codes = records.sine(converters[10.0], np.random.default_rng(NOISE_SEED))
            sine = measure.dynamic(codes)
            soft = measure.dynamic(records.sine(converters[200.0], np.random.default_rng(NOISE_SEED)))
            results += [(name, sine[name]) for name in ("sndr_db", "sfdr_db", "enob", "fin_khz")]
            results.append(("sndr_200ohm_db", soft["sndr_db"]))
            if plot:
                from model import plot as plots

                plots.spectrum(codes, sine, f"{label}, {measure.RECORD} points, bin {measure.TONE_BIN}", plot)
        if "inl" in wanted:
            ramp = measure.linearity(records.ramp(converters[10.0], np.random.default_rng(RAMP_SEED), hits=RAMP_HITS))
            results += [("inl_lsb", ramp["inl_lsb"]), ("dnl_lsb", ramp["dnl_lsb"])]
            if plot:
                from model import plot as plots

                plots.linearity(ramp, f"{label}, ramp of {RAMP_HITS} samples a code", plot)
    except measure.RecordError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4f}")
    width = max(len(name) for name, _, _ in parameters)
    for name, value, source in parameters:
        print(f"{name:<{width}} = {value:.6g}  ({source})" if show_sources else f"{name} = {value:.6g}")
    return 0


@one_line_errors
def main(argv=None):
    ap = argparse.ArgumentParser(description="fit the model at a corner and print its figures and parameters")
    ap.add_argument("--corner", help="outside sign-off: a corner of the specification (default: sign-off's, else tt)")
    ap.add_argument("--vdd")
    ap.add_argument("--temp")
    ap.add_argument("--record", choices=("all", "sndr", "inl", "none"), default="all")
    ap.add_argument("--plot", help="PNG of the one record asked for")
    ap.add_argument("--sources", action="store_true", help="print each parameter's block run beside it")
    a = ap.parse_args(argv)
    if a.plot and a.record not in ("sndr", "inl"):
        ap.error("--plot needs --record sndr or --record inl")
    if a.corner:
        corner = resolve_or_report(a.corner, a.vdd or None, a.temp or None, note="; nothing was run")
    else:
        corner = from_environment()
    if corner is None:
        return 2
    wanted = {"all": ("sndr", "inl"), "none": ()}.get(a.record, (a.record,))
    return run(corner, bench_folder(corner, "model"), wanted, a.sources, a.plot)


if __name__ == "__main__":
    sys.exit(main())
