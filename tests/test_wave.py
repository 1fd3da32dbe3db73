"""Known-answer tests for pestrip.wave."""
from pathlib import Path

import numpy as np
import pytest

from pestrip.wave import envelope, frequency, peak_swing, read_wrdata, t90, zero_crossings

CASES = Path(__file__).parent / "cases"
F = 12e9          # a tank-like frequency
DT = 1e-12        # the benches' time step


def sine(amplitude, t_stop, phase=0.0, f=F, dt=DT):
    t = np.arange(0.0, t_stop, dt)
    return t, amplitude * np.sin(2 * np.pi * f * t + phase)


# read_wrdata ----------------------------------------------------------------------------------

def test_read_wrdata_ngspice_transient():
    d = read_wrdata(CASES / "wrdata_tran.txt", ["v(p)", "v(n)"])
    assert set(d) == {"time", "v(p)", "v(n)"}
    assert d["time"][0] == 0.0 and d["time"][-1] == pytest.approx(3e-9)
    # columns not swapped: v(p) swings 0.2 V, v(n) 0.1 V, opposite in phase, about 0.6 V
    assert d["v(p)"].max() == pytest.approx(0.8, abs=2e-3)
    assert d["v(n)"].max() == pytest.approx(0.7, abs=2e-3)
    v = d["v(p)"] - d["v(n)"]
    assert frequency(d["time"], v, 0.0, 3e-9) == pytest.approx(1e9, rel=1e-3)
    assert peak_swing(d["time"], v, 0.0, 3e-9) == pytest.approx(0.3, rel=1e-2)


def test_read_wrdata_ngspice_ac_complex():
    d = read_wrdata(CASES / "wrdata_ac.txt", ["v(t)"], scale="frequency",
                    complex_values=True)
    assert d["frequency"][0] == pytest.approx(4.98e9)
    assert np.iscomplexobj(d["v(t)"])
    # below resonance a parallel RLC is inductive: positive imaginary part
    assert d["v(t)"][0].imag > 0
    assert np.abs(d["v(t)"]).max() == pytest.approx(1000, rel=1e-3)


def test_read_wrdata_wrong_column_count():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_tran.txt", ["v(p)"])
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_tran.txt", ["v(p)", "v(n)"], complex_values=True)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["v(p)"])


@pytest.mark.parametrize("text", [
    "",                                              # empty
    " 0.0 1.0\n",                                    # one row
    " 0.0 1.0\n 1e-12 nan?\n 2e-12 1.0\n",           # garbled value
    " time v(p)\n 0.0 1.0\n 1e-12 1.0\n",            # a header line
])
def test_read_wrdata_garbled(tmp_path, text):
    f = tmp_path / "bad.txt"
    f.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(f, ["v(p)"])


def test_read_wrdata_scale_order(tmp_path):
    back = tmp_path / "back.txt"
    back.write_text(" 0.0 1.0\n 2e-12 1.0\n 1e-12 1.0\n")
    with pytest.raises(ValueError):
        read_wrdata(back, ["v(p)"])
    repeated = tmp_path / "repeated.txt"
    repeated.write_text(" 0.0 1.0\n 1e-12 1.0\n 1e-12 2.0\n")
    with pytest.raises(ValueError):
        read_wrdata(repeated, ["v(p)"])
    split = tmp_path / "split.txt"        # the second vector's scale disagrees
    split.write_text(" 0.0 1.0 0.0 2.0\n 1e-12 1.0 2e-12 2.0\n")
    with pytest.raises(ValueError):
        read_wrdata(split, ["a", "b"])


# zero_crossings -------------------------------------------------------------------------------

def test_zero_crossings_interpolated_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 3.0, -1.0, -2.0])
    assert zero_crossings(t, v, "rising") == pytest.approx([0.25])
    assert zero_crossings(t, v, "falling") == pytest.approx([1.75])


def test_zero_crossings_of_a_sine():
    t, v = sine(1.0, 0.5e-9)
    period = 1 / F
    rising = zero_crossings(t, v, "rising")
    falling = zero_crossings(t, v, "falling")
    # sin starts at 0 rising (sample 0 is not after a negative one): next rising at 1 period
    assert rising == pytest.approx(period * np.arange(1, len(rising) + 1), abs=1e-16)
    assert falling == pytest.approx(period * (np.arange(len(falling)) + 0.5), abs=1e-16)


def test_zero_crossings_bad_input():
    t, v = sine(1.0, 0.2e-9)
    with pytest.raises(ValueError):
        zero_crossings(t, v, "up")
    with pytest.raises(ValueError):
        zero_crossings(t[:-1], v, "rising")
    with pytest.raises(ValueError):
        zero_crossings(t[::-1], v, "rising")
    with pytest.raises(ValueError):
        zero_crossings([], [], "rising")
    v_nan = v.copy()
    v_nan[5] = np.nan
    with pytest.raises(ValueError):
        zero_crossings(t, v_nan, "rising")


# frequency, peak_swing ------------------------------------------------------------------------

def test_frequency_of_a_differential_sine():
    t = np.arange(0.0, 2e-9, DT)
    p = 1.2 + 0.15 * np.sin(2 * np.pi * F * t + 0.3)
    n = 1.2 - 0.15 * np.sin(2 * np.pi * F * t + 0.3)
    assert frequency(t, p - n, 0.5e-9, 2e-9 - DT) == pytest.approx(F, rel=1e-5)
    # half the frequency is told apart
    t, v = sine(1.0, 2e-9, f=F / 2)
    assert frequency(t, v, 0.0, 2e-9 - DT) == pytest.approx(F / 2, rel=1e-5)


def test_frequency_needs_three_crossings_and_a_window_inside():
    t, v = sine(1.0, 2e-9)
    with pytest.raises(ValueError):      # 2 rising crossings only
        frequency(t, v, 0.05e-9, 0.05e-9 + 1.5 / F)
    with pytest.raises(ValueError):
        frequency(t, v, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        frequency(t, v, 1e-9, 0.5e-9)


def test_peak_swing_is_the_peak_not_peak_to_peak():
    t, v = sine(0.25, 2e-9, phase=1.0)
    assert peak_swing(t, v, 0.0, t[-1]) == pytest.approx(0.25, rel=1e-3)
    # an offset does not move it
    assert peak_swing(t, v + 0.1, 0.0, t[-1]) == pytest.approx(0.25, rel=1e-3)


def test_peak_swing_follows_the_window():
    t = np.arange(0.0, 4e-9, DT)
    v = np.where(t < 2e-9, 0.2, 0.4) * np.sin(2 * np.pi * F * t)
    assert peak_swing(t, v, 0.1e-9, 1.9e-9) == pytest.approx(0.2, rel=1e-3)
    assert peak_swing(t, v, 2.1e-9, 3.9e-9) == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(ValueError):      # less than one whole cycle
        peak_swing(t, v, 0.1e-9, 0.1e-9 + 0.5 / F)


# envelope, t90 --------------------------------------------------------------------------------

def test_envelope_of_a_sine_is_its_amplitude_at_the_crests():
    t, v = sine(0.3, 1e-9)
    te, e = envelope(t, v)
    assert e == pytest.approx(0.3, rel=1e-3)
    half = 0.5 / F
    # one point per half cycle, at the crests (k + 1/2) half periods
    assert np.diff(te) == pytest.approx(half, abs=DT)
    assert (te[0] % half) == pytest.approx(half / 2, abs=DT)


def test_envelope_needs_a_half_cycle():
    t = np.arange(0.0, 1e-10, DT)
    with pytest.raises(ValueError):
        envelope(t, np.ones_like(t))


def test_t90_exponential_growth_to_a_limit():
    # amplitude 1 mV e^(t/tau), clipped at 0.5 V: reaches 0.45 V at tau ln(450)
    tau, a0, a = 0.5e-9, 1e-3, 0.5
    t = np.arange(0.0, 8e-9, DT)
    v = np.minimum(a0 * np.exp(t / tau), a) * np.sin(2 * np.pi * F * t)
    assert t90(t, v, 0.0, 1e-9) == pytest.approx(tau * np.log(0.9 * a / a0), rel=0.01)


def test_t90_first_order_envelope_counts_from_t_from():
    # amplitude 0.4 (1 - e^(-(t - t1)/tau)) after t1: 90% at tau ln 10 after t1
    tau, t1 = 1e-9, 2e-9
    t = np.arange(0.0, 12e-9, DT)
    amplitude = np.where(t > t1, 0.4 * (1 - np.exp(-(t - t1) / tau)), 0.0) + 1e-4
    v = amplitude * np.sin(2 * np.pi * F * t)
    assert t90(t, v, t1, 1e-9) == pytest.approx(tau * np.log(10), rel=0.01)
    # counted from 0 instead it is t1 longer
    assert t90(t, v, 0.0, 1e-9) == pytest.approx(t1 + tau * np.log(10), rel=0.01)


def test_t90_fails_on_a_silent_or_short_record():
    t = np.arange(0.0, 4e-9, DT)
    decaying = 0.4 * np.exp(-t / 1e-9) * np.sin(2 * np.pi * F * t)
    with pytest.raises(ValueError):      # no oscillation: no envelope
        t90(t, np.zeros_like(t), 0.0, 0.5e-9)
    with pytest.raises(ValueError):      # t_from inside the settled window
        t90(t, decaying, 3.9e-9, 0.5e-9)
    with pytest.raises(ValueError):
        t90(t, decaying, 0.0, 0.0)
    with pytest.raises(ValueError):
        t90(t[:1], decaying[:1], 0.0, 1e-12)


def test_read_wrdata_drops_a_repeated_row_only(tmp_path):
    """Two rows that ngspice writes at one printed time at a breakpoint, with values within 1e-9,
    are read once; the same time with another value still fails."""
    f = tmp_path / "r.txt"
    f.write_text("0 1\n1e-12 0.6710215893441\n1e-12 0.6710215893571\n2e-12 3\n")
    d = read_wrdata(f, ["v"])
    assert list(d["time"]) == [0, 1e-12, 2e-12]
    f.write_text("0 1\n1e-12 0.67\n1e-12 0.68\n2e-12 3\n")
    with pytest.raises(ValueError):
        read_wrdata(f, ["v"])
