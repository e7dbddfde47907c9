"""DNL, INL and missing codes from transition levels, and SNDR from a coherent sine's codes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.readings import MeasureError, read_rows  # noqa: E402

CODES = 1024

# A code narrower than this, in LSB, is missing. The model's transition levels are bisected to
# 1/1024 LSB, so a code of zero width can show up to two steps of that.
MISSING_WIDTH_LSB = 2.0 / 1024


def read_transitions(path):
    """T[k] for k = 1..1023 in LSB, each code once and in order."""
    rows = read_rows(path, 2, least_rows=CODES - 1)
    codes = [row[0] for row in rows]
    if codes != list(range(1, CODES)):
        raise MeasureError(f"{path}: expected codes 1 to {CODES - 1} in order, one line each")
    return np.array([row[1] for row in rows])


def linearity(transitions):
    """DNL of codes 1..1022 and INL of codes 1..1023, in LSB, and the missing codes.

    The reference line is the end-point line through the first and the last transition, so
    offset and gain are removed, and its step is the LSB of both figures. Codes 0 and 1023 are
    open at one end and have no width.
    """
    levels = np.asarray(transitions, dtype=float)
    if levels.shape != (CODES - 1,):
        raise MeasureError(f"expected {CODES - 1} transition levels, got {levels.shape[0]}")
    step = (levels[-1] - levels[0]) / (CODES - 2)
    if not step > 0:
        raise MeasureError("the last transition is not above the first, so there is no reference line")
    widths = np.diff(levels)
    dnl = widths / step - 1.0
    inl = (levels - (levels[0] + step * np.arange(CODES - 1))) / step
    missing = [int(code) for code in np.nonzero(widths < MISSING_WIDTH_LSB)[0] + 1]
    return dnl, inl, missing


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled sine: the power at its bin over that of every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 16:
        raise MeasureError("too few codes for a spectrum")
    if not 0 < cycles < len(codes) / 2:
        raise MeasureError(f"{cycles} cycles in {len(codes)} samples is not a coherent tone below Nyquist")
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = power[cycles]
    rest = np.sum(power[1:]) - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("no tone or no noise in the spectrum")
    return float(10 * np.log10(signal / rest))


def histogram_dnl(counts):
    """DNL of codes 1..1022 from a ramp's code histogram, against the mean count of those codes.

    Codes 0 and 1023 also collect the ramp beyond the span, so they are left out. With M hits a
    code, the counting alone gives each code's DNL a sigma of about 1/sqrt(M).
    """
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (CODES,):
        raise MeasureError(f"expected {CODES} code counts, got {counts.shape[0]}")
    inner = counts[1:-1]
    mean = np.mean(inner)
    if not mean > 0:
        raise MeasureError("the histogram holds no codes between 0 and 1023")
    return inner / mean - 1.0


def read_histogram(path):
    """Counts of codes 0..1023, each code once and in order."""
    rows = read_rows(path, 2, least_rows=CODES)
    if [row[0] for row in rows] != list(range(CODES)):
        raise MeasureError(f"{path}: expected codes 0 to {CODES - 1} in order, one line each")
    counts = np.array([row[1] for row in rows])
    if np.any(counts < 0) or np.any(counts != np.floor(counts)):
        raise MeasureError(f"{path}: counts must be whole numbers of zero or more")
    return counts
