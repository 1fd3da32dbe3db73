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
current from OUT through 4.5 kohm sets VIN a few hundred mV below VDD. Two flipped followers built
of one unit (common gate M1 60 um, shunt M2 60 um, RX, level shift RS/CS with a 2u/1u VBS unit,
about 0.38 mA at 27 C) copy VIN - Vgs down:
- rail A, one unit with 5 pF, drives the replica's gate alone, and closes the loop;
- rail B, six units in parallel, is VGON: the switch drivers' low rail, 120 to 175 mS of pull-down
  (sb_loop, 10 MHz), 20 pF of cap_cmim and a 10 pF / 70 ohm snubber. Its gate line VINB is VIN
  through 5 kohm with 10 pF to VDD.
B is a copy of A, unit for unit, so VGON = VGA at DC (within 0.05 mV at typical: 270.71 against the
loop's 270.76 mV before the split), and the loop trims the replica through A. The gate charge of a
word change lands on B alone: the loop does not integrate it, so VGON has no slow tail to unwind,
and VINB's capacitor keeps M1's Cgs from lifting the followers' gate line with the bump. The
filter makes VGON settle more slowly after power-up (about 450 to 530 ns from IBIAS, typical and
slow_cold; every bench starts from an operating point). VBS is mirrored by a unit of w=4u l=1u
(100 uA at 27 C) and by seven 2u/1u units of the followers. No enable: it runs whenever VBS is up.
switch_bias draws 3.11 mA at typical (1.97 mA slow_cold), of which rail B 2.3 mA.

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

The sign-off corners from `signoff sim ... sb_level`, the other four from the same deck on the kit's
corner libraries (ss and ff with wcs and bcs passives), all with the six-unit rail B.

| corner | VGON mV | bit 13 Ron, ohm | Ron / same process at 1.2 V 27 C | rsil law | error | replica, ohm | switch_bias mA | settling from bias on, ns |
|---|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 270.7 | 2.6953 | 1 | 1 | | 295.2 | 3.109 | 447 |
| ss 1.08 V 85 C | 171.9 | 3.5572 | 1.1655 | 1.1798 | -1.21% | 394.4 | 2.034 | 461 |
| ss 1.08 V -20 C | 56.0 | 2.6408 | 0.8652 | 0.8543 | +1.28% | 287.7 | 1.966 | 533 |
| ff 1.32 V -20 C | 383.6 | 2.0106 | 0.8628 | 0.8543 | +1.00% | 218.7 | 4.426 | 452 |
| ss 1.32 V -20 C | 293.9 | 2.6308 | 0.8620 | 0.8543 | +0.90% | 286.8 | 3.115 | 516 |
| ff 1.08 V 85 C | 276.0 | 2.7149 | 1.1650 | 1.1798 | -1.25% | 299.8 | 3.180 | 377 |
| ss 1.2 V 27 C | 229.3 | 3.0521 | 1 | 1 | | 335.1 | 2.557 | 479 |
| ff 1.2 V 27 C | 326.5 | 2.3303 | 1 | 1 | | 255.0 | 3.780 | 405 |

First landing, gates at VSS (same AC reading): bit 13 Ron 2.6468 ohm at ss 1.08 V -20 C, 2.9264 at
slow_hot, 2.0638 at typical, 1.4166 at fast_cold.
Supply: at ss -20 C, 1.08 V against 1.32 V moves bit 13's Ron by 0.38%.
The levels are those of the single-follower design within 0.1 mV: rail B copies rail A unit for unit.
The replica holds rsil's law within 0.5%; the rest of the error (about 1% over 105 K) is the
replica's own drop: its resistance at a few mV of drain-source voltage is a little higher than at
none, more so hot.

## Loop and drive (benches/blocks/switch_bias_loop_tb.sp)

The loop is opened at the replica's gate on `switch_bias_open` (the replica's gate brought out as
VGR, rail A as VGA; `make netlists` derives it from the schematic's netlist): 1 kH from VGA to VGR,
1 F to the AC source; loop gain read at 1 kHz. Rail B (VGON) is outside the loop; its conductance is
read on a closed copy. `signoff sim ... sb_loop` at the four corners.

| corner | loop gain dB | unity gain MHz | phase margin deg | VGON conductance at 10 MHz, mS | at 100 MHz, mS |
|---|---|---|---|---|---|
| typical | 34.8 | 2.74 | 72.7 | 172.9 | 169.7 |
| slow_hot | 28.4 | 2.97 | 75.1 | 88.6 | 90.4 |
| slow_cold | 34.2 | 2.27 | 73.4 | 121.4 | 120.4 |
| fast_cold | 29.3 | 2.53 | 73.9 | 270.7 | 260.4 |

The phase margin fell from 86 to 89 deg with the single follower: VINB's filter (5 kohm, 10 pF)
loads VIN above a few MHz, which lowers the unity gain and adds phase there.

## A word change (benches/blocks/vgon_bump_tb.sp)

W = 0b01111111111111 -> 0b10000000000000 at 2 ns (bit 13's gate charge, 1.3 to 1.9 pC) and back at
12 ns (bits 12..0, 2.8 to 4 pC), 100 ohm and 50 ps edges on every pin.

| corner | bump, bit 13 on, mV | bump, bits 12..0 on, mV | back within 1 mV, ns (bit 13 on / bits 12..0 on) | area, mV.ns | slowest gate edge (any bit), ps |
|---|---|---|---|---|---|
| typical | 49.9 | 102.1 | 0.70 / 0.74 | 14.0 | 80 |
| slow_hot | 44.6 | 96.5 | 0.83 / 1.74 | 28.2 | 99 |
| slow_cold | 51.4 | 111.5 | 0.83 / 0.91 | 25.0 | 77 |
| fast_cold | 55.2 | 107.6 | 0.53 / 0.55 | 9.1 | 68 |

With the single follower on VGON the same deck gave 111 to 144 mV, back within 1 mV in 4.5 to
7.3 ns and 16 to 61 mV.ns: the replica saw the bump and the loop's integrator gave its area back
over some 40 ns, and M1's Cgs lifted VIN with VGON.

The waveforms: doc/plots/vgon_bump.png, written by model/plot_vgon_bump.py (`make plots`: the same
deck at the four corners with its waveforms written out). Block runs of this deck on the kit's corner
libraries, schematic.

The area is the integral of VGON's excursion over an edge's 10 ns. In the oscillator the frequency
moves 12 to 24 ppm per mV of VGON (vgon_step against the same run with VGON from an ideal source,
typical and slow_cold), so 10 mV.ns is about 17 mrad of phase at 12.2 GHz. Edges are 10-90% of
VDD - VGON; turn-on edges are taken on the gate's voltage over VGON, so that VGON's own bump is not
counted twice. The slowest at slow_hot
are the turn-on edges of bits 10 to 12 (95 to 99 ps).

## In the oscillator (vgon_step, pestrip at tail code 16)

The largest sorted-neighbour word change and back at the reference rate (benches/vgon_step.sp,
`signoff sim ... vgon_step`, schematic; the larger of the two changes):

| corner | VGON bump, mV | VGON back within 1 mV, ns | phase kick, mrad | frequency within 10 ppm, ns | tank's own step, ppm | kick / settling with VGON from an ideal source |
|---|---|---|---|---|---|---|
| typical | 95.3 | 0.80 | 249.9 | 3.78 | 456 | 225 / 3.61 |
| slow_hot | 59.2 | 1.15 | 180.7 | 4.39 | 191 | 146 / 3.43 |
| slow_cold | 67.4 | 0.71 | 128.9 | 4.19 | 408 | 106 / 3.94 |
| fast_cold | 66.0 | 0.56 | 74.9 | 2.78 | 76 | 67 / 2.53 |

The ideal-source runs are probes, not a design. With them the kick is still 67 to 225 mrad: it is
the switch array's own (its turn-off edges finish before its turn-on edges; doc/failures.md), and
what switch_bias adds is 8 to 35 mrad. The project rows are 20 mrad and 5 ns.
