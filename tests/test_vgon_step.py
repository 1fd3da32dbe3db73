"""Known-answer tests for the bench vgon_step: the word pair it picks (pestrip.vgon_step_bench.pick)
and its measurement of a record (measure)."""
import numpy as np
import pytest

from pestrip.vgon_step_bench import T1, T2, T_END, measure, pick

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


# measure: a synthetic vgon_step.txt in ngspice's wrdata layout (time, pn, time, vgon) -----------

F0 = 12.2e9
DT = 2e-12
LEVEL = 0.27


def write_record(path, vgon_extra=lambda t: 0.0 * t, kick1=200e-6, kick2=-400e-6, step=300e-6,
                 t_stop=T_END):
    """Frequency F0, then F0 (1 + step) from T1 and F0 again from T2; after each change a frequency
    error e exp(-t / 1 ns) (e = kick1, kick2), whose phase kick is 2 pi F0 e 1 ns.  VGON: LEVEL with
    a 24 GHz ripple of 0.6 mV, bumps of 50 and 80 mV decaying with 0.5 ns, and vgon_extra."""
    t = np.arange(10e-9, t_stop + DT / 2, DT)
    tau = 1e-9

    def err(ts, e):
        return np.where(t < ts, 0.0, e * tau * (1 - np.exp(-np.clip(t - ts, 0, None) / tau)))

    ph = 2 * np.pi * F0 * (t + step * np.clip(t - T1, 0, T2 - T1) + err(T1, kick1) + err(T2, kick2))
    pn = 0.5 * np.sin(ph)
    vg = LEVEL + 0.6e-3 * np.sin(2 * ph + 0.4)
    for ts, a in ((T1, 50e-3), (T2, 80e-3)):
        vg = vg + np.where(t < ts, 0.0, a * np.exp(-np.clip(t - ts, 0, None) / 0.5e-9))
    vg = vg + vgon_extra(t)
    np.savetxt(path, np.column_stack([t, pn, t, vg]), fmt="%.12e")
    return path


def test_measure_known_record(tmp_path):
    out = measure(write_record(tmp_path / "vgon_step.txt"))
    # the larger kick is the second: 2 pi F0 400e-6 1 ns = 30.7 mrad
    assert out["phase_kick_mrad"] == pytest.approx(2 * np.pi * F0 * 400e-6 * 1e-9 * 1e3, rel=0.03)
    assert out["f_step_ppm"] == pytest.approx(300, rel=0.02)
    # 400 ppm decaying with 1 ns falls below 10 ppm at ln(40) = 3.7 ns; the 1 ns windows add up to 1 ns
    assert 3.6 < out["f_settle_ns"] < 4.9
    # VGON: 80 mV decaying with 0.5 ns is within 1 mV after 0.5 ln(80) = 2.19 ns (to a period)
    assert out["vgon_recover_ns"] == pytest.approx(0.5 * np.log(80), abs=0.1)
    assert out["vgon_bump_mv"] == pytest.approx(80, abs=1)


def test_measure_ripple_alone_is_no_excursion(tmp_path):
    # a 1.5 mV ripple at twice the tank frequency: every sample leaves the 1 mV band, no period mean does
    ripple = lambda t: 0.9e-3 * np.sin(2 * np.pi * 2 * F0 * t)
    out = measure(write_record(tmp_path / "vgon_step.txt", vgon_extra=ripple))
    assert out["vgon_recover_ns"] == pytest.approx(0.5 * np.log(80), abs=0.1)


@pytest.mark.parametrize("extra", [
    lambda t: np.where(t < T1, 0.0, 2e-3 * (t - T1) / 10e-9),              # drifts away, never settles
    lambda t: np.where(t < T1, 0.0, -1.5e-3 * np.exp(-(t - T1) / 40e-9)),  # a tail longer than the period
])
def test_measure_fails_when_vgon_is_not_back(tmp_path, extra):
    with pytest.raises(ValueError, match="not back within 1 mV"):
        measure(write_record(tmp_path / "vgon_step.txt", vgon_extra=extra))


def test_measure_fails_on_a_short_or_missing_record(tmp_path):
    with pytest.raises(ValueError):
        measure(tmp_path / "missing.txt")
    with pytest.raises(ValueError):
        measure(write_record(tmp_path / "short.txt", t_stop=42e-9))
