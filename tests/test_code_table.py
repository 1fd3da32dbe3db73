"""Each bit's frequency step over the words in a band."""
import numpy as np
import pytest

from pestrip.code_table import bit_steps
from pestrip.stripes import N_BITS


def test_binary_weights_give_their_steps():
    # a linear word: f = 10 GHz + word x 1 kHz, so bit b steps 2^b kHz wherever it is set
    f = 10e9 + np.arange(1 << N_BITS) * 1e3
    steps = bit_steps(f, f.min(), f.max())
    for b, (mean, lo, hi) in enumerate(steps):
        assert mean == pytest.approx(2 ** b * 1e3)
        assert lo == pytest.approx(2 ** b * 1e3) and hi == pytest.approx(2 ** b * 1e3)


def test_unequal_step_is_the_largest_and_band_limits_the_words():
    f = 10e9 + np.arange(1 << N_BITS) * 1e3
    f[1] = f[0] + 5e3
    assert bit_steps(f, f.min(), f.max())[0][2] == pytest.approx(5e3)
    # with words 0 and 1 both out of the band, their pair no longer counts
    band = (f[2] - 1.0, f.max())
    f[1] = f[0] - 5e3
    assert bit_steps(f, *band)[0][1] == pytest.approx(1e3)


def test_empty_band_fails():
    f = 10e9 + np.arange(1 << N_BITS) * 1e3
    with pytest.raises(ValueError):
        bit_steps(f, 1.0, 2.0)
