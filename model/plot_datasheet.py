#!/usr/bin/env python3
"""Plots three of the datasheet's curves from the folders of runs already made.

  startup RUN   the start-up at the fused code: v(P) - v(N) and its envelope against time up to
                the first word change, from a whole run's folder (whole.txt and command.log),
                -> doc/plots/startup.png
  trip RUN      the trip swing of the mismatch samples, a histogram with the run without
                mismatch marked, from a trip run's folder (slow_cold_sample_*/command.log),
                -> doc/plots/trip_hist.png
  hold          k of each word at each condition and process, from build/hold (make hold),
                -> doc/plots/hold_k.png
Each plot's title names what it was drawn from; a missing or garbled input fails.
Usage: python3 model/plot_datasheet.py startup build/signoff/pestrip/spec/whole/slow_hot
       python3 model/plot_datasheet.py trip build/signoff/pestrip/spec/trip
       python3 model/plot_datasheet.py hold
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pestrip import hold  # noqa: E402
from pestrip.whole_bench import T_EN, WINDOWS  # noqa: E402
from pestrip.wave import envelope, read_wrdata  # noqa: E402

PLOTS = ROOT / "doc/plots"
_FIG = dict(figsize=(6.4, 3.6), dpi=100)


def printed(path: Path) -> dict[str, float]:
    """The `name = number` lines that a command bench printed (its command.log)."""
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def startup(folder: Path) -> None:
    d = read_wrdata(folder / "whole.txt", ["pn", "outd", "idd"])
    v = printed(folder / "command.log")
    for key in ("t90_ns", "found", "wd1"):
        if key not in v:
            raise ValueError(f"{folder}/command.log holds no {key}")
    first = d["time"] <= WINDOWS[0][1]
    t, pn = d["time"][first], d["pn"][first]
    te, e = envelope(t, pn)
    fig, ax = plt.subplots(**_FIG)
    ax.plot(t * 1e9, pn, lw=0.3, color="0.6", label="v(P) - v(N)")
    ax.plot(te * 1e9, e, lw=1.2, color="C0", label="envelope")
    ax.axvline(T_EN * 1e9, color="k", lw=0.8, ls=":", label="EN (50%)")
    ax.axvline(T_EN * 1e9 + v["t90_ns"], color="C3", lw=0.8, ls="--",
               label=f"90% of the settled swing, {v['t90_ns']:.1f} ns after EN")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"Start-up at the fused code {int(v['found'])}, word {int(v['wd1'])}: "
                 f"{folder.name} (transistor level, extracted core)", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(PLOTS / "startup.png")


def trip(folder: Path) -> None:
    samples = sorted(folder.glob("*_sample_*/command.log"))
    if not samples:
        raise ValueError(f"no sample folders in {folder}")
    trips, nominal = [], set()
    for log in samples:
        v = printed(log)
        if "trip_swing_mv" not in v or "trip_nominal_mv" not in v:
            raise ValueError(f"{log} holds no trip_swing_mv or trip_nominal_mv")
        trips.append(v["trip_swing_mv"])
        nominal.add(round(v["trip_nominal_mv"], 3))
    if len(nominal) != 1:
        raise ValueError(f"the samples' runs without mismatch disagree: {sorted(nominal)}")
    nom = nominal.pop()
    trips = np.array(trips)
    fig, ax = plt.subplots(**_FIG)
    ax.hist(trips, bins=12, color="C0", alpha=0.8)
    ax.axvline(nom, color="k", ls="--", lw=1, label=f"without mismatch, {nom:.1f} mV")
    for side in (-50, 50):
        ax.axvline(nom + side, color="C3", ls=":", lw=1)
    ax.set_xlabel("trip swing, differential peak (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"Trip of {trips.size} mismatch samples at slow_cold: mean {trips.mean():.1f}, "
                 f"sigma {trips.std(ddof=1):.1f} mV (schematic; +/-50 mV dotted)", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(PLOTS / "trip_hist.png")


def hold_k() -> None:
    fig, ax = plt.subplots(**_FIG)
    conds = [c for c, _, _ in hold.CONDITIONS if c != "trim"]
    x = np.arange(len(conds))
    for i, process in enumerate(("tt", "ss", "ff")):
        res = hold.process_from_files(process)
        ref = res["swing"]["trim"]
        for j, w in enumerate(res["words"]):
            k = [res["swing"][c][j] / ref[j] for c in conds]
            end = w in (0, (1 << 14) - 1)
            ax.plot(x + (i - 1) * 0.2, k, ls="none", marker="s" if end else "o",
                    ms=4 if end else 2.5, color=f"C{i}",
                    label=f"{process} (squares: the end words)" if j == 0 else None)
    ax.axhspan(0.95, 1.05, color="0.9", zorder=0, label="the plan's 0.95 to 1.05")
    ax.set_xticks(x, conds)
    ax.set_xlabel("condition (supply, temperature)")
    ax.set_ylabel("k: swing there / swing at 1.2 V, 27 C")
    ax.set_title("The fused code's hold (make hold, transistor level, extracted core)",
                 fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(PLOTS / "hold_k.png")


def main(argv: list[str]) -> int:
    if argv[:1] == ["startup"] and len(argv) == 2:
        startup(Path(argv[1]))
    elif argv[:1] == ["trip"] and len(argv) == 2:
        trip(Path(argv[1]))
    elif argv == ["hold"]:
        hold_k()
    else:
        print(__doc__, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
