"""The bench solve_check: the stripe solve against ngspice AC of the same tank.

At this corner the network solve (pestrip.stripes, fed by the tank, break and switch admittances that
pestrip.characterise reads from core at the corner) gives the resonance of 16 fixed words spread
over the range; ngspice then sweeps the very tank that the solve models, core and the stripe model
with their neighbours as pestrip has them (EN high, tail code 16, as the solve's capacitance is
read), driven by a current across P-N, at each of those words.  Both take resonance where the
tank's susceptance Im(1/Z) rises through zero (linear near resonance, where Z itself is not).  Prints
  solve_err_max_ppm   the largest |f_solve / f_ac - 1| of the 16 words, ppm (model against the
                      same netlist: the extracted core in the sign-off)
  solve_err_rms_ppm   their RMS
  tank_dc_drop_mv     how far below VDD the solve's admittances were read (the tank's DC level)
and each word's two frequencies and its error.
"""
from __future__ import annotations

import sys

import numpy as np

from .characterise import surroundings
from .ngspice import Corner, run
from .steps_bench import solve

# Fixed words: the ends, single fine and coarse bits, carries and mixtures across the range.
WORDS = [0x0000, 0x0001, 0x0080, 0x0400, 0x1000, 0x2000, 0x1FFF, 0x1555, 0x2AAA, 0x3000,
         0x2FFF, 0x3800, 0x3C3C, 0x3E00, 0x3FFE, 0x3FFF]
SWEEP = (10.5e9, 13.8e9, 3301)  # Hz: 1 MHz between points; the crossing is interpolated


def deck() -> str:
    ports = " ".join(f"a{b}" for b in reversed(range(14))) + " " + \
        " ".join(f"b{b}" for b in reversed(range(14)))
    runs = []
    for i, w in enumerate(WORDS):
        runs.append(f"""alterparam wd = {w}
reset
ac lin {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}
let yi = imag(1/(v(p) - v(n)))
let fr = -1
meas ac fr when yi=0 rise=1
if fr lt 0
  echo "solve_check: no resonance at word {w}"
  quit 1
end
let f_ac_{i} = fr
print f_ac_{i}
""")
    return f"""
.param wd = 0
.func wbit(w, k) = floor(w / 2^k) - 2 * floor(w / 2^(k + 1))
{surroundings(words="{vdd*wbit(wd, BIT)}")}
.include $ROOT/spice/stripe_inductor.spice
XL P N VDD {ports} stripe_inductor
IAC N P dc 0 ac 1
.control
set num_threads=1
set numdgt=12
{''.join(runs)}
.endc
"""


def errors_ppm(f_solve: np.ndarray, f_ac: np.ndarray) -> tuple[float, float]:
    """Largest and RMS relative error, ppm; fails on a non-positive or non-finite frequency."""
    f_solve, f_ac = np.asarray(f_solve, float), np.asarray(f_ac, float)
    if f_solve.shape != f_ac.shape or f_ac.size == 0:
        raise ValueError("need one solve and one AC frequency per word")
    if not (np.all(np.isfinite(f_solve)) and np.all(np.isfinite(f_ac))
            and np.all(f_solve > 0) and np.all(f_ac > 0)):
        raise ValueError("a frequency is missing, not finite or not positive")
    e = (f_solve / f_ac - 1) * 1e6
    return float(np.max(np.abs(e))), float(np.sqrt(np.mean(e ** 2)))


def main() -> int:
    from .ngspice import ROOT
    corner = Corner.from_env()
    _, _, tank, f, _ = solve(corner)
    v = run(corner, "solve_check", deck().replace("$ROOT", str(ROOT)))
    try:
        f_ac = np.array([v[f"f_ac_{i}"] for i in range(len(WORDS))])
    except KeyError as missing:
        raise RuntimeError(f"solve_check printed no {missing}") from None
    f_solve = f[WORDS]
    worst, rms = errors_ppm(f_solve, f_ac)
    for i, w in enumerate(WORDS):
        print(f"f_solve_{w}_ghz = {f_solve[i] / 1e9:.7f}")
        print(f"f_ac_{w}_ghz = {f_ac[i] / 1e9:.7f}")
        print(f"err_{w}_ppm = {(f_solve[i] / f_ac[i] - 1) * 1e6:.3f}")
    print(f"tank_dc_drop_mv = {(corner.vdd - tank.v_dc) * 1e3:.4g}")
    print(f"solve_err_max_ppm = {worst:.4g}")
    print(f"solve_err_rms_ppm = {rms:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
