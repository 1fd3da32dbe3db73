"""Reading the switch and tank decks' files (pestrip.characterise), on files that ngspice wrote in
a solve_check run at slow_hot (tests/cases/characterise_slow_hot, see tests/cases/README.md)."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from pestrip.characterise import F_POINTS, switches_from, tank_from
from pestrip.stripes import N_BITS

CASE = Path(__file__).parent / "cases/characterise_slow_hot"
VDD = 1.08
V_DC = 1.079232450852   # printed by the same run's tank deck


def raw(name):
    """The file's rows as floats, read here without pestrip.wave."""
    return [[float(x) for x in line.split()] for line in (CASE / name).read_text().splitlines()
            if line.strip()]


def test_switches_at_each_point_are_the_files_values():
    s = switches_from(CASE)
    for state in ("on", "off"):
        rows = raw(f"switches_{state}.txt")
        assert [r[0] for r in rows] == list(F_POINTS)
        for k, row in enumerate(rows):
            w = 2 * np.pi * row[0]
            g = np.array([row[3 * b + 1] for b in range(N_BITS)])
            c = np.array([row[3 * b + 2] for b in range(N_BITS)]) / w
            assert np.allclose(getattr(s, f"g_{state}_points")[k], np.maximum(g, 1e-12), rtol=1e-12)
            assert np.allclose(getattr(s, f"c_{state}_points")[k], c, rtol=1e-12)
            y_on, y_off = s.admittance(w)
            y = y_on if state == "on" else y_off
            assert np.allclose(y[0].imag / w, c, rtol=1e-9)
    # the single figures are the 12 GHz point's; bit 13 on is 3.56 ohm, off 0.321 pF here
    assert 1 / s.g_on[13] == pytest.approx(1 / 0.2810700, rel=1e-5)
    assert s.c_off[13] == pytest.approx(3.2084e-13, rel=1e-4)


def test_tank_reads_c_running_and_g_idle():
    t = tank_from(CASE, V_DC, VDD)
    run, idle = raw("tank_run.txt"), raw("tank_idle.txt")
    for k, f in enumerate(F_POINTS):
        assert t.c_points[k] == pytest.approx(run[k][2] / (2 * np.pi * f), rel=1e-12)
        assert t.g_points[k] == pytest.approx(idle[k][1], rel=1e-12)
    assert t.c == t.c_points[1] and t.g == t.g_points[1]
    assert t.v_dc == V_DC


@pytest.mark.parametrize("v_dc", [VDD, VDD + 1e-3, 0.9 * VDD, float("nan")])
def test_tank_level_not_just_below_vdd_fails(v_dc):
    with pytest.raises(RuntimeError):
        tank_from(CASE, v_dc, VDD)


def test_missing_or_wrong_frequency_files_fail(tmp_path):
    with pytest.raises(RuntimeError):
        switches_from(tmp_path)
    for name in ("switches_on.txt", "switches_off.txt", "tank_run.txt", "tank_idle.txt"):
        shutil.copy(CASE / name, tmp_path / name)
    text = (tmp_path / "tank_run.txt").read_text().replace("1.300000000000e+10", "1.350000000000e+10")
    (tmp_path / "tank_run.txt").write_text(text)
    with pytest.raises(RuntimeError):
        tank_from(tmp_path, V_DC, VDD)
    (tmp_path / "switches_off.txt").write_text("")
    with pytest.raises(RuntimeError):
        switches_from(tmp_path)
