"""The bench flow: the trim logic through the kit's stock OpenROAD flow, and its figures.

A command bench with no corners (the flow times the kit's slow and fast Liberty itself). It runs
flow/run.sh into RUN_DIR ($SIGNOFF_DIR/orfs, or build/flow outside the sign-off), then reads:
  the timing logs (flow/sta.tcl, one corner loaded at a time, 5% derate): setup and hold slack;
  the detailed router's log (its last "Number of violations" count, after "Complete detail
  routing") and its report (one "violation type:" entry a violation), which must agree.
Prints slack_slow_ns and slack_fast_ns (the worst of setup and hold at that corner, ns),
drc_violations, and each corner's setup and hold slack. Any failed step, missing report or
unreadable figure exits non-zero with no figure for it.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "results/ihp-sg13g2/trim_sar/base"
ROUTE_LOG = "logs/ihp-sg13g2/trim_sar/base/5_2_route.log"
ROUTE_RPT = "reports/ihp-sg13g2/trim_sar/base/5_route_drc.rpt"
CORNERS = ("slow", "fast")

_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_SLACK = {kind: re.compile(rf"^{kind}_slack_ns = (\S+)\s*$", re.M) for kind in ("setup", "hold")}
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
_ROUTED = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
_ENTRY = re.compile(r"^violation type:", re.M)
_LIMIT_NS = 1000.0  # a slack beyond this is the timer's "no path", not a figure


def parse_slack(text: str) -> dict[str, float]:
    """Setup and hold slack (ns) from one corner's timing log; each line once, a finite number."""
    out = {}
    for kind, pattern in _SLACK.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise ValueError(f"{kind}_slack_ns: {len(found)} lines in the timing log, not one")
        if not re.fullmatch(_NUMBER, found[0]):
            raise ValueError(f"{kind}_slack_ns: {found[0]!r} is not a number")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) >= _LIMIT_NS:
            raise ValueError(f"{kind}_slack_ns: {found[0]} is no path's slack")
        out[kind] = value
    return out


def parse_violations(log: str, report: str) -> int:
    """The detailed router's violations left at its end: the last count in its log, which must
    follow a finished routing and match the entries in its report."""
    done = list(_ROUTED.finditer(log))
    if not done:
        raise ValueError("the router's log does not say that detailed routing completed")
    counts = [m for m in _VIOLATIONS.finditer(log) if m.start() < done[-1].start()]
    if not counts:
        raise ValueError("the router's log holds no violation count before its end")
    text = counts[-1].group(1)
    if not text.isdigit():
        raise ValueError(f"the router's violation count {text!r} is not a count")
    n = int(text)
    entries = len(_ENTRY.findall(report))
    if entries != n:
        raise ValueError(f"the router's log counts {n} violations, its report lists {entries}")
    return n


def figures(run: Path) -> dict[str, float]:
    """Every figure of one finished run folder."""
    out: dict[str, float] = {}
    for corner in CORNERS:
        s = parse_slack((run / f"timing_{corner}.log").read_text())
        out[f"setup_slack_{corner}_ns"] = s["setup"]
        out[f"hold_slack_{corner}_ns"] = s["hold"]
        out[f"slack_{corner}_ns"] = min(s["setup"], s["hold"])
    out["drc_violations"] = parse_violations((run / ROUTE_LOG).read_text(),
                                             (run / ROUTE_RPT).read_text())
    return out


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    run = Path(folder) / "orfs" if folder else ROOT / "build/flow"
    done = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(run)], cwd=ROOT)
    if done.returncode != 0:
        print(f"flow: flow/run.sh failed ({done.returncode})", file=sys.stderr)
        return 1
    try:
        v = figures(run)
    except (OSError, ValueError) as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    for key in ("slack_slow_ns", "slack_fast_ns", "drc_violations", "setup_slack_slow_ns",
                "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{key} = {v[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
