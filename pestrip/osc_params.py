"""Parameters of the oscillator's Verilog-A model (model/pestrip_osc.va) from block simulations.

tank_lcr: L, C and R_p of a tank from its AC sweep (the gain cell idle).  Near resonance a parallel
L, C, G has Im Y = wC - 1/(wL), so w Im Y is a line in w^2 with slope C and intercept -1/L; the
line is fitted over +/- span around the peak of |Z| (pestrip.q2), the resonance is where it crosses
zero (where a frequency-independent negative conductance would make the tank oscillate), and
R_p = 1 / Re Y there.

cell_law: gm, I_tail and shape of the gain cell's limiting law from a DC sweep of the
differential voltage v = V(P) - V(N), with the currents that the cell draws from P and from N:
  i_cell(v) = (i_P - i_N) / 2, the current from P to N;  I_tail = i_P + i_N at v = 0;
  gm = -2 di_cell/dv at v = 0 (an odd-and-even cubic through the points within GM_SPAN of zero);
  shape: least squares of law(v) against i_cell(v) over the whole sweep, gm and I_tail held.

law, law_g1, law_amplitude: the model's law, its describing function (the fundamental current
over the amplitude for v = A cos wt) and the amplitude at which it balances the tank's loss.

fundamental, admittance: the fundamental phasor of a periodic record and the admittance I/V of a
driven block, from whole periods at the drive's frequency.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .q2 import resonance_q2

GM_SPAN = 0.02          # V: the slope at balance from the points with |v| <= 20 mV
SHAPES = (1.2, 12.0)    # the range that the shape is searched in


@dataclass(frozen=True)
class TankLCR:
    l: float        # H
    c: float        # F
    r_p: float      # ohm
    f_res: float    # Hz, where Im Y = 0 on the fitted line: 1 / (2 pi sqrt(L C))
    f_peak: float   # Hz, the peak of |Z| (pestrip.q2)
    q2: float       # (w/2)|dZ/dw|/|Z| at the peak (pestrip.q2)


@dataclass(frozen=True)
class CellLaw:
    gm: float       # S
    i_tail: float   # A
    shape: float
    rms_error: float  # A, of the fitted law against the sweep


def tank_lcr(f, z, span: float = 0.02) -> TankLCR:
    """L, C, R_p from an AC sweep z(f) of a tank with positive loss (the gain cell idle)."""
    f = np.asarray(f, dtype=float)
    f_peak, q2 = resonance_q2(f, z)          # checks the sweep and finds the peak
    y = 1 / np.asarray(z, dtype=complex)
    near = np.abs(f / f_peak - 1) <= span
    if np.count_nonzero(near) < 5:
        raise ValueError(f"{np.count_nonzero(near)} points within {span:.1%} of the peak, need 5")
    w_ref = 2 * np.pi * f_peak
    x = (f[near] / f_peak) ** 2
    u = (f[near] / f_peak) * y[near].imag          # = (w / w_ref) Im Y = C w_ref x - 1/(L w_ref)
    (slope, intercept), *_ = np.linalg.lstsq(np.vstack([x, np.ones_like(x)]).T, u, rcond=None)
    residual = u - (slope * x + intercept)
    if np.sqrt(np.mean(residual ** 2)) > 0.01 * np.ptp(u):
        raise ValueError("Im Y is not a line in w^2 near the resonance: not a parallel tank")
    c = slope / w_ref
    l = -1 / (intercept * w_ref)
    if not (c > 0 and l > 0):
        raise ValueError(f"fitted C = {c:.4g} F, L = {l:.4g} H: not a tank")
    f_res = 1 / (2 * np.pi * np.sqrt(l * c))
    if abs(f_res / f_peak - 1) > span:
        raise ValueError(f"Im Y crosses zero at {f_res:.6g} Hz, away from the peak {f_peak:.6g}")
    g = float(np.interp(f_res, f, y.real))
    if not g > 0:
        raise ValueError(f"Re Y = {g:.4g} S at resonance: the tank has no loss (cell running?)")
    return TankLCR(float(l), float(c), 1 / g, float(f_res), f_peak, q2)


def law(v, gm: float, i_tail: float, shape: float):
    """The model's gain-cell current from P to N (A) at v = V(P) - V(N), as model/pestrip_osc.va."""
    x = gm * np.asarray(v, dtype=float) / i_tail
    return -0.5 * i_tail * x / (1 + np.abs(x) ** shape) ** (1 / shape)


def _check_sweep(v, i_p, i_n):
    v, i_p, i_n = (np.asarray(a, dtype=float) for a in (v, i_p, i_n))
    if v.ndim != 1 or i_p.shape != v.shape or i_n.shape != v.shape:
        raise ValueError("v, i_P and i_N must be 1-D arrays of the same length")
    if len(v) < 21:
        raise ValueError(f"the sweep has {len(v)} points, need at least 21")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i_p)) and np.all(np.isfinite(i_n))):
        raise ValueError("the sweep holds a non-finite value")
    if np.any(np.diff(v) <= 0):
        raise ValueError("the swept voltage does not rise strictly")
    if not (v[0] < -GM_SPAN and v[-1] > GM_SPAN):
        raise ValueError(f"the sweep {v[0]:g}..{v[-1]:g} V does not straddle zero")
    return v, i_p, i_n


def cell_law(v, i_p, i_n) -> CellLaw:
    """gm, I_tail and shape from the DC sweep (see the module's text).  Fails unless the cell has
    a negative conductance at balance, the sweep reaches well into limiting (|gm v / I_tail| of
    3 at both ends), and the law fits within 10% of I_tail / 2 (RMS)."""
    v, i_p, i_n = _check_sweep(v, i_p, i_n)
    i_cell = (i_p - i_n) / 2
    i_tail = float(np.interp(0.0, v, i_p + i_n))
    if not i_tail > 0:
        raise ValueError(f"tail current {i_tail:.4g} A at balance: the cell is off")
    near = np.abs(v) <= GM_SPAN
    if np.count_nonzero(v[near] < 0) < 2 or np.count_nonzero(v[near] > 0) < 2:
        raise ValueError(f"fewer than 2 points on each side within {GM_SPAN} V of balance")
    slope = np.polyfit(v[near], i_cell[near], 3)[2]      # the cubic's linear term
    gm = -2 * float(slope)
    if not gm > 0:
        raise ValueError(f"di/dv = {slope:.4g} S at balance: no negative conductance")
    reach = gm * min(-v[0], v[-1]) / i_tail
    if reach < 3:
        raise ValueError(f"the sweep reaches |gm v / I_tail| = {reach:.3g}, need 3 (limiting)")

    def rms(shape: float) -> float:
        return float(np.sqrt(np.mean((law(v, gm, i_tail, shape) - i_cell) ** 2)))

    grid = np.linspace(*SHAPES, 217)
    errors = np.array([rms(s) for s in grid])
    k = int(np.argmin(errors))
    if k == 0 or k == len(grid) - 1:
        raise ValueError(f"the best shape lies at the end of {SHAPES}: not this law")
    lo, hi = grid[k - 1], grid[k + 1]
    for _ in range(60):                                    # golden section inside the bracket
        a = hi - 0.618034 * (hi - lo)
        b = lo + 0.618034 * (hi - lo)
        if rms(a) < rms(b):
            hi = b
        else:
            lo = a
    shape = (lo + hi) / 2
    err = rms(shape)
    if err > 0.1 * i_tail / 2:
        raise ValueError(f"the law misses the sweep by {err:.3g} A RMS: not a limiting pair")
    return CellLaw(gm, i_tail, float(shape), err)


def law_g1(a: float, gm: float, i_tail: float, shape: float, points: int = 2048) -> float:
    """The law's describing function at amplitude a: -I_1 / a for v = a cos(theta), with I_1 the
    fundamental (cos) part of law(v): (2/pi) integral_0^pi law(a cos t) cos t dt.  Positive for a
    negative conductance (the current it gives to the tank over the voltage)."""
    if not a > 0:
        raise ValueError("amplitude must be positive")
    t = (np.arange(points) + 0.5) * np.pi / points             # midpoints: exact for periodic
    i1 = 2 / np.pi * np.sum(law(a * np.cos(t), gm, i_tail, shape) * np.cos(t)) * np.pi / points
    return -i1 / a


def law_amplitude(gm: float, i_tail: float, shape: float, r_p: float) -> float:
    """The amplitude (V, peak of V(P) - V(N)) at which the law's describing function equals the
    tank's loss 1 / R_p.  Fails when gm / 2 <= 1 / R_p: the model would not start."""
    if not gm / 2 > 1 / r_p:
        raise ValueError(f"gm/2 = {gm / 2:.4g} S does not exceed 1/R_p = {1 / r_p:.4g} S")
    lo, hi = 1e-6, 1.0
    while law_g1(hi, gm, i_tail, shape) > 1 / r_p:
        hi *= 2
        if hi > 100:
            raise ValueError("no amplitude balances the loss")
    for _ in range(80):                                    # law_g1 falls with amplitude
        mid = (lo + hi) / 2
        if law_g1(mid, gm, i_tail, shape) > 1 / r_p:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def fundamental(t, x, f: float, t_start: float, t_stop: float, per_period: int = 256) -> complex:
    """The phasor X of the component X e^{j w t} + conj of x at frequency f (so x = |X| cos(...)
    has |X| its amplitude), from the whole periods that end at t_stop and start no earlier than
    t_start; x is interpolated linearly onto per_period points a period (which scales every
    phasor at f alike, so ratios of phasors are not changed)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.shape != t.shape or len(t) < 2:
        raise ValueError("t and x must be 1-D arrays of the same length (2 or more)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("the record holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise strictly")
    if not (f > 0 and t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(f"window {t_start}..{t_stop} s is empty or outside the record")
    periods = int(np.floor((t_stop - t_start) * f + 1e-9))
    if periods < 2:
        raise ValueError(f"the window holds {periods} whole periods, need 2")
    n = periods * per_period
    grid = t_stop - periods / f + np.arange(n) / (per_period * f)
    if np.max(np.diff(t[(t >= grid[0]) & (t <= t_stop)]), initial=0) > 1 / (16 * f):
        raise ValueError("the record's time step exceeds a sixteenth of a period")
    xs = np.interp(grid, t, x)
    return complex(2 / n * np.sum(xs * np.exp(-2j * np.pi * f * grid)))


def admittance(t, v, i, f: float, t_start: float, t_stop: float) -> tuple[float, float]:
    """(G, C) of a block driven at frequency f: Y = I_1 / V_1 of its current i into the block
    and its voltage v, over the whole periods in the window; G = Re Y, C = Im Y / w."""
    vf = fundamental(t, v, f, t_start, t_stop)
    if abs(vf) == 0:
        raise ValueError("the drive has no component at f")
    y = fundamental(t, i, f, t_start, t_stop) / vf
    return float(y.real), float(y.imag / (2 * np.pi * f))
