* core: the drawn block of pestrip: the NMOS cross-coupled gain cell, its trimmed tail, the
* stripes' switches and the tank capacitor.  The stripe inductor stays a model outside it, joined
* at P, N and the 28 switch terminals a[b], b[b].  Hand-written; its leaves are xschem schematics.
* No estimated wire loads: the core is drawn (layout/core.tcl), and its extraction (capacitance)
* with the drawn series resistance of its leads (spice/core_leads.spice) stands in every run.
.subckt core P N a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 W13 W12 W11 W10 W9 W8 W7 W6 W5 W4 W3 W2 W1 W0 VBT VBC VGON EN TC4 TC3 TC2 TC1 TC0 VDD VSS
XG P N TAIL VSS gain_cell
XT VBT VBC TAIL EN TC4 TC3 TC2 TC1 TC0 VDD VSS tail_dac
XC P N VSS tank_cap
XS W13 W12 W11 W10 W9 W8 W7 W6 W5 W4 W3 W2 W1 W0 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 VGON VDD VSS switch_array
.ends core
