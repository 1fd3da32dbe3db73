"""The bench `steps`: every word's frequency from the linear stripe network at this corner.

ngspice first gives, at the corner: each switch's admittance on and off (the transistor-level
switch_array) and the rest of the tank's admittance across P-N (core, buffer and detector).  The
network solve then finds all 16,384 words' resonances and R_p, and the sorted-step statistics
inside the band 11.98 to 12.15 GHz.  Figures come from the model (the stripe network) fed by
schematic simulations.

Prints: mean_step_ppm, max_step_ppm, n_in_band, lc_ratio (the all-off over all-on L.C product,
(f_on/f_off)^2), rp_ratio (R_p all-on / all-off), rp_spread (largest over smallest R_p of the words
inside the band), rp_word_low and rp_word_high (the lowest and highest R_p of the words inside the
band, over the lower of the two end words' R_p: the fused code is the end search's larger one, so
each in-band word swings this ratio times that end's swing), ron_ohm and coff_ff (the largest switch, bit 13), q_sw_min (the least of the
switches' tuning Q: the susceptance that a bit's switch moves over the conductance that it adds,
at the all-off and all-on words), f_off_ghz, f_on_ghz.
"""
from __future__ import annotations

import json
import sys

import numpy as np

from . import characterise
from .ngspice import ROOT, Corner
from .steps import sorted_steps
from .stripes import N_BITS, Network, StripeModel

BAND = (11.98e9, 12.15e9)
PARAMS = ROOT / "spice/stripe_params.json"


def load_model(path=PARAMS) -> StripeModel:
    p = json.loads(path.read_text())
    return StripeModel(l_main=p["l_main"], l_fixed=p["l_fixed"], delta=p["delta"],
                       l_own=p["l_own"], q_stripe=p["q_stripe"], f_q=p["f_q"], tc=p["tc"])


def switch_q(net: Network, f_all_off: float, f_all_on: float) -> np.ndarray:
    """Per bit, at both end words: |change of B| / |change of G| when the bit is toggled."""
    q = []
    full = (1 << N_BITS) - 1
    for b in range(N_BITS):
        worst = np.inf
        for base, f in ((0, f_all_off), (full, f_all_on)):
            on, off = base | (1 << b), base & ~(1 << b)
            y = net.admittance(np.array([on, off]), 2 * np.pi * f)
            dg = abs(y[0].real - y[1].real)
            worst = min(worst, abs(y[0].imag - y[1].imag) / max(dg, 1e-30))
        q.append(worst)
    return np.array(q)


def solve(corner: Corner):
    """Every word's resonance and R_p at the corner: (network, switches, tank, f, R_p)."""
    net = characterise.network(corner, load_model())
    f, rp = net.resonance(np.arange(1 << N_BITS))
    return net, net.switches, net.tank, f, rp


def rp_extreme_words(f: np.ndarray, rp: np.ndarray) -> tuple[int, int]:
    """The in-band words of lowest and of highest R_p; fails on an empty band."""
    inband = np.flatnonzero((f >= BAND[0]) & (f <= BAND[1]))
    if inband.size == 0:
        raise ValueError("no word inside the band")
    return int(inband[np.argmin(rp[inband])]), int(inband[np.argmax(rp[inband])])


def main() -> int:
    corner = Corner.from_env()
    net, switches, tank, f, rp = solve(corner)
    st = sorted_steps(f, *BAND)
    inband = (f >= BAND[0]) & (f <= BAND[1])
    spread = float(rp[inband].max() / rp[inband].min()) if inband.any() else float("nan")
    end = min(rp[0], rp[-1])
    word_low = float(rp[inband].min() / end) if inband.any() else float("nan")
    word_high = float(rp[inband].max() / end) if inband.any() else float("nan")
    qsw = switch_q(net, f[0], f[-1])
    figures = {
        "mean_step_ppm": st["mean_ppm"],
        "max_step_ppm": st["max_ppm"],
        "n_in_band": st["n_in_band"],
        "lc_ratio": (f[-1] / f[0]) ** 2,
        "rp_ratio": rp[-1] / rp[0],
        "rp_spread": spread,
        "rp_word_low": word_low,
        "rp_word_high": word_high,
        "rp_off_ohm": rp[0],
        "rp_on_ohm": rp[-1],
        "ron_ohm": 1.0 / switches.g_on[-1],
        "coff_ff": switches.c_off[-1] * 1e15,
        "q_sw_min": float(qsw.min()),
        "f_off_ghz": f[0] / 1e9,
        "f_on_ghz": f[-1] / 1e9,
        "tank_c_pf": tank.c * 1e12,
    }
    np.save(corner.folder / "word_freqs.npy", np.stack([f, rp]))
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"steps: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
