#!/usr/bin/env python3
"""Fits the switched-stripe inductor's model to the frequency plan's end points.

Stated (chosen by the designer, not fitted): every stripe's Q; the fixed stripes' own path L_f;
the bits' weights, in geometric ratio R_WEIGHT from bit 0 to bit 13; and how the weight is split
between a stripe's own path and the main flux it leaves out: L_o,b = L_O13 (w_13 / w_b)^P_OWN,
so a fine bit's stripe runs a little longer on its own (up to about 1 nH for bit 0) and departs
less from the main loop.  A bit's weight is d_b^2 / L_o,b (pestrip.stripes), so

    d_b = sqrt(w_b x red x L_m x L_o,b),   sum_b w_b = 1,

where red is the share of the main loop's inductance that the all-on word removes.  Fitted: L_m
and red, so that at the typical corner, with the switch admittances and the tank capacitance that
ngspice gives there,

    f(all off) = F_OFF   and   f(all on) = F_ON,

i.e. the L.C products of the two end words, not L alone (switching moves C as well as L).  The
admittances are read at the tank's DC level (pestrip.characterise), which the fixed stripes'
resistance sets, so the fit reads them again with its own result until that level stands.
F_OFF and F_ON centre the band 11.98 to 12.15 GHz in the tuning range with an all-on / all-off
L.C ratio of 1.26 (the plan's window is 1.247 to 1.278).

The switches follow their stripes' currents: bit b's switch carries i_b ~ d_b / L_o,b of the loop
current, so its width is W_13 (i_b / i_13), which keeps each switch's Ron loss in step with the
loss that its stripe's share of the current saves.  `--widths` prints that rule's widths, which
xschem/switch_array.sch holds rounded.  The stated values were chosen with the network solve at
the four corners (most words in band at the worst corner, R_p all-on / all-off within 0.85 to
1.2, the band covered); that search is recorded in doc/failures.md.

Writes spice/stripe_inductor.spice (the SPICE model) and spice/stripe_params.json (the same
parameters for the network solve).  Run from the project's root:
python3 model/fit_stripes.py
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pestrip import characterise  # noqa: E402
from pestrip.ngspice import Corner, local_netlists  # noqa: E402
from pestrip.steps import sorted_steps  # noqa: E402
from pestrip.stripes import N_BITS, Network, StripeModel, spice_text  # noqa: E402

F_OFF = 11.39e9
F_ON = 12.78e9
BAND = (11.98e9, 12.15e9)
Q_STRIPE = 12.0          # every stripe, at 12 GHz: TopMetal2 with skin and proximity loss
R_WEIGHT = 1.8923        # bit-to-bit weight ratio (the plan: 1.55 or more, about 1.8 for max_step)
P_OWN = 0.2              # own-path exponent
L_O13 = 183.2e-12        # bit 13's own path, H
L_F = 14.8e-12           # each fixed stripe's own path, H
W_13 = 976.0             # bit 13's switch width, um


def weights() -> np.ndarray:
    w = R_WEIGHT ** np.arange(N_BITS)
    return w / w.sum()


def own_paths() -> np.ndarray:
    w = weights()
    return L_O13 * (w[-1] / w) ** P_OWN


def switch_widths() -> np.ndarray:
    """The width rule: each switch in step with its stripe's share of the loop current."""
    w, lo = weights(), own_paths()
    current = np.sqrt(w * lo) / lo
    return W_13 * current / current[-1]


def stated(l_main, red):
    lo = own_paths()
    return StripeModel(l_main=l_main, l_fixed=L_F, delta=np.sqrt(weights() * red * l_main * lo),
                       l_own=lo, q_stripe=Q_STRIPE)


def build(l_main, red, switches, tank):
    return Network(stated(l_main, red), switches, tank)


def end_points(l_main, red, switches, tank):
    f, _ = build(l_main, red, switches, tank).resonance(np.array([0, (1 << N_BITS) - 1]))
    return np.log(f)


def fit(switches, tank):
    """Newton's method on (ln L_m, ln red) for the two end points."""
    x = np.log([130e-12, 0.13])
    target = np.log([F_OFF, F_ON])
    for _ in range(40):
        r = end_points(*np.exp(x), switches, tank) - target
        if np.max(np.abs(r)) < 1e-8:
            return np.exp(x)
        jac = np.empty((2, 2))
        for k in range(2):
            dx = np.zeros(2)
            dx[k] = 1e-4
            jac[:, k] = (end_points(*np.exp(x + dx), switches, tank) - target - r) / 1e-4
        x = x - np.clip(np.linalg.solve(jac, r), -0.3, 0.3)
    raise RuntimeError("the fit of L_m and red did not converge")


def worst_in_band(freqs):
    """Fewest words in a band of the plan's width over the middle 85% of the range."""
    lo, hi = freqs.min(), freqs.max()
    width = BAND[1] / BAND[0]
    span = np.log(hi / lo) - np.log(width)
    worst = None
    for p in np.linspace(0.075, 0.925, 15):
        f_lo = lo * np.exp(p * span)
        n = sorted_steps(freqs, f_lo, f_lo * width)["n_in_band"]
        worst = n if worst is None else min(worst, n)
    return worst


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--widths", action="store_true", help="print the switch width rule and stop")
    ap.add_argument("--folder", default=str(ROOT / "build/fit"))
    args = ap.parse_args()
    if args.widths:
        print(" ".join(f"{w:.1f}" for w in switch_widths()))
        return
    folder = Path(args.folder)
    cells = local_netlists()
    corner = Corner.typical(folder, cells)
    # The admittances are read at the tank's DC level, which the fixed stripes' resistance sets
    # (StripeModel.r_tap, through L_m): read with the first guess, fit, and read again with the
    # fitted model until its tap resistance stands within 0.1%.
    l_main, red = 130e-12, 0.13
    for _ in range(4):
        model = stated(l_main, red)
        switches, tank = characterise.admittances(corner, model)
        l_main, red = fit(switches, tank)
        if abs(stated(l_main, red).r_tap(27.0) / model.r_tap(27.0) - 1) < 1e-3:
            break
    else:
        raise RuntimeError("the tank's DC level did not settle over the fit's passes")
    net = build(l_main, red, switches, tank)
    f, rp = net.resonance(np.arange(1 << N_BITS))
    src = "model/fit_stripes.py from the typical corner's ngspice runs"
    (ROOT / "spice/stripe_inductor.spice").write_text(spice_text(net.model, src))
    params = {
        "generated_by": src,
        "l_main": net.model.l_main, "l_fixed": net.model.l_fixed,
        "delta": [float(x) for x in net.model.delta], "l_own": [float(x) for x in net.model.l_own],
        "q_stripe": net.model.q_stripe, "f_q": net.model.f_q, "tc": net.model.tc,
        "fit": {"f_off": F_OFF, "f_on": F_ON, "tank_c": tank.c, "tank_g": tank.g,
                "tank_v_dc": tank.v_dc, "red": red},
    }
    (ROOT / "spice/stripe_params.json").write_text(json.dumps(params, indent=1) + "\n")
    inband = np.flatnonzero((f >= BAND[0]) & (f <= BAND[1]))
    print(f"L_m = {l_main*1e12:.3f} pH, red = {red:.4f}")
    print(f"typical: f(all off) = {f[0]/1e9:.4f} GHz, f(all on) = {f[-1]/1e9:.4f} GHz, "
          f"R_p {rp[0]:.1f} / {rp[-1]:.1f} ohm, words in band {inband.size}, "
          f"fewest over band positions {worst_in_band(f)}")


if __name__ == "__main__":
    main()
