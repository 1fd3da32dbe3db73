"""The per-code sweep's timing, its reading of swing and DEC, and the smallest clearing code."""
import numpy as np
import pytest

from pestrip.sweep_codes import CODES, code_end, code_start, read_sweep, smallest_clearing


def test_codes_follow_the_clock():
    assert code_start(31) == 0.0
    assert code_start(30) == pytest.approx(25e-9)     # a rising edge of TRIM_CLK (5 + 10k ns)
    assert code_start(0) == pytest.approx(325e-9)
    for c in range(31):
        assert code_end(c + 1) == pytest.approx(code_start(c))
        assert code_end(c) - code_start(c) == pytest.approx(10e-9)


def test_smallest_clearing():
    dec = [1 if c >= 17 else 0 for c in CODES]
    assert smallest_clearing(dec) == 17
    assert smallest_clearing([0] * 32) is None
    assert smallest_clearing([1] * 32) == 0


def _write(path, amp_of_code, dec_of_code, vdd=1.2):
    # 10 GHz sampled every 5 ps: the peaks fall on samples
    t = np.arange(0, code_end(0) + 1e-12, 5e-12)
    # the code in force at t: 31 before 25 ns, then one lower each 10 ns
    code = np.where(t < 25e-9, 31, 31 - ((t - 15e-9) // 10e-9).astype(int))
    code = np.clip(code, 0, 31)
    amp = np.array([amp_of_code(c) for c in code])
    pn = amp * np.sin(2 * np.pi * 10e9 * t)
    dec = np.array([dec_of_code(c) * vdd for c in code])
    with open(path, "w") as f:
        for ti, a, d in zip(t, pn, dec):
            f.write(f" {ti:.12e} {a:.12e} {ti:.12e} {d:.12e}\n")


def test_read_sweep_known_answer(tmp_path):
    _write(tmp_path / "sweep.txt", lambda c: 0.02 * c, lambda c: int(c >= 12))
    swing, dec = read_sweep(tmp_path, 1.2)
    for c, s, d in zip(CODES, swing, dec):
        assert s == pytest.approx(0.02 * c, rel=1e-3, abs=1e-4)
        assert d == int(c >= 12)


def test_read_sweep_refuses_a_middle_level(tmp_path):
    _write(tmp_path / "sweep.txt", lambda c: 0.5, lambda c: 0.5)
    with pytest.raises(ValueError):
        read_sweep(tmp_path, 1.2)


def test_read_sweep_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_sweep(tmp_path, 1.2)
