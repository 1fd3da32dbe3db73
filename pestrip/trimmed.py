"""The production trim as the tester runs it, and a run of pestrip with the fused code.

The tester trims at 1.2 V and 27 C: it runs the search at the all-off and at the all-on word and
fuses the larger FOUND (the end that swings less needs the larger code, and which end that is
flips with Ron over corners).  The part then works at any supply and temperature with that one
code.  So the bench whole first runs benches/trim.sp on the corner's process (and
mismatch draw) at 1.2 V and 27 C, then their own deck at the corner's supply and temperature with
the fused code on TRIM_WORD.  Separate ngspice runs, because the trim logic's Icarus simulation inside
d_cosim can't be started again after an ngspice `reset`.
"""
from __future__ import annotations

import re
from typing import Callable

from .ngspice import ROOT, Corner, at_tester, deck_body, run, run_side_by_side

TESTER_VDD = 1.2
TESTER_TEMP = 27.0


_WON = re.compile(r"^\.param won = 0$", re.M)


def trim_body(won: int) -> str:
    """benches/trim.sp with its word set: won = 0 all-off, 1 all-on.  The deck's own line
    `.param won = 0` is replaced (ngspice keeps the last of two .param lines for one name, so a
    line put before it would be overridden); fails unless that line stands there once."""
    body, n = _WON.subn(f".param won = {won}", deck_body(ROOT / "benches/trim.sp"))
    if n != 1:
        raise RuntimeError("benches/trim.sp: the line '.param won = 0' was not found once")
    return body


def tester_trim(corner: Corner) -> tuple[int, int]:
    """FOUND of the search at all-off and at all-on, at the tester's conditions: two ngspice
    processes side by side, one search each."""
    tester = at_tester(corner, TESTER_VDD, TESTER_TEMP)
    jobs = [(tester, f"trim_{tag}", trim_body(won)) for won, tag in ((0, "off"), (1, "on"))]
    return tuple(decode(v, TESTER_VDD) for v in run_side_by_side(jobs))


def level(v: dict[str, float], name: str, vdd: float) -> int:
    """A logic level read by the deck: fails on a missing, failed (-1) or undecided value."""
    if name not in v:
        raise RuntimeError(f"the trim deck printed no {name}")
    x = v[name]
    if not -0.05 * vdd <= x <= 1.05 * vdd:
        raise RuntimeError(f"{name} = {x:g} V: not read, or outside the rails")
    if 0.2 * vdd < x < 0.8 * vdd:
        raise RuntimeError(f"{name} = {x:g} V: neither low nor high")
    return int(x > vdd / 2)


def decode(v: dict[str, float], vdd: float) -> int:
    """FOUND of one search; DONE must be high."""
    if level(v, "v_done", vdd) != 1:
        raise RuntimeError("DONE was low at the end of the search")
    return sum(level(v, f"v_f{k}", vdd) << k for k in range(5))


def fused(found: tuple[int, int]) -> int:
    return max(found)


def code_params(code: int, params: str = "") -> str:
    """The .param line that sets TRIM_WORD = code (c4..c0), with more parameters; the deck after
    it must not set them again (ngspice keeps the last)."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} out of range")
    bits = " ".join(f"c{k}={(code >> k) & 1}" for k in range(5))
    return f".param {bits} {params}\n"


def run_with_code(corner: Corner, name: str, code: int, params: str = "") -> None:
    """Runs benches/<name>.sp at the corner with TRIM_WORD = code (and more .param text)."""
    body = code_params(code, params) + deck_body(ROOT / f"benches/{name}.sp")
    run(corner, name, body, expect_values=False)


def bench(name: str, measure: Callable[[Corner], dict[str, float]],
          prepare: Callable[[Corner], dict[str, int]] | None = None) -> int:
    """A command bench: the trim, benches/<name>.sp with the fused code (and the parameters that
    prepare gives, printed), then the figures that measure gives."""
    corner = Corner.from_env()
    params = prepare(corner) if prepare else {}
    for key, value in params.items():
        print(f"{key} = {value}")
    found = tester_trim(corner)
    code = fused(found)
    print(f"found_off = {found[0]}")
    print(f"found_on = {found[1]}")
    print(f"found = {code}")
    run_with_code(corner, name, code, " ".join(f"{k}={v}" for k, v in params.items()))
    for key, value in measure(corner).items():
        print(f"{key} = {value:.6g}")
    return 0
