"""make hold: the swing that one fused trim code holds over supply and temperature.

At each process (tt, ss, ff) the part is trimmed as the tester trims it (1.2 V, 27 C, the search at
the all-off and at the all-on word, the larger FOUND fused).  Then, with that code, pestrip runs a
sequence of words at the trim conditions and at 1.08 and 1.32 V, -20 and 85 C: both end words and
the in-band words of lowest and highest R_p at each of those conditions (from the stripe solve
there).  k of a word at a condition is its swing there over its swing at the trim conditions, on
the same die; r is the higher end word's swing over the lower one's at the trim conditions.  The
plan's budget: k within 0.95 to 1.05, r at most 1.1.

Runs outside the sign-off, from the kit's libraries (pestrip.ngspice.Corner.from_kit), every
ngspice run with one thread, N at a time (-j).  Writes build/hold/<process>_<condition>/ and the
table doc/hold.md (generated: see its first lines).
Usage: python3 -m pestrip.hold [-j N] [--processes tt,ss,ff]
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise
from .ngspice import _VALUE, ROOT, Corner, deck_body, local_netlists, run
from .steps_bench import load_model, rp_extreme_words
from .stripes import N_BITS
from .trimmed import TESTER_TEMP, TESTER_VDD, decode, fused, run_side_by_side, trim_body
from .wave import peak_swing, read_wrdata

CONDITIONS = [("trim", TESTER_VDD, TESTER_TEMP), ("1v08_m20", 1.08, -20.0), ("1v08_85", 1.08, 85.0),
              ("1v32_m20", 1.32, -20.0), ("1v32_85", 1.32, 85.0)]
SLOT, SETTLE = 16e-9, 8e-9   # each word: 8 ns to settle, then 8 ns measured
T_FIRST = 22e-9              # the first word's slot (held from the start) ends 22 ns + SLOT in:
#                             measured from 30 ns, past EN (2 ns) and start-up (12 to 18 ns)


def cells() -> list[Path]:
    return local_netlists()


def words_deck(words: list[int]) -> str:
    """pestrip_tb with the words in sequence: word i from T_FIRST + i SLOT (the first from 0)."""
    lines = [deck_body(ROOT / "benches/pestrip_tb.spice", 1), "VREQ REQS 0 0"]
    for b in range(N_BITS):
        pts = []
        for i, w in enumerate(words):
            level = ((w >> b) & 1)
            t0 = 0.0 if i == 0 else T_FIRST + i * SLOT
            pts.append(f"{t0 + (50e-12 if i else 0):.4g} {{{level}*vdd}}")
            t1 = T_FIRST + (i + 1) * SLOT
            pts.append(f"{t1:.4g} {{{level}*vdd}}")
        lines.append(f"VWS{b} WS{b} 0 pwl({' '.join(pts)})")
    t_end = T_FIRST + len(words) * SLOT
    lines += [".save v(xdut.p) v(xdut.n)", ".control", "set num_threads=1", "set numdgt=12",
              f"tran 1p {t_end:.4g} {T_FIRST:.4g} 2p", "let pn = v(xdut.p) - v(xdut.n)",
              "wrdata hold.txt pn", ".endc"]
    return "\n".join(lines).replace("$ROOT", str(ROOT))


def swings(folder: Path, n: int) -> list[float]:
    d = read_wrdata(folder / "hold.txt", ["pn"])
    out = []
    for i in range(n):
        a = T_FIRST + i * SLOT + SETTLE
        b = T_FIRST + (i + 1) * SLOT
        if i == n - 1 and abs(b - d["time"][-1]) < 1e-12:
            b = d["time"][-1]    # the deck's stop time, printed with 4 digits
        out.append(peak_swing(d["time"], d["pn"], a, b))
    return out


def process_run(process: str, pool: ThreadPoolExecutor) -> dict:
    base = ROOT / "build/hold"
    net_cells = cells()
    corners = {name: Corner.from_kit(f"{process}_{name}", process, vdd, temp,
                                     base / f"{process}_{name}", net_cells)
               for name, vdd, temp in CONDITIONS}
    trim = corners["trim"]
    jobs = [(trim, f"trim_{tag}", trim_body(won)) for won, tag in ((0, "off"), (1, "on"))]
    found = tuple(decode(v, TESTER_VDD) for v in run_side_by_side(jobs))
    code = fused(found)
    words, extreme = [0, (1 << N_BITS) - 1], {}
    for name, corner in corners.items():
        net = characterise.network(corner, load_model())
        f, rp = net.resonance(np.arange(1 << N_BITS))
        extreme[name] = rp_extreme_words(f, rp)
        words += [w for w in extreme[name] if w not in words]
    bits = " ".join(f"c{k}={(code >> k) & 1}" for k in range(5))
    deck = f".param {bits}\n" + words_deck(words)
    futures = {name: pool.submit(run, corner, "hold", deck, False) for name, corner in corners.items()}
    swing = {}
    for name, fut in futures.items():
        fut.result()
        swing[name] = swings(corners[name].folder, len(words))
    return {"found": found, "code": code, "words": words, "extreme": extreme, "swing": swing}


def _logged(path: Path) -> dict[str, float]:
    """The `name = number` lines of an ngspice log (the figures that the run printed)."""
    values = {}
    for line in path.read_text().splitlines():
        m = _VALUE.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return values


def process_from_files(process: str) -> dict:
    """The same results from the folders of an earlier run (its logs and written files), without
    simulating: FOUND from the trim logs, each condition's words from the admittances that its
    characterisation wrote, the swings from its hold.txt."""
    base = ROOT / "build/hold"
    found = tuple(decode(_logged(base / f"{process}_trim" / f"trim_{tag}.log"), TESTER_VDD)
                  for tag in ("off", "on"))
    words, extreme = [0, (1 << N_BITS) - 1], {}
    for name, vdd, temp in CONDITIONS:
        folder = base / f"{process}_{name}"
        v_dc = _logged(folder / "tank.log").get("v_dc")
        if v_dc is None:
            raise RuntimeError(f"{folder}/tank.log holds no v_dc")
        net = characterise.network_from(folder, load_model(), v_dc, vdd, temp)
        f, rp = net.resonance(np.arange(1 << N_BITS))
        extreme[name] = rp_extreme_words(f, rp)
        words += [w for w in extreme[name] if w not in words]
    swing = {name: swings(base / f"{process}_{name}", len(words)) for name, _, _ in CONDITIONS}
    return {"found": found, "code": fused(found), "words": words, "extreme": extreme,
            "swing": swing}


def table(results: dict, started: float) -> str:
    out = ["# The fused code's swing over supply and temperature (make hold)", "",
           "GENERATED by `make hold` (pestrip/hold.py); rerun it to renew.  Transistor-level ngspice of",
           "pestrip with the drawn core's extraction (capacitance only, fingers joined; its leads'",
           "drawn resistance in spice/core_leads.spice), the other blocks' schematics and the stripe",
           "model, each process's passives at its paired corner.",
           (f"Run took {time.time() - started:.0f} s." if started is not None else
            "Table written from the folders of an earlier run (--from-files)."), "",
           f"The first word (all-off) is held from the start and measured from "
           f"{(T_FIRST + SETTLE) * 1e9:.0f} ns, EN at 2 ns,",
           "past the start-up (12 to 18 ns from EN at the slow corners); each later word is",
           f"measured over the last {(SLOT - SETTLE) * 1e9:.0f} ns of its {SLOT * 1e9:.0f} ns slot.",
           "",
           "k = the word's differential swing (peak) at the condition over its swing at the trim",
           "conditions (1.2 V, 27 C) with the same fused code; r = the higher end word's swing",
           "over the lower one's at the trim conditions.  Budget: k 0.95 to 1.05, r <= 1.1.", ""]
    for process, res in results.items():
        words, sw = res["words"], res["swing"]
        ref = sw["trim"]
        ends = ref[0], ref[1]
        r = max(ends) / min(ends)
        out.append(f"## {process}: FOUND all-off {res['found'][0]}, all-on {res['found'][1]}, "
                   f"fused {res['code']}; r = {r:.3f}")
        out.append("")
        conds = [c for c, _, _ in CONDITIONS if c != "trim"]
        out.append("| word | swing at trim (V) | " + " | ".join(f"k {c}" for c in conds) + " |")
        out.append("|---|---|" + "---|" * len(conds))
        for i, w in enumerate(words):
            label = {0: "all-off", (1 << N_BITS) - 1: "all-on"}.get(w, f"{w}")
            tags = [c for c, ex in res["extreme"].items() if w in ex]
            if tags and w not in (0, (1 << N_BITS) - 1):
                label += f" (extreme R_p at {', '.join(tags)})"
            ks = [sw[c][i] / ref[i] for c in conds]
            out.append(f"| {label} | {ref[i]:.4f} | " + " | ".join(f"{k:.3f}" for k in ks) + " |")
        allk = [sw[c][i] / ref[i] for c in conds for i in range(len(words))]
        out.append("")
        out.append(f"k from {min(allk):.3f} to {max(allk):.3f}.")
        out.append("")
    return "\n".join(out) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", type=int, default=6)
    ap.add_argument("--processes", default="tt,ss,ff")
    ap.add_argument("--from-files", action="store_true",
                    help="the table from an earlier run's folders in build/hold, no simulation")
    args = ap.parse_args()
    started = time.time()
    results = {}
    if args.from_files:
        for p in args.processes.split(","):
            results[p] = process_from_files(p)
        text = table(results, None)
        (ROOT / "doc/hold.md").write_text(text)
        print(text)
        return 0
    with ThreadPoolExecutor(max_workers=max(1, args.j // 2)) as outer, \
            ThreadPoolExecutor(max_workers=args.j) as pool:
        futs = {p: outer.submit(process_run, p, pool) for p in args.processes.split(",")}
        for p, fut in futs.items():
            results[p] = fut.result()
    text = table(results, started)
    (ROOT / "doc/hold.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
