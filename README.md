# pestrip

pestrip is a 14-bit digitally controlled LC oscillator (DCO) hard macro for the ADPLL of a 24 GHz
FMCW radar on IHP SG13G2. It covers 11.98 to 12.15 GHz, ahead of a doubler into 24.00 to 24.25 GHz,
with a mean frequency step under 10 ppm, from 1.08 to 1.32 V and -20 to 85 C. It is tuned by a
switched-stripe inductor: sixteen parallel stripes between the tank nodes, two always on and
fourteen each broken at its electrical centre by an sg13_lv PMOS switch, so that the 14-bit word
changes the loop inductance (and the switches' capacitance) by unequal, nearly independent steps.
A production trim sets the tail current: a successive-approximation search, run by a tester,
finds the smallest tail code whose swing clears a detector's reference, and the tester fuses it.

## Block diagram

```
   W[13:0]        IBIAS (bench, PTAT)          EN   TRIM_WORD[4:0]  TRIM_REQ  TRIM_CLK (100 MHz)
      |                  |                      |         |             |          |
+-----v---------+   +----v-----+ VBT, VBC +-----v---------v-------------v----------v------+
| switch_array  |   | bias     |--------->| tail_dac    <--TC[4:0]--  trim_sar (SV,      |
| 14 PMOS, own  |   | self-    |          | 21 + TC     |             d_cosim/Icarus)   |
| drivers to    |   | cascoded |          | units,      |             search from 31    |
| VGON          |   | mirrors  |          | cascoded,   |             +--^--------+-----+
+--a[i]--b[i]---+   +-+--+--+--+          | steered     |                |DEC     | FOUND[4:0], DONE
   |      |  ^ VGON   |  |  |VBS (no EN) +------+------+                |
   |      | +-+--------v--+ |VBB,VBD (VBD:no EN)  | TAIL                 |
   |      | | switch_bias |  |                  +-v----------+  CLKB  +---+-----------+
   |      | | Ron replica |  |                  | gain_cell  |  +---->| comparator    |<- kit inverter
   |      | | vs rsil     |  |                  | NMOS pair  |  |     | StrongARM+SR  |   of TRIM_CLK
   |      | +-------------+  |                  +-----+------+  |     +--^---------^--+
+--v------v--------------------+ |                    |         |        |DET      |REF_DET
| stripe_inductor (model):     | |                    |         |  +-----+---------+-----+
| 2 fixed + 14 switched        | |                    |         |  | peak_detector       |<- VREF
| stripes, coupled, CT = VDD   | |                    |         |  | followers + replica |
+-------------+----------------+ |                    |         |  +----------^----------+
              | P, N (tank)      v                    |         |             |
   +----------+--------+----------------------+-------+---------+-------------+
   | tank_cap (cmim)   | cml_buffer -> OUTP/OUTN (50 fF per side)               |
   +-------------------+--------------------------------------------------------+
```

The core is gain_cell, tail_dac, switch_array and tank_cap (spice/core.spice); bias, switch_bias,
the buffer, the detector and the comparator sit beside it. The inductor stays a model, joined at
P, N, the centre tap (VDD) and the 28 switch terminals. Everything above the leaf cells is
hand-written SPICE (spice/pestrip.spice).

## Results

Figures from single-bench runs (`signoff sim signoff/pestrip.toml BENCH --corner C`) of this
design, schematic (transistor-level ngspice on the xschem netlists with estimated wire loads) or
model (the stripe-network solve fed by schematic runs at that corner). Nothing comes from an
extracted layout: the core's drawing does not match the present tail DAC and switch array yet.
Corners: typical tt 1.2 V 27 C; slow_hot ss 1.08 V 85 C; slow_cold ss 1.08 V -20 C; fast_cold ff
1.32 V -20 C. CI runs `signoff run` on every corner; its last line is SIGNOFF OPEN until every row
of signoff/pending is closed, and only SIGNOFF PASS is signed off.

| row | requirement | figure (corner) | from | status |
|---|---|---|---|---|
| band_low, band_high | all-off <= 11.98 GHz, all-on >= 12.15 GHz | f_off 11.77 GHz (fast_cold), f_on 12.31 GHz (slow_hot), solve | steps (model); tank_ac in CI | met in the solve |
| mean_step | <= 10 ppm | 6.1 (typical) to 6.8 ppm (fast_cold) | steps, model | met |
| max_step (stretch) | <= 26 ppm | 34 to 47 ppm | steps, model | missed (stretch) |
| swing_min, swing_max | 0.4 to 0.7 V after trim | 0.482 to 0.549 V (typical); 0.243 V (slow_cold, all-on word) | whole, schematic | swing_min pending |
| power | <= 26 mW at typical | 25.1 mW (switch_bias 3.1 mA of it) | whole, schematic | met |
| function_typ, function | cover margin >= 0 | 487 MHz (typical), 223 MHz (slow_cold) | whole, schematic | met where run |
| startup | <= 20 ns at slow | 13.1 ns (slow_cold, fixed code 20), 11.8 ns (typical) | start-up deck, schematic | see CI |
| detector_loop | phase margin >= 45 deg | 55 to 65 deg (58.5 typical after the bias change) | det_loop, schematic | met |
| trip_mismatch | sigma <= 16.67 mV, 40 seeds | see CI | trip, schematic | |
| model_agree, phase_noise, logic rows | | not built | | pending |
| tail_supply (own) | tail within 2% over 1.08 to 1.32 V | 3.4 to 7.8% | tail_supply, schematic | pending |
| tail_settle (own) | VBT within 1% in 1 ns | 0 ns (typical, slow_cold) | tail_step, schematic | met |
| vgon_headroom, vgon_loop (own) | VGON >= 50 mV; pm >= 45 deg | 56 mV (slow_cold); 72.7 to 75.1 deg | sb_level, sb_loop, schematic | met |
| solve_error (own) | solve vs AC <= 20 ppm | 3.7 to 11.6 ppm (before the switch redesign) | solve_check, model vs schematic | see CI |
| word_phase_kick (own) | <= 20 mrad | 74.9 (fast_cold) to 249.9 mrad (typical); 67 to 225 with VGON from an ideal source: the switch array's own edges | vgon_step, schematic | pending |
| word_settle (own) | <= 5 ns | 2.78 (fast_cold) to 4.39 ns (slow_hot) | vgon_step, schematic | met |
| rp_word_low, rp_word_high (own) | in-band R_p / end's 0.952 to 1.28 | 1.03 to 1.12 | steps, model | met |

More: found codes 16 / 16 (typical) and 17 / 17 (slow_cold); R_p 110 (slow_hot) to 188 ohm
(fast_cold); switch_bias's bit-13 Ron within +/-1.3% of rsil's law over eight corners
(doc/switch_bias.md). The crossings (slow cold at 1.32 V, fast hot at 1.08 V, passives against
transistors) are in doc/crossings.md: tail_supply misses there too (3.3 to 5.9%), VGON falls to
35 mV with ss transistors and bcs passives, and bias_tb's VBT check fails at two crossings. The
review table is doc/design_review.rst; design failures are in doc/failures.md.

## Set-up and use

Needs: ngspice 45, xschem, Icarus Verilog, GNU make, Python 3 with NumPy and pytest (matplotlib
for `make plots` only), the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and **`signoff`**, the
sign-off command that judges every row of the specification (`signoff help`). Only a run whose last
line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints.

    make          # the main job: the whole oscillator (trim, then four words) at typical
    make test     # the project's tests (measurements, stripe model, trim decoding)

More targets: `make signoff` (every configuration in signoff/), `make blocks` (the leaf blocks'
design benches at typical, figures printed), `make fit` (the stripe model's fit, which writes
spice/stripe_inductor.spice and spice/stripe_params.json), `make plots`, `make crossings`
(doc/crossings.md), `make hold` (doc/hold.md; not run yet).
`.ci/run` installs what CI uses, builds everything from source, runs `make test`, prints the
pending list and runs `signoff run` on signoff/pestrip.toml.

## How it is built

- `xschem/`: the leaf cells, each an xschem schematic with its sizes' reasons beside the devices:
  switch_array, gain_cell, tail_dac, bias, tank_cap, cml_buffer, peak_detector, comparator. Kit
  devices only (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd and the kit's standard cells). The kit's
  MOS subcircuits compute each device's junction areas and perimeters from its width and finger
  count (they do so whenever `as` is left at 0, which the kit's symbols leave it at).
- `spice/`: core and pestrip (hand-written levels, with estimated wire loads on P, N, TAIL and the
  switch leads), trim_logic (trim_sar through d_cosim between kit buffers), and the stripe model
  (stripe_inductor.spice, stripe_params.json: generated by
  `model/fit_stripes.py`, committed with it).
- `rtl/`: trim_sar.sv (synthesisable) and its d_cosim wrapper.
- `pestrip/`: product Python: measurements (wave, q2, steps), the stripe model and network solve
  (stripes), the block characterisation for it (characterise), the command benches (steps_bench,
  whole_bench, startup_bench, with the tester's trim in trimmed).
- `benches/`: plain decks (tank_ac, trip, tail step in blocks/) and the decks of the command
  benches (trim, whole, startup on pestrip_tb); `benches/blocks/` the leaf blocks' design benches.
- `signoff/`: pestrip.limits.toml (the specification's locked corners and rows, included unchanged),
  pestrip.toml (cells, benches, the project's own rows), pending.
- `doc/`: review.md (the design review's findings and where each is shown), failures.md (each
  design failure, its cause and fix), plots/.

### Bench conventions
IBIAS from the bench is proportional to absolute temperature (100 uA at 27 C). TRIM_CLK, EN,
TRIM_REQ, W and TRIM_WORD come through 50 to 100 ohm with 50 ps edges; the outputs carry 50 fF per
side. The tester trims at 1.2 V and 27 C: the whole and startup benches run the search on the
corner's process at 1.2 V and 27 C, fuse the larger of the all-off and all-on codes, and then run
the corner's own supply and temperature with that one code (so drift of the fused code over supply
and temperature is judged). The whole bench measures the two end words and the two in-band words
of lowest and highest R_p at its corner (from the stripe solve run inside the bench), so the swing
rows cover every word in the band.

### The stripe model
Each stripe is two coupled half-inductors meeting at its centre (the centre tap for the fixed
stripes, the switch's break for the others), with a stated stripe Q of 12 at 12 GHz and the
resistance's temperature coefficient of TopMetal2, 3800 ppm/K (SG13G2 process specification,
sheet-resistance temperature coefficients). Each switched stripe leaves out its own part d_b of the
main loop's flux and adds its own path L_o,b; so the bits do not tune each other and a bit's weight
is d_b^2 / L_o,b (pestrip/stripes.py). The weights are in ratio 1.89 from bit to bit; the switches'
widths follow their stripes' currents. `model/fit_stripes.py` fits the main inductance and the
all-on reduction to f(all-off) = 11.39 GHz and f(all-on) = 12.78 GHz at typical with the switch and
tank admittances that ngspice gives there (the L.C products, not L alone). The steps bench solves
all 16,384 words at each corner from that corner's switch and tank admittances.

## Times

Wall times on this machine (8 cores), schematic runs:

| run | wall time |
|---|---|
| CI (`.ci/run`: install, build, `make test`, `signoff run -j 8`), clean clone, empty HOME, CI=true | 1,526 s (25 min) |
| `signoff run` spec group within it, 8 cores | 1,523 s |
| whole, one corner (trim at the tester's conditions, 207 ns, then 82 ns at the corner) | about 8 to 15 min, by load |
| startup, one corner (trim, then 25 ns) | about 7 to 12 min |
| vgon_step, one corner (stripe solve, then 40 ns of pestrip at 1 ps steps) | about 6 to 7 min |
| trip, one seed | about 1.5 to 2.5 min |
| tank_ac, one corner (66 AC sweeps) | about 1 min |
| steps, one corner | about 20 s |
| tail_step, one corner | about 50 s |
| `make test` | under 1 s |
