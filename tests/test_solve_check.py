"""Known-answer tests for the solve's error figure (pestrip.solve_check_bench.errors_ppm)."""
import numpy as np
import pytest

from pestrip.solve_check_bench import errors_ppm


def test_known_errors_and_sign_of_the_largest():
    ac = np.array([12e9, 12e9, 12e9, 12e9])
    solve = ac * (1 + np.array([10, -30, 0, 20]) * 1e-6)
    worst, rms = errors_ppm(solve, ac)
    assert worst == pytest.approx(30, rel=1e-6)
    assert rms == pytest.approx(np.sqrt((100 + 900 + 400) / 4), rel=1e-6)
    # the same in the other order: the largest is taken by magnitude, wherever it stands
    worst2, _ = errors_ppm(solve[::-1], ac[::-1])
    assert worst2 == pytest.approx(30, rel=1e-6)


def test_relative_to_ac_not_solve():
    worst, _ = errors_ppm([12.0012e9], [12e9])
    assert worst == pytest.approx(100, rel=1e-9)


@pytest.mark.parametrize("solve, ac", [([1e10, np.nan], [1e10, 1e10]), ([1e10], [1e10, 1e10]),
                                       ([], []), ([1e10], [-1.0])])
def test_garbled_input_fails(solve, ac):
    with pytest.raises(ValueError):
        errors_ppm(solve, ac)
