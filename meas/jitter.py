# ==============================================================================
# jitter.py    Integrated jitter from phase-noise curves
# ==============================================================================
"""A curve is single-sideband phase noise L(f) in dBc/Hz over offset
frequency in Hz. L is half the single-sided phase PSD, so the rms phase is
sqrt(2 * integral of L) and the rms jitter that phase over 2 pi f_carrier."""

import math

import numpy as np

BAND_LOW = 10e3
BAND_HIGH = 12.5e6


# ------------------------------------------------------------------------------
# input checks
# ------------------------------------------------------------------------------

def _curve(freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or values.ndim != 1:
        raise ValueError(f"{what}: frequency and values must be one-dimensional")
    if freq.size < 2 or freq.size != values.size:
        raise ValueError(f"{what}: need two or more points, {freq.size} frequencies for {values.size} values")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError(f"{what}: non-finite value in the curve")
    if np.any(freq <= 0):
        raise ValueError(f"{what}: frequencies must be positive")
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{what}: frequencies must increase strictly")
    return freq, values


def _band(freq, f_low, f_high, what):
    if not 0 < f_low < f_high:
        raise ValueError(f"{what}: band {f_low:g} to {f_high:g} Hz is empty")

    # a curve that stops short of a band edge is never extrapolated
    if f_low < freq[0] * (1 - 1e-9) or f_high > freq[-1] * (1 + 1e-9):
        raise ValueError(f"{what}: curve covers {freq[0]:g} to {freq[-1]:g} Hz, band is {f_low:g} to {f_high:g} Hz")


# ------------------------------------------------------------------------------
# integration
# ------------------------------------------------------------------------------

def integrate_psd(freq, psd, f_low=BAND_LOW, f_high=BAND_HIGH):
    """Integral of a positive PSD over the band, each segment a power law."""
    freq, psd = _curve(freq, psd, "psd")
    if np.any(psd <= 0):
        raise ValueError("psd: values must be positive")
    _band(freq, f_low, f_high, "psd")

    log_f = np.log(freq)
    log_s = np.log(psd)
    inside = (freq > f_low * (1 + 1e-12)) & (freq < f_high * (1 - 1e-12))
    edges = np.concatenate(([f_low], freq[inside], [f_high]))
    log_edges = np.log(edges)
    log_values = np.interp(log_edges, log_f, log_s)

    total = 0.0
    for (x0, x1), (y0, y1) in zip(zip(log_edges, log_edges[1:]), zip(log_values, log_values[1:])):
        width = x1 - x0
        slope = (y1 - y0) / width
        if abs(slope + 1) < 1e-9:
            total += math.exp(y0 + x0) * width
        else:
            total += math.exp(y0 + x0) / (slope + 1) * math.expm1((slope + 1) * width)
    return total


def jitter_from_psd(freq, s_phi, f_carrier, f_low=BAND_LOW, f_high=BAND_HIGH):
    """rms jitter (s) from a single-sided phase PSD in rad^2/Hz."""
    if not f_carrier > 0:
        raise ValueError("carrier frequency must be positive")
    return math.sqrt(integrate_psd(freq, s_phi, f_low, f_high)) / (2 * math.pi * f_carrier)


def jitter_from_dbc(freq, l_dbc, f_carrier, f_low=BAND_LOW, f_high=BAND_HIGH):
    """rms jitter (s) from L(f) in dBc/Hz."""
    freq, l_dbc = _curve(freq, l_dbc, "phase noise")
    return jitter_from_psd(freq, 2 * 10 ** (l_dbc / 10), f_carrier, f_low, f_high)


def dbc_from_psd(s_phi):
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


# ------------------------------------------------------------------------------
# breakdown
# ------------------------------------------------------------------------------

def total(parts):
    """Root sum of squares of independent rms jitters."""
    values = np.asarray(list(parts.values()) if isinstance(parts, dict) else list(parts), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("contributions must be finite, non-negative and at least one")
    return float(math.sqrt(np.sum(values ** 2)))


def largest(parts):
    """Name of the largest contribution; a tie is an error, not a pick."""
    if not parts:
        raise ValueError("no contributions")
    ranked = sorted(parts.items(), key=lambda item: item[1], reverse=True)
    if not all(math.isfinite(value) for _, value in ranked):
        raise ValueError("non-finite contribution")
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        raise ValueError(f"{ranked[0][0]} and {ranked[1][0]} tie")
    return ranked[0][0]


# ------------------------------------------------------------------------------
# curve files
# ------------------------------------------------------------------------------

def read_curve(path):
    """Frequency and dBc/Hz from a two-column text file, '#' starting a comment."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
            try:
                rows.append([float(fields[0]), float(fields[1])])
            except ValueError:
                raise ValueError(f"{path}:{number}: not numeric: {text[:60]!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    return _curve(data[:, 0], data[:, 1], str(path))
