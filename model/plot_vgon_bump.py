#!/usr/bin/env python3
"""Plots VGON's response to the largest word change, the datasheet's word-change curve.

Runs benches/blocks/vgon_bump_tb.sp (switch_array and switch_bias, schematic; W 0b01111111111111 ->
0b10000000000000 at 2 ns and back at 12 ns) at the four sign-off corners from the kit's corner
libraries, with the deck's waveforms written out, and writes doc/plots/vgon_bump.png: VGON less its
settled level at each corner, and bit 13's and bit 12's gates with VGON at typical.
Run from the project's root after `make netlists`: python3 model/plot_vgon_bump.py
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

from pestrip.ngspice import Corner, deck_body, local_netlists, run  # noqa: E402
from pestrip.wave import read_wrdata  # noqa: E402

CORNERS = {"typical": ("tt", 1.2, 27.0), "slow_hot": ("ss", 1.08, 85.0),
           "slow_cold": ("ss", 1.08, -20.0), "fast_cold": ("ff", 1.32, -20.0)}
TRAN = "tran 2p 22n 0 2p"
NAMES = ["v(vgon)", "v(xs.g13)", "v(xs.g12)"]


def waveforms(name: str) -> dict[str, np.ndarray]:
    process, vdd, temp = CORNERS[name]
    corner = Corner.from_kit(name, process, vdd, temp, ROOT / "build/plot/vgon_bump" / name,
                             local_netlists())
    body = deck_body(ROOT / "benches/blocks/vgon_bump_tb.sp")
    if body.count(TRAN) != 1:
        raise RuntimeError(f"vgon_bump_tb.sp: its line '{TRAN}' is not there once")
    body = body.replace(TRAN, f"{TRAN}\nwrdata vgon_bump.txt {' '.join(NAMES)}")
    run(corner, "vgon_bump_tb", body)
    return read_wrdata(corner.folder / "vgon_bump.txt", NAMES)


def main():
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    typical = None
    for name in CORNERS:
        d = waveforms(name)
        t, vg = d["time"] * 1e9, d["v(vgon)"]
        settled = np.mean(vg[(t > 1.5) & (t < 2.0)])
        a.plot(t, (vg - settled) * 1e3, lw=1.0, label=name)
        if name == "typical":
            typical = d
    a.set_ylabel("VGON - settled (mV)")
    a.set_title("W 0b01111111111111 -> 0b10000000000000 (2 ns) and back (12 ns); "
                "schematic, switch_array + switch_bias", fontsize=7)
    a.legend(fontsize=7)
    a.grid(True, lw=0.3)
    t = typical["time"] * 1e9
    b.plot(t, typical["v(xs.g13)"], lw=1.0, label="gate bit 13")
    b.plot(t, typical["v(xs.g12)"], lw=1.0, label="gate bit 12")
    b.plot(t, typical["v(vgon)"], lw=1.0, label="VGON")
    b.set_ylabel("V (typical)")
    b.set_xlabel("time (ns)")
    b.set_xlim(1.0, 22.0)
    b.legend(fontsize=7)
    b.grid(True, lw=0.3)
    fig.tight_layout()
    out = ROOT / "doc/plots/vgon_bump.png"
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
