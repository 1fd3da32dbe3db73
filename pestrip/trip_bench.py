"""The bench trip: the swing at which the comparator trips, and its deviation from nominal.

A command bench around the plain deck benches/trip.sp.  In a mismatch sample it runs that deck
twice side by side: once with the sample's models (the corner's `_mismatch` sections, the seed's
draw) and once with the same corner's sections without mismatch.  Prints, from the sample,
trip_swing_mv, trip_step_k and trip_settle_ns as the deck does, and
  trip_nominal_mv  the trip of the run without mismatch
  trip_dev_mv      |trip_swing_mv - trip_nominal_mv|, the deviation that the specification's
                   50 mV bounds in every one of the 40 samples
Outside a sample (no mismatch section in the header) it runs the deck once and prints no
deviation.  The run without mismatch starts its staircase at NOMINAL_ALO (2.80 VREF, 0.473 V at
VREF = 0.169 V), 13 mV (two 6 mV steps) under the staircase level where it trips at slow_cold
(about 0.486 V), not at the deck's 2.62 VREF: it needs no room for the samples' spread, and stops
at the trip about six steps sooner.  A trip at or under that bottom fails the deck's own check (DEC high at
the first judged step).
"""
from __future__ import annotations

import re
import sys

from .ngspice import ROOT, Corner, deck_body, run, run_side_by_side

NOMINAL_ALO = "{2.80*vref}"  # the run without mismatch starts its staircase here
_ALO = re.compile(r"^\.param alo = .+$", re.M)
_MISMATCH = re.compile(r"^(\s*\.lib\s+\S+\s+\S+?)_mismatch\s*$", re.I | re.M)


def nominal_header(text: str) -> str:
    """The header with every `.lib FILE SECTION_mismatch` line turned into `.lib FILE SECTION`;
    fails if none was there."""
    out, n = _MISMATCH.subn(r"\1", text)
    if n == 0:
        raise ValueError("the header holds no mismatch section")
    return out


def main() -> int:
    corner = Corner.from_env()
    body = deck_body(ROOT / "benches/trip.sp")
    text = corner.header.read_text()
    if not _MISMATCH.search(text):
        v = run(corner, "trip", body)
        nominal = None
    else:
        header = corner.folder / "header_nominal.spice"
        header.write_text(nominal_header(text))
        plain = Corner(f"{corner.name}@nominal", corner.vdd, corner.temp, header,
                       corner.netlist, corner.folder)
        nominal_body, n = _ALO.subn(f".param alo = {NOMINAL_ALO}", body)
        if n != 1:
            raise RuntimeError("benches/trip.sp: the line '.param alo = ...' was not found once")
        v, nominal = run_side_by_side([(corner, "trip", body),
                                       (plain, "trip_nominal", nominal_body)])
    for key in ("trip_swing_mv", "trip_step_k", "trip_settle_ns"):
        if key not in v:
            raise RuntimeError(f"trip printed no {key}")
        print(f"{key} = {v[key]:.6g}")
    if nominal is not None:
        if "trip_swing_mv" not in nominal:
            raise RuntimeError("the run without mismatch printed no trip_swing_mv")
        print(f"trip_nominal_mv = {nominal['trip_swing_mv']:.6g}")
        print(f"trip_dev_mv = {abs(v['trip_swing_mv'] - nominal['trip_swing_mv']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
