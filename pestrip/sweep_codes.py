"""make sweep-codes: the swing of every tail code, and whether the search finds the right one.

pestrip runs with TRIM_REQ low, so that TC follows TRIM_WORD, and TRIM_WORD steps down one code
per TRIM_CLK period from 31 (held from the start, EN at 2 ns, through start-up) to 0: each code
is set on a rising edge, the comparator strobes on the falling edge 5 ns later (as in the search)
and DEC is read 0.1 ns before the next rising edge; the swing is (max - min) / 2 of V(P) - V(N) over
the last 3 ns of the code's 10 ns.  Both end words, at
  - the corners typical, slow_hot and slow_cold (their process, supply, temperature and paired
    passives, from the kit's libraries): the swing against code, doc/plots/swing_vs_code.png;
  - the tester's conditions (1.2 V, 27 C) at tt (the typical corner's sweep) and ss, beside the
    tester's own search there at both words (benches/trim.sp): the search's FOUND against the
    smallest code whose DEC is 1 in the sweep (design review DR1: the search must find the
    smallest code that clears the trip).
Transistor-level ngspice, the extracted core (capacitance only, fingers joined) with its leads,
the other blocks' schematics.  Writes build/sweep_codes/<run>/ and doc/sweep_codes.md (generated).
Usage: python3 -m pestrip.sweep_codes [-j N]
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .ngspice import ROOT, Corner, deck_body, local_netlists, run
from .stripes import N_BITS
from .trimmed import TESTER_TEMP, TESTER_VDD, decode, trim_body
from .wave import read_wrdata

OUT = ROOT / "build/sweep_codes"
CURVES = [("typical", "tt", 1.2, 27.0), ("slow_hot", "ss", 1.08, 85.0),
          ("slow_cold", "ss", 1.08, -20.0)]
TESTER = [("tester_tt", "tt"), ("tester_ss", "ss")]   # tt's sweep is the typical corner's
WORDS = {"all-off": 0, "all-on": (1 << N_BITS) - 1}
FIRST = 15e-9     # code 30 is set on the rising edge at 25 ns; code c at FIRST + 10 ns (31 - c)
PERIOD = 10e-9
CODES = list(range(31, -1, -1))


def code_start(c: int) -> float:
    """When code c is set (code 31 from the start)."""
    return 0.0 if c == 31 else FIRST + PERIOD * (31 - c)


def code_end(c: int) -> float:
    return FIRST + PERIOD * (32 - c)


def _tw_source(k: int) -> str:
    """TRIM_WORD bit k as a PWL: each code's bit from its rising edge, 50 ps edges."""
    pts = []
    for c in CODES:
        level = (c >> k) & 1
        t0 = code_start(c)
        pts.append(f"{t0 + (50e-12 if c != 31 else 0):.6g} {{{level}*vdd}}")
        pts.append(f"{code_end(c):.6g} {{{level}*vdd}}")
    return f"VTW{k} twd{k} 0 pwl({' '.join(pts)})"


def sweep_deck(word: int) -> str:
    body = deck_body(ROOT / "benches/pestrip_tb.spice", 1)
    for k in range(5):
        body, n = re.subn(rf"^VTW{k} twd{k} 0 .*$", _tw_source(k), body, flags=re.M)
        if n != 1:
            raise RuntimeError(f"pestrip_tb: the line of VTW{k} was not found once")
    words = "\n".join(f"VWS{b} WS{b} 0 {{{(word >> b) & 1}*vdd}}" for b in range(N_BITS))
    t_end = code_end(0)
    return "\n".join([
        ".param c4=1 c3=1 c2=1 c1=1 c0=1", body, "VREQ REQS 0 0", words,
        ".save v(xdut.p) v(xdut.n) v(xdut.dec)", ".control", "set num_threads=1",
        "set numdgt=12", f"tran 1p {t_end:.6g} 0 2p", "let pn = v(xdut.p) - v(xdut.n)",
        "let dec = v(xdut.dec)", "wrdata sweep.txt pn dec", ".endc"]).replace("$ROOT", str(ROOT))


def read_sweep(folder: Path, vdd: float) -> tuple[list[float], list[int]]:
    """Per code (31 down to 0): the swing over the code's last 3 ns, and DEC 0.1 ns before the
    next rising edge (fails when DEC is neither low nor high there)."""
    d = read_wrdata(folder / "sweep.txt", ["pn", "dec"])
    t = d["time"]
    swing, dec = [], []
    for c in CODES:
        a, b = code_end(c) - 3e-9, code_end(c)
        sel = (t >= a) & (t <= b)
        if sel.sum() < 10:
            raise ValueError(f"code {c}: fewer than 10 samples in its window")
        swing.append(float((d["pn"][sel].max() - d["pn"][sel].min()) / 2))
        x = float(np.interp(code_end(c) - 0.1e-9, t, d["dec"]))
        if 0.2 * vdd < x < 0.8 * vdd:
            raise ValueError(f"code {c}: DEC = {x:.3f} V, neither low nor high")
        dec.append(int(x > vdd / 2))
    return swing, dec


def smallest_clearing(dec: list[int]) -> int | None:
    """The smallest code whose DEC is 1 (codes listed 31 down to 0), or None."""
    clear = [c for c, d in zip(CODES, dec) if d]
    return min(clear) if clear else None


def run_sweep(tag: str, process: str, vdd: float, temp: float, word_name: str) -> dict:
    folder = OUT / f"{tag}_{word_name}"
    corner = Corner.from_kit(f"{tag}_{word_name}", process, vdd, temp, folder, local_netlists())
    run(corner, "sweep", sweep_deck(WORDS[word_name]), expect_values=False)
    swing, dec = read_sweep(folder, vdd)
    return {"swing": swing, "dec": dec}


def run_trim(tag: str, process: str, word_name: str) -> int:
    folder = OUT / f"{tag}_trim_{word_name}"
    corner = Corner.from_kit(f"{tag}_trim", process, TESTER_VDD, TESTER_TEMP, folder,
                             local_netlists())
    return decode(run(corner, "trim", trim_body(int(WORDS[word_name] != 0))), TESTER_VDD)


def plot(curves: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (tag, word), r in curves.items():
        ax.plot(CODES, r["swing"], marker="o", ms=2.5, lw=1,
                ls="-" if word == "all-off" else "--", label=f"{tag}, {word}")
    ax.axhspan(0.4, 0.7, color="0.9", zorder=0, label="swing window 0.4 to 0.7 V")
    ax.set_xlabel("tail code (TRIM_WORD, TRIM_REQ low)")
    ax.set_ylabel("differential swing, peak (V)")
    ax.set_title("Swing against tail code (extracted core, transistor level)", fontsize=9)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def report(curves: dict, tester: dict, found: dict, seconds: float) -> str:
    out = ["# Swing against tail code, and the search's code (make sweep-codes)", "",
           "GENERATED by `make sweep-codes` (pestrip/sweep_codes.py); rerun it to renew.",
           "Transistor-level ngspice of pestrip: the extracted core (capacitance only, fingers",
           "joined) with its leads' drawn resistance, the other blocks' schematics, the stripe",
           f"model.  TRIM_REQ low, TRIM_WORD from 31 down to 0, one code a TRIM_CLK period.  Run "
           f"took {seconds:.0f} s.", "",
           "## The search against the sweep (tester's conditions: 1.2 V, 27 C)", "",
           "| process | word | FOUND (search) | smallest code with DEC = 1 (sweep) | agree |",
           "|---|---|---|---|---|"]
    for tag, _ in TESTER:
        for word in WORDS:
            s = smallest_clearing(tester[(tag, word)]["dec"])
            f = found[(tag, word)]
            agree = "yes" if (s is not None and s == f) or (s is None and f == 31) else "**no**"
            out.append(f"| {tag[7:]} | {word} | {f} | {s if s is not None else 'none'} | "
                       f"{agree} |")
    out += ["", "DEC against code (31 down to 0) in those sweeps:", ""]
    for (tag, word), r in tester.items():
        out.append(f"- {tag[7:]}, {word}: " + "".join(str(d) for d in r["dec"]))
    out += ["", "## Swing (V, differential peak) against code at the corners", "",
            "| code | " + " | ".join(f"{t}, {w}" for t, w in curves) + " |",
            "|---|" + "---|" * len(curves)]
    for i, c in enumerate(CODES):
        out.append(f"| {c} | " + " | ".join(f"{r['swing'][i]:.3f}" for r in curves.values())
                   + " |")
    out += ["", "Plot: doc/plots/swing_vs_code.png."]
    return "\n".join(out) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", type=int, default=4)
    args = ap.parse_args()
    started = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        cf = {(t, w): pool.submit(run_sweep, t, p, v, tc, w) for t, p, v, tc in CURVES
              for w in WORDS}
        tf = {(t, w): pool.submit(run_sweep, t, p, TESTER_VDD, TESTER_TEMP, w) for t, p in TESTER
              if p != "tt" for w in WORDS}
        ff = {(t, w): pool.submit(run_trim, t, p, w) for t, p in TESTER for w in WORDS}
        curves = {k: f.result() for k, f in cf.items()}
        tester = {k: f.result() for k, f in tf.items()}
        tester.update({("tester_tt", w): curves[("typical", w)] for w in WORDS})
        found = {k: f.result() for k, f in ff.items()}
    plot(curves, ROOT / "doc/plots/swing_vs_code.png")
    text = report(curves, tester, found, time.time() - started)
    (ROOT / "doc/sweep_codes.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
