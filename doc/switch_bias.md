# switch_bias and the switch drivers: datasheet

Leaf cells `xschem/switch_bias.sch` and `xschem/switch_array.sch`. Every figure below is from a
schematic run (ngspice, kit models, `signoff sim` on a private configuration listing these cells)
of the decks in `benches/blocks/`; none is extracted. Corners: typical tt 1.2 V 27 C; slow_hot ss
1.08 V 85 C; slow_cold ss 1.08 V -20 C; fast_cold ff 1.32 V -20 C (res/cap wcs at ss, bcs at ff);
the others are the same processes at the supply and temperature given.

## Ports

    switch_array  W13..W0 a13..a0 b13..b0 VGON VDD VSS
    switch_bias   VBS VGON VDD VSS

## What it does

An on switch's gate sits at VGON, not at VSS. switch_bias holds VGON so that a replica switch
(two 5 um fingers of the switches' kind, L = 0.13 um, source and n-well at VDD) has the same
resistance as a reference rsil resistor, so bit 13's Ron follows rsil's law (TC1 3.1e-3) at every
process and supply. The replica and the reference each feed a common-gate PMOS whose gates sit
one Vsg below VDD - Vx (Vx about 8 mV from a VBS unit in rppd): both see the same small drop, and
an NMOS cascode mirror compares their currents at OUT, the loop's dominant pole (1.9 pF). A
current from OUT through 4.5 kohm sets VIN a few hundred mV below VDD; a flipped follower (common
gate M1, shunt M2, level shift RS/CS) holds VGON = VIN - Vgs(M1) with 20 to 90 mS of pull-down.
VGON carries 20 pF of cap_cmim and a 10 pF / 70 ohm snubber. VBS is mirrored by two units
(w=4u l=1u, 100 uA each at 27 C). No enable: it runs whenever VBS is up.

Why rsil and not Rparasitic: the sign-off tool does not take the kit's Rparasitic subcircuit as a
device (`signoff sim`: "the schematic of switch_bias has no .subckt Rparasitic"); rsil is the
other metal-like resistor the kit has. Its sheet resistance follows the corner (wcs +14%, bcs
-14%), so bit 13's Ron is about 14% higher at ss and lower at ff than it would be with a
process-free reference; each die's law is what the swing budget needs.

Switch widths: the first landing's x 1.10 (bit 0 7.4 um ... bit 13 1073.6 um, fingers of at most
5 um). Drivers: from W a kit buffer (buf_2 to buf_16, its output at least a quarter of the next input;
bits 10 to 13: two kit inv_16 in parallel and an inverter of the block, 0.06 / 0.04 x the switch
width), then the final inverter of the block: PMOS 0.2 x and NMOS 0.18 x the switch width, NMOS
source at VGON, body VSS.

## Levels (benches/blocks/switch_bias_tb.sp)

| corner | VGON mV | bit 13 Ron, ohm | Ron / same process at 1.2 V 27 C | rsil law | error | replica, ohm | switch_bias mA | settling from bias on, ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 270.8 | 2.6955 | 1 | 1 | | 295.2 | 1.135 | 223 |
| ss 1.08 V 85 C | 172.0 | 3.5582 | 1.1657 | 1.1798 | -1.19% | 394.5 | 0.824 | 177 |
| ss 1.08 V -20 C | 56.1 | 2.6411 | 0.8653 | 0.8543 | +1.28% | 287.7 | 0.774 | 256 |
| ff 1.32 V -20 C | 383.7 | 2.0109 | 0.8629 | 0.8543 | +1.00% | 218.7 | 1.517 | 273 |
| ss 1.32 V -20 C | 293.9 | 2.6309 | 0.8619 | 0.8543 | +0.89% | 286.8 | 1.108 | 248 |
| ff 1.08 V 85 C | 276.1 | 2.7154 | 1.1652 | 1.1798 | -1.24% | 299.8 | 1.183 | 187 |
| ss 1.2 V 27 C | 229.3 | 3.0524 | 1 | 1 | | 335.1 | 0.961 | 205 |
| ff 1.2 V 27 C | 326.5 | 2.3305 | 1 | 1 | | 255.1 | 1.341 | 223 |

First landing, gates at VSS (same AC reading): bit 13 Ron 2.6468 ohm at ss 1.08 V -20 C, 2.9264 at
slow_hot, 2.0638 at typical, 1.4166 at fast_cold.
Supply: at ss -20 C, 1.08 V against 1.32 V moves bit 13's Ron by 0.39%.
The replica holds rsil's law within 0.5%; the rest of the error (about 1% over 105 K) is the
replica's own drop: its resistance at a few mV of drain-source voltage is a little higher than at
none, more so hot.

## Loop and drive (benches/blocks/switch_bias_loop_tb.sp)

The loop is opened at the replica's gate (1 kH from VGON, 1 F to the AC source) on `switch_bias_open`,
which `make netlists` derives from the schematic's netlist; loop gain read at 1 kHz.


| corner | loop gain dB | unity gain MHz | phase margin deg | VGON conductance at 10 MHz, mS | at 100 MHz, mS |
|---|---|---|---|---|---|
| typical | 34.9 | 3.94 | 87.6 | 55.0 | 36.2 |
| slow_hot | 28.5 | 4.59 | 86.3 | 26.3 | 21.6 |
| slow_cold | 34.2 | 3.23 | 87.9 | 37.4 | 26.9 |
| fast_cold | 29.5 | 3.34 | 89.4 | 91.2 | 52.9 |

## A word change (benches/blocks/vgon_bump_tb.sp)

W = 0b01111111111111 -> 0b10000000000000 at 2 ns (bit 13's gate charge, 1.3 to 1.9 pC) and back at
12 ns (bits 12..0, 2.8 to 4 pC), 100 ohm and 50 ps edges on every pin.

| corner | bump, bit 13 on, mV | bump, bits 12..0 on, mV | back within 1 mV, ns (bit 13 on / bits 12..0 on) | area, mV.ns | slowest gate edge (any bit), ps |
|---|---|---|---|---|---|
| typical | 57.4 | 127.5 | 4.5 / 6.9 | 27.1 | 80 |
| slow_hot | 49.2 | 111.4 | 6.2 / 7.3 | 60.8 | 99 |
| slow_cold | 56.0 | 127.1 | 6.0 / 6.7 | 49.3 | 77 |
| fast_cold | 66.2 | 144.1 | 5.0 / 5.7 | 16.0 | 68 |

The waveforms: docs/plots/vgon_bump.png (the same deck with the waveform written out).

The area is the integral of VGON's excursion over an edge's 10 ns; at about 1 ppm per mV it is
1.2 to 4.6 mrad of phase at 12 GHz. Edges are 10-90% of VDD - VGON; turn-on edges are taken on the
gate's voltage over VGON, so that VGON's own bump is not counted twice. The slowest at slow_hot
are the turn-on edges of bits 10 to 12 (95 to 99 ps).
