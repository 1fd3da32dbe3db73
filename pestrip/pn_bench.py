"""The bench pn: a Leeson estimate of the phase noise at 1 MHz from .noise and the tank's Q2.

An estimate from small-signal noise, not a periodic noise analysis (ngspice has none).  At the
corner, for each end word (all-off, all-on), with core, its drawn leads, the stripe model and
pestrip's neighbours (characterise.surroundings) at tail code PN_CODE:
  - EN high: an AC sweep across P-N gives the running frequency f0 at the peak of |Z|; .noise
    there the noise current density across P-N with the gain cell and tail running, i_run^2
    (referred to a current source across P-N), and the operating point the core's supply current
    (the tail, through the stripes' centre tap);
  - EN low (tail off, switch_bias on): an AC sweep gives R_p = |Z| and Q2 (pestrip.q2) at the
    tank's own resonance, and .noise at f0 the noise current of the tank's own losses, i_tank^2
    (stripes, switches, capacitors, the buffer's and detector's loads).
F = i_run^2 / i_tank^2 is the noise factor at the operating point.  The cross-coupled pair is
balanced there, at its full gm; in oscillation it spends part of each period switched, so this F
is an upper estimate of the time-averaged one.  Leeson, single sideband:
    L(df) = 10 log10[ (2 F k T / P_s) (1 + (f0 / (2 Q2 df))^2) ],  P_s = V0^2 / (2 R_p),
with V0 = V0_PEAK, the specification's smallest swing after trim (swing_min), so the figure holds
for any trimmed part; the flicker corner is left out (1 MHz is taken to be above it).  The
figure of merit: FoM = -L(df) + 20 log10(f0 / df) - 10 log10(P_core / 1 mW), P_core = VDD times
the core's supply current at PN_CODE.
A second deck checks that the kit's poly resistors make noise: an rppd alone, its .noise against
4 k T R (rppd_noise_ratio, 1 when they do).
Prints pn_1mhz_dbc (the worse end word), fom_dbc, and per word f0, Q2, R_p, F and pn.
"""
from __future__ import annotations

import math
import sys

import numpy as np

from .characterise import surroundings
from .ngspice import ROOT, Corner, run
from .q2 import resonance_q2
from .stripes import N_BITS
from .wave import read_wrdata

PN_CODE = 24        # tail code: the found codes run 24 (fast_cold) to 29 (slow corners)
V0_PEAK = 0.4       # V, differential peak: swing_min, the smallest swing a trimmed part has
OFFSET = 1e6        # Hz
K_B = 1.380649e-23
SWEEP = (10e9, 14.5e9, 451)
BAND = 1e6          # Hz: .noise over [f0, f0 + BAND]; the density is the band's mean


def tank_deck() -> str:
    ports = " ".join(f"a{b}" for b in reversed(range(N_BITS))) + " " + \
        " ".join(f"b{b}" for b in reversed(range(N_BITS)))
    steps = []
    for w in (0, 1):
        # ngspice numbers its noise plots: each noise run makes noise<2k-1> (the densities)
        # and noise<2k> (the totals); the densities are read at the band's first point
        run_plot, tank_plot = f"noise{4 * w + 1}", f"noise{4 * w + 3}"
        steps.append(f"""alterparam wv = {w}
alterparam en = 1
reset
ac lin {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}
let m = mag(v(p) - v(n))
let pk = vecmax(m)
let fpk = vecmax((m ge pk) * real(frequency))
let fpk2 = fpk + {BAND:g}
echo "f_run_{w} = $&fpk"
set f1 = "$&fpk"
set f2 = "$&fpk2"
noise v(p,n) IAC lin 2 $f1 $f2
let in_run_{w} = {run_plot}.inoise_spectrum[0]
echo "in_run_{w} = $&in_run_{w}"
op
let i_core = i(VTAP)
echo "i_core_{w} = $&i_core"
alterparam en = 0
reset
ac lin {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}
let z = v(p) - v(n)
wrdata z_w{w}.txt z
noise v(p,n) IAC lin 2 $f1 $f2
let in_tank_{w} = {tank_plot}.inoise_spectrum[0]
echo "in_tank_{w} = $&in_tank_{w}"
""")
    return f"""
.param wv = 0
{surroundings(words="{wv*vdd}", tail_code=PN_CODE)}
.include $ROOT/spice/stripe_inductor.spice
* the stripes' centre tap from VDD through a 0 V source: the core's supply current (the tail)
VTAP VDD VDDL 0
XL P N VDDL {ports} stripe_inductor
IAC N P dc 0 ac 1
.control
set num_threads=1
set numdgt=12
{''.join(steps)}
.endc
""".replace("$ROOT", str(ROOT))


RPPD_DECK = """
* an rppd alone (8 um x 14 um, as bias's RC), fed by 1 uA: its resistance from the operating point
* and its output noise over 1 to 2 MHz against 4 k T R
X1 a 0 0 rppd w=8u l=14u
I1 0 a dc 1u ac 1
.control
set num_threads=1
set numdgt=12
op
let r_rppd = v(a) / 1u
print r_rppd
noise v(a) I1 lin 2 1e6 2e6
let vn_rppd = onoise_total
print vn_rppd
.endc
"""


def leeson(f0: float, q: float, rp: float, factor: float, temp_c: float,
           v0: float = V0_PEAK, df: float = OFFSET) -> float:
    """L(df) in dBc/Hz, Leeson's single-sideband law with the noise factor `factor`."""
    if min(f0, q, rp, factor, v0, df) <= 0:
        raise ValueError("leeson: f0, Q, R_p, F, V0 and the offset must be positive")
    ps = v0 ** 2 / (2 * rp)
    kt = K_B * (temp_c + 273.15)
    return 10 * math.log10(2 * factor * kt / ps * (1 + (f0 / (2 * q * df)) ** 2))


def fom(pn_dbc: float, f0: float, p_w: float, df: float = OFFSET) -> float:
    """The oscillator figure of merit, dBc/Hz: -L + 20 log(f0/df) - 10 log(P / 1 mW)."""
    if p_w <= 0:
        raise ValueError("fom: the power must be positive")
    return -pn_dbc + 20 * math.log10(f0 / df) - 10 * math.log10(p_w / 1e-3)


def main() -> int:
    corner = Corner.from_env()
    r = run(corner, "pn_rppd", RPPD_DECK)
    kt = K_B * (corner.temp + 273.15)
    for key in ("r_rppd", "vn_rppd"):
        if key not in r:
            raise RuntimeError(f"the resistor deck printed no {key}")
    ratio = r["vn_rppd"] ** 2 / 1e6 / (4 * kt * r["r_rppd"])
    print(f"rppd_noise_ratio = {ratio:.4g}")

    v = run(corner, "pn", tank_deck())
    worst = None
    for w, tag in ((0, "off"), (1, "on")):
        need = [f"in_tank_{w}", f"in_run_{w}", f"i_core_{w}", f"f_run_{w}"]
        missing = [k for k in need if k not in v]
        if missing:
            raise RuntimeError(f"the pn deck printed no {', '.join(missing)}")
        d = read_wrdata(corner.folder / f"z_w{w}.txt", ["z"], scale="frequency",
                        complex_values=True)
        f_idle, q2 = resonance_q2(d["frequency"], d["z"])
        rp = float(np.interp(f_idle, d["frequency"], np.abs(d["z"])))
        f0 = v[f"f_run_{w}"]
        i_tank, i_run = v[f"in_tank_{w}"], v[f"in_run_{w}"]
        if not (i_tank > 0 and i_run > 0):
            raise RuntimeError(f"word {tag}: a noise figure is not positive")
        factor = (i_run / i_tank) ** 2
        pn = leeson(f0, q2, rp, factor, corner.temp)
        p_core = corner.vdd * abs(v[f"i_core_{w}"])
        print(f"f0_{tag}_ghz = {f0 / 1e9:.6f}")
        print(f"q2_{tag} = {q2:.4f}")
        print(f"rp_{tag}_ohm = {rp:.2f}")
        print(f"noise_factor_{tag} = {factor:.4f}")
        print(f"pn_{tag}_dbc = {pn:.2f}")
        if worst is None or pn > worst[0]:
            worst = (pn, f0, p_core)
    pn, f0, p_core = worst
    print(f"pn_1mhz_dbc = {pn:.2f}")
    print(f"p_core_mw = {p_core * 1e3:.3f}")
    print(f"fom_dbc = {fom(pn, f0, p_core):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
