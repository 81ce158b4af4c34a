"""Wake bench: end of the first correct conversion after en, worst over mid-code inputs at both ends and mid-scale."""

import sys

import numpy as np

from .converter import CLOCK_FALL_NS, CLOCK_NS, bench_folder, convert_many, read_probes, run_folder, stop_time
from .corners import from_environment
from .static import STEP, input_name, mid_code

CODES = (57, 512, 966)  # ideal codes of the inputs, near -1.1 V, mid-scale and +1.1 V
INPUTS = tuple(mid_code(code) for code in CODES)
FRAMES = 2

# en starts to rise half a nanosecond after the clock falls through mid-supply and crosses it 1 ns after
# the clock: the controller misses it at that edge and takes it one clock later, the synchroniser's worst phase
EN_RISE_NS = CLOCK_FALL_NS + 3 * CLOCK_NS + 0.5

# Comparator offset at x, 12 mV, times Ct/Cs of 2.1 (x = -(Cs/Ct) vin) is 25.2 mV at the input; with
# one 2.42 mV step more, a code within 11 of the ideal one counts as correct
OFFSET_BUDGET = 12e-3 * 2.1
TOLERANCE_CODES = int((OFFSET_BUDGET + STEP) / STEP)

PROBES = ("en", "busy", "ibias")


def first_correct(codes, times, ideal, tolerance=TOLERANCE_CODES):
    """Done time of the first code within the tolerance of the ideal one, or None."""
    if len(codes) != len(times):
        raise ValueError("need one done time for each code")
    for code, time in zip(codes, times):
        if abs(code - ideal) <= tolerance:
            return time
    return None


def en_to_busy(t, en, busy, vdd):
    """Time from en's rise to busy's rise in ns, both read at mid-supply."""
    edges = []
    for wave in (en, busy):
        high = wave > vdd / 2
        rises = np.flatnonzero(~high[:-1] & high[1:])
        if len(rises) == 0:
            raise RuntimeError("en or busy never rose")
        edges.append(t[rises[0] + 1])
    return edges[1] - edges[0]


def main():
    corner = from_environment()
    if corner is None:
        return 2
    folder = bench_folder(corner, "wake") / "wake"
    results = convert_many(INPUTS, corner, folder, frames=FRAMES, en_rise_ns=EN_RISE_NS, probes=PROBES)
    window_us = (stop_time(FRAMES, EN_RISE_NS) - EN_RISE_NS) / 1000
    print(f"tolerance_codes = {TOLERANCE_CODES}")

    worst, delays, ibias_off = 0.0, [], []
    for vd, code, (codes, times) in zip(INPUTS, CODES, results):
        name = input_name(vd)
        t, waves = read_probes(run_folder(folder, vd) / "probes.txt", PROBES)
        delays.append(en_to_busy(t, waves["en"], waves["busy"], corner["vdd"]))
        ibias_off.append(float(np.max(np.abs(waves["ibias"][(t > EN_RISE_NS - 20) & (t < EN_RISE_NS)]))))
        done = first_correct(codes, times, code)
        if done is None:
            # the first correct conversion lies past the run's end, so the run's end stands for it
            print(f"note: {vd:+.5f} V gave no code within {TOLERANCE_CODES} of {code} in {codes}", file=sys.stderr)
            t_first = window_us
        else:
            t_first = (done - EN_RISE_NS) / 1000
        worst = max(worst, t_first)
        print(f"code_first_{name} = {codes[0] if codes else -1}")
        print(f"t_first_{name}_us = {t_first:.4f}")

    # busy rises at the third falling edge after en: almost three clocks later at the worst phase, two at the best
    if min(delays) < 2.5 * CLOCK_NS:
        print(f"error: busy rose {min(delays):.1f} ns after en, so en was not raised at the worst phase", file=sys.stderr)
        return 1
    print(f"en_to_busy_ns = {min(delays):.2f}")
    print(f"ibias_off_mv = {max(ibias_off) * 1e3:.4g}")
    print(f"t_first_us = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
