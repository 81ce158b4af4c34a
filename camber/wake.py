"""Wake bench: end of the first correct conversion after en, with the host's bias at its arrival and tolerance limits,
and the equalizer's release margin in the first frame against a settled frame of the same run."""

import argparse
import sys

import numpy as np

from .converter import CLOCK_FALL_NS, CLOCK_NS, bench_folder, convert_many, read_probes, run_folder, stop_time
from .corners import from_environment
from .static import STEP, ideal_code, input_name, mid_code
from .tools import one_line_errors

CODES = (57, 512, 966)  # ideal codes of the inputs, near -1.1 V, mid-scale and +1.1 V
INPUTS = tuple(mid_code(code) for code in CODES)
# The first frame, and a second whose code is the part's own steady code for the same input
FRAMES = 2
FRAME_NS = 16 * CLOCK_NS
DECISIONS = 10

# en starts to rise half a nanosecond after the clock's second fall through mid-supply, 63 ns after rst_n is high,
# and crosses it 1 ns after the clock: the controller misses it at that edge and takes it one clock later, the
# synchroniser's worst phase. At the best phase en is through mid-supply
# 4 ns before the edge, and busy rises a clock sooner.
WORST_PHASE_NS = CLOCK_FALL_NS + CLOCK_NS + 0.5
BEST_PHASE_NS = CLOCK_FALL_NS + CLOCK_NS - 4.5

# The port allows the host's bias to be settled as late as 0.8 us after en and 20 % off its 10 uA. The bench
# gives it as a step at that limit, the latest a settled bias can come: nothing reaches ibias before it.
BIAS_ARRIVAL_NS = 800.0
BIAS_TOLERANCE = 0.2

# The port allows the clock high for 45 to 55 % of its period. The fall, where the controller samples en and
# switches the array, stays put; the rise moves. A short high half leaves the latch least time to decide, a short
# low half leaves the preamplifier least time after the equalizer's release.
DUTY = (0.45, 0.55)

# name: phase (en's rise in ns), bias scale, clock's high share
CONDITIONS = {
    "worst_low": (WORST_PHASE_NS, 1 - BIAS_TOLERANCE, DUTY[0]),
    "best_low": (BEST_PHASE_NS, 1 - BIAS_TOLERANCE, DUTY[1]),
    "best_high": (BEST_PHASE_NS, 1 + BIAS_TOLERANCE, DUTY[1]),
}

# A conversion is correct when its code is within one of the code the same part gives the same input in a later
# frame of the same run. That later code must itself lie within the comparator's offset budget of the ideal
# transfer (design review, case F4): 12 mV at x times Ct/Cs of 2.1 (x = -(Cs/Ct) vin) is 25.2 mV at the input,
# and with one 2.42 mV step more, 11 codes.
OFFSET_BUDGET = 12e-3 * 2.1
TOLERANCE_CODES = int((OFFSET_BUDGET + STEP) / STEP)
SAME_CODES = 1

HOLD = "xadc.xlatch.hold"  # high from each clock fall until the latch's release delay trips: the equalizer
PROBES = ("en", "busy", "ibias", "clk", "done", HOLD)


def first_correct(codes, times, ideal, tolerance=TOLERANCE_CODES, same=SAME_CODES):
    """Done time of the first code within `same` of the run's last code, or None where the run has fewer than two
    codes or its last code lies beyond the tolerance of the ideal one."""
    if len(codes) != len(times):
        raise ValueError("need one done time for each code")
    if len(codes) < 2 or abs(codes[-1] - ideal) > tolerance:
        return None
    for code, time in zip(codes, times):
        if abs(code - codes[-1]) <= same:
            return time
    return None


def earliest_after(times, run_end_ns):
    """Earliest done time a correct conversion can still have when none came within the run: one frame
    after the run's last done, or after the run's end where no done came at all."""
    return (times[-1] if times else run_end_ns) + FRAME_NS


def crossings(t, wave, level, rising):
    """Times at which a waveform crosses a level in one direction, linearly interpolated."""
    above = wave > level
    k = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    return t[k] + (level - wave[k]) * (t[k + 1] - t[k]) / (wave[k + 1] - wave[k])


def en_to_busy(t, en, busy, vdd):
    """Time from en's rise to busy's rise in ns, both read at mid-supply."""
    edges = []
    for wave in (en, busy):
        rises = crossings(t, wave, vdd / 2, True)
        if len(rises) == 0:
            raise RuntimeError("en or busy never rose")
        edges.append(rises[0])
    return edges[1] - edges[0]


def release_margins(t, clk, hold, done, vdd):
    """For each frame that ends in a done, the time from the equalizer's release to the clock's deciding rise at
    each of its ten decisions, in ns.

    done rises after the frame's edge 15, so that edge is the last clock fall before it and the decisions are
    registered at the ten falls before that. Each is decided at the last rise before its fall, and the equalizer
    holds from the fall before until its release, the fall of hold."""
    half = vdd / 2
    falls, rises = crossings(t, clk, half, False), crossings(t, clk, half, True)
    releases = crossings(t, hold, half, False)
    frames = []
    for end in crossings(t, done, half, True):
        edge15 = np.flatnonzero(falls < end)
        if len(edge15) == 0 or edge15[-1] < DECISIONS + 1:
            raise RuntimeError(f"done rose at {end:.1f} ns with fewer than {DECISIONS + 1} clock falls before it")
        k15 = edge15[-1]
        margins = []
        for k in range(k15 - DECISIONS, k15):
            rise = rises[rises < falls[k]]
            release = releases[(releases > falls[k - 1]) & (releases < falls[k])]
            if len(rise) == 0 or len(release) == 0:
                raise RuntimeError(f"no equalizer release between the clock falls at {falls[k - 1]:.1f} and "
                                   f"{falls[k]:.1f} ns")
            margins.append(float(rise[-1] - release[0]))
        frames.append(margins)
    return frames


def run_condition(corner, folder, label, en_rise_ns, scale, clk_high, inputs):
    """Each input under one phase, bias and duty cycle. Returns the latest first correct done in us, en to busy in
    ns at its least and most, the bias pin's largest level before en, and the least release margin of the first
    frame and of the last, each with the least ratio of the two within one run."""
    bias = dict(scale=scale, bias_ns=BIAS_ARRIVAL_NS, step=True)
    folder = folder / label
    results = convert_many(inputs, corner, folder, frames=FRAMES, en_rise_ns=en_rise_ns, probes=PROBES, bias=bias,
                           params=dict(clk_high=clk_high))
    run_end = stop_time(FRAMES, en_rise_ns)
    vdd = corner["vdd"]
    worst, delays, ibias_off, first_margins, last_margins, ratios = 0.0, [], [], [], [], []
    for vd, (codes, times) in zip(inputs, results):
        name = f"{label}_{input_name(vd)}"
        t, waves = read_probes(run_folder(folder, vd) / "probes.txt", PROBES)
        delays.append(en_to_busy(t, waves["en"], waves["busy"], vdd))
        ibias_off.append(float(np.max(np.abs(waves["ibias"][(t > en_rise_ns - 20) & (t < en_rise_ns)]))))
        ideal = ideal_code(vd)
        done = first_correct(codes, times, ideal)
        if done is None or len(codes) < FRAMES:
            # the first correct conversion lies past the run: its earliest end stands for it, which fails the row
            done = earliest_after(times, run_end)
            print(f"note: {label}, {vd:+.5f} V gave codes {codes}: none within {SAME_CODES} of a last code within "
                  f"{TOLERANCE_CODES} of {ideal}", file=sys.stderr)
        frames = release_margins(t, waves["clk"], waves[HOLD], waves["done"], vdd)
        if len(frames) < FRAMES:
            print(f"error: {label}, {vd:+.5f} V: {len(frames)} frames ended in done, not {FRAMES}", file=sys.stderr)
            raise SystemExit(1)
        first, last = min(frames[0]), min(frames[-1])
        first_margins.append(first)
        last_margins.append(last)
        ratios.append(first / last)
        t_first = (done - en_rise_ns) / 1000
        worst = max(worst, t_first)
        print(f"code_first_{name} = {codes[0] if codes else -1}")
        print(f"code_last_{name} = {codes[-1] if codes else -1}")
        print(f"t_first_{name}_us = {t_first:.4f}")
        print(f"margin_first_{name}_ns = {first:.3f}")
        print(f"margin_settled_{name}_ns = {last:.3f}")
    return worst, min(delays), max(delays), max(ibias_off), min(first_margins), min(last_margins), min(ratios)


@one_line_errors
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", default="wake", help="bench name, for the run folder")
    parser.add_argument("--conditions", nargs="+", choices=sorted(CONDITIONS), default=list(CONDITIONS),
                        help="phase, bias and duty cycle of each run")
    parser.add_argument("--inputs-mv", type=float, nargs="+", metavar="MV",
                        help="differential inputs in mV, in place of the mid-codes of codes 57, 512 and 966")
    arguments = parser.parse_args(argv)
    inputs = tuple(v * 1e-3 for v in arguments.inputs_mv) if arguments.inputs_mv else INPUTS
    corner = from_environment()
    if corner is None:
        return 2
    folder = bench_folder(corner, arguments.name) / arguments.name
    print(f"tolerance_codes = {TOLERANCE_CODES}")
    print(f"bias_arrival_ns = {BIAS_ARRIVAL_NS:g}")
    worst, ratio = 0.0, None
    for label in arguments.conditions:
        en_rise_ns, scale, clk_high = CONDITIONS[label]
        t_first, delay_min, delay_max, ibias_off, first, last, least = run_condition(
            corner, folder, label, en_rise_ns, scale, clk_high, inputs)
        # busy rises at the third falling edge after en: almost three clocks later at the worst phase, two at the best
        if label.startswith("worst") and delay_min < 2.5 * CLOCK_NS:
            print(f"error: busy rose {delay_min:.1f} ns after en, so en was not raised at the worst phase", file=sys.stderr)
            return 1
        if label.startswith("best") and delay_max > 2.5 * CLOCK_NS:
            print(f"error: busy rose {delay_max:.1f} ns after en, so en was not raised at the best phase", file=sys.stderr)
            return 1
        print(f"en_to_busy_{label}_ns = {delay_min:.2f}")
        print(f"ibias_off_{label}_mv = {ibias_off * 1e3:.4g}")
        print(f"t_first_{label}_us = {t_first:.4f}")
        print(f"margin_first_{label}_ns = {first:.3f}")
        print(f"margin_settled_{label}_ns = {last:.3f}")
        print(f"margin_ratio_{label} = {least:.4f}")
        worst = max(worst, t_first)
        ratio = least if ratio is None else min(ratio, least)
    print(f"t_first_us = {worst:.4f}")
    # the first frame's least release margin over that of the run's last frame, least over every run
    print(f"margin_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
