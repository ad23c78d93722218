"""Measuring a waveform of the cross-check's benches (alder.xcheck.bench
writes them; its users call these as bench.crossing, ...)."""
import numpy as np


def crossing(t, v, level, rising, after=0.0):
    """First time after `after` that v crosses level in the given direction
    (linear between samples), or None."""
    s = v - level
    idx = np.nonzero((t[1:] > after) & ((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    if not len(idx):
        return None
    k = idx[0]
    return t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k])


def integral(t, y, a, b):
    """Trapezoidal integral of y over [a, b] (samples plus interpolated ends)."""
    m = (t > a) & (t < b)
    ts = np.concatenate(([a], t[m], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.sum((ts[1:] - ts[:-1]) * (ys[1:] + ys[:-1]) / 2))


def value_at(t, y, at):
    return float(np.interp(at, t, y))
