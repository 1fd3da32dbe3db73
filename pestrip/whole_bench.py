"""The bench whole: the tester's trim, then start-up and four words at the corner.

A command bench: the trim at 1.2 V and 27 C on the corner's process (pestrip.trimmed), then
benches/whole.sp at the corner's supply and temperature with the larger FOUND: one run from EN at
the end word of lower R_p (the stripe solve at the corner; window 22..30 ns), then the other end
word (35..41 ns) and the in-band words of lowest and highest R_p (46..52 and 57..63 ns), each
window 5 ns after its word change; the words are printed as wd1 to wd4.  It reads whole.txt.  EN's
50% point is at 2.025 ns (benches/pestrip_tb.spice).  Prints
  t90_ns                     from EN's 50% point to the envelope's first reach of 90% of its value
                             settled over the last 5 ns before the first word change (25..30 ns)
  start_imbalance_mv         the largest |v(P)-v(N)| in the 0.2 ns after EN's 50% point (the kick)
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
from .wave import frequency, peak_swing, read_wrdata, t90

BAND = (11.98e9, 12.15e9)
ALL_OFF, ALL_ON = 0, (1 << 14) - 1
T_EN = 2.025e-9
SETTLED = 5e-9
# The four words' windows, in the deck's order: wd1 (the first, where the run starts up) to wd4.
WINDOWS = ((22e-9, 30e-9), (35e-9, 41e-9), (46e-9, 52e-9), (57e-9, 63e-9))


def names(first: int) -> tuple[str, ...]:
    """The windows' words by name, with the end word `first` in the first window."""
    ends = ("off", "on") if first == ALL_OFF else ("on", "off")
    return ends + ("rp_low", "rp_high")


def start_up(t: np.ndarray, pn: np.ndarray) -> dict[str, float]:
    """t90 and the kick, from the first word's record up to its word change."""
    first = t <= WINDOWS[0][1]
    kick = (t >= T_EN) & (t <= T_EN + 0.2e-9)
    if not np.any(kick):
        raise ValueError("no sample just after EN's 50% point")
    return {"t90_ns": t90(t[first], pn[first], T_EN, SETTLED) * 1e9,
            "start_imbalance_mv": float(np.max(np.abs(pn[kick]))) * 1e3}


def measure(folder: Path, vdd: float, first: int) -> dict[str, float]:
    d = read_wrdata(folder / "whole.txt", ["pn", "outd", "idd"])
    t = d["time"]
    swing, freq, power, settle = {}, {}, {}, []
    for word, (a, b) in zip(names(first), WINDOWS):
        swing[word] = peak_swing(t, d["pn"], a, b)
        freq[word] = frequency(t, d["outd"], a, b)
        mid = (a + b) / 2
        halves = peak_swing(t, d["pn"], a, mid), peak_swing(t, d["pn"], mid, b)
        settle.append(abs(halves[1] - halves[0]) / swing[word] * 100)
        sel = (t >= a) & (t <= b)
        power[word] = np.trapezoid(d["idd"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd
    figures = {
        **start_up(t, d["pn"]),
        "swing_min_v": min(swing.values()),
        "swing_max_v": max(swing.values()),
        "cover_margin_mhz": min(freq["on"] - BAND[1], BAND[0] - freq["off"]) / 1e6,
        "power_mw": max(power.values()) * 1e3,
        "settle_pct": max(settle),
    }
    for word in names(first):
        figures[f"swing_{word}_v"] = swing[word]
        figures[f"f_{word}_ghz"] = freq[word] / 1e9
    return figures


def words(corner) -> dict[str, int]:
    """The four words at this corner, from the stripe solve: the end word of lower R_p first, the
    other end word, then the in-band words of lowest and highest R_p."""
    _, _, _, f, rp = solve(corner)
    first, second = (ALL_OFF, ALL_ON) if rp[ALL_OFF] <= rp[ALL_ON] else (ALL_ON, ALL_OFF)
    low, high = rp_extreme_words(f, rp)
    return {"wd1": first, "wd2": second, "wd3": low, "wd4": high}


def main() -> int:
    chosen = {}

    def prepare(corner) -> dict[str, int]:
        chosen.update(words(corner))
        return chosen

    return bench("whole", lambda corner: measure(corner.folder, corner.vdd, chosen["wd1"]),
                 prepare)


if __name__ == "__main__":
    sys.exit(main())
