"""Leeson's law and the figure of merit in the bench pn, on known answers."""
import math

import pytest

from pestrip.pn_bench import fom, leeson


def test_leeson_known_answer():
    # 12 GHz, Q 10, R_p 100 ohm, F 2, 27 C, 0.4 V peak, 1 MHz:
    # P_s = 0.16 / 200 = 0.8 mW; 2 F k T / P_s = 2.0723e-17; (12e9 / 2e7)^2 = 360000
    expect = 10 * math.log10(2 * 2 * 1.380649e-23 * 300.15 / 8e-4 * (1 + 360000))
    assert leeson(12e9, 10, 100, 2, 27.0, v0=0.4, df=1e6) == pytest.approx(expect, abs=1e-9)
    assert expect == pytest.approx(-111.27, abs=0.01)


def test_leeson_scales():
    base = leeson(12e9, 10, 100, 2, 27.0)
    assert leeson(12e9, 10, 100, 4, 27.0) - base == pytest.approx(3.0103, abs=1e-3)   # F x 2
    assert leeson(12e9, 20, 100, 2, 27.0) - base == pytest.approx(-6.02, abs=0.01)    # Q x 2
    assert leeson(12e9, 10, 100, 2, 27.0, v0=0.8) - base == pytest.approx(-6.0206, abs=1e-3)


def test_leeson_refuses_nonsense():
    with pytest.raises(ValueError):
        leeson(12e9, 0, 100, 2, 27.0)
    with pytest.raises(ValueError):
        leeson(12e9, 10, -5, 2, 27.0)


def test_fom_known_answer():
    # -L + 20 log(12e9 / 1e6) - 10 log(7.2 mW / 1 mW)
    assert fom(-111.27, 12e9, 7.2e-3) == pytest.approx(111.27 + 81.5836 - 8.5733, abs=1e-3)
    with pytest.raises(ValueError):
        fom(-111.0, 12e9, 0.0)
