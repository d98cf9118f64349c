"""Static and dynamic figures of a converter record, as the specification defines them.

Product code: the benches' post scripts call it, and tests/ holds its tests. Every function takes plain
sequences of numbers and returns numbers; none reads files.

Specification, Definitions:
- ideal code of v: floor((v - vlow) / lsb), clamped to 0..2^bits - 1;
- ramp (histogram method): T_k = start + step * (number of conversions with code < k);
  DNL_k = (T_(k+1) - T_k) / lsb - 1 for k = 1..14; INL_k is T_k's distance from the line through
  T_1 and T_15, in LSB (terminal-based); a record shorter than the ramp's length is an error;
- SNDR of a coherent record: power of the input bin over that of every other bin but DC, no window.
"""

import math

import numpy as np

BITS = 4
CODES = 1 << BITS
VLOW, VHIGH = 0.05, 0.45
LSB = (VHIGH - VLOW) / CODES
RAMP_CONVERSIONS = 256  # 16 conversions a code over the full range


class RecordError(ValueError):
    """The record can't give the figure: too short, or holding what no converter output can be."""


def ideal_code(v, vlow=VLOW, lsb=LSB, codes=CODES):
    """The ideal code of each input v (a number or an array)."""
    code = np.floor((np.asarray(v, dtype=float) - vlow) / lsb + 1e-9)
    return np.clip(code, 0, codes - 1).astype(int)


def _codes(record, codes=CODES):
    array = np.asarray(record)
    if array.ndim != 1:
        raise RecordError("a record is one sequence of codes")
    if array.size and (not np.all(np.isfinite(array.astype(float))) or np.any(array != np.round(array))
                       or array.min() < 0 or array.max() >= codes):
        raise RecordError(f"a record holds only whole codes 0..{codes - 1}")
    return array.astype(int)


def transitions(record, start, step, expected=RAMP_CONVERSIONS, first=1, last=CODES - 1, codes=CODES):
    """Transition levels {k: T_k} for k = first..last from a ramp record by the histogram method.

    Conversion i of the record samples start + (i + 0.5) * step. The record must hold exactly `expected`
    conversions: a shorter one gives no figure (RecordError), and so does a longer one, which would mean
    the bench and the measurement disagree on the ramp.
    """
    record = _codes(record, codes)
    if record.size < expected:
        raise RecordError(f"ramp record truncated: {record.size} conversions, {expected} needed; no figure")
    if record.size > expected:
        raise RecordError(f"ramp record holds {record.size} conversions, {expected} expected")
    return {k: start + step * int(np.count_nonzero(record < k)) for k in range(first, last + 1)}


def missing_codes(record, codes=CODES):
    """The codes 0..codes-1 that the record never shows."""
    seen = set(_codes(record, codes).tolist())
    return [code for code in range(codes) if code not in seen]


def dnl(levels, lsb=LSB):
    """{k: DNL_k} for k = 1..14 from {k: T_k}, in LSB."""
    return {k: (levels[k + 1] - levels[k]) / lsb - 1 for k in sorted(levels) if k + 1 in levels}


def inl(levels, lsb=LSB):
    """{k: INL_k}: T_k's distance from the line through the first and last transitions, in LSB."""
    first, last = min(levels), max(levels)
    slope = (levels[last] - levels[first]) / (last - first)
    return {k: (levels[k] - (levels[first] + slope * (k - first))) / lsb for k in sorted(levels)}


def ramp_code_errors(record, start, step, vlow=VLOW, lsb=LSB, codes=CODES):
    """Conversions whose code is neither the ideal code of v - LSB/2 nor that of v + LSB/2."""
    record = _codes(record, codes)
    v = start + (np.arange(record.size) + 0.5) * step
    low, high = ideal_code(v - lsb / 2, vlow, lsb, codes), ideal_code(v + lsb / 2, vlow, lsb, codes)
    return int(np.count_nonzero((record != low) & (record != high)))


def step_code_errors(record, inputs, vlow=VLOW, lsb=LSB, codes=CODES):
    """Conversions whose code is not the ideal code of their input."""
    record = _codes(record, codes)
    if record.size != len(inputs):
        raise RecordError(f"{record.size} codes for {len(inputs)} inputs")
    return int(np.count_nonzero(record != ideal_code(inputs, vlow, lsb, codes)))


def ramp_figures(record, start=VLOW, step=LSB / 16, expected=RAMP_CONVERSIONS):
    """The ramp rows' figures: code errors, missing codes, largest |DNL| and |INL| in LSB, and the levels."""
    levels = transitions(record, start, step, expected)
    return {
        "code_errors": ramp_code_errors(record, start, step),
        "missing_codes": len(missing_codes(record)),
        "dnl_lsb": max(abs(value) for value in dnl(levels).values()),
        "inl_lsb": max(abs(value) for value in inl(levels).values()),
        "levels": levels,
    }


def sndr_db(samples, cycles):
    """SNDR of a coherent record: the input bin's power over that of every other bin but DC, in dB.

    `cycles` is the number of input periods in the record (497 of 1024 in the specification); no window.
    """
    x = np.asarray(samples, dtype=float)
    n = x.size
    if n < 8 or not 0 < cycles < n / 2 or math.gcd(int(cycles), n) != 1:
        raise RecordError(f"a coherent record needs cycles prime to its length and below half of it: {cycles} of {n}")
    power = np.abs(np.fft.rfft(x)) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)
