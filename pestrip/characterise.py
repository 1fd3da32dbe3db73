"""Block simulations that give the stripe network its switch and tank admittances at a corner.

switches(): the transistor-level switch array inside core, with the loads of its 28 leads (the
estimated wire loads, or the drawn core's extraction), driven from the word pins at CMOS levels.
Each switch's break a[b]-b[b] is driven in antiphase about VDD, as the tank's differential mode
drives it, so the admittance read is the one in series with the stripe: Y = I_a / (V_a - V_b), the
direct path plus half of each side's shunt to AC ground.

tank(): the admittance across P-N of everything on the tank but the inductor and the switches,
C from the running core (EN high, tail at mid code, its own bias) and G with EN low (the tank's own
loss, without the gain cell's negative conductance).
"""
from __future__ import annotations

import numpy as np

from .ngspice import Corner, run
from .stripes import N_BITS, Switches, Tank

F_CHAR = 12e9  # Hz, where the admittances are read


def _words(value: str) -> str:
    """A DC source on each word pin; BIT in the value stands for the bit's number."""
    return "\n".join(f"VW{b} W{b} 0 {value.replace('BIT', str(b))}" for b in range(N_BITS))


def switches(corner: Corner) -> Switches:
    """Each switch's series admittance on and off, read inside core with its leads' loads: P and
    N held at VDD, EN low, every a[b]-b[b] driven in antiphase about VDD."""
    drives = "\n".join(f"VA{b} a{b} 0 dc {{vdd}} ac 0.5\nVB{b} b{b} 0 dc {{vdd}} ac 0.5 180"
                       for b in range(N_BITS))
    code = "\n".join(f"VTC{k} TC{k} 0 0" for k in range(5))
    def block(state: str) -> str:
        lines = []
        for b in range(N_BITS):
            lines.append(f"let y{b} = (i(VB{b}) - i(VA{b}))/2")
            lines.append(f"let re{b} = real(y{b})")
            lines.append(f"let im{b} = imag(y{b})/(2*pi*{F_CHAR:g})")
            lines.append(f"echo \"g_{state}_{b} = $&re{b}\"")
            lines.append(f"echo \"c_{state}_{b} = $&im{b}\"")
        return "\n".join(lines)

    body = f"""
VDD VDD 0 {{vdd}}
VPP P 0 {{vdd}}
VNN N 0 {{vdd}}
VEN EN 0 0
* the switches' on-level from switch_bias, biased as in pestrip (it runs with EN low)
BIB VDD IBIAS I = 100u*(temper+273.15)/300.15
RIB VDD IBIAS 1Meg
XBIAS IBIAS EN VBT VBC VBB VBD VBS VDD 0 bias
XSB VBS VGON VDD 0 switch_bias
{_words('{vdd}')}
{code}
{drives}
{_core_instance()}
.control
set num_threads=1
ac lin 1 {F_CHAR:g} {F_CHAR:g}
{block('on')}
{''.join(f'alter VW{b} dc 0' + chr(10) for b in range(N_BITS))}
ac lin 1 {F_CHAR:g} {F_CHAR:g}
{block('off')}
.endc
"""
    v = run(corner, "switches", body)
    get = lambda kind: np.array([v[f"{kind}_{b}"] for b in range(N_BITS)])
    try:
        return Switches(get("g_on"), get("c_on"), np.maximum(get("g_off"), 1e-12), get("c_off"))
    except KeyError as missing:
        raise RuntimeError(f"switch characterisation printed no {missing}") from None


# Cells whose netlists the tank's admittance needs (core is the schematic or the extraction).
TANK_CELLS = ["core", "bias", "switch_bias", "cml_buffer", "peak_detector"]
TANK_CODE = 16  # tail code at which the running core's capacitance is read


def _core_instance() -> str:
    a = " ".join(f"a{b}" for b in reversed(range(N_BITS)))
    bb = " ".join(f"b{b}" for b in reversed(range(N_BITS)))
    w = " ".join(f"W{b}" for b in reversed(range(N_BITS)))
    tc = " ".join(f"TC{k}" for k in reversed(range(5)))
    return f"XCORE P N {a} {bb} {w} VBT VBC VGON EN {tc} VDD 0 core"


def surroundings(en: str = "{en*vdd}", words: str = "0") -> str:
    """The tank's neighbours as pestrip has them: core (tail code TANK_CODE), bias, the buffer
    with the doubler's 50 fF per side and the detector; EN from the parameter en, each word pin
    at `words` (an expression)."""
    code = "\n".join(f"VTC{k} TC{k} 0 {{{(TANK_CODE >> k) & 1}*vdd}}" for k in range(5))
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
XBUF P N OUTP OUTN VBB VDD 0 cml_buffer
COP OUTP 0 50f
CON OUTN 0 50f
XDET P N VREF DET REF_DET VBD VDD 0 peak_detector
"""


TANK_FREQS = (11.0e9, 12.0e9, 13.0e9)  # Hz: the tank is read here, the middle one first


def tank(corner: Corner) -> Tank:
    """C from the running core (EN high, tail code TANK_CODE) and G with EN low, at each of
    TANK_FREQS."""
    ties = "\n".join(f"VTA{b} a{b} VDD 0\nVTB{b} b{b} VDD 0" for b in range(N_BITS))
    def reads(state: str, what: str) -> str:
        out = []
        for i, f in enumerate(TANK_FREQS):
            out.append(f"ac lin 1 {f:g} {f:g}")
            if "c" in what:
                out.append(f"let c{i} = imag(-i(VP))/(2*pi*{f:g})")
                out.append(f'echo "c_{state}_{i} = $&c{i}"')
            if "g" in what:
                out.append(f"let g{i} = real(-i(VP))")
                out.append(f'echo "g_{state}_{i} = $&g{i}"')
        return "\n".join(out)
    body = f"""{surroundings()}
{ties}
VP P 0 dc {{vdd}} ac 0.5
VN N 0 dc {{vdd}} ac 0.5 180
.control
set num_threads=1
{reads('run', 'c')}
alterparam en=0
reset
{reads('idle', 'gc')}
.endc
"""
    v = run(corner, "tank", body)
    try:
        g = tuple(v[f"g_idle_{i}"] for i in range(len(TANK_FREQS)))
        c = tuple(v[f"c_run_{i}"] for i in range(len(TANK_FREQS)))
    except KeyError as missing:
        raise RuntimeError(f"tank characterisation printed no {missing}") from None
    mid = TANK_FREQS.index(F_CHAR)
    return Tank(g=g[mid], c=c[mid], f_points=TANK_FREQS, g_points=g, c_points=c)
