"""Phase and frequency of an oscillation around a disturbance, from its zero crossings.

The rising zero crossings of v = v(P) - v(N) are numbered through the whole record, k = 0, 1, ...;
crossing k is where the phase reaches 2 pi k.  Over a window where the frequency holds, k rises
linearly with time, k = a + f t, fitted by least squares.

Phase kick of a disturbance at t_s: the phase line fitted after it, settled, minus the line fitted
before it, both at t_s:  kick = 2 pi ((a_after + f_after t_s) - (a_before + f_before t_s)).  A step
of frequency alone gives no kick; the transient in between leaves its integral of frequency error.

Period means: a quantity (VGON, say) averaged over each period between neighbouring crossings, so
that the oscillation's own ripple on it drops out and its slower excursions remain.

Frequency settling: the frequency of each window of `window` seconds of crossings, sliding one
crossing at a time from t_s on; the settling time is from t_s to the end of the last window whose
frequency differs from the settled one by more than the tolerance.
"""
from __future__ import annotations

import numpy as np

from .wave import zero_crossings


def crossings(t, v) -> np.ndarray:
    """Rising zero crossings of the record; at least two are needed."""
    tc = zero_crossings(t, v, "rising")
    if len(tc) < 2:
        raise ValueError("fewer than two rising crossings in the record")
    return tc


def phase_line(tc: np.ndarray, t_start: float, t_stop: float, needed: int = 6):
    """(a, f): least-squares k = a + f t over the crossings inside [t_start, t_stop]."""
    k = np.arange(len(tc), dtype=float)
    sel = (tc >= t_start) & (tc <= t_stop)
    if np.count_nonzero(sel) < needed:
        raise ValueError(f"{np.count_nonzero(sel)} crossings in {t_start:g}..{t_stop:g} s, "
                         f"need {needed}")
    x = tc[sel] - t_start
    f, a0 = np.polyfit(x, k[sel], 1)
    if f <= 0:
        raise ValueError("phase does not advance")
    return a0 - f * t_start, f


def kick(tc: np.ndarray, t_s: float, before: tuple[float, float],
         after: tuple[float, float]) -> float:
    """Phase kick in radians of a disturbance at t_s (signed: positive = phase advanced)."""
    if not (before[1] <= t_s <= after[0]):
        raise ValueError("the fit windows must lie before and after the disturbance")
    ab, fb = phase_line(tc, *before)
    aa, fa = phase_line(tc, *after)
    return 2 * np.pi * ((aa + fa * t_s) - (ab + fb * t_s))


def settle_time(tc: np.ndarray, t_s: float, f_final: float, ppm: float, window: float,
                t_end: float) -> float:
    """Seconds from t_s to the end of the last window (start in [t_s, t_end - window]) whose
    frequency differs from f_final by more than ppm; 0 if none does."""
    if f_final <= 0 or ppm <= 0 or window <= 0:
        raise ValueError("settle_time needs a positive frequency, tolerance and window")
    starts = tc[(tc >= t_s) & (tc <= t_end - window)]
    if len(starts) == 0:
        raise ValueError("no window fits between the disturbance and the end")
    last_bad = None
    for t0 in starts:
        _, f = phase_line(tc, t0, t0 + window, needed=4)
        if abs(f / f_final - 1) * 1e6 > ppm:
            last_bad = t0
    return 0.0 if last_bad is None else last_bad + window - t_s


def period_means(t, v, tc: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(start, stop, mean) of v over each period [tc[i], tc[i+1]], the mean weighted by time
    (trapezoids on the samples, the ends interpolated)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("period_means needs a record of matching times and values")
    if len(tc) < 2 or tc[0] < t[0] or tc[-1] > t[-1]:
        raise ValueError("period_means needs at least two crossings inside the record")
    # running integral of v at every sample, then at every crossing by interpolation
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    i = np.clip(np.searchsorted(t, tc, side="right") - 1, 0, len(t) - 2)
    frac = (tc - t[i]) / (t[i + 1] - t[i])
    v_at = v[i] + frac * (v[i + 1] - v[i])
    a_at = area[i] + 0.5 * (v[i] + v_at) * (tc - t[i])
    return tc[:-1], tc[1:], np.diff(a_at) / np.diff(tc)
