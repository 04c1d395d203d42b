"""Fits of the behavioural model's parameters to block responses.

A response H(s) is fitted as N(s)/D(s) with real coefficients and D(0) = 1. Levy's
linear least squares minimises the sum over frequency of |H D - N|^2; the
Sanathanan-Koerner iterations divide each term by the last |D|, so that the sum
becomes that of |H - N/D|^2, and by |H|, so that each point counts by its relative
error. Frequencies are scaled to 1 GHz to keep the system well conditioned.
"""

import numpy as np

from .measure import MeasureError

SCALE_HZ = 1e9


def rational(freq, response, zeros, poles, iterations=10):
    """Numerator (n0, n1, ...) and denominator (1, d1, d2, ...) in powers of s."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise MeasureError("fit: frequencies and response do not match")
    if len(freq) < 2 * (zeros + poles + 1):
        raise MeasureError("fit: too few points for the order asked")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))) or np.any(response == 0):
        raise MeasureError("fit: the response holds nan, inf or zero")
    s = 2j * np.pi * freq / (2 * np.pi * SCALE_HZ)
    numerator_columns = [-(s ** k) for k in range(zeros + 1)]
    denominator_columns = [response * s ** k for k in range(1, poles + 1)]
    matrix = np.column_stack(numerator_columns + denominator_columns)
    last = np.ones_like(s)
    for _ in range(iterations):
        weight = 1.0 / (np.abs(last) * np.abs(response))
        rows = matrix * weight[:, None]
        target = -response * weight
        solution, *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        last = np.polyval(denominator[::-1], s)
    numerator = solution[:zeros + 1]
    omega = 2 * np.pi * SCALE_HZ
    return (numerator / omega ** np.arange(zeros + 1),
            denominator / omega ** np.arange(poles + 1))


def evaluate(numerator, denominator, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return np.polyval(np.asarray(numerator)[::-1], s) / np.polyval(np.asarray(denominator)[::-1], s)


def poles_hz(denominator):
    """The poles of 1 + d1 s + d2 s^2 + ..., as complex frequencies in Hz, slowest first."""
    roots = np.roots(np.asarray(denominator, dtype=float)[::-1])
    return sorted(roots / (2 * np.pi), key=abs)


def worst_error_db(numerator, denominator, freq, response):
    """The largest gap between the fit and the response, in dB of magnitude."""
    fitted = evaluate(numerator, denominator, freq)
    return float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(response)))))


def softplus(u):
    return np.where(u > 0, u + np.log1p(np.exp(-np.abs(u))), np.log1p(np.exp(np.minimum(u, 0))))


def clip(linear, low, high, knee_low, knee_high):
    """The model's output clip: linear in the middle, bending into low and high."""
    linear = np.asarray(linear, dtype=float)
    return (linear - knee_high * softplus((linear - high) / knee_high)
            + knee_low * softplus((low - linear) / knee_low))
