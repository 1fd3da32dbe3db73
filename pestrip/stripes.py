"""The switched-stripe inductor: its lumped coupled model and the linear network solve.

Sixteen stripes run in parallel from P to N; stripes 0 and 1 are always on, stripe 2+b is broken
at its electrical centre (a[b]-b[b]) by the PMOS switch of word bit b.  The stripes run side by
side, so most of each stripe's loop flux is the main loop's, L_m.  A switched stripe departs from
the main loop: it leaves out a part d_b of the main loop's flux (it runs inside the winding's
outer edge) and adds a path of its own, L_o,b (its run away from the main path, to its switch).
Each fixed stripe has its own path L_f.  The loop inductance matrix is

    M_ii = L_m - 2 d_i + L_o,i,    M_ij = L_m - d_i - d_j   (i != j),
    d = 0 and L_o = L_f for the fixed stripes,

which is positive definite exactly when sum_b d_b^2 / L_o,b < L_m (+ the fixed pair's share), i.e.
when the all-on word still has inductance left; `check_matrix` checks it.  In this form the
switched stripes do not tune each other: with the fixed pair's own paths and all resistances
neglected, stripe b carries i_b = I d_b / (L_o,b + Z_sw,b / jw) whatever else is on, and the
loop's inductance falls by d_b^2 / L_o,b when its switch closes.  So a bit's weight is
d_b^2 / L_o,b, set by where the stripe runs, and the words' frequencies are near sums of weights.
With the fixed pair's own paths, one bit alone removes (d_b + L_f/2)^2 / (L_o,b + L_f/2); those
paths and the stripes' resistance leave a small interaction between bits, which the solve keeps.

Every stripe has the same stated quality factor Q_s at the design
frequency f_q, so R_i = 2 pi f_q M_ii / Q_s at 27 C, and the resistance follows the top metal's
temperature coefficient (TopMetal2, 3800 ppm/K, from the SG13G2 process specification, section on
sheet-resistance temperature coefficients):

    R_i(T) = R_i(27 C) (1 + tc (T - 27))

With loop currents i and the switches' series impedances Z_sw (on: Ron; off: the switch's
capacitance across the break), every stripe sees the tank voltage V:

    V 1 = (diag(R + Z_sw) + j w M) i,     Y_L = 1^T (diag(R + Z_sw) + j w M)^-1 1

The tank adds the admittance of everything else on P-N, Y_C = G_C + j w C_T.  A word resonates
where Im(Y_L + Y_C) = 0, and its parallel loss resistance there is R_p = 1 / Re(Y_L + Y_C).

That loop form holds a switch only as a series element.  The drawn core also has capacitance
from each break to ground and to other bits' breaks, and P and N are not quite alike; the nodal
form (Network with BreakPorts) solves for the voltages of P, N and the 28 breaks instead: each
stripe is two halves, P side and N side, meeting at its centre (the centre tap, AC ground, for
the fixed pair; its break for the others), with branch impedance R/2 + j w M_h, M_h = M (x)
[[h, c h], [c h, h]] as the SPICE form below has it; the breaks carry the core's 28 x 28 matrix of
the word (each bit's 2 x 2 block on or off), P and N the tank's 2 x 2 block.  A unit current in at
P and out at N gives Z; the word resonates where Im(1 / Z) = 0, with R_p = 1 / Re(1 / Z).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

N_BITS = 14
N_FIXED = 2
N_STRIPES = N_FIXED + N_BITS
TC_TOPMETAL2 = 3800e-6  # 1/K, TopMetal2 sheet resistance, SG13G2 process specification


@dataclass
class StripeModel:
    """Stated parameters of the stripe inductor (inductances in H, at 27 C)."""

    l_main: float                   # L_m, the main loop's flux, linked by every stripe
    l_fixed: float                  # L_f, each fixed stripe's own path
    delta: np.ndarray               # d_b, the main flux that switched stripe b leaves out (bit 0..13)
    l_own: np.ndarray               # L_o,b, each switched stripe's own path (bit 0..13)
    q_stripe: float = 15.0          # Q_s of every stripe at f_q (skin and proximity included)
    f_q: float = 12e9               # frequency at which Q_s is stated
    tc: float = TC_TOPMETAL2        # 1/K

    def __post_init__(self):
        self.delta = np.asarray(self.delta, dtype=float)
        self.l_own = np.asarray(self.l_own, dtype=float)
        if self.delta.shape != (N_BITS,) or self.l_own.shape != (N_BITS,):
            raise ValueError(f"need {N_BITS} values of delta and of l_own")
        if self.l_main <= 0 or self.l_fixed <= 0 or np.any(self.l_own <= 0):
            raise ValueError("inductances must be positive")
        if np.any(self.delta < 0) or np.any(self.delta >= self.l_main):
            raise ValueError("delta must lie in 0..L_m")
        if self.q_stripe <= 0:
            raise ValueError("stripe Q must be positive")

    def matrix(self) -> np.ndarray:
        """Loop inductance matrix M (16 x 16), fixed stripes first."""
        d = np.concatenate([[0.0, 0.0], self.delta])
        m = self.l_main - d[:, None] - d[None, :]
        return m + np.diag(np.concatenate([[self.l_fixed, self.l_fixed], self.l_own]))

    @property
    def l_self(self) -> np.ndarray:
        return np.diag(self.matrix()).copy()

    def coupling(self) -> np.ndarray:
        """Coupling coefficients k_ij = M_ij / sqrt(M_ii M_jj)."""
        m = self.matrix()
        d = np.sqrt(np.diag(m))
        return m / np.outer(d, d)

    def resistance(self, temp_c: float) -> np.ndarray:
        r27 = 2 * np.pi * self.f_q * self.l_self / self.q_stripe
        return r27 * (1 + self.tc * (temp_c - 27.0))

    def r_tap(self, temp_c: float) -> float:
        """Resistance from the centre tap to P (or to N) at DC: the fixed stripes' halves in
        parallel, each half of its stripe's resistance.  The tail current comes in through it, so
        P and N sit below the tap by half the tail current times r_tap (the switched stripes
        carry no DC: both their ends sit at the same level)."""
        return float(1.0 / np.sum(2.0 / self.resistance(temp_c)[:N_FIXED]))


def check_matrix(m: np.ndarray) -> float:
    """Smallest eigenvalue of an inductance matrix; fails unless symmetric positive definite."""
    m = np.asarray(m, dtype=float)
    if m.ndim != 2 or m.shape[0] != m.shape[1] or not np.allclose(m, m.T):
        raise ValueError("inductance matrix must be square and symmetric")
    k = m / np.sqrt(np.outer(np.diag(m), np.diag(m)))
    off = k[~np.eye(len(k), dtype=bool)]
    if off.size and np.max(np.abs(off)) >= 1:
        raise ValueError("a coupling coefficient is not below 1 in magnitude")
    lam = float(np.min(np.linalg.eigvalsh(m)))
    if lam <= 0:
        raise ValueError(f"inductance matrix not positive definite (eigenvalue {lam:.3g})")
    return lam


@dataclass
class Switches:
    """Each bit's switch as admittances across its break, per state, at one corner.

    g_on, c_on: conductance and capacitance of the on switch (S, F); g_off, c_off: the off switch.
    Arrays of 14, bit 0 first, as ngspice gives them for the drawn switch sizes, at the design
    frequency.  Where the switches were also read at other frequencies (f_points, at least three,
    with g_on_points ... c_off_points of shape (points, 14)), a switch's admittance at any
    frequency comes from the parabola through them, as the tank's does: a switch whose leads or
    gate network carry series resistance (a drawn core's extraction) is not G + jwC at every
    frequency.
    """

    g_on: np.ndarray
    c_on: np.ndarray
    g_off: np.ndarray
    c_off: np.ndarray
    f_points: tuple = ()
    g_on_points: np.ndarray | None = None
    c_on_points: np.ndarray | None = None
    g_off_points: np.ndarray | None = None
    c_off_points: np.ndarray | None = None

    QUANTITIES = ("g_on", "c_on", "g_off", "c_off")

    def __post_init__(self):
        for name in self.QUANTITIES:
            v = np.asarray(getattr(self, name), dtype=float)
            if v.shape != (N_BITS,) or not np.all(np.isfinite(v)) or np.any(v < 0):
                raise ValueError(f"switch {name}: need {N_BITS} finite values >= 0")
            setattr(self, name, v)
        if np.any(self.g_on <= 0) or np.any(self.c_off <= 0):
            raise ValueError("an on switch needs conductance and an off switch capacitance")
        n = len(self.f_points)
        self._coeff = None
        if n:
            if n < 3:
                raise ValueError("switches: need at least three frequencies")
            self._coeff = {}
            x = np.asarray(self.f_points, dtype=float) / 1e9
            for name in self.QUANTITIES:
                v = getattr(self, name + "_points")
                v = None if v is None else np.asarray(v, dtype=float)
                if v is None or v.shape != (n, N_BITS) or not np.all(np.isfinite(v)) \
                        or np.any(v < 0):
                    raise ValueError(f"switch {name}: need {n} x {N_BITS} finite values >= 0")
                if name in ("g_on", "c_off") and np.any(v <= 0):
                    raise ValueError("an on switch needs conductance and an off switch "
                                     "capacitance at every frequency")
                setattr(self, name + "_points", v)
                self._coeff[name] = np.polyfit(x, v, 2)        # (3, 14): f^2, f, 1 in GHz

    def _at(self, name: str, f_ghz: np.ndarray) -> np.ndarray:
        if self._coeff is None:
            return np.broadcast_to(getattr(self, name), (len(f_ghz), N_BITS))
        a, b, c = self._coeff[name]
        f = f_ghz[:, None]
        return (a * f + b) * f + c

    def admittance(self, w) -> tuple[np.ndarray, np.ndarray]:
        """Every switch's admittance on and off at each angular frequency w: two complex arrays
        of shape (len(w), 14)."""
        w = np.atleast_1d(np.asarray(w, dtype=float))
        f_ghz = w / (2 * np.pi) / 1e9
        jw = 1j * w[:, None]
        y_on = self._at("g_on", f_ghz) + jw * self._at("c_on", f_ghz)
        y_off = self._at("g_off", f_ghz) + jw * self._at("c_off", f_ghz)
        return y_on, y_off

    def impedance(self, words: np.ndarray, w: float) -> np.ndarray:
        """Series impedance of each switched stripe's switch, shape (len(words), 14)."""
        on = word_bits(words).astype(bool)
        y_on, y_off = self.admittance(np.full(len(on), w))
        return 1.0 / np.where(on, y_on, y_off)


@dataclass
class Tank:
    """The rest of the tank across P-N: conductance and capacitance (from ngspice).

    g, c at the design frequency; where the tank was also read at other frequencies (f_points,
    with g_points and c_points, at least three), its admittance at any frequency comes from the
    parabola through them, since the gain cell's and the buffer's capacitance moves a little with
    frequency (0.06% from 11.4 to 12.8 GHz at typical: about 300 ppm of f across the range).
    """

    g: float
    c: float
    f_points: tuple = ()
    g_points: tuple = ()
    c_points: tuple = ()
    v_dc: float | None = None   # V: the DC level of P and N where c was read (None: not given)
    # [[Y_PP, Y_PN], [Y_NP, Y_NN]] at each of f_points (points, 2, 2), where P and N were driven
    # one at a time (None: only the differential g and c); the nodal solve takes it
    y_points: np.ndarray | None = None

    def __post_init__(self):
        if self.y_points is not None:
            self.y_points = np.asarray(self.y_points, dtype=complex)
            if self.y_points.shape != (len(self.f_points), 2, 2) or \
                    not np.all(np.isfinite(self.y_points)):
                raise ValueError("tank: the P-N block needs a finite 2 x 2 matrix at each point")
        n = len(self.f_points)
        if n and (n < 3 or len(self.g_points) != n or len(self.c_points) != n):
            raise ValueError("tank: need at least three frequencies, each with g and c")
        if n and not (np.all(np.isfinite(self.g_points)) and np.all(np.isfinite(self.c_points))
                      and np.all(np.asarray(self.c_points) > 0)):
            raise ValueError("tank: a point is missing, not finite or has no capacitance")
        if not (np.isfinite(self.g) and np.isfinite(self.c) and self.c > 0):
            raise ValueError("tank: g and c must be finite, c positive")

    def admittance(self, w) -> np.ndarray:
        w = np.asarray(w, dtype=float)
        if not self.f_points:
            return self.g + 1j * w * self.c
        x = np.asarray(self.f_points, float) / 1e9
        f = w / (2 * np.pi) / 1e9
        g = np.polyval(np.polyfit(x, np.asarray(self.g_points, float), 2), f)
        c = np.polyval(np.polyfit(x, np.asarray(self.c_points, float), 2), f)
        return g + 1j * w * c

    def block(self, w) -> np.ndarray:
        """The 2 x 2 P-N block at each angular frequency in w: shape (len(w), 2, 2)."""
        if self.y_points is None:
            raise ValueError("tank: no P-N block was read")
        w = np.atleast_1d(np.asarray(w, dtype=float))
        x = np.asarray(self.f_points, float) / 1e9
        coeff = np.polyfit(x, self.y_points.reshape(len(x), 4), 2)     # (3, 4)
        f = (w / (2 * np.pi) / 1e9)[:, None]
        return ((coeff[0] * f + coeff[1]) * f + coeff[2]).reshape(len(w), 2, 2)


@dataclass
class BreakPorts:
    """The switches' breaks as the stripes meet them (from ngspice, the drawn core's extraction).

    y_off, y_on: the admittance matrix of the 28 break nodes (a0..a13, then b0..b13) to AC ground
    with P and N held, all switches off and all on, shape (points, 28, 28), at f_points (at least
    three; a parabola between).  A word's matrix is y_off with, for each bit that is on, its own
    2 x 2 block (a_b, b_b) moved to y_on's: a switch's state changes its device, and the
    capacitance between different bits' breaks (the drawn leads') stays.
    """

    f_points: tuple
    y_off: np.ndarray
    y_on: np.ndarray

    def __post_init__(self):
        n = len(self.f_points)
        shape = (n, 2 * N_BITS, 2 * N_BITS)
        self.y_off = np.asarray(self.y_off, dtype=complex)
        self.y_on = np.asarray(self.y_on, dtype=complex)
        if n < 3 or self.y_off.shape != shape or self.y_on.shape != shape:
            raise ValueError(f"break ports: need at least three frequencies of {shape[1:]} matrices")
        if not (np.all(np.isfinite(self.y_off)) and np.all(np.isfinite(self.y_on))):
            raise ValueError("break ports: a value is not finite")
        x = np.asarray(self.f_points, dtype=float) / 1e9
        flat = lambda y: y.reshape(n, -1)
        self._c_off = np.polyfit(x, flat(self.y_off), 2).reshape(3, *shape[1:])
        delta = np.zeros_like(self.y_on)
        for b in range(N_BITS):
            ia = np.array([b, N_BITS + b])
            delta[:, ia[:, None], ia[None, :]] = (self.y_on - self.y_off)[:, ia[:, None], ia[None, :]]
        self._c_delta = np.polyfit(x, flat(delta), 2).reshape(3, *shape[1:])

    def matrix(self, words, w) -> np.ndarray:
        """Each word's break matrix at its angular frequency: shape (len(words), 28, 28)."""
        on = word_bits(words).astype(bool)
        f = (np.asarray(w, dtype=float) / (2 * np.pi) / 1e9)[:, None, None]
        y = (self._c_off[0] * f + self._c_off[1]) * f + self._c_off[2]
        d = (self._c_delta[0] * f + self._c_delta[1]) * f + self._c_delta[2]
        keep = np.concatenate([on, on], axis=1)                    # (n, 28): node's bit is on
        return y + d * (keep[:, :, None] & keep[:, None, :])


def word_bits(words) -> np.ndarray:
    words = np.atleast_1d(np.asarray(words))
    if words.dtype.kind not in "iu" or np.any(words < 0) or np.any(words >= 1 << N_BITS):
        raise ValueError("words must be integers in 0..16383")
    return (words[:, None] >> np.arange(N_BITS)[None, :]) & 1


@dataclass
class Network:
    model: StripeModel
    switches: Switches
    tank: Tank
    temp_c: float = 27.0
    breaks: BreakPorts | None = None
    _m: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        check_matrix(self.model.matrix())
        self._m = self.model.matrix()
        self._r = self.model.resistance(self.temp_c)
        # The stripes' halves (P side, N side, meeting at the centre tap or a break), as the SPICE
        # form has them: inductance M (x) [[h, c h], [c h, h]], resistance half a stripe's each;
        # branch 2i is stripe i's P half (P to its middle), 2i + 1 its N half (middle to N).
        h = 1.0 / (2.0 * (1.0 + K_HALVES))
        self._mh = np.kron(self._m, np.array([[h, K_HALVES * h], [K_HALVES * h, h]]))
        self._rh = np.repeat(self._r / 2.0, 2)
        # Incidence of the halves on the nodes P, N, a0..a13, b0..b13 (the centre tap is ground).
        inc = np.zeros((2 + 2 * N_BITS, 2 * N_STRIPES))
        for i in range(N_STRIPES):
            inc[0, 2 * i] = 1.0
            inc[1, 2 * i + 1] = -1.0
            if i >= N_FIXED:
                inc[2 + i - N_FIXED, 2 * i] = -1.0
                inc[2 + N_BITS + i - N_FIXED, 2 * i + 1] = 1.0
        self._inc = inc

    def admittance(self, words, w) -> np.ndarray:
        """Tank admittance across P-N of each word at angular frequency w (scalar or per word):
        Y_L + Y_C with a series admittance per switch, or, given the break ports, the nodal
        solve of the stripes' halves, the breaks' matrix and the tank (nodal_admittance)."""
        words = np.atleast_1d(np.asarray(words))
        w = np.broadcast_to(np.asarray(w, dtype=float), words.shape)
        if self.breaks is not None:
            return self.nodal_admittance(words, w)
        bits = word_bits(words).astype(bool)
        y_on, y_off = self.switches.admittance(w)
        zsw = 1.0 / np.where(bits, y_on, y_off)
        z = np.zeros((len(words), N_STRIPES, N_STRIPES), dtype=complex)
        z += 1j * w[:, None, None] * self._m[None, :, :]
        idx = np.arange(N_STRIPES)
        z[:, idx, idx] += self._r[None, :]
        z[:, idx[N_FIXED:], idx[N_FIXED:]] += zsw
        ones = np.ones((len(words), N_STRIPES, 1), dtype=complex)
        y_l = np.linalg.solve(z, ones)[:, :, 0].sum(axis=1)
        return y_l + self.tank.admittance(w)

    def nodal_admittance(self, words, w, chunk: int = 2048) -> np.ndarray:
        """1 / Z across P-N: the 32 halves (branch impedance R_h + jw M_h) between P, N and the
        28 breaks, the breaks' matrix of each word and the tank's 2 x 2 block at P and N; a unit
        current in at P and out at N, as the AC bench drives the same tank."""
        out = np.empty(len(words), dtype=complex)
        inc = self._inc
        n_nodes = inc.shape[0]
        for lo in range(0, len(words), chunk):
            wd, ww = words[lo:lo + chunk], w[lo:lo + chunk]
            zh = 1j * ww[:, None, None] * self._mh[None] + np.diag(self._rh)[None]
            y = inc[None] @ np.linalg.solve(zh, np.broadcast_to(inc.T, (len(wd), *inc.T.shape)))
            y = y.astype(complex)
            y[:, 2:, 2:] += self.breaks.matrix(wd, ww)
            y[:, :2, :2] += self.tank.block(ww)
            j = np.zeros((len(wd), n_nodes, 1), dtype=complex)
            j[:, 0, 0], j[:, 1, 0] = 1.0, -1.0
            v = np.linalg.solve(y, j)[:, :, 0]
            out[lo:lo + chunk] = 1.0 / (v[:, 0] - v[:, 1])
        return out

    def resonance(self, words, f_guess=12e9, iterations=30, tol=1e-12):
        """Resonant frequency (Hz) and R_p (ohm) of each word, by Newton's method on Im(Y)."""
        words = np.atleast_1d(np.asarray(words))
        w = np.full(len(words), 2 * np.pi * f_guess)
        for _ in range(iterations):
            dw = w * 1e-6
            b0 = self.admittance(words, w).imag
            b1 = self.admittance(words, w + dw).imag
            slope = (b1 - b0) / dw
            if np.any(slope <= 0):
                raise ValueError("susceptance does not rise with frequency near resonance")
            step = -b0 / slope
            step = np.clip(step, -0.1 * w, 0.1 * w)
            w = w + step
            if np.max(np.abs(step / w)) < tol:
                break
        else:
            raise ValueError("resonance search did not converge")
        y = self.admittance(words, w)
        return w / (2 * np.pi), 1.0 / y.real


# --- The SPICE form of the model -------------------------------------------------------------
# Each stripe is two half-inductors in series, P-side and N-side, meeting at its electrical
# centre: the centre tap CT for the fixed stripes, the switch's break a[b] / b[b] for the others.
# The halves' inductance matrix is M (x) [[h, c h], [c h, h]] with h = 1 / (2 (1 + c)): positive
# definite whenever M is and |c| < 1, and each stripe's loop (P half + N half) is M again.
# c, the coupling of a stripe's two halves, acts only on the common mode.
K_HALVES = 0.2


def half_names(i: int) -> tuple[str, str]:
    return (f"LP{i}", f"LN{i}")


def spice_text(model: StripeModel, source: str) -> str:
    m = model.matrix()
    check_matrix(m)
    h = 1.0 / (2.0 * (1.0 + K_HALVES))
    k = model.coupling()
    r27 = model.resistance(27.0)
    lines = [
        f"* stripe_inductor: the switched-stripe inductor's lumped coupled model.",
        f"* GENERATED by {source}; do not edit. Rerun it to change the model.",
        f"* Stated: L_m = {model.l_main*1e12:.3f} pH, L_f = {model.l_fixed*1e12:.3f} pH,",
        f"* stripe Q_s = {model.q_stripe:g} at {model.f_q/1e9:g} GHz, resistance tc1 = {model.tc:g} /K",
        "* (TopMetal2, SG13G2 process specification), halves coupled with c = "
        f"{K_HALVES:g}.",
        "* Stripe: loop L_S (pH), R at 27 C (ohm), main flux left out d (pH), own path L_o (pH)",
    ]
    names = ["fixed0", "fixed1"] + [f"bit{b}" for b in range(N_BITS)]
    for i, nm in enumerate(names):
        extra = "" if i < N_FIXED else (f", d {model.delta[i-N_FIXED]*1e12:.4f}, "
                                       f"L_o {model.l_own[i-N_FIXED]*1e12:.3f}")
        lines.append(f"*   {nm}: L_S {m[i, i]*1e12:.3f}, R {r27[i]:.4f}{extra}")
    kk = k[~np.eye(N_STRIPES, dtype=bool)]
    lines.append(f"* Coupling between stripes k_ij from {kk.min():.4f} to {kk.max():.4f}; "
                 f"smallest eigenvalue of M {np.linalg.eigvalsh(m).min()*1e12:.4f} pH.")
    ports = " ".join([f"a{b}" for b in reversed(range(N_BITS))] +
                     [f"b{b}" for b in reversed(range(N_BITS))])
    lines.append(f".subckt stripe_inductor P N CT {ports}")
    for i in range(N_STRIPES):
        lp, ln = half_names(i)
        lh = h * m[i, i]
        if i < N_FIXED:
            mid_p = mid_n = "CT"
        else:
            mid_p, mid_n = f"a{i-N_FIXED}", f"b{i-N_FIXED}"
        lines.append(f"R{lp} P {lp}_r {r27[i]/2:.6g} tc1={model.tc:g}")
        lines.append(f"{lp} {lp}_r {mid_p} {lh:.6g}")
        lines.append(f"{ln} {mid_n} {ln}_r {lh:.6g}")
        lines.append(f"R{ln} {ln}_r N {r27[i]/2:.6g} tc1={model.tc:g}")
    n = 0
    inds = [(i, s) for i in range(N_STRIPES) for s in range(2)]
    for x in range(len(inds)):
        for y in range(x + 1, len(inds)):
            (i, s), (j, t) = inds[x], inds[y]
            kv = (1.0 if i != j else 0.0) * k[i, j] if s == t else K_HALVES * (k[i, j] if i != j else 1.0)
            if s == t and i == j:
                continue
            n += 1
            lines.append(f"K{n} {half_names(i)[s]} {half_names(j)[t]} {kv:.6f}")
    lines.append(".ends stripe_inductor")
    return "\n".join(lines) + "\n"
