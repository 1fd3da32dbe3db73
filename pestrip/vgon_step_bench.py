"""The bench vgon_step: VGON, phase and frequency after the largest sorted-neighbour word change.

A command bench: the stripe solve at this corner (pestrip.steps_bench.solve) picks wa and wb, two
words adjacent in sorted frequency inside the band, wa -> wb turning on the most switch width (each
switch's on-conductance stands for its width); benches/vgon_step.sp then runs pestrip at tail code
16 with wa, wb at 30 ns and wa again at 40 ns (the reference rate, 100 MHz), to 50 ns.  From
vgon_step.txt it prints
  vgon_bump_mv       the largest excursion of VGON (as sampled) from its set-point after a change
  vgon_recover_ns    the longer time after a change until VGON, averaged over each oscillation
                     period, stays within 1 mV of its set-point
  phase_kick_mrad    the larger |phase kick| of the two changes (pestrip.phase: the settled phase
                     line after a change against the line before it, at the change)
  f_settle_ns        the longer time after a change until the frequency, over 1 ns windows,
                     stays within 10 ppm of its settled value after that change
  f_step_ppm         the larger |frequency step| between the settled lines before and after a
                     change, as the oscillating tank makes it
and wa, wb, the solve's frequencies of both, and the gate width share that switches on.

VGON's set-point is its period mean over the 2 ns before the first change, and both changes are
measured against it.  The level does not depend on the word: switch_bias's rail B copies rail A,
whose level the loop sets, and the switches draw no DC current from it beyond leakage, which moves
it by that current over B's conductance (about 0.1 S); in block runs the settled level after bit 13
alone and after bits 12..0 differed by less than 0.01 mV.  So a VGON that is away from that level
at the next change has not recovered.  VGON
carries the oscillation's ripple (a few tenths of a mV at 12 and 24 GHz), which the period means
leave out; the bump is taken on the samples, as the gates see it.  The bench fails when VGON's
period mean is not back within 1 mV of the set-point at the next change (or at the end): a VGON
that never settles fails, and so does one whose tail is longer than a reference period.
"""
from __future__ import annotations

import sys

import numpy as np

from . import phase
from .ngspice import Corner
from .steps_bench import BAND, solve
from .stripes import N_BITS, word_bits
from .trimmed import run_with_code
from .wave import read_wrdata

T1, T2, T_END = 30e-9, 40e-9, 50e-9
BEFORE = 5e-9      # phase fitted over the 5 ns before a change
SETTLED = 5e-9     # ... and from 5 ns after it to the next change or the end
WINDOW = 1e-9
PPM = 10.0
LEVEL = 2e-9       # VGON's set-point: its period mean over the 2 ns before the first change
VGON_TOL = 1e-3
CODE = 16


def pick(f: np.ndarray, g_on: np.ndarray) -> tuple[int, int, float]:
    """(wa, wb, share): sorted neighbours inside the band, wa -> wb turning on the largest sum
    of g_on (as a share of all of it)."""
    inband = np.flatnonzero((f >= BAND[0]) & (f <= BAND[1]))
    if inband.size < 2:
        raise ValueError("fewer than two words inside the band")
    order = inband[np.argsort(f[inband])]
    bits = word_bits(order).astype(bool)
    a, b = bits[:-1], bits[1:]
    up = ((~a & b) * g_on).sum(axis=1)      # lower word -> upper word turns these on
    down = ((a & ~b) * g_on).sum(axis=1)    # upper word -> lower word
    i_up, i_down = int(np.argmax(up)), int(np.argmax(down))
    if up[i_up] >= down[i_down]:
        wa, wb, q = order[i_up], order[i_up + 1], up[i_up]
    else:
        wa, wb, q = order[i_down + 1], order[i_down], down[i_down]
    return int(wa), int(wb), float(q / g_on.sum())


def measure(path) -> dict[str, float]:
    d = read_wrdata(path, ["pn", "vgon"])
    t, pn, vg = d["time"], d["pn"], d["vgon"]
    tc = phase.crossings(t, pn)
    p_start, p_stop, vg_mean = phase.period_means(t, vg, tc)
    pre = (p_start >= T1 - LEVEL) & (p_stop <= T1)
    if np.count_nonzero(pre) < 4:
        raise ValueError("too few oscillation periods before the first change for VGON's level")
    level = float(np.mean(vg_mean[pre]))
    out = {"vgon_bump_mv": 0.0, "vgon_recover_ns": 0.0, "phase_kick_mrad": 0.0,
           "f_settle_ns": 0.0, "f_step_ppm": 0.0}
    for ts, t_next in ((T1, T2), (T2, T_END)):
        span = (t >= ts) & (t <= t_next)
        out["vgon_bump_mv"] = max(out["vgon_bump_mv"], float(np.abs(vg[span] - level).max()) * 1e3)
        periods = (p_start >= ts) & (p_stop <= t_next)
        if np.count_nonzero(periods) < 4:
            raise ValueError("too few oscillation periods after a change")
        bad = np.abs(vg_mean[periods] - level) > VGON_TOL
        if bad[-1]:
            raise ValueError(f"VGON is not back within 1 mV of its set-point before the next "
                             f"change at {t_next * 1e9:g} ns (period mean "
                             f"{(vg_mean[periods][-1] - level) * 1e3:+.2f} mV)")
        rec = (p_stop[periods][bad][-1] - ts) if bad.any() else 0.0
        out["vgon_recover_ns"] = max(out["vgon_recover_ns"], rec * 1e9)
        k = phase.kick(tc, ts, (ts - BEFORE, ts), (ts + SETTLED, t_next))
        out["phase_kick_mrad"] = max(out["phase_kick_mrad"], abs(k) * 1e3)
        _, f_before = phase.phase_line(tc, ts - BEFORE, ts)
        _, f_final = phase.phase_line(tc, ts + SETTLED, t_next)
        out["f_step_ppm"] = max(out["f_step_ppm"], abs(f_final / f_before - 1) * 1e6)
        s = phase.settle_time(tc, ts, f_final, PPM, WINDOW, t_next)
        out["f_settle_ns"] = max(out["f_settle_ns"], s * 1e9)
    return out


def main() -> int:
    corner = Corner.from_env()
    _, switches, _, f, _ = solve(corner)
    wa, wb, share = pick(f, switches.g_on)
    print(f"wa = {wa}")
    print(f"wb = {wb}")
    print(f"f_wa_ghz = {f[wa] / 1e9:.7f}")
    print(f"f_wb_ghz = {f[wb] / 1e9:.7f}")
    print(f"width_on_share = {share:.4g}")
    run_with_code(corner, "vgon_step", CODE, f"wa={wa} wb={wb}")
    for key, value in measure(corner.folder / "vgon_step.txt").items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
