"""Reading the switch and tank decks' files (pestrip.characterise), on files that ngspice wrote at
slow_hot (tests/cases/characterise_slow_hot, see tests/cases/README.md)."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from pestrip.characterise import F_POINTS, switches_from, tank_from
from pestrip.stripes import N_BITS

CASE = Path(__file__).parent / "cases/characterise_slow_hot"
VDD = 1.08
V_DC = 1.079224751052   # printed by the tank deck that wrote the tank files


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


def test_tank_block_is_c_running_and_g_idle_and_its_differential_mode():
    t = tank_from(CASE, V_DC, VDD)
    cols = {}
    for state in ("run", "idle"):
        p, n = raw(f"tank_{state}_p.txt"), raw(f"tank_{state}_n.txt")
        # columns: f, re ypp, im ypp, f, re ynp, im ynp (P driven); the same for ypn, ynn
        cols[state] = [np.array([[complex(p[k][1], p[k][2]), complex(n[k][1], n[k][2])],
                                 [complex(p[k][4], p[k][5]), complex(n[k][4], n[k][5])]])
                       for k in range(len(F_POINTS))]
    for k, f in enumerate(F_POINTS):
        w = 2 * np.pi * f
        want = cols["idle"][k].real + 1j * cols["run"][k].imag
        assert np.allclose(t.y_points[k], want, rtol=1e-12, atol=0)
        y = want[0, 0] - want[0, 1] - want[1, 0] + want[1, 1]
        assert t.c_points[k] == pytest.approx(y.imag / 4 / w, rel=1e-12)
        assert t.g_points[k] == pytest.approx(y.real / 4, rel=1e-12)
        assert np.allclose(t.block(np.array([w]))[0], want, rtol=1e-9)
    assert t.c == t.c_points[1] and t.g == t.g_points[1]
    assert t.v_dc == V_DC
    # the file's own values at 12 GHz (tests/cases/README.md): running Y_PP and Y_NP susceptance
    assert cols["run"][1][0, 0].imag == pytest.approx(0.1139635245763, rel=1e-12)
    assert cols["run"][1][1, 0].imag == pytest.approx(-0.09304580630976, rel=1e-12)


@pytest.mark.parametrize("v_dc", [VDD, VDD + 1e-3, 0.9 * VDD, float("nan")])
def test_tank_level_not_just_below_vdd_fails(v_dc):
    with pytest.raises(RuntimeError):
        tank_from(CASE, v_dc, VDD)


def test_missing_or_wrong_frequency_files_fail(tmp_path):
    with pytest.raises(RuntimeError):
        switches_from(tmp_path)
    for name in ("switches_on.txt", "switches_off.txt", "tank_run_p.txt", "tank_run_n.txt",
                 "tank_idle_p.txt", "tank_idle_n.txt"):
        shutil.copy(CASE / name, tmp_path / name)
    tank_from(tmp_path, V_DC, VDD)
    text = (tmp_path / "tank_run_n.txt").read_text().replace("1.300000000000e+10", "1.350000000000e+10")
    (tmp_path / "tank_run_n.txt").write_text(text)
    with pytest.raises(RuntimeError):
        tank_from(tmp_path, V_DC, VDD)
    (tmp_path / "switches_off.txt").write_text("")
    with pytest.raises(RuntimeError):
        switches_from(tmp_path)
