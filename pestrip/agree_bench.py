"""The bench agree: the Verilog-A model of the oscillator against a transistor transient.

A command bench.  At the corner, at the all-off and all-on words and tail code CODE, it runs its
own block simulations, takes the model's parameters from them (pestrip.osc_params), runs the
model (model/pestrip_osc.va, compiled into build/model/pestrip_osc.osdi, loaded by the
configuration's [spice] osdi) and a short transistor transient of the same tank, and compares the
two.  Every deck carries the tank's neighbours as benches/tank_ac.sp has them: core (the drawn
core's extraction in the sign-off) with its drawn leads, bias, switch_bias, the buffer with the
doubler's 50 fF per side and the detector.

Block simulations (ngspice, one thread each, at most two side by side):
  agree_ac     core, leads and the stripe model, EN low, AC across P-N at both words:
               L, C, R_p of each word (the tank with the gain cell idle).
  agree_dc     core with P and N driven (each switch lead at VDD, no stripes), EN high, code CODE,
               DC sweep of V(P) - V(N) about VDD: the cell's current law and the tail current.
  agree_drive  the same core driven by a sine across P-N at each word's resonance: running (EN
               high) at the amplitude that the model's law balances against R_p, and idle (EN low)
               at 10 mV; C_cell, the running cell's capacitance at the fundamental over the idle
               one's (the idle one is inside the tank's C).
Then:
  agree_model  the model at both words, kicked, to T_END, max step 0.05 ps.
  agree_tr_*   core + leads + stripe model + neighbours at each word, EN high, code CODE, from the
               operating point, kicked by a 10 mA current pulse across P-N (0.4 pC), to T_END,
               max step 0.5 ps.
Frequency from rising zero crossings of V(P) - V(N) (pestrip.wave) and peak swing over
WINDOW, after start-up; the bench fails unless both halves of the window agree (settled).

Prints f_err_pct (the larger |f_model - f_tr| / f_tr of the two words, %, the row model_agree),
amp_err_pct (the larger |A_model - A_tr| / A_tr, %), each word's frequencies, amplitudes and
parameters, and the cell's law.
"""
from __future__ import annotations

import sys

import numpy as np

from . import osc_params as op
from .ngspice import ROOT, Corner, run_side_by_side
from .stripes import N_BITS
from .wave import frequency, peak_swing, read_wrdata

CODE = 24                      # tail code of the law and the transients (found codes: 24 to 29)
WORDS = {"off": 0, "on": 1}    # all-off and all-on
AC_SWEEP = (10.0e9, 14.5e9, 2251)   # Hz: 2 MHz steps; the words resonate at 11 to 13.5 GHz idle
DC_SWEEP = (-1.2, 1.2, 0.005)       # V of V(P) - V(N)
DRIVE_IDLE = 0.01                   # V: the idle cell's drive (small signal)
DRIVE_END = 1.5e-9                  # s: each drive's length; its last DRIVE_WINDOW is read
DRIVE_WINDOW = 0.6e-9
DRIVE_STEP = 0.25e-12
KICK = "pulse(0 10m 20p 10p 10p 30p 1)"
T_END = 6e-9
WINDOW = (3.5e-9, 6e-9)        # s: frequency and swing are read here, past start-up
TR_STEP = 0.5e-12
MODEL_STEP = 0.05e-12
SETTLED_F = 5e-4               # the two halves of the window within 0.05% in frequency ...
SETTLED_A = 1e-2               # ... and 1% in swing

A_PINS = " ".join(f"a{b}" for b in reversed(range(N_BITS)))
B_PINS = " ".join(f"b{b}" for b in reversed(range(N_BITS)))
W_PINS = " ".join(f"W{b}" for b in reversed(range(N_BITS)))


def neighbours(en: int, wv: int = 0, code: int = CODE) -> str:
    """Supply, EN (parameter en, through 100 ohm), the bench bias, the word pins (parameter wv:
    0 all off, 1 all on), the tail code and core with bias, switch_bias, the buffer and the
    detector on P and N, as benches/tank_ac.sp.  The switch leads a*, b* are left to the deck."""
    if not 0 <= code <= 31:
        raise ValueError(f"tail code {code} out of range")
    if en not in (0, 1) or wv not in (0, 1):
        raise ValueError("en and wv are 0 or 1")
    words = "\n".join(f"VW{b} W{b} 0 {{wv*vdd}}" for b in range(N_BITS))
    tc = "\n".join(f"VTC{k} TC{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(5))
    return f"""
.param en={en} wv={wv}
VDD VDD 0 {{vdd}}
VEN ENS 0 {{en*vdd}}
REN ENS EN 100
* bench bias: 100 uA at 27 C, proportional to absolute temperature, into IBIAS (1 Meg source R)
BIB VDD IBIAS I = 100u*(temper+273.15)/300.15
RIB VDD IBIAS 1Meg
VREF VREF 0 0.169
{words}
{tc}
XCORE P N {A_PINS} {B_PINS} {W_PINS} VBT VBC VGON EN TC4 TC3 TC2 TC1 TC0 VDD 0 core
XBIAS IBIAS EN VBT VBC VBB VBD VBS VDD 0 bias
XSB VBS VGON VDD 0 switch_bias
XBUF P N OUTP OUTN VBB VDD 0 cml_buffer
COP OUTP 0 50f
CON OUTN 0 50f
XDET P N VREF DET REF_DET VBD VDD 0 peak_detector
"""


def stripes() -> str:
    """The core's drawn leads (spice/core_leads.spice) and the stripe model beyond them, centre tap
    at VDD, as benches/tank_ac.sp."""
    la = " ".join(f"la{b}" for b in reversed(range(N_BITS)))
    lb = " ".join(f"lb{b}" for b in reversed(range(N_BITS)))
    return f"""
.include {ROOT / 'spice/core_leads.spice'}
.include {ROOT / 'spice/stripe_inductor.spice'}
XLEADS P N {A_PINS} {B_PINS} LP LN {la} {lb} core_leads
XL LP LN VDD {la} {lb} stripe_inductor
"""


def driven() -> str:
    """P and N driven about VDD by VDP, V(P) - VDD = V(DP) = VDD - V(N), so V(P) - V(N) =
    2 V(DP); each switch lead at VDD.  i(VP) and i(VN) are the currents that the core (with the
    buffer's and the detector's inputs) draws from P and from N."""
    ties = "\n".join(f"VTA{b} a{b} VDD 0\nVTB{b} b{b} VDD 0" for b in range(N_BITS))
    return f"""{ties}
VDP DP 0 0
EDP PX VDD DP 0 1
EDN NX VDD DP 0 -1
VP PX P 0
VN NX N 0
"""


def ac_deck() -> str:
    runs = "".join(f"""alterparam wv = {wv}
reset
ac lin {AC_SWEEP[2]} {AC_SWEEP[0]:g} {AC_SWEEP[1]:g}
let z = v(p) - v(n)
wrdata agree_z_{tag}.txt z
""" for tag, wv in WORDS.items())
    return f"""{neighbours(en=0)}{stripes()}
IAC N P dc 0 ac 1
.save v(p) v(n)
.control
set num_threads=1
set numdgt=12
{runs}.endc
"""


def dc_deck() -> str:
    lo, hi, step = DC_SWEEP
    return f"""{neighbours(en=1)}{driven()}
.control
set num_threads=1
set numdgt=12
dc VDP {lo / 2:g} {hi / 2:g} {step / 2:g}
let vd = v(p) - v(n)
let ip = i(VP)
let inn = i(VN)
wrdata agree_dc.txt vd ip inn
.endc
"""


def drive_deck(runs: list[tuple[str, float, float, int]]) -> str:
    """Each run (tag, f, amplitude, en): V(P) - V(N) = amplitude sin(2 pi f t) about VDD, to
    DRIVE_END; writes agree_drive_<tag>.txt (vd, i_cell = (i_P - i_N)/2, the current from P to
    N through the core)."""
    text = []
    for tag, f, a, en in runs:
        text.append(f"""alterparam en = {en}
reset
alter VDP sin = [ 0 {a / 2:.9g} {f:.9g} 0 0 0 ]
tran {DRIVE_STEP:g} {DRIVE_END:g} 0 {DRIVE_STEP:g}
let vd = v(p) - v(n)
let icell = (i(VP) - i(VN))/2
wrdata agree_drive_{tag}.txt vd icell
""")
    return f"""{neighbours(en=1)}{driven()}
.save v(p) v(n) i(VP) i(VN)
.control
set num_threads=1
set numdgt=12
{''.join(text)}.endc
"""


def model_card(name: str, tank: op.TankLCR, cell: op.CellLaw, c_cell: float) -> str:
    return (f".model {name} pestrip_osc L={tank.l:.9g} C={tank.c:.9g} R_p={tank.r_p:.9g} "
            f"gm={cell.gm:.9g} I_tail={cell.i_tail:.9g} shape={cell.shape:.9g} "
            f"C_cell={c_cell:.9g}")


def model_deck(cards: dict[str, str]) -> str:
    """One model instance a word, each between its own P_<tag> and ground, kicked as the
    transistors are."""
    lines, saves = [], []
    for tag, card in cards.items():
        lines += [card,
                  f"NOSC_{tag} P_{tag} 0 osc_{tag}",
                  f"IKICK_{tag} 0 P_{tag} {KICK}"]
        saves.append(f"v(p_{tag})")
    writes = "\n".join(f"let pn_{t} = v(p_{t})\nwrdata agree_model_{t}.txt pn_{t}" for t in cards)
    return "\n".join(lines) + f"""
.save {' '.join(saves)}
.control
set num_threads=1
set numdgt=12
tran {MODEL_STEP:g} {T_END:g} 0 {MODEL_STEP:g}
{writes}
.endc
"""


def tr_deck(tag: str) -> str:
    return f"""{neighbours(en=1, wv=WORDS[tag])}{stripes()}
* the kick: 0.4 pC across P-N, 20 ps after the operating point
IKICK N P {KICK}
.save v(p) v(n)
.control
set num_threads=1
set numdgt=12
tran {TR_STEP:g} {T_END:g} 0 {TR_STEP:g}
let pn = v(p) - v(n)
wrdata agree_tr_{tag}.txt pn
.endc
"""


def settled(t, v) -> tuple[float, float]:
    """Frequency and peak swing over WINDOW; fails unless its two halves agree within SETTLED_F
    and SETTLED_A."""
    a, b = WINDOW
    mid = (a + b) / 2
    f, amp = frequency(t, v, a, b), peak_swing(t, v, a, b)
    f1, f2 = frequency(t, v, a, mid), frequency(t, v, mid, b)
    a1, a2 = peak_swing(t, v, a, mid), peak_swing(t, v, mid, b)
    if abs(f2 / f1 - 1) > SETTLED_F or abs(a2 / a1 - 1) > SETTLED_A:
        raise ValueError(f"not settled in {a * 1e9:g}..{b * 1e9:g} ns: halves at {f1:.6g} and "
                         f"{f2:.6g} Hz, {a1:.4g} and {a2:.4g} V")
    return f, amp


def errors_pct(f_model, f_tr, a_model, a_tr) -> tuple[float, float]:
    """The larger relative frequency and amplitude errors of the model over the words, %."""
    f_model, f_tr, a_model, a_tr = (np.asarray(x, dtype=float)
                                    for x in (f_model, f_tr, a_model, a_tr))
    for x in (f_model, f_tr, a_model, a_tr):
        if x.shape != f_tr.shape or x.size == 0 or not np.all(np.isfinite(x)) or np.any(x <= 0):
            raise ValueError("a frequency or an amplitude is missing, not finite or not positive")
    return (float(np.max(np.abs(f_model / f_tr - 1))) * 100,
            float(np.max(np.abs(a_model / a_tr - 1))) * 100)


def _read(corner: Corner, name: str, names: list[str], **kw):
    try:
        return read_wrdata(corner.folder / name, names, **kw)
    except ValueError as err:
        raise RuntimeError(f"agree: {err}") from None


def _fresh(corner: Corner, *names: str) -> None:
    for name in names:
        (corner.folder / name).unlink(missing_ok=True)


def main() -> int:
    corner = Corner.from_env()
    tags = list(WORDS)

    # 1. the idle tank at both words and the cell's DC law, side by side
    _fresh(corner, "agree_dc.txt", *(f"agree_z_{t}.txt" for t in tags))
    run_side_by_side([(corner, "agree_ac", ac_deck()), (corner, "agree_dc", dc_deck())],
                     expect_values=False)
    tank = {}
    for t in tags:
        d = _read(corner, f"agree_z_{t}.txt", ["z"], scale="frequency", complex_values=True)
        tank[t] = op.tank_lcr(d["frequency"], d["z"])
    d = _read(corner, "agree_dc.txt", ["vd", "ip", "inn"], scale="sweep")
    cell = op.cell_law(d["vd"], d["ip"], d["inn"])

    # 2. the running cell's capacitance at each word's resonance and amplitude
    amp = {t: op.law_amplitude(cell.gm, cell.i_tail, cell.shape, tank[t].r_p) for t in tags}
    runs = {t: [(f"{t}_run", tank[t].f_res, amp[t], 1), (f"{t}_idle", tank[t].f_res,
                                                          DRIVE_IDLE, 0)] for t in tags}
    _fresh(corner, *(f"agree_drive_{r[0]}.txt" for t in tags for r in runs[t]))
    run_side_by_side([(corner, f"agree_drive_{t}", drive_deck(runs[t])) for t in tags],
                     expect_values=False)
    c_cell, g1_cell = {}, {}
    for t in tags:
        y = {}
        for tag, f, _, _ in runs[t]:
            d = _read(corner, f"agree_drive_{tag}.txt", ["vd", "icell"])
            y[tag] = op.admittance(d["time"], d["vd"], d["icell"], f,
                                   DRIVE_END - DRIVE_WINDOW, DRIVE_END)
        c_cell[t] = y[f"{t}_run"][1] - y[f"{t}_idle"][1]
        g1_cell[t] = y[f"{t}_run"][0] - y[f"{t}_idle"][0]

    # 3. the model and the transistors
    cards = {t: model_card(f"osc_{t}", tank[t], cell, c_cell[t]) for t in tags}
    _fresh(corner, *(f"agree_model_{t}.txt" for t in tags), *(f"agree_tr_{t}.txt" for t in tags))
    run_side_by_side([(corner, "agree_model", model_deck(cards))], expect_values=False)
    run_side_by_side([(corner, f"agree_tr_{t}", tr_deck(t)) for t in tags], expect_values=False)
    f_model, a_model, f_tr, a_tr = {}, {}, {}, {}
    for t in tags:
        d = _read(corner, f"agree_model_{t}.txt", [f"pn_{t}"])
        f_model[t], a_model[t] = settled(d["time"], d[f"pn_{t}"])
        d = _read(corner, f"agree_tr_{t}.txt", ["pn"])
        f_tr[t], a_tr[t] = settled(d["time"], d["pn"])
    f_err, a_err = errors_pct([f_model[t] for t in tags], [f_tr[t] for t in tags],
                              [a_model[t] for t in tags], [a_tr[t] for t in tags])

    print(f"code = {CODE}")
    print(f"gm_ms = {cell.gm * 1e3:.5g}")
    print(f"i_tail_ma = {cell.i_tail * 1e3:.5g}")
    print(f"shape = {cell.shape:.4g}")
    print(f"law_rms_pct = {cell.rms_error / (cell.i_tail / 2) * 100:.3g}")
    for t in tags:
        print(f"l_{t}_ph = {tank[t].l * 1e12:.6g}")
        print(f"c_{t}_pf = {tank[t].c * 1e12:.6g}")
        print(f"rp_{t}_ohm = {tank[t].r_p:.5g}")
        print(f"q2_{t} = {tank[t].q2:.5g}")
        print(f"f_idle_{t}_ghz = {tank[t].f_res / 1e9:.6f}")
        print(f"c_cell_{t}_ff = {c_cell[t] * 1e15:.4g}")
        print(f"a_law_{t}_v = {amp[t]:.4g}")
        print(f"g1_cell_{t}_ms = {-g1_cell[t] * 1e3:.4g}")
        print(f"g1_law_{t}_ms = {op.law_g1(amp[t], cell.gm, cell.i_tail, cell.shape) * 1e3:.4g}")
        print(f"f_model_{t}_ghz = {f_model[t] / 1e9:.6f}")
        print(f"f_tr_{t}_ghz = {f_tr[t] / 1e9:.6f}")
        print(f"a_model_{t}_v = {a_model[t]:.4g}")
        print(f"a_tr_{t}_v = {a_tr[t]:.4g}")
    print(f"amp_err_pct = {a_err:.4g}")
    print(f"f_err_pct = {f_err:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
