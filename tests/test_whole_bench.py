"""Known-answer tests for the whole bench's start-up reading and word order."""
import numpy as np
import pytest

from pestrip.whole_bench import ALL_OFF, ALL_ON, T_EN, WINDOWS, names, start_up

F = 12e9
DT = 1e-12


def record(tau=0.5e-9, kick=1e-3, settled=0.45, later=0.6, t_stop=63e-9):
    """EN at T_EN: a kick that grows as e^(t/tau) up to `settled`; after the first word change the
    swing moves to `later` (another word), which the start-up reading must not see."""
    t = np.arange(0.0, t_stop, DT)
    grow = np.minimum(kick * np.exp(np.clip(t - T_EN, 0, None) / tau), settled)
    amplitude = np.where(t < T_EN, 1e-6, grow)
    amplitude = np.where(t > WINDOWS[0][1], later, amplitude)
    return t, amplitude * np.sin(2 * np.pi * F * t)


def test_t90_of_exponential_growth_from_the_kick():
    tau, kick, settled = 0.6e-9, 1e-3, 0.45
    t, v = record(tau, kick, settled)
    got = start_up(t, v)
    assert got["t90_ns"] == pytest.approx(tau * np.log(0.9 * settled / kick) * 1e9, rel=0.02)
    # the largest |v| in the 0.2 ns after EN: the kick, grown by e^(0.2 ns / tau)
    assert got["start_imbalance_mv"] == pytest.approx(kick * np.exp(0.2e-9 / tau) * 1e3, rel=0.05)


def test_t90_reads_the_first_word_only():
    # the later words swing 0.2 or 1.0 V: 90% of either would move t90 by about tau ln(2)
    a = start_up(*record(later=0.2))["t90_ns"]
    b = start_up(*record(later=1.0))["t90_ns"]
    assert a == pytest.approx(b, rel=1e-6)


def test_a_slower_start_reads_longer():
    fast = start_up(*record(tau=0.4e-9))["t90_ns"]
    slow = start_up(*record(tau=0.8e-9))["t90_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_no_start_fails():
    t = np.arange(0.0, 63e-9, DT)
    with pytest.raises(ValueError):
        start_up(t, np.zeros_like(t))
    with pytest.raises(ValueError):      # a record that ends before EN
        start_up(t[t < 1e-9], np.zeros(np.count_nonzero(t < 1e-9)))


def test_window_names_follow_the_first_word():
    assert names(ALL_OFF)[:2] == ("off", "on")
    assert names(ALL_ON)[:2] == ("on", "off")
    assert names(ALL_OFF)[2:] == names(ALL_ON)[2:] == ("rp_low", "rp_high")
