"""Waveform measurements on ngspice transients.

A differential signal is v = v(P) - v(N). Its cycles are split at zero crossings, found by
linear interpolation between samples. Sample-based peaks are low by about (pi f dt)^2 / 2
(0.07% at 12 GHz with 1 ps steps).
"""
import numpy as np

EDGES = ("rising", "falling")


def read_wrdata(path, names, scale="time", complex_values=False):
    """Read an ngspice `wrdata` file into {scale: array, name: array, ...}.

    ngspice writes, for each vector in the order given to wrdata, its scale and then its value:
    real data gives columns (x, v1, x, v2, ...), complex data (AC) gives (x, re1, im1, x, re2,
    im2, ...). Every scale column must equal the first, and the scale must rise strictly. A bench
    that writes fine time steps should `set numdgt=12` before wrdata, or neighbouring time
    points can print equal and the file is refused as non-monotonic.
    """
    names = list(names)
    if not names:
        raise ValueError("read_wrdata: no vector names given")
    if scale in names or len(set(names)) != len(names):
        raise ValueError(f"read_wrdata: repeated name among {scale!r} and {names}")
    per_vector = 3 if complex_values else 2
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise ValueError(f"read_wrdata: cannot read {path}: {e}") from e

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != per_vector * len(names):
            raise ValueError(f"read_wrdata: {path} line {number} has {len(fields)} columns, "
                             f"expected {per_vector * len(names)} for {len(names)} vectors")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as e:
            raise ValueError(f"read_wrdata: {path} line {number} is not numeric") from e
    if len(rows) < 2:
        raise ValueError(f"read_wrdata: {path} holds {len(rows)} rows, need at least 2")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"read_wrdata: {path} holds a non-finite value")
    # at a breakpoint ngspice may write two points closer than the file's 12 digits of time: the
    # same printed time and values within 1e-9 (relative): keep the first
    same_time = data[1:, 0] == data[:-1, 0]
    close = np.all(np.abs(data[1:, 1:] - data[:-1, 1:])
                   <= 1e-9 * np.maximum(1.0, np.abs(data[:-1, 1:])), axis=1)
    repeat = same_time & close
    data = data[np.concatenate(([True], ~repeat))]
    x = data[:, 0]
    for k in range(len(names)):
        if not np.array_equal(data[:, per_vector * k], x):
            raise ValueError(f"read_wrdata: {path}: scale column of {names[k]} differs")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"read_wrdata: {path}: the scale does not rise strictly")

    out = {scale: x}
    for k, name in enumerate(names):
        column = per_vector * k + 1
        if complex_values:
            out[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            out[name] = data[:, column]
    return out


def _check_signal(t, v, minimum=2):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("t and v must be 1-D arrays of the same length")
    if len(t) < minimum:
        raise ValueError(f"signal has {len(t)} samples, need at least {minimum}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("signal holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise strictly")
    return t, v


def _check_window(t, t_start, t_stop):
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t_start < t_stop):
        raise ValueError(f"window {t_start}..{t_stop} is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start}..{t_stop} lies outside the record "
                         f"{t[0]}..{t[-1]}")


def zero_crossings(t, v, edge):
    """Times where v crosses 0 on the given edge, linearly interpolated between samples.

    rising:  v[i] < 0 <= v[i+1];  falling: v[i] > 0 >= v[i+1];
    t_cross = t[i] + (0 - v[i]) (t[i+1] - t[i]) / (v[i+1] - v[i]).
    Returns an array, empty when v never crosses on that edge.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _check_signal(t, v)
    v0, v1 = v[:-1], v[1:]
    if edge == "rising":
        i = np.nonzero((v0 < 0) & (v1 >= 0))[0]
    else:
        i = np.nonzero((v0 > 0) & (v1 <= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _rising_in_window(t, v, t_start, t_stop, needed):
    t, v = _check_signal(t, v)
    _check_window(t, t_start, t_stop)
    tc = zero_crossings(t, v, "rising")
    tc = tc[(tc >= t_start) & (tc <= t_stop)]
    if len(tc) < needed:
        raise ValueError(f"{len(tc)} rising crossings in {t_start}..{t_stop}, "
                         f"need at least {needed}")
    return t, v, tc


def frequency(t, v, t_start, t_stop):
    """Frequency of v from its rising zero crossings inside [t_start, t_stop]:
    f = (n - 1) / (t_n - t_1), the mean period from the first to the last of n >= 3 crossings."""
    _, _, tc = _rising_in_window(t, v, t_start, t_stop, needed=3)
    return (len(tc) - 1) / (tc[-1] - tc[0])


def peak_swing(t, v, t_start, t_stop):
    """Differential peak amplitude in [t_start, t_stop]: the mean, over the whole cycles between
    consecutive rising crossings, of (max - min) / 2 of the samples in each cycle."""
    t, v, tc = _rising_in_window(t, v, t_start, t_stop, needed=2)
    halves = []
    for a, b in zip(tc[:-1], tc[1:]):
        cycle = v[(t >= a) & (t <= b)]
        if len(cycle) < 2:
            raise ValueError(f"cycle {a}..{b} holds fewer than 2 samples")
        halves.append((cycle.max() - cycle.min()) / 2)
    return float(np.mean(halves))


def envelope(t, v):
    """Per-half-cycle peak of |v| and its time: one point between each pair of consecutive
    zero crossings (either edge). Returns (t_peak, peak), both arrays of at least one point."""
    t, v = _check_signal(t, v)
    tc = np.sort(np.concatenate([zero_crossings(t, v, "rising"),
                                 zero_crossings(t, v, "falling")]))
    if len(tc) < 2:
        raise ValueError(f"{len(tc)} zero crossings, need at least 2 for one half cycle")
    t_peak, peak = [], []
    for a, b in zip(tc[:-1], tc[1:]):
        inside = np.nonzero((t >= a) & (t <= b))[0]
        if len(inside) == 0:
            continue
        k = inside[np.argmax(np.abs(v[inside]))]
        t_peak.append(t[k])
        peak.append(abs(v[k]))
    if not peak:
        raise ValueError("no half cycle holds a sample: the record is too coarse")
    return np.array(t_peak), np.array(peak)


def t90(t, v, t_from, settled_window):
    """Time from t_from until the envelope of v first reaches 90% of its settled value.

    settled = mean envelope over the last settled_window seconds of the record. The crossing of
    0.9 settled is interpolated linearly between the two envelope points around it (not before
    t_from).
    """
    t, v = _check_signal(t, v)
    if not (np.isfinite(settled_window) and settled_window > 0):
        raise ValueError(f"settled_window must be positive, not {settled_window}")
    if not (np.isfinite(t_from) and t[0] <= t_from < t[-1] - settled_window):
        raise ValueError(f"t_from {t_from} must lie in the record before the settled window")
    te, e = envelope(t, v)
    last = te >= t[-1] - settled_window
    if np.count_nonzero(last) < 2:
        raise ValueError("fewer than 2 envelope points in the settled window")
    target = 0.9 * np.mean(e[last])
    after = np.nonzero((te >= t_from) & (e >= target))[0]
    if len(after) == 0:
        raise ValueError("the envelope never reaches 90% of its settled value after t_from")
    k = after[0]
    if k == 0 or e[k - 1] >= target:
        t_cross = te[k]
    else:
        t_cross = te[k - 1] + (target - e[k - 1]) * (te[k] - te[k - 1]) / (e[k] - e[k - 1])
    return max(t_cross, t_from) - t_from
