"""The bench whole: pestrip trimmed as the tester trims it, then four words at the corner.

A command bench: the trim at 1.2 V and 27 C on the corner's process (pestrip.trimmed), then
benches/whole.sp at the corner's supply and temperature with the larger FOUND: one run from EN with
the all-on word (window 22..30 ns), the all-off word (35..41 ns) and the in-band words of lowest and
highest R_p at this corner (from the stripe solve at the corner, printed as wd3 and wd4; 46..52 and
57..63 ns), each window 5 ns after its word change.  It reads whole.txt.  Prints
  swing_min_v, swing_max_v   the lowest and highest differential tank swing, peak, of the four
                             words (the two end words and the in-band extremes of R_p)
  cover_margin_mhz           min(f_on - 12.15 GHz, 11.98 GHz - f_off), at the doubler input
  power_mw                   the largest supply power of the four windows
  settle_pct                 the largest change of swing between the two halves of a window
and each word's swing and frequency, and found_off, found_on and found (the fused code).
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from .steps_bench import rp_extreme_words, solve
from .trimmed import bench
from .wave import frequency, peak_swing, read_wrdata

BAND = (11.98e9, 12.15e9)
WINDOWS = {"on": (22e-9, 30e-9), "off": (35e-9, 41e-9),
           "rp_low": (46e-9, 52e-9), "rp_high": (57e-9, 63e-9)}


def measure(folder: Path, vdd: float) -> dict[str, float]:
    d = read_wrdata(folder / "whole.txt", ["pn", "outd", "idd"])
    t = d["time"]
    swing, freq, power, settle = {}, {}, {}, []
    for word, (a, b) in WINDOWS.items():
        swing[word] = peak_swing(t, d["pn"], a, b)
        freq[word] = frequency(t, d["outd"], a, b)
        mid = (a + b) / 2
        halves = peak_swing(t, d["pn"], a, mid), peak_swing(t, d["pn"], mid, b)
        settle.append(abs(halves[1] - halves[0]) / swing[word] * 100)
        sel = (t >= a) & (t <= b)
        power[word] = np.trapezoid(d["idd"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd
    figures = {
        "swing_min_v": min(swing.values()),
        "swing_max_v": max(swing.values()),
        "cover_margin_mhz": min(freq["on"] - BAND[1], BAND[0] - freq["off"]) / 1e6,
        "power_mw": max(power.values()) * 1e3,
        "settle_pct": max(settle),
    }
    for word in WINDOWS:
        figures[f"swing_{word}_v"] = swing[word]
        figures[f"f_{word}_ghz"] = freq[word] / 1e9
    return figures


def rp_words(corner) -> dict[str, int]:
    """The in-band words of lowest and highest R_p at this corner, from the stripe solve."""
    _, _, _, f, rp = solve(corner)
    low, high = rp_extreme_words(f, rp)
    return {"wd3": low, "wd4": high}


def main() -> int:
    return bench("whole", lambda corner: measure(corner.folder, corner.vdd), rp_words)


if __name__ == "__main__":
    sys.exit(main())
