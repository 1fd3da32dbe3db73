* core: the drawn block of pestrip: the NMOS cross-coupled gain cell, its trimmed tail, the
* stripes' switches and the tank capacitor.  The stripe inductor stays a model outside it, joined
* at P, N and the 28 switch terminals a[b], b[b].  Hand-written; its leaves are xschem schematics.
.subckt core P N a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 W13 W12 W11 W10 W9 W8 W7 W6 W5 W4 W3 W2 W1 W0 VBT VBC VGON EN TC4 TC3 TC2 TC1 TC0 VDD VSS
XG P N TAIL VSS gain_cell
XT VBT VBC TAIL EN TC4 TC3 TC2 TC1 TC0 VDD VSS tail_dac
XC P N VSS tank_cap
XS W13 W12 W11 W10 W9 W8 W7 W6 W5 W4 W3 W2 W1 W0 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 VGON VDD VSS switch_array
* Estimated wire loads (schematic only; the drawn core's extraction replaces them):
* P and N: routes to the inductor on TopMetal2 and the winding's own capacitance, about
* 80 fF to substrate per side and 40 fF across (0.08 pF differential, the plan's wiring budget).
CWP P VSS 80f
CWN N VSS 80f
CWPN P N 40f
* the tail node: the pair's common source to the mirror's switches, about 20 fF.
CWT TAIL VSS 20f
* VGON: the switch drivers' low rail, run along the switch column (about 300 um on Metal3 with
* its return beside it), about 50 fF.
CWG VGON VSS 50f
* each switch terminal: a short lead from the stripe's break to its switch, about 3 fF.
CWA0 a0 VSS 3f
CWB0 b0 VSS 3f
CWA1 a1 VSS 3f
CWB1 b1 VSS 3f
CWA2 a2 VSS 3f
CWB2 b2 VSS 3f
CWA3 a3 VSS 3f
CWB3 b3 VSS 3f
CWA4 a4 VSS 3f
CWB4 b4 VSS 3f
CWA5 a5 VSS 3f
CWB5 b5 VSS 3f
CWA6 a6 VSS 3f
CWB6 b6 VSS 3f
CWA7 a7 VSS 3f
CWB7 b7 VSS 3f
CWA8 a8 VSS 3f
CWB8 b8 VSS 3f
CWA9 a9 VSS 3f
CWB9 b9 VSS 3f
CWA10 a10 VSS 3f
CWB10 b10 VSS 3f
CWA11 a11 VSS 3f
CWB11 b11 VSS 3f
CWA12 a12 VSS 3f
CWB12 b12 VSS 3f
CWA13 a13 VSS 3f
CWB13 b13 VSS 3f
.ends core
