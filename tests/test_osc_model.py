"""Known-answer test of the compiled Verilog-A model (model/pestrip_osc.va, make model) in ngspice:
its frequency is that of L with C + C_cell, and its swing is where the law's describing function
(pestrip.osc_params) balances 1 / R_p."""
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pestrip import osc_params as op
from pestrip.wave import frequency, peak_swing, read_wrdata

OSDI = Path(__file__).resolve().parent.parent / "build/model/pestrip_osc.osdi"
L, C, R_P, GM, I_TAIL, SHAPE = 130e-12, 1.30e-12, 110.0, 28e-3, 6e-3, 4.0
C_CELL = 0.2e-12          # large enough that leaving it out moves f by 7%


def run_model(folder: Path, c_cell: float, i_tail: float) -> tuple[float, float]:
    if not OSDI.is_file():
        raise RuntimeError(f"{OSDI} is missing (make model)")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    (folder / "m.sp").write_text(f"""model known answer
.model osc pestrip_osc L={L} C={C} R_p={R_P} gm={GM} I_tail={i_tail} shape={SHAPE} C_cell={c_cell}
N1 P 0 osc
IKICK 0 P pulse(0 10m 20p 10p 10p 30p 1)
.options method=gear reltol=1e-4
.control
set numdgt=12
tran 0.05p 5n 0 0.05p
wrdata m.txt v(p)
.endc
.end
""")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    p = subprocess.run(["ngspice", "-b", "m.sp"], cwd=folder, env=env, capture_output=True,
                       text=True)
    if p.returncode != 0 or "rror" in p.stdout + p.stderr:
        raise RuntimeError(f"ngspice failed: {(p.stdout + p.stderr)[-800:]}")
    d = read_wrdata(folder / "m.txt", ["v"])
    return (frequency(d["time"], d["v"], 3e-9, 5e-9 - 1e-13),
            peak_swing(d["time"], d["v"], 3e-9, 5e-9 - 1e-13))


def test_model_frequency_and_swing(tmp_path):
    f, a = run_model(tmp_path, C_CELL, I_TAIL)
    f_lc = 1 / (2 * np.pi * np.sqrt(L * (C + C_CELL)))
    # the limiting's harmonics pull the frequency down slightly (Groszkowski): under 0.05% here
    assert f == pytest.approx(f_lc, rel=5e-4)
    assert f < f_lc
    assert a == pytest.approx(op.law_amplitude(GM, I_TAIL, SHAPE, R_P), rel=0.01)


def test_model_swing_follows_the_tail(tmp_path):
    # twice the tail current: a larger swing, as the describing function says
    _, a = run_model(tmp_path, C_CELL, 2 * I_TAIL)
    assert a == pytest.approx(op.law_amplitude(GM, 2 * I_TAIL, SHAPE, R_P), rel=0.01)
