"""Known-answer tests for pestrip.osc_params (the Verilog-A model's parameters) and the agree
bench's comparison."""
import numpy as np
import pytest

from pestrip import osc_params as op
from pestrip.agree_bench import errors_pct

L, C, R = 130e-12, 1.40e-12, 110.0           # a tank near 11.8 GHz
F0 = 1 / (2 * np.pi * np.sqrt(L * C))


def rlc_sweep(l=L, c=C, r=R, points=2251, lo=10e9, hi=14.5e9):
    f = np.linspace(lo, hi, points)
    w = 2 * np.pi * f
    return f, 1 / (1 / r + 1j * w * c + 1 / (1j * w * l))


# --- the tank -----------------------------------------------------------------------------------

def test_parallel_rlc_gives_back_l_c_r():
    f, z = rlc_sweep()
    t = op.tank_lcr(f, z)
    assert t.l == pytest.approx(L, rel=1e-6)
    assert t.c == pytest.approx(C, rel=1e-6)
    assert t.r_p == pytest.approx(R, rel=1e-6)
    assert t.f_res == pytest.approx(F0, rel=1e-7)
    assert t.q2 == pytest.approx(2 * np.pi * F0 * R * C, rel=2e-3)


def test_l_and_c_are_not_swapped_for_the_same_resonance():
    # the same resonance with C doubled and L halved: half the impedance level
    f, z = rlc_sweep(l=L / 2, c=2 * C)
    t = op.tank_lcr(f, z)
    assert t.c == pytest.approx(2 * C, rel=1e-6)
    assert t.l == pytest.approx(L / 2, rel=1e-6)
    assert t.f_res == pytest.approx(F0, rel=1e-7)


def test_tank_with_series_loss_in_the_inductor():
    # L with a series r: near w0 it is a parallel L' and R' = (r^2 + (w L)^2) / r
    r_s = 1.5
    f = np.linspace(10e9, 14.5e9, 2251)
    w = 2 * np.pi * f
    z = 1 / (1j * w * C + 1 / (r_s + 1j * w * L))
    t = op.tank_lcr(f, z)
    w_res = np.sqrt(1 / (L * C) - (r_s / L) ** 2)       # where Im Y = 0
    assert t.f_res == pytest.approx(w_res / (2 * np.pi), rel=1e-5)
    assert t.r_p == pytest.approx((r_s ** 2 + (w_res * L) ** 2) / r_s, rel=1e-3)


def test_running_tank_is_refused():
    # a net negative conductance: the tank's own loss can't be read
    f, z = rlc_sweep(r=-300.0)
    with pytest.raises(ValueError):
        op.tank_lcr(f, z)


def test_missing_or_garbled_ac_sweep_fails():
    f, z = rlc_sweep()
    with pytest.raises(ValueError):
        op.tank_lcr(f[:3], z[:3])                       # too short
    with pytest.raises(ValueError):
        op.tank_lcr(f, np.abs(z))                       # magnitude only
    bad = z.copy()
    bad[1000] = np.nan
    with pytest.raises(ValueError):
        op.tank_lcr(f, bad)
    with pytest.raises(ValueError):
        op.tank_lcr(f[::-1], z)                         # falling frequencies
    noisy = z * (1 + 0.3 * np.random.default_rng(1).standard_normal(len(z)))
    with pytest.raises(ValueError):
        op.tank_lcr(f, noisy)                           # not a tank near the peak
    f_lo, z_lo = rlc_sweep(lo=5e9, hi=11e9)             # resonance outside the sweep
    with pytest.raises(ValueError):
        op.tank_lcr(f_lo, z_lo)


# --- the cell's law -----------------------------------------------------------------------------

GM, I_TAIL = 28e-3, 6e-3
V = np.arange(-1.2, 1.2 + 1e-9, 0.005)


def currents(i_cell, i_sum):
    """The currents drawn from P and from N for a branch current i_cell (P to N) and a sum."""
    return i_sum / 2 + i_cell, i_sum / 2 - i_cell


def test_tanh_law_gives_back_gm_and_tail():
    i_cell = -(I_TAIL / 2) * np.tanh(GM * V / I_TAIL)
    c = op.cell_law(V, *currents(i_cell, np.full_like(V, I_TAIL)))
    assert c.gm == pytest.approx(GM, rel=1e-3)
    assert c.i_tail == pytest.approx(I_TAIL, rel=1e-9)
    # tanh lies between the shapes 2 and 3 of the model's law
    assert 2 < c.shape < 3
    assert c.rms_error < 0.03 * I_TAIL / 2


def test_model_law_gives_back_its_shape():
    for shape in (2.5, 4.0, 7.0):
        i_cell = op.law(V, GM, I_TAIL, shape)
        c = op.cell_law(V, *currents(i_cell, np.full_like(V, I_TAIL)))
        assert c.shape == pytest.approx(shape, rel=1e-3)
        assert c.gm == pytest.approx(GM, rel=1e-3)
        assert c.rms_error < 1e-4 * I_TAIL / 2


def test_law_sign_and_limit():
    # the law takes current from P to N against v (a negative conductance), slope -gm/2,
    # limited at -/+ I_tail/2
    assert op.law(1e-4, GM, I_TAIL, 4.0) == pytest.approx(-GM / 2 * 1e-4, rel=1e-4)
    assert op.law(5.0, GM, I_TAIL, 4.0) == pytest.approx(-I_TAIL / 2, rel=1e-4)
    assert op.law(-5.0, GM, I_TAIL, 4.0) == pytest.approx(I_TAIL / 2, rel=1e-4)


def test_swapped_p_and_n_currents_fail():
    # swapping P and N turns the cell into a positive conductance: refused, not fitted
    i_cell = -(I_TAIL / 2) * np.tanh(GM * V / I_TAIL)
    i_p, i_n = currents(i_cell, np.full_like(V, I_TAIL))
    with pytest.raises(ValueError):
        op.cell_law(V, i_n, i_p)


def test_missing_or_garbled_dc_sweep_fails():
    i_cell = -(I_TAIL / 2) * np.tanh(GM * V / I_TAIL)
    i_p, i_n = currents(i_cell, np.full_like(V, I_TAIL))
    with pytest.raises(ValueError):
        op.cell_law(V[:10], i_p[:10], i_n[:10])                     # too short
    with pytest.raises(ValueError):
        op.cell_law(V[V > 0.1], i_p[V > 0.1], i_n[V > 0.1])         # misses balance
    small = np.abs(V) < 0.1
    with pytest.raises(ValueError):
        op.cell_law(V[small], i_p[small], i_n[small])               # never limits
    bad = i_p.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError):
        op.cell_law(V, bad, i_n)
    with pytest.raises(ValueError):
        op.cell_law(V, i_p, i_n[:-1])
    with pytest.raises(ValueError):
        op.cell_law(V[::-1], i_p, i_n)
    with pytest.raises(ValueError):                                 # tail off
        op.cell_law(V, *currents(i_cell * 0, np.zeros_like(V)))
    noise = np.random.default_rng(2).standard_normal(len(V)) * I_TAIL
    with pytest.raises(ValueError):                                 # no limiting pair
        op.cell_law(V, *currents(i_cell + noise, np.full_like(V, I_TAIL)))


def test_describing_function_small_and_large_amplitude():
    # small amplitude: the slope gm/2; large: the square wave's fundamental, (4/pi)(I/2)/A
    assert op.law_g1(1e-5, GM, I_TAIL, 4.0) == pytest.approx(GM / 2, rel=1e-4)
    a = 50.0
    assert op.law_g1(a, GM, I_TAIL, 4.0) == pytest.approx(2 * I_TAIL / (np.pi * a), rel=2e-3)


def test_amplitude_balances_the_loss():
    r_p = 110.0
    a = op.law_amplitude(GM, I_TAIL, 4.0, r_p)
    assert op.law_g1(a, GM, I_TAIL, 4.0) == pytest.approx(1 / r_p, rel=1e-6)
    # strongly driven: near the square wave's (2/pi) I_tail R_p
    a_big = op.law_amplitude(10.0, I_TAIL, 4.0, r_p)
    assert a_big == pytest.approx(2 / np.pi * I_TAIL * r_p, rel=0.01)
    # more tail, more swing; a tank that the cell can't start is refused
    assert op.law_amplitude(GM, 2 * I_TAIL, 4.0, r_p) > a
    with pytest.raises(ValueError):
        op.law_amplitude(GM, I_TAIL, 4.0, 1 / GM)


# --- the driven admittance --------------------------------------------------------------------

def test_admittance_of_a_known_g_and_c():
    f = 11.7e9
    w = 2 * np.pi * f
    g, c = -8e-3, 25e-15
    t = np.sort(np.concatenate([np.arange(0, 1.5e-9, 0.25e-12),
                                np.random.default_rng(3).uniform(0, 1.5e-9, 500)]))
    t = np.unique(t)
    v = 0.4 * np.sin(w * t + 0.3)
    i = g * v + c * 0.4 * w * np.cos(w * t + 0.3) + 1e-3 * np.sin(3 * w * t)   # a 3rd harmonic
    g_fit, c_fit = op.admittance(t, v, i, f, 0.9e-9, 1.49e-9)
    assert g_fit == pytest.approx(g, rel=2e-3)
    assert c_fit == pytest.approx(c, rel=2e-3)
    # the sign of C follows the phase: a lagging current reads as a negative capacitance
    i_lag = g * v - c * 0.4 * w * np.cos(w * t + 0.3)
    assert op.admittance(t, v, i_lag, f, 0.9e-9, 1.49e-9)[1] == pytest.approx(-c, rel=2e-3)


def test_admittance_refuses_a_short_or_garbled_record():
    f = 11.7e9
    t = np.arange(0, 1.5e-9, 0.25e-12)
    v = np.sin(2 * np.pi * f * t)
    with pytest.raises(ValueError):
        op.admittance(t, v, v, f, 1.4e-9, 1.49e-9)              # under two periods
    with pytest.raises(ValueError):
        op.admittance(t, v, v, f, 0.5e-9, 2e-9)                 # beyond the record
    with pytest.raises(ValueError):
        op.admittance(t[::40], v[::40], v[::40], f, 0.5e-9, 1.4e-9)   # too coarse
    bad = v.copy()
    bad[5000] = np.inf
    with pytest.raises(ValueError):
        op.admittance(t, v, bad, f, 0.5e-9, 1.49e-9)


# --- the comparison ----------------------------------------------------------------------------

def test_errors_take_the_worse_word_in_either_order():
    f_tr = [11.50e9, 12.90e9]
    a_tr = [0.45, 0.64]
    f_model = [11.50e9 * 1.001, 12.90e9 * 0.996]
    a_model = [0.45 * 0.9, 0.64 * 1.05]
    f_err, a_err = errors_pct(f_model, f_tr, a_model, a_tr)
    assert f_err == pytest.approx(0.4, rel=1e-6)
    assert a_err == pytest.approx(10.0, rel=1e-6)
    f_err2, a_err2 = errors_pct(f_model[::-1], f_tr[::-1], a_model[::-1], a_tr[::-1])
    assert (f_err2, a_err2) == pytest.approx((f_err, a_err))
    # relative to the transistors, not to the model
    assert errors_pct([2.0], [1.0], [1.0], [1.0])[0] == pytest.approx(100.0)


def test_errors_refuse_a_missing_figure():
    with pytest.raises(ValueError):
        errors_pct([11.5e9], [11.5e9, 12.9e9], [0.4], [0.4, 0.6])
    with pytest.raises(ValueError):
        errors_pct([np.nan], [11.5e9], [0.4], [0.4])
    with pytest.raises(ValueError):
        errors_pct([11.5e9], [0.0], [0.4], [0.4])
    with pytest.raises(ValueError):
        errors_pct([], [], [], [])
