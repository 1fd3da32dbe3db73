"""Runs a block bench of benches/blocks/ at the typical corner, outside the sign-off.

The block benches are plain decks written as the sign-off runs them (no models, cells by name).
This gives them the typical corner's models, every leaf cell's schematic netlist, the core's and the kit's
standard cells, runs ngspice in build/blocks/NAME and prints the figures that the bench printed.
Usage: python3 -m pestrip.block_bench NAME [NAME ...]   (make blocks runs them all)
"""
from __future__ import annotations

import sys

from .ngspice import ROOT, Corner, deck_body, run


def main(names: list[str]) -> int:
    if not names:
        print(__doc__, file=sys.stderr)
        return 2
    # the leaves, then the core (its file repeats its four leaves, identical: ngspice keeps the
    # first definition and warns)
    cells = sorted((ROOT / "build/xschem").glob("*.spice")) + [ROOT / "build/layout/core.spice"]
    if not cells:
        print("block_bench: no netlists in build/xschem (run make netlists)", file=sys.stderr)
        return 1
    for name in names:
        deck = ROOT / "benches/blocks" / f"{name}.sp"
        corner = Corner.typical(ROOT / "build/blocks" / name, cells)
        values = run(corner, name, deck_body(deck))
        for key, value in values.items():
            print(f"{name}: {key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
