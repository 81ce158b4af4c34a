"""Long records of the model: the coherent sine near full scale and the slow ramp for the code histogram."""

import numpy as np

from .frame import TRACK_WINDOW, sampling_instants
from .measure import RECORD, SAMPLE_RATE, TONE_BIN, tone_frequency

COMMON = 0.6  # V, input common mode
AMPLITUDE = 1.2  # V differential peak, the specification's input range
RAMP_SPAN = 1.26  # V differential, past full scale (1.239 V) at both ends
RAMP_HITS = 32  # samples a code of 2.42 mV


def sides(differential, slope, start):
    """vinp, vinn, their slopes and track-start values from a differential input at 0.6 V common mode."""
    return (COMMON + differential / 2, COMMON - differential / 2, slope / 2, -slope / 2, COMMON + start / 2, COMMON - start / 2)


def sine(converter, rng=None, amplitude=AMPLITUDE, tone_bin=TONE_BIN, length=RECORD, phase=0.3):
    """Codes of the coherent sine record: tone_bin cycles in length frames."""
    omega = 2 * np.pi * tone_frequency(tone_bin, length, SAMPLE_RATE)
    t = sampling_instants(length)

    def wave(time):
        return amplitude * np.sin(omega * time + phase)

    slope = amplitude * omega * np.cos(omega * t + phase)
    return converter.record(*sides(wave(t), slope, wave(t - TRACK_WINDOW)), rng=rng)


def ramp(converter, rng=None, span=RAMP_SPAN, hits=RAMP_HITS):
    """Codes of a ramp from -span to +span, hits samples a code on average."""
    full_scale = converter.array.full_scale(converter.vrefp)
    length = int(np.ceil(2 * span / (2 * full_scale / 1024) * hits))
    t = sampling_instants(length)
    rate = 2 * span / (length * (t[1] - t[0]))
    differential = -span + rate * (t - t[0])
    return converter.record(*sides(differential, np.full(length, rate), differential - rate * TRACK_WINDOW), rng=rng)
