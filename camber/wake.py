"""Wake bench: end of the first correct conversion after en, with the host's bias at its arrival and tolerance limits."""

import sys

import numpy as np

from .converter import CLOCK_FALL_NS, CLOCK_NS, bench_folder, convert_many, read_probes, run_folder, stop_time
from .corners import from_environment
from .static import STEP, input_name, mid_code
from .tools import one_line_errors

CODES = (57, 512, 966)  # ideal codes of the inputs, near -1.1 V, mid-scale and +1.1 V
INPUTS = tuple(mid_code(code) for code in CODES)
FRAMES = 1
FRAME_NS = 16 * CLOCK_NS

# en starts to rise half a nanosecond after the clock falls through mid-supply and crosses it 1 ns after
# the clock: the controller misses it at that edge and takes it one clock later, the synchroniser's worst phase.
# At the best phase en is through mid-supply 4 ns before the edge, and busy rises a clock sooner.
WORST_PHASE_NS = CLOCK_FALL_NS + 3 * CLOCK_NS + 0.5
BEST_PHASE_NS = CLOCK_FALL_NS + 3 * CLOCK_NS - 4.5

# The port allows the host's bias to be settled as late as 0.8 us after en and 20 % off its 10 uA. The bench
# gives it as a step at that limit, the latest a settled bias can come: nothing reaches ibias before it.
BIAS_ARRIVAL_NS = 800.0
BIAS_TOLERANCE = 0.2

# The port allows the clock high for 45 to 55 % of its period. The fall, where the controller samples en and
# switches the array, stays put; the rise moves. A short high half leaves the latch least time to decide, a short
# low half leaves the preamplifier least time after the equalizer's release.
DUTY = (0.45, 0.55)

# phase, en's rise in ns, bias scale, clock's high share
CONDITIONS = (
    ("worst_low", WORST_PHASE_NS, 1 - BIAS_TOLERANCE, DUTY[0]),
    ("best_low", BEST_PHASE_NS, 1 - BIAS_TOLERANCE, DUTY[1]),
    ("best_high", BEST_PHASE_NS, 1 + BIAS_TOLERANCE, DUTY[1]),
)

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


def earliest_after(times, run_end_ns):
    """Earliest done time a correct conversion can still have when none came within the run: one frame
    after the run's last done, or after the run's end where no done came at all."""
    return (times[-1] if times else run_end_ns) + FRAME_NS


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


def run_condition(corner, folder, label, en_rise_ns, scale, clk_high):
    """First correct done of each input under one phase, bias and duty cycle; returns the worst time in us, en to
    busy in ns at its least and most, and the bias pin's largest level before en."""
    bias = dict(scale=scale, bias_ns=BIAS_ARRIVAL_NS, step=True)
    folder = folder / label
    results = convert_many(INPUTS, corner, folder, frames=FRAMES, en_rise_ns=en_rise_ns, probes=PROBES, bias=bias,
                           params=dict(clk_high=clk_high))
    run_end = stop_time(FRAMES, en_rise_ns)
    worst, delays, ibias_off = 0.0, [], []
    for vd, code, (codes, times) in zip(INPUTS, CODES, results):
        name = f"{label}_{input_name(vd)}"
        t, waves = read_probes(run_folder(folder, vd) / "probes.txt", PROBES)
        delays.append(en_to_busy(t, waves["en"], waves["busy"], corner["vdd"]))
        ibias_off.append(float(np.max(np.abs(waves["ibias"][(t > en_rise_ns - 20) & (t < en_rise_ns)]))))
        done = first_correct(codes, times, code)
        if done is None:
            # the first correct conversion lies past the run: its earliest end stands for it, which fails the row
            done = earliest_after(times, run_end)
            print(f"note: {label}, {vd:+.5f} V gave no code within {TOLERANCE_CODES} of {code} in {codes}", file=sys.stderr)
        t_first = (done - en_rise_ns) / 1000
        worst = max(worst, t_first)
        print(f"code_first_{name} = {codes[0] if codes else -1}")
        print(f"t_first_{name}_us = {t_first:.4f}")
    return worst, min(delays), max(delays), max(ibias_off)


@one_line_errors
def main():
    corner = from_environment()
    if corner is None:
        return 2
    folder = bench_folder(corner, "wake") / "wake"
    print(f"tolerance_codes = {TOLERANCE_CODES}")
    print(f"bias_arrival_ns = {BIAS_ARRIVAL_NS:g}")
    worst = 0.0
    for label, en_rise_ns, scale, clk_high in CONDITIONS:
        t_first, delay_min, delay_max, ibias_off = run_condition(corner, folder, label, en_rise_ns, scale, clk_high)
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
        worst = max(worst, t_first)
    print(f"t_first_us = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
