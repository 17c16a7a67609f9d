"""Spectral and histogram figures of a record of codes."""

import math

import numpy as np

BITS = 10
CODES = 1 << BITS


class AnalysisError(Exception):
    pass


def _spectrum(codes, cycles):
    samples = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 or not 0 < cycles < len(samples) / 2:
        raise AnalysisError(f"{samples.size} samples can't hold {cycles} cycles")
    if math.gcd(int(cycles), len(samples)) != 1:
        raise AnalysisError(f"{cycles} cycles in {len(samples)} samples is not coherent with one bin")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    # rfft folds every bin but Nyquist's from both halves of the spectrum
    if len(samples) % 2 == 0:
        power[-1] /= 2
    return power


def sndr_db(codes, cycles):
    """Signal bin against every other bin but DC, for a coherent record with no window."""
    power = _spectrum(codes, cycles)
    rest = power.sum() - power[cycles]
    if rest <= 0:
        raise AnalysisError("the record holds no noise at all")
    return float(10 * math.log10(power[cycles] / rest))


def sfdr_db(codes, cycles):
    """Signal bin against the largest other bin."""
    power = _spectrum(codes, cycles)
    spur = np.delete(power, cycles).max()
    if spur <= 0:
        raise AnalysisError("the record holds no spur at all")
    return float(10 * math.log10(power[cycles] / spur))


def spectrum_dbfs(codes):
    """Power of each bin in dB against a full-scale sine, for plots."""
    samples = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    full_scale = (CODES / 2 * len(samples) / 2) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def transitions(codes):
    """Code transition levels from the histogram of a sine that overdrives both ends.

    The cumulative share of samples below code k sets its transition at -cos(pi share),
    in units of the sine's amplitude. Every inner code must be hit.
    """
    found = np.asarray(codes)
    if found.ndim != 1 or len(found) < CODES:
        raise AnalysisError(f"{found.size} samples are too few for a histogram")
    if found.min() < 0 or found.max() >= CODES:
        raise AnalysisError("a code lies outside 0 to 1023")
    counts = np.bincount(found.astype(int), minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise AnalysisError("the sine does not reach both end codes")
    if np.any(counts[1:-1] == 0):
        missing = int(np.nonzero(counts[1:-1] == 0)[0][0]) + 1
        raise AnalysisError(f"code {missing} is never hit")
    share = np.cumsum(counts)[:-1] / len(found)
    return -np.cos(np.pi * share)


def linearity(codes):
    """(DNL, INL) of codes 1 to 1022 in LSB. INL is taken against the best-fit line through the transitions."""
    levels = transitions(codes)
    widths = np.diff(levels)
    lsb = widths.mean()
    dnl = widths / lsb - 1
    index = np.arange(len(levels))
    slope, intercept = np.polyfit(index, levels, 1)
    inl = (levels - (slope * index + intercept)) / slope
    return dnl, inl
