"""Figures of code records: SNDR, SFDR and ENOB of a coherent sine, INL and DNL of a ramp, and the worst of several corners."""

import numbers

import numpy as np

CODES = 1024
RECORD = 8192
TONE_BIN = 4013  # prime, so every code of the record is met at a different phase
SAMPLE_RATE = 1e6  # Hz
TONE_TARGET = 490e3  # Hz, the specification's "near 490 kHz"
TONE_TOLERANCE = 0.01
LEAST_HITS = 8  # a ramp's mean count a code


class RecordError(ValueError):
    pass


def codes_of(record, length=None):
    """Integer codes 0 .. 1023 of a record; anything else, a short record or a garbled entry raises."""
    try:
        values = np.asarray(record)
    except (TypeError, ValueError) as e:
        raise RecordError(f"record is not an array of codes: {e}") from None
    if values.ndim != 1 or values.size == 0:
        raise RecordError(f"record of shape {values.shape} is not a list of codes")
    if values.dtype == object or not (np.issubdtype(values.dtype, np.integer) or np.issubdtype(values.dtype, np.floating)):
        if not all(isinstance(v, numbers.Real) and not isinstance(v, bool) for v in values):
            raise RecordError(f"record holds entries that are not numbers ({values.dtype})")
        values = values.astype(float)
    if values.dtype == bool:
        raise RecordError("record holds booleans, not codes")
    if np.issubdtype(values.dtype, np.floating):
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise RecordError("record holds entries that are not whole codes")
    codes = values.astype(np.int64)
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise RecordError(f"codes from {codes.min()} to {codes.max()} leave 0 .. {CODES - 1}")
    if length is not None and len(codes) != length:
        raise RecordError(f"record of {len(codes)} codes, not {length}")
    return codes


def tone_frequency(tone_bin=TONE_BIN, length=RECORD, rate=SAMPLE_RATE):
    """Frequency of a coherent tone; an even bin or one more than 1 % from 490 kHz raises."""
    if not isinstance(tone_bin, numbers.Integral) or tone_bin % 2 == 0 or not 0 < tone_bin < length // 2:
        raise RecordError(f"tone bin {tone_bin} is not an odd bin under {length // 2}: the record is not coherent")
    frequency = tone_bin * rate / length
    if abs(frequency / TONE_TARGET - 1) > TONE_TOLERANCE:
        raise RecordError(f"tone at {frequency / 1e3:.1f} kHz is more than 1 % from {TONE_TARGET / 1e3:g} kHz")
    return frequency


def power_spectrum(codes):
    """One-sided power of each bin from 0 to N/2, rectangular window (the record is coherent)."""
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum[1:-1] *= 2
    return spectrum


def dynamic(record, tone_bin=TONE_BIN, rate=SAMPLE_RATE):
    """SNDR, SFDR and ENOB of a coherent sine record of 8192 codes.

    SNDR = 10 log10(P_tone / sum of every other bin but DC), SFDR against the largest other bin,
    ENOB = (SNDR - 1.76) / 6.02.
    """
    codes = codes_of(record, RECORD)
    frequency = tone_frequency(tone_bin, RECORD, rate)
    spectrum = power_spectrum(codes)
    if int(np.argmax(spectrum[1:])) + 1 != tone_bin:
        raise RecordError(f"the record's largest bin is {int(np.argmax(spectrum[1:])) + 1}, not the tone's {tone_bin}")
    tone = spectrum[tone_bin]
    rest = np.delete(spectrum[1:], tone_bin - 1)
    sndr = 10 * np.log10(tone / rest.sum())
    return {
        "sndr_db": float(sndr),
        "sfdr_db": float(10 * np.log10(tone / rest.max())),
        "enob": float((sndr - 1.76) / 6.02),
        "fin_khz": frequency / 1e3,
    }


def linearity(record):
    """DNL and INL in LSB from the code histogram of a ramp that runs past both ends of the range.

    The end codes hold the overrange and are left out; each inner code's width is its count over the mean:
        DNL_k = H_k / mean(H) - 1,    INL_k = sum of DNL_j for j < k
    """
    codes = codes_of(record)
    counts = np.bincount(codes, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise RecordError("the ramp does not reach both ends of the range")
    inner = counts[1:-1].astype(float)
    if inner.mean() < LEAST_HITS:
        raise RecordError(f"{inner.mean():.1f} hits a code, fewer than {LEAST_HITS}")
    dnl = inner / inner.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])[:-1]
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
    }


def worst(results, figure, higher_is_better):
    """The corner whose figure is worst, and that figure; results maps a corner to its figures."""
    if not results:
        raise RecordError("no corner results to compare")
    values = {}
    for corner, figures in results.items():
        value = figures.get(figure) if isinstance(figures, dict) else None
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not np.isfinite(value):
            raise RecordError(f"corner {corner} has no number for {figure}")
        values[corner] = float(value)
    pick = min if higher_is_better else max
    corner = pick(values, key=values.get)
    return corner, values[corner]
