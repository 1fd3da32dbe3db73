"""Known-answer tests for phase kick and frequency settling (pestrip.phase)."""
import numpy as np
import pytest

from pestrip.phase import crossings, kick, period_means, settle_time

F0 = 12e9
DT = 1e-12


def record(phase_fn, t_end=20e-9):
    t = np.arange(0, t_end, DT)
    return t, np.sin(phase_fn(t))


def test_pure_frequency_step_gives_no_kick():
    f1 = F0 * (1 + 50e-6)
    ts = 10e-9
    ph = lambda t: 2 * np.pi * np.where(t < ts, F0 * t, F0 * ts + f1 * (t - ts))
    tc = crossings(*record(ph))
    k = kick(tc, ts, (5e-9, ts), (ts, 19e-9))
    assert abs(k) < 0.5e-3


@pytest.mark.parametrize("size", [0.02, -0.05])
def test_known_phase_step_is_read_with_its_sign(size):
    ts = 10e-9
    ph = lambda t: 2 * np.pi * F0 * t + np.where(t < ts, 0.0, size)
    tc = crossings(*record(ph))
    assert kick(tc, ts, (5e-9, ts - 0.2e-9), (ts + 0.2e-9, 19e-9)) == pytest.approx(size, abs=0.5e-3)


def test_decaying_frequency_error_kick_is_its_integral():
    # frequency error 200 ppm decaying with tau = 1 ns: phase integral 2 pi F0 200e-6 tau
    ts, tau, e = 10e-9, 1e-9, 200e-6
    ph = lambda t: 2 * np.pi * F0 * (t + np.where(t < ts, 0, e * tau * (1 - np.exp(-(t - ts) / tau))))
    tc = crossings(*record(ph, 25e-9))
    want = 2 * np.pi * F0 * e * tau
    assert kick(tc, ts, (5e-9, ts), (ts + 8e-9, 24e-9)) == pytest.approx(want, rel=0.02)


def test_settle_time_of_a_decaying_error():
    # error 200 ppm * exp(-t/1ns) falls below 10 ppm at ln(20) ns = 3.0 ns after the step;
    # a 1 ns window starting at t averages it, so the last bad window starts a little later
    ts, tau, e = 10e-9, 1e-9, 200e-6
    ph = lambda t: 2 * np.pi * F0 * (t + np.where(t < ts, 0, e * tau * (1 - np.exp(-(t - ts) / tau))))
    tc = crossings(*record(ph, 25e-9))
    s = settle_time(tc, ts, F0, 10, 1e-9, 25e-9)
    assert 3.0e-9 < s < 4.6e-9
    # a steady record settles at once, and a wrong final frequency never does
    assert settle_time(tc, 18e-9, F0, 10, 1e-9, 25e-9) == 0.0
    assert settle_time(tc, 18e-9, F0 * (1 + 100e-6), 10, 1e-9, 25e-9) > 5e-9


def test_windows_in_wrong_order_or_empty_fail():
    ph = lambda t: 2 * np.pi * F0 * t
    tc = crossings(*record(ph))
    with pytest.raises(ValueError):
        kick(tc, 10e-9, (11e-9, 12e-9), (12e-9, 19e-9))
    with pytest.raises(ValueError):
        kick(tc, 10e-9, (5e-9, 5.1e-9), (11e-9, 19e-9))
    with pytest.raises(ValueError):
        crossings(np.arange(10) * 1e-12, np.ones(10))


def test_period_means_drop_the_oscillation_ripple_and_keep_a_step():
    # VGON-like: 0.27 V, a 24 GHz ripple of 1.5 mV (twice the tank frequency) and a 5 mV step
    # inside a period (at ts)
    ts = 10.03e-9
    t, s = record(lambda t: 2 * np.pi * F0 * t)
    v = 0.27 + 1.5e-3 * np.sin(2 * np.pi * 2 * F0 * t + 0.3) + np.where(t >= ts, 5e-3, 0.0)
    tc = crossings(t, s)
    start, stop, mean = period_means(t, v, tc)
    assert np.all(stop > start) and len(mean) == len(tc) - 1
    before, after = stop <= ts, start >= ts
    assert np.max(np.abs(mean[before] - 0.27)) < 2e-5
    assert np.max(np.abs(mean[after] - 0.275)) < 2e-5
    # the period that holds the step averages the two levels by the time spent at each
    i = np.flatnonzero((start < ts) & (stop > ts))[0]
    share = (stop[i] - ts) / (stop[i] - start[i])
    assert mean[i] == pytest.approx(0.27 + 5e-3 * share, abs=5e-5)   # the step falls between samples


def test_period_means_need_crossings_inside_the_record():
    t = np.arange(0, 1e-9, DT)
    with pytest.raises(ValueError):
        period_means(t, np.ones_like(t), np.array([0.5e-9]))
    with pytest.raises(ValueError):
        period_means(t, np.ones_like(t), np.array([0.2e-9, 2e-9]))
