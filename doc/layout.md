# The core's layout

`layout/core.tcl` draws the cell `core` in Magic (batch, the kit's magicrc) from the kit's
device generators (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`) and the kit's standard cells read
from its GDS: `make layout` writes `build/layout/core.gds` (about 10 s) and the leads' geometry,
from which `layout/leads.py` writes `spice/core_leads.spice`. `make layout-plot` draws
`doc/plots/core_layout.png` (`layout/plot_layout.py`, KLayout's module, the kit's layer colours:
Activ, GatPoly, NWell, Metal1 to TopMetal2, MIM) from that GDS; the committed picture is of the
layout of commit d6153a1, north up, the tank at the top, the switch column along the axis with
its TopMetal2 leads running to both edges.

The drawing matches the present leaf netlists (gain_cell, tank_cap, tail_dac, switch_array)
device for device. Parallel parts: the tail cascodes MSB (2 x 42 fingers), MS3 (2 x 16), MS4 and
MH4 (2 x 32), and bit 13's final inverter (MP13 2 x 27, MN13 25 + 24 fingers) are drawn as
parallel devices of the netlist's finger width, which LVS merges. Finger widths that are not a
multiple of 10 nm (switches and drivers: the netlist's W / ng) are rounded to 10 nm, within 0.25%
(for example bit 13's switch 4.99 um x 215 = 1072.85 um against 1073.6 um).

## Floorplan

80 um wide, 763.9 um tall (61,110 um2), north up; the P/N axis is the vertical line 47.5 um from
the west edge.

| block | height | what is where |
|---|---|---|
| tank | 69.5 um with the gain cell | P and N on TopMetal2 (16.5 um wide each, 5 um apart) from the north edge, P west of the axis, N east; the two 18.2 um MIM capacitors side by side under them |
| gain cell | (in the above) | two rows of 6 units of 7 fingers (5 um): Dm A B A B Dm over Dm B A B A Dm (A = M1, B = M2); P/N tracks (Metal3+Metal4, 2 um) north and south, TAIL between the rows, stacked to the TopMetal2 lines |
| tail DAC | 233 um | cascode rows (MS on TAIL, MH on VDD), the unit array, the pass-gate rows with each bit's kit inverter and buffer |
| switch array | 461 um | one band a bit, bit 13 north to bit 0 south: the switch on the axis, its a bus west and b bus east, its drivers west of the buses |

Every port is labelled on a drawn metal shape at the core's edge: P and N on TopMetal2 at the
north edge; a13..a0 on TopMetal2 at the west edge, b13..b0 at the east edge (each lead as wide as
its bus, at most 30 um); W13..W0, TC4..TC0 and EN on Metal3 tracks to the west edge; VBT, VBC,
VGON, VDD and VSS on Metal5 stubs from their Metal4 spines to the west edge. The internal net
TAIL is labelled on its Metal4 track, so extraction keeps the name (`v(xcore.tail)`).

Wiring: every device of the tail DAC and of the drivers stands in a row; each terminal is a
Metal2 strip to a Metal3 track of its net in the channel north or south of its row, and tracks
join other rows through Metal4 spines in a column west of the devices (supplies 1.6 um, the X
nodes 1.2 um, the rest 0.4 um wide). Each MOS has its own substrate or NWell tie under it.

## Matching measures

- Gain cell: each device is 4 units, placed A B A B / B A B A in two rows (common centroid in
  both directions, interdigitated), every unit in the same orientation, a shorted dummy (gate,
  drain and source on VSS) at each row end, substrate ties west and east; the P and N tracks and
  their stacks to TopMetal2 mirror about the axis.
- Tank capacitors: C1 (top plate P) west and C2 (top plate N) east, mirrored; each bottom plate
  crosses to the other side on a 9 um strip of Metal5 with TopMetal1, so P and N each carry one
  top and one bottom plate.
- Tail units: 52 units (21 base, 16, 8, 4, 2, 1) in 4 rows of 13, point-symmetric about the
  array's centre: bit 0 and one base unit at the two central places, every other bit's units in
  pairs about the centre. Map, north to south: `B4B3B424B3B4B`, `B4B4310234B4B`,
  `B4B432B134B4B`, `B4B3B424B3B4B`. A shorted dummy at each row end and a dummy row north and
  south; every unit in the same orientation.
- Switches: turned so that the fingers run east-west, centred on the axis; every other contact
  combs west to the a bus, the rest east to the b bus, so each switch mirrors about the axis. Via1
  and Metal2 sit only on the third of each contact next to its own bus, so the a and b strips do
  not run side by side over the fingers. The a leads are longer than the b leads (41 against
  26 um of TopMetal2 to the edge: the drivers are west of the switches); both are in the leads'
  resistances below.

## Lead resistances (spice/core_leads.spice)

Magic extracts capacitance only here ("rc" made the tank's AC bench take 17 to 20 minutes a
corner), so the drawn series resistance of P, N and the 28 switch leads is computed from the
drawn lengths, widths and via arrays (`layout/leads.py`, from the records that `layout/core.tcl`
writes) with the kit's typical sheet and cut resistances (the kit's Magic extraction rules:
Metal2-5 88, TopMetal1 18, TopMetal2 11 mohm/sq; Via1-4 9, TopVia1 2.2, TopVia2 1.1 ohm a cut),
and placed between the core and the stripe model in `benches/tank_ac.sp` and `spice/pestrip.spice`.

- P and N: 39.9 mohm each: TopMetal2 21.5 x 16.5 um from the edge to the capacitors' centre line
  (14.3 mohm) and the capacitors' plates lumped in, since the tank's circulating current flows
  through both: 102 mohm a capacitor beyond the kit model's own (top plate 64 TopVia2; bottom
  plate 21.75 um of Metal5 + TopMetal1, 9 um wide, 230 TopVia1, 28 TopVia2); the two capacitors
  are in parallel across P-N, so each lead takes a quarter. Not in the lead: the pair's own
  TopMetal2 run to the capacitors (34.9 x 16.5 um, 23 mohm), in series with the pair alone.
- Switch leads, a / b, ohm: bit 13 0.085 / 0.080, 12 0.107 / 0.102, 11 0.144 / 0.140,
  10 0.200 / 0.195, 9 0.290 / 0.283, 8 0.417 / 0.422, 7 0.609 / 0.624, 6 0.881 / 0.859,
  5 1.27 / 1.24, 4 2.05 / 2.01, 3 2.57 / 2.52, 2 2.87 / 3.60, 1 3.73 / 3.68, 0 3.68 / 5.96. Each
  is TopMetal2 to the bus, the bus stack's vias, the Metal2 comb strips and their Via1, and the
  contacts' Metal1 along the fingers; bit 13's Ron is about 1.5 to 2.9 ohm, so its leads add about
  5 to 10% to it, the small bits' about 1 to 2%.
- Temperature and corner: the leads are typical values at any corner (no temperature
  coefficient, no bcs/wcs spread of the metals); the extraction's capacitance follows the corner
  only through the devices.

## Extracted capacitance (signoff/core.toml, pex, capacitance only)

From the run below (`build/signoff/core/netlists/core.spice`): P 124 fF and N 126 fF in all (44 fF
P-N, 27 fF P-VSS; the schematic had estimated 80 fF to VSS a side and 40 fF across), TAIL 296 fF
(estimated 20 fF), VGON 315 fF (estimated 50 fF), a13 and b13 260 fF each, of which 184 fF across
the switch (its fingers' Metal1 and Metal2 side by side; 362 fF before Via1 and Metal2 were kept to
each contact's bus end), a0 9 fF (estimated 3 fF a lead).

## Results

One whole run of the core's configuration, `signoff run signoff/core.toml -j 2` (layout/core.tcl
of commit d6153a1, Via1 at the switches' bus ends), extracted
layout, capacitance only, with spice/core_leads.spice in the bench: **SIGNOFF PASS**, 22 minutes
on a loaded machine.

- drc: the kit's KLayout deck, no violation (density rules are not run on a block; antennas not
  run). lvs: the layout matches build/layout/core.spice (the leaves and the level without wire
  loads), ports and devices, parallel parts merged. pex: 4,321 fF of wiring capacitance.
- core_band_high (tank_ac on the extracted core: all-on word, lowest resonance over the 32 tail
  codes), at least 12.15 GHz:

| corner | f_on_min (core_band_high) | f_off_max | q2_off / q2_on |
|---|---|---|---|
| typical | 12.650 GHz | 11.041 GHz | 10.7 / 12.9 |
| slow_hot | 12.187 GHz | 10.721 GHz | 8.9 / 10.4 |
| slow_cold | 12.229 GHz | 10.712 GHz | 12.9 / 13.2 |
| fast_cold | 13.147 GHz | 11.381 GHz | 12.7 / 16.0 |

  Met at every corner, by 0.3% at slow_hot, with the stripe fit made on the schematic. The
  extraction lowers the all-off word far more than the all-on word (the capacitance across the
  large switches adds to their off capacitance), so the stripe model was refitted on the
  extraction (below).
- faults: the planted layout fault `switch13_gate_via` (tests/faults/switch13_gate_via.patch: bit
  13's gate Via1 left out) fails lvs in the run, as it must.
- An earlier typical run (`signoff sim signoff/core.toml tank_ac --corner typical`, before Via1
  was kept to the switches' bus ends, 362 fF across bit 13's switch) gave f_on_min 12.660 GHz and
  f_off_max 10.712 GHz.
- tail_supply on the extracted core (`signoff sim signoff/pestrip.toml tail_supply --corner
  typical`, which reads `v(xcore.tail)` on the extraction): 3.59% (at most 2, the row is pending
  on the schematic too), tail 2.81 / 4.95 / 6.95 mA at codes 0 / 16 / 31.

## The extraction that pestrip simulates

Magic extracts each finger as a transistor of its own: 2,219 MOS instances where the schematic
core has 138 multi-finger ones, and a 70 ns transient of the core (tail_step, typical) had not
finished after 6 minutes where the schematic took 3. `layout/merge_fingers.py` (make netlists)
joins the fingers that share gate, bulk, length and diffusion nets into one instance of ng
fingers, summing widths and each side's junction areas and perimeters, and keeps every one of
Magic's capacitances: 188 instances, and the same transient in 3 minutes 8 s on a loaded
machine. signoff/pestrip.toml simulates that netlist (its `extracted` key; the sign-off matches it
against the schematic); signoff/core.toml keeps Magic's own.

The stripe model was refitted on it (`make fit`: the switches and the tank read from the
extraction behind the drawn leads, targets 11.39 / 12.78 GHz at typical): L_m 132.4 pH, all-on
reduction 0.1013; R_p 112 ohm all-off and 144 ohm all-on at typical (147 / 142 on the schematic).
Then, single-bench runs on the extraction (`signoff sim signoff/pestrip.toml tank_ac|steps
--corner C`):

| corner | f_off_max (tank_ac) | f_on_min (tank_ac) | mean_step | rp_word_low / high | R_p off / on (steps) |
|---|---|---|---|---|---|
| typical | 11.406 GHz | 12.744 GHz | 8.05 ppm | 1.137 / 1.216 | 112 / 144 ohm |
| slow_hot | 11.049 GHz | 12.265 GHz | 6.45 ppm | 1.221 / 1.251 | 91 / 114 ohm |
| slow_cold | 11.039 GHz | 12.297 GHz | 6.69 ppm | 1.105 / 1.146 | 130 / 143 ohm |
| fast_cold | 11.791 GHz | 13.264 GHz | 6.37 ppm | 1.053 / 1.109 | 136 / 186 ohm |

The band is re-centred with 0.94% to spare at the top (12.265 GHz at slow_hot against 12.15) and
1.6% at the bottom (11.791 GHz at fast_cold against 11.98).

Not run: the lead resistances at the corners' metal spread and temperature; resistance
extraction ("rc").
