"""Block simulations that give the stripe network its tank, break and switch admittances at a corner.

All are read at the tank's DC level: P, N and every break sit below VDD by half the running
tail current times the fixed stripes' resistance from the centre tap (StripeModel.r_tap), as they
do in the oscillator and in the AC bench of the whole tank.  That level sets the on switches'
Vsg, and so their Ron: at slow_hot (ss, 1.08 V, 85 C) 0.8 mV less Vsg raises Ron by about 0.2%,
which moved the all-on word by about 27 ppm when the switches were read at VDD.

tank(): the 2 x 2 admittance at P and N (the inductor's side of the core's leads) of everything on
the tank but the inductor and the switches' breaks, P and N driven one at a time: C from the
running core (EN high, tail at mid code, its own bias) and G with EN low (the tank's own loss,
without the gain cell's negative conductance); it finds the DC level first.

breaks(): the 28 break nodes' admittance matrix, all switches off and all on, P and N held: the
switches, their leads and the drawn capacitance between breaks, as the solve's nodes take them.

switches(): the transistor-level switch array inside core (the drawn core's extraction in the
sign-off) behind its drawn leads (spice/core_leads.spice), driven from the word pins at CMOS levels.
Each switch's break a[b]-b[b] is driven in antiphase about the tank's DC level, as the tank's
differential mode drives it, so the admittance read is the one in series with the stripe: the
mean of the currents into its two sides over V_a - V_b, the direct path plus half of each side's
shunt to AC ground.  The solve takes the breaks' matrix; these series figures name a switch (its
Ron and off capacitance, the word change that turns on the most gate width).

All are read at F_POINTS (11, 12 and 13 GHz), and the solve takes the parabola through them: the
words resonate from 11.03 (slow_cold, slow_hot) to 13.27 GHz (fast_cold) over the corners, so at
the top of fast_cold the parabola reaches a little beyond its last point.  The decks write their
admittances with wrdata (12 digits; `echo` would give six, 2.5 ppm of frequency in the tank's C)
into the corner's folder, each file removed before its run.

admittances(): the tank and the switches in order, as the fit takes them; network(): the three,
as the benches' solve takes them (network_from(): from the files of an earlier run).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .ngspice import ROOT, Corner, run
from .stripes import N_BITS, BreakPorts, Network, StripeModel, Switches, Tank
from .wave import read_wrdata

F_POINTS = (11.0e9, 12.0e9, 13.0e9)  # Hz: switches and tank are read here
F_CHAR = 12e9  # Hz, the design frequency: the single figures (Ron, C_off, tank C) are read here


def _words(value: str) -> str:
    """A DC source on each word pin; BIT in the value stands for the bit's number."""
    return "\n".join(f"VW{b} W{b} 0 {value.replace('BIT', str(b))}" for b in range(N_BITS))


def _ac_points() -> str:
    lo, hi, n = F_POINTS[0], F_POINTS[-1], len(F_POINTS)
    return f"ac lin {n} {lo:g} {hi:g}"


def _fresh(folder: Path, *names: str) -> None:
    """Removes a deck's earlier output files, so that a run that writes none cannot be read."""
    for name in names:
        (Path(folder) / name).unlink(missing_ok=True)


def _read_points(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """A wrdata file of complex vectors over F_POINTS; fails unless it holds those frequencies."""
    try:
        d = read_wrdata(path, names, scale="frequency", complex_values=True)
    except ValueError as err:
        raise RuntimeError(f"characterisation: {err}") from None
    if d["frequency"].shape != (len(F_POINTS),) or \
            not np.allclose(d["frequency"], F_POINTS, rtol=1e-9, atol=0):
        raise RuntimeError(f"characterisation: {path} is not at {F_POINTS} Hz")
    return d


def _held(v_dc: float, words: str) -> str:
    """The core with P and N held at the tank's DC level v_dc (node TK), EN low, tail code 0,
    switch_bias biased as in pestrip (it runs with EN low) and the word sources given."""
    code = "\n".join(f"VTC{k} TC{k} 0 0" for k in range(5))
    return f"""
VDD VDD 0 {{vdd}}
* the tank's DC level, below VDD by the tail current's drop in the fixed stripes
VTK TK 0 {v_dc:.9g}
VPP P TK 0
VNN N TK 0
VEN EN 0 0
BIB VDD IBIAS I = 100u*(temper+273.15)/300.15
RIB VDD IBIAS 1Meg
XBIAS IBIAS EN VBT VBC VBB VBD VBS VDD 0 bias
XSB VBS VGON VDD 0 switch_bias
{words}
{code}
{_core_instance()}"""


def switches(corner: Corner, v_dc: float) -> Switches:
    """Each switch's series admittance on and off at F_POINTS, read inside core with its leads'
    loads: P, N and every break at the tank's DC level v_dc (from tank()), EN low, every
    a[b]-b[b] driven in antiphase about that level.  Writes switches_on.txt and
    switches_off.txt (wrdata, y0 .. y13) in the corner's folder."""
    drives = "\n".join(f"VA{b} a{b} TK dc 0 ac 0.5\nVB{b} b{b} TK dc 0 ac 0.5 180"
                       for b in range(N_BITS))
    ys = " ".join(f"y{b}" for b in range(N_BITS))
    def block(state: str) -> str:
        lines = [f"let y{b} = (i(VB{b}) - i(VA{b}))/2" for b in range(N_BITS)]
        lines.append(f"wrdata switches_{state}.txt {ys}")
        return "\n".join(lines)

    body = f"""{_held(v_dc, _words('{vdd}'))}
{drives}
.control
set num_threads=1
set numdgt=12
{_ac_points()}
{block('on')}
{''.join(f'alter VW{b} dc 0' + chr(10) for b in range(N_BITS))}
{_ac_points()}
{block('off')}
.endc
"""
    _fresh(corner.folder, "switches_on.txt", "switches_off.txt")
    run(corner, "switches", body, expect_values=False)
    return switches_from(corner.folder)


def switches_from(folder: Path) -> Switches:
    """The switches from the switch deck's files: G = Re y, C = Im y / w at each of F_POINTS."""
    names = [f"y{b}" for b in range(N_BITS)]
    w = 2 * np.pi * np.asarray(F_POINTS)[:, None]
    pts = {}
    for state in ("on", "off"):
        d = _read_points(Path(folder) / f"switches_{state}.txt", names)
        y = np.stack([d[n] for n in names], axis=1)              # (points, 14)
        pts[f"g_{state}"], pts[f"c_{state}"] = y.real, y.imag / w
    pts["g_off"] = np.maximum(pts["g_off"], 1e-12)
    mid = F_POINTS.index(F_CHAR)
    return Switches(*(pts[kind][mid] for kind in Switches.QUANTITIES), f_points=F_POINTS,
                    **{f"{kind}_points": pts[kind] for kind in Switches.QUANTITIES})


def breaks(corner: Corner, v_dc: float) -> BreakPorts:
    """The 28 break nodes (a0..a13, b0..b13, on the stripes' side of the leads) as one admittance
    matrix to AC ground, all switches off and all on, at F_POINTS: P, N and every break at the
    tank's DC level v_dc, EN low, as in switches().  Each break is driven alone (1 V) while the
    others are held; the currents that the 28 sources deliver give that column.  So the drawn
    core's capacitance from a break to ground, to its own partner and to other bits' breaks all
    enter the solve at the voltages that the stripes' halves give those nodes; a series
    admittance per switch holds only the part across its own break.  Writes
    breaks_{off,on}_{k}.txt (wrdata, y0 .. y27) in the corner's folder."""
    nodes = [f"a{b}" for b in range(N_BITS)] + [f"b{b}" for b in range(N_BITS)]
    sources = "\n".join(f"VX{k} {n} TK dc 0 ac 0" for k, n in enumerate(nodes))
    ys = " ".join(f"y{j}" for j in range(len(nodes)))
    def columns(state: str) -> str:
        out = []
        for k in range(len(nodes)):
            out.append(f"alter @VX{k}[acmag] = 1")
            out.append(_ac_points())
            out += [f"let y{j} = -i(VX{j})" for j in range(len(nodes))]
            out.append(f"wrdata breaks_{state}_{k}.txt {ys}")
            out.append(f"alter @VX{k}[acmag] = 0")
        return "\n".join(out)
    body = f"""{_held(v_dc, _words('0'))}
{sources}
.control
set num_threads=1
set numdgt=12
{columns('off')}
{''.join(f'alter VW{b} dc = {corner.vdd:g}' + chr(10) for b in range(N_BITS))}
{columns('on')}
.endc
"""
    files = [f"breaks_{st}_{k}.txt" for st in ("off", "on") for k in range(len(nodes))]
    _fresh(corner.folder, *files)
    run(corner, "breaks", body, expect_values=False)
    return breaks_from(corner.folder)


def breaks_from(folder: Path) -> BreakPorts:
    """The break ports from the breaks deck's files."""
    n = 2 * N_BITS
    names = [f"y{j}" for j in range(n)]
    mats = {}
    for state in ("off", "on"):
        y = np.zeros((len(F_POINTS), n, n), dtype=complex)
        for k in range(n):
            d = _read_points(Path(folder) / f"breaks_{state}_{k}.txt", names)
            for j in range(n):
                y[:, j, k] = d[names[j]]
        mats[state] = y
    return BreakPorts(F_POINTS, mats["off"], mats["on"])


# Cells whose netlists the tank's admittance needs (core is the schematic or the extraction).
TANK_CELLS = ["core", "bias", "switch_bias", "cml_buffer", "peak_detector"]
TANK_CODE = 16  # tail code at which the running core's capacitance is read


def _core_instance() -> str:
    """The core on its own nodes (CP, CN, ca*, cb*) and its drawn leads (spice/core_leads.spice)
    out to the nodes that the stripes join: P, N, a*, b*.  So every admittance read at P, N or a
    break carries the leads' series resistance, as the inductor sees it."""
    a = " ".join(f"a{b}" for b in reversed(range(N_BITS)))
    bb = " ".join(f"b{b}" for b in reversed(range(N_BITS)))
    ca = " ".join(f"ca{b}" for b in reversed(range(N_BITS)))
    cb = " ".join(f"cb{b}" for b in reversed(range(N_BITS)))
    w = " ".join(f"W{b}" for b in reversed(range(N_BITS)))
    tc = " ".join(f"TC{k}" for k in reversed(range(5)))
    return (f".include {ROOT / 'spice/core_leads.spice'}\n"
            f"XCORE CP CN {ca} {cb} {w} VBT VBC VGON EN {tc} VDD 0 core\n"
            f"XLEADS CP CN {ca} {cb} P N {a} {bb} core_leads")


def surroundings(en: str = "{en*vdd}", words: str = "0", tail_code: int = TANK_CODE) -> str:
    """The tank's neighbours as pestrip has them: core (tail code TANK_CODE unless given), bias,
    the buffer with the doubler's 50 fF per side and the detector; EN from the parameter en, each
    word pin at `words` (an expression)."""
    code = "\n".join(f"VTC{k} TC{k} 0 {{{(tail_code >> k) & 1}*vdd}}" for k in range(5))
    return f"""
.param en=1
VDD VDD 0 {{vdd}}
VEN ENS 0 {en}
REN ENS EN 100
* bench bias: 100 uA at 27 C, proportional to absolute temperature, into IBIAS
BIB VDD IBIAS I = 100u*(temper+273.15)/300.15
RIB VDD IBIAS 1Meg
VREF VREF 0 0.169
{_words(words)}
{code}
{_core_instance()}
XBIAS IBIAS EN VBT VBC VBB VBD VBS VDD 0 bias
XSB VBS VGON VDD 0 switch_bias
* the buffer and the detector on the core's side of the leads, as in pestrip
XBUF CP CN OUTP OUTN VBB VDD 0 cml_buffer
COP OUTP 0 50f
CON OUTN 0 50f
XDET CP CN VREF DET REF_DET VBD VDD 0 peak_detector
"""


def tank(corner: Corner, model: StripeModel) -> Tank:
    """The tank's 2 x 2 admittance at P and N (breaks held at AC ground): C from the running core
    (EN high, tail code TANK_CODE) at the tank's DC level and G with EN low (no tail current: at
    VDD), at each of F_POINTS, P driven alone and then N alone (the drawn P and N are not quite
    alike: 2.5 fF apart at typical, which a drive of both in antiphase, read at P, took half of
    into the differential C, 220 ppm of frequency).  The DC level is found first: P and N held
    by sources on a node TK, the current that the running core draws from each side read at the
    operating point, and TK set to VDD less that current times model.r_tap at the corner's
    temperature (twice, the second time at the new level)."""
    r_tap = model.r_tap(corner.temp)
    ties = "\n".join(f"VTA{b} a{b} TK 0\nVTB{b} b{b} TK 0" for b in range(N_BITS))
    level = f"""op
let i_side = -(i(VP) + i(VN))/2
let v_tk = v(vdd) - i_side * {r_tap:.9g}
alter VTK dc = v_tk"""
    def columns(state: str) -> str:
        return f"""{_ac_points()}
let ypp = -i(VP)
let ynp = -i(VN)
wrdata tank_{state}_p.txt ypp ynp
alter @VP[acmag] = 0
alter @VN[acmag] = 1
{_ac_points()}
let ypn = -i(VP)
let ynn = -i(VN)
wrdata tank_{state}_n.txt ypn ynn"""
    body = f"""{surroundings()}
* the tank's DC level on TK: VDD less the tail current's drop in the fixed stripes
VTK TK 0 {{vdd}}
{ties}
VP P TK dc 0 ac 1
VN N TK dc 0 ac 0
.control
set num_threads=1
set numdgt=12
{level}
{level}
op
let v_dc = v(tk)
let i_tail_dc = -(i(VP) + i(VN))
print v_dc
print i_tail_dc
{columns('run')}
alterparam en=0
reset
{columns('idle')}
.endc
"""
    _fresh(corner.folder, *TANK_FILES)
    v = run(corner, "tank", body)
    if "v_dc" not in v:
        raise RuntimeError("tank characterisation printed no v_dc")
    return tank_from(corner.folder, v["v_dc"], corner.vdd)


TANK_FILES = ("tank_run_p.txt", "tank_run_n.txt", "tank_idle_p.txt", "tank_idle_n.txt")


def _tank_block(folder: Path, state: str) -> np.ndarray:
    """The 2 x 2 admittance [[Y_PP, Y_PN], [Y_NP, Y_NN]] of one state at F_POINTS."""
    p = _read_points(Path(folder) / f"tank_{state}_p.txt", ["ypp", "ynp"])
    n = _read_points(Path(folder) / f"tank_{state}_n.txt", ["ypn", "ynn"])
    return np.stack([np.stack([p["ypp"], n["ypn"]], axis=-1),
                     np.stack([p["ynp"], n["ynn"]], axis=-1)], axis=-2)


def tank_from(folder: Path, v_dc: float, vdd: float) -> Tank:
    """The tank from the tank deck's files (C running, G idle, at each of F_POINTS) and its DC
    level; fails unless that level lies below vdd by more than nothing and less than 5% (a
    running tail through the stripes' ohm or so).  Its single g and c are the differential
    mode's, (Y_PP - Y_PN - Y_NP + Y_NN) / 4."""
    if not 0 < vdd - v_dc < 0.05 * vdd:
        raise RuntimeError(f"tank DC level {v_dc:.6g} V is not just below VDD ({vdd:g} V)")
    w = 2 * np.pi * np.asarray(F_POINTS)
    block = _tank_block(folder, "idle").real + 1j * _tank_block(folder, "run").imag
    y = (block[:, 0, 0] - block[:, 0, 1] - block[:, 1, 0] + block[:, 1, 1]) / 4
    g, c = y.real, y.imag / w
    mid = F_POINTS.index(F_CHAR)
    return Tank(g=float(g[mid]), c=float(c[mid]), f_points=F_POINTS, g_points=tuple(g),
                c_points=tuple(c), v_dc=v_dc, y_points=block)


def admittances(corner: Corner, model: StripeModel) -> tuple[Switches, Tank]:
    """The tank first (it finds the DC level), then the switches at that level."""
    t = tank(corner, model)
    return switches(corner, t.v_dc), t


def network(corner: Corner, model: StripeModel) -> Network:
    """The stripe network at the corner as the solve takes it: the tank's P-N block, the break
    ports and the switches' own figures (their series admittances, for the figures that name a
    switch), all read at the tank's DC level."""
    s, t = admittances(corner, model)
    return Network(model, s, t, temp_c=corner.temp, breaks=breaks(corner, t.v_dc))


def network_from(folder: Path, model: StripeModel, v_dc: float, vdd: float,
                 temp_c: float) -> Network:
    """The same network from the files that the three decks wrote in folder."""
    return Network(model, switches_from(folder), tank_from(folder, v_dc, vdd), temp_c=temp_c,
                   breaks=breaks_from(folder))
