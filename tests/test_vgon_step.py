"""Known-answer tests for the word pair that vgon_step picks (pestrip.vgon_step_bench.pick)."""
import numpy as np
import pytest

from pestrip.vgon_step_bench import pick

G = np.array([2.0 ** b for b in range(14)])   # on-conductance doubling with the bit, as width


def freqs(pairs):
    f = np.full(1 << 14, 20e9)                # every other word far outside the band
    for w, fw in pairs:
        f[w] = fw
    return f


def test_msb_carry_upwards():
    f = freqs([(0x0001, 12.00e9), (0x1FFF, 12.05e9), (0x2000, 12.0501e9), (0x2001, 12.10e9)])
    wa, wb, share = pick(f, G)
    assert (wa, wb) == (0x1FFF, 0x2000)       # bit 13 turns on: the most width
    assert share == pytest.approx(G[13] / G.sum())


def test_msb_carry_downwards_in_frequency():
    # here the carry word lies below its neighbour: the change must still turn bit 13 on
    f = freqs([(0x2004, 12.00e9), (0x2000, 12.05e9), (0x1FFF, 12.0501e9), (0x0003, 12.10e9)])
    wa, wb, _ = pick(f, G)
    assert (wa, wb) == (0x1FFF, 0x2000)


def test_empty_band_fails():
    with pytest.raises(ValueError):
        pick(np.full(1 << 14, 20e9), G)
