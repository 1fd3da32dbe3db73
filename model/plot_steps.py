#!/usr/bin/env python3
"""Plots the datasheet's tuning curves from the stripe-network solve at the typical corner.

The switch and tank admittances come from ngspice at typical on the extracted core (capacitance
only, fingers joined, with its leads) and the other blocks' schematics, as the steps bench takes
them; the 16,384 words' frequencies and R_p from the network solve (model).  Writes
doc/plots/steps_density.png: the density of the sorted frequencies over the tuning range, with
the band and a flat density for the same count, and R_p of every word against its frequency.
Run from the project's root after `make netlists`: python3 model/plot_steps.py
"""
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pestrip import characterise  # noqa: E402
from pestrip.ngspice import Corner, local_netlists  # noqa: E402
from pestrip.steps_bench import BAND, load_model  # noqa: E402
from pestrip.stripes import N_BITS  # noqa: E402


def main():
    cells = local_netlists()
    corner = Corner.typical(ROOT / "build/plot", cells)
    model = load_model()
    net = characterise.network(corner, model)
    f, rp = net.resonance(np.arange(1 << N_BITS))
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    bins = np.linspace(f.min(), f.max(), 81) / 1e9
    a.hist(f / 1e9, bins=bins, color="tab:blue")
    flat = len(f) / (len(bins) - 1)
    a.axhline(flat, color="k", lw=0.8, ls="--", label="flat, same count")
    a.axhline(0.75 * flat, color="k", lw=0.8, ls=":", label="flat - 25%")
    for x in BAND:
        a.axvline(x / 1e9, color="tab:red", lw=0.8)
        b.axvline(x / 1e9, color="tab:red", lw=0.8)
    a.set_ylabel("words per bin")
    a.set_title("pestrip: 16,384 words at typical (network solve, admittances from the extracted core)", fontsize=9)
    a.legend(fontsize=8)
    b.plot(f / 1e9, rp, ".", ms=0.8, color="tab:green")
    b.set_xlabel("frequency (GHz); band 11.98 to 12.15 GHz in red")
    b.set_ylabel("R_p (ohm)")
    fig.tight_layout()
    out = ROOT / "doc/plots/steps_density.png"
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
