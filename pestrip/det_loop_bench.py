"""The bench det_loop: phase margin of the peak detector's V-to-I loop.

A command bench, because the loop has no outer wire to break: it copies the detector's subcircuit
from the netlist that the sign-off simulates ($SIGNOFF_NETLIST), opens it at the gate of the pass
device MC0 (pestrip.loop_break) and runs benches/det_loop.sp on it.  Prints pm_deg, loop_gain_db
and ugf_mhz.
"""
from __future__ import annotations

import sys

from .loop_break import opened
from .ngspice import ROOT, Corner, deck_body, run


def main() -> int:
    corner = Corner.from_env()
    text = opened(corner.netlist.read_text(), "peak_detector", "XMC0", 1, "peak_detector_open")
    (corner.folder / "det_open.spice").write_text(text)
    values = run(corner, "det_loop", deck_body(ROOT / "benches/det_loop.sp"))
    for key in ("pm_deg", "loop_gain_db", "ugf_mhz"):
        if key not in values:
            raise RuntimeError(f"det_loop printed no {key}")
        print(f"{key} = {values[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
