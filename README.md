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

Figures from the clean-clone CI of 25 December 2026 (`.ci/run` at commit 773908d, `signoff run`
on every corner: "CI") unless a row says otherwise; every row but those of the whole bench read the
same as in the CI of 24 December (commit bad55aa). Since 25 December the whole bench's run at the
corner starts up at the all-off word and measures the all-on word after a word change, which moved
swing_min by -2 mV and swing_max by +2 mV. "Extracted" means
transistor-level ngspice with the drawn core's extraction (Magic, capacitance only, each
transistor's fingers joined again into one instance: layout/merge_fingers.py) and its leads' drawn
series resistance (spice/core_leads.spice), the other blocks from their xschem schematics (the
sign-off's table calls every figure "on the schematic", since those blocks are not drawn); "model"
means the stripe-network solve fed by admittances read from that same netlist at the corner.
Corners: typical tt 1.2 V 27 C; slow_hot ss 1.08 V 85 C; slow_cold ss 1.08 V -20 C; fast_cold ff
1.32 V -20 C. CI's last line for pestrip.toml is SIGNOFF OPEN while what fails stands in
signoff/pending; core.toml ended SIGNOFF PASS. Only SIGNOFF PASS is signed off.

| row | requirement | figure (corner) | from | status |
|---|---|---|---|---|
| band_low | all-off, highest f over 32 tail codes <= 11.98 GHz | 11.791 GHz (fast_cold) | tank_ac, extracted, CI | met, 1.6% to spare |
| band_high | all-on, lowest f over 32 tail codes >= 12.15 GHz | 12.265 GHz (slow_hot) | tank_ac, extracted, CI | met, 0.94% to spare |
| core_band_high (core.toml) | the same in the core's own configuration | 12.265 GHz (slow_hot); 11.970 GHz on Magic's netlist as written, one instance a finger (doc/failures.md) | tank_ac, extracted, CI | met (SIGNOFF PASS core) |
| mean_step | <= 10 ppm | 6.32 (fast_cold) to 8.07 ppm (typical) | steps, model, CI | met |
| max_step (stretch) | <= 26 ppm | 32.8 (slow_hot) to 43.4 ppm (typical) | steps, model, CI | missed (stretch) |
| swing_min | >= 0.4 V after trim | 0.415 V (slow_hot, all-off word); 0.459 to 0.503 V elsewhere | whole, extracted, CI | met, 15 mV to spare |
| swing_max | <= 0.7 V after trim | 0.719 V (fast_cold, all-on word); 0.686 V typical, 0.597 slow_hot, 0.558 slow_cold | whole, extracted, CI | **missed, pending** |
| power | <= 26 mW at typical | 25.1 mW | whole, extracted, CI | met |
| function_typ, function | cover margin >= 0 | 517 MHz (typical); 113 (fast_cold) to 268 MHz | whole, extracted, CI | met |
| startup | <= 20 ns at slow | 18.3 ns (slow_hot), 14.8 ns (slow_cold), all-off word, from a 1.10 mV kick | whole, extracted, CI | met, 1.7 ns to spare |
| detector_loop | phase margin >= 45 deg | 54.2 (fast_cold) to 64.5 deg | det_loop, schematic, CI | met |
| trip_mismatch | sigma <= 16.67 mV, 40 seeds at slow_cold | 12.3 mV (trip without mismatch 471.1 mV; 6 mV staircase steps) | trip, schematic, CI | met |
| model_agree | Verilog-A model within 0.5% of transistor transients in frequency | 0.146% (fast_cold, all-on word); 0.058% typical, 0.025% slow_hot, 0.062% slow_cold; swing 14 to 18% low (not judged, pending model-swing) | agree, model against extracted, CI | met |
| phase_noise (stretch) | <= -105 dBc/Hz at 1 MHz | -111.0 dBc/Hz (slow_hot), -111.8 typical, -112.6 fast_cold, -113.7 slow_cold; FoM 183 to 189 dB; noise factor 2.0 to 2.5 at the operating point, at the 0.4 V swing floor, tail code 24 | pn, Leeson estimate from .noise (not a periodic noise analysis), extracted, single runs | met (stretch) |
| logic_bench | the trim logic's self-checking bench: no miss | 0 misses of 3,993 checks | logic, RTL in Icarus (no corner) | met |
| logic_reset | no unknown output after EN low and its release | 0 unknown of 816 looks | logic, RTL in Icarus (no corner) | met |
| slack_slow, slack_fast | worst setup or hold slack >= 0, 5% derate | -1.13 ns (slow), -0.43 ns (fast): TC 1.23 ns after TRIM_CLK (from flops of its own, one mux) against the plan's 0.3 ns; every other path meets | flow, routed gates, CI | **missed, pending** |
| route_violations | 0 after detailed routing | 0 | flow, routed gates | met |
| tail_supply (own) | tail within 2% over 1.08 to 1.32 V | 3.25 (fast_cold) to 6.56% (slow_hot) | tail_supply, extracted, CI | **missed, pending** |
| tail_settle (own) | VBT within 1% in 1 ns | 0 to 0.88 ns (slow_cold) | tail_step, extracted, CI | met |
| vgon_headroom, vgon_loop (own) | VGON >= 50 mV; pm >= 45 deg | 56 mV (slow_cold); 72.7 to 75.1 deg | sb_level, sb_loop, schematic, CI | met |
| solve_error (own) | solve vs AC <= 20 ppm | 1.55 (fast_cold) to 1.84 ppm (slow_cold); 277.8 to 350.4 ppm before the nodal solve (doc/failures.md) | solve_check, model against extracted, CI | met |
| trip_deviation (own) | each seed within 50 mV of the trip without mismatch | 24.1 mV (seed 3) | trip, schematic, CI | met |
| word_phase_kick (own) | <= 20 mrad | 92 (fast_cold) to 260 mrad (typical); 67 to 225 with VGON from an ideal source (schematic): the switch array's own edges | vgon_step, extracted, CI | **missed, pending** |
| word_settle (own) | <= 5 ns | 3.39 (fast_cold) to 4.28 ns (typical) | vgon_step, extracted, CI | met |
| rp_word_low, rp_word_high (own) | in-band R_p / lower end's 0.952 to 1.28 | 1.053 to 1.251 | steps, model, CI | met |

More: found codes (all-off search / all-on search; the larger is fused) in CI: typical 27 / 16,
slow corners 29 / 24, fast_cold 24 / 9 (whole, extracted). R_p all-off / all-on 112 / 144 ohm
(typical), 91 / 114 (slow_hot), 136 / 186 (fast_cold); bit 13's Coff 463 fF (steps, model). The
drawn core is 80 x 764 um, DRC and LVS clean (doc/layout.md, doc/plots/core_layout.png). The
datasheet (doc/datasheet.md) is the user guide: pins, the tester procedure, the ADPLL notes and
the curves. In doc/ too: the code table (make code-table), the swing against tail code and the
search against it (make sweep-codes), the hold table (make hold), the crossings (make crossings,
schematic), the model (doc/model.md), the flow (doc/flow.md), the review table
(doc/design_review.rst) and the design failures (doc/failures.md).

## Set-up and use

Needs: ngspice 45, xschem, Icarus Verilog, Magic 8.3 (the core's layout), OpenVAF (the Verilog-A model), OpenROAD, Yosys and the
stock OpenROAD flow scripts in `$FLOW_HOME` (the trim logic's flow), GNU make, Python 3 with NumPy and pytest (matplotlib
for `make plots` only), the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, and **`signoff`**, the
sign-off command that judges every row of the specification (`signoff help`). Only a run whose last
line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints.

    make          # the main job: the whole oscillator (trim, then four words) at typical
    make test     # the project's tests (measurements, stripe model, trim decoding, Verilog-A model)

More targets: `make signoff` (every configuration in signoff/), `make logic` (the trim logic's
Icarus bench and reset test, as the sign-off's bench logic runs them), `make blocks` (the leaf blocks'
design benches at typical, figures printed), `make fit` (the stripe model's fit, which writes
spice/stripe_inductor.spice and spice/stripe_params.json), `make plots`, `make crossings`
(doc/crossings.md), `make hold` (doc/hold.md), `make layout` (the core's GDS and its leads'
resistances), `make layout-plot` (doc/plots/core_layout.png), `make code-table` (every word's
frequency at each corner from the stripe model: doc/code_table.md), `make sweep-codes` (every tail
code's swing and the search against it: doc/sweep_codes.md), `make flow` (the trim logic through
the stock OpenROAD flow: doc/flow.md), `make extracted` (the core's
extraction with its fingers joined; `make netlists` makes it too), `make model` (the Verilog-A
model compiled with OpenVAF into build/model/pestrip_osc.osdi; `make netlists` makes it too).
`.ci/run` installs what CI uses, builds everything from source (the layout and its extraction
included), runs `make test`, prints the pending list and runs `signoff run` on each configuration
in signoff/ (pestrip.toml, core.toml).

## How it is built

- `xschem/`: the leaf cells, each an xschem schematic with its sizes' reasons beside the devices:
  switch_array, gain_cell, tail_dac, bias, tank_cap, cml_buffer, peak_detector, comparator. Kit
  devices only (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd and the kit's standard cells). The kit's
  MOS subcircuits compute each device's junction areas and perimeters from its width and finger
  count (they do so whenever `as` is left at 0, which the kit's symbols leave it at).
- `spice/`: core and pestrip (hand-written levels; core without wire loads, since the drawn
  core's extraction stands for it, pestrip with estimated loads between its blocks), core_leads
  (the drawn leads' resistance, generated by `layout/leads.py`), trim_logic (trim_sar through d_cosim between kit buffers), and the stripe model
  (stripe_inductor.spice, stripe_params.json: generated by
  `model/fit_stripes.py`, committed with it).
- `rtl/`: trim_sar.sv (synthesisable), its d_cosim wrapper, its self-checking Icarus bench
  (trim_sar_tb.sv: a comparator model that answers a latency after its strobe, thresholds 0 to 31
  and none, TRIM_REQ's edges at nine phases against TRIM_CLK, TRIM_REQ dropped and EN falling
  mid-search, TRIM_WORD on TC) and its reset test (trim_sar_reset_tb.sv: every output looked at
  for X or Z each half cycle from EN low on).
- `flow/`: trim_sar through the kit's stock OpenROAD flow on ihp-sg13g2: config.mk, the
  constraints trim_sar.sdc, run.sh (`make flow`: a run folder under build/, synthesis to detailed
  route with the slow and fast Liberty) and sta.tcl (the routed design timed at each corner alone,
  5% derate); the command bench flow (pestrip/flow_bench.py) runs it (doc/flow.md).
- `pestrip/`: product Python: measurements (wave, q2, steps), the stripe model and network solve
  (stripes), the block characterisation for it (characterise), the command benches (steps_bench,
  whole_bench, which reads start-up too, with the tester's trim in trimmed; logic_bench, which runs the two
  Icarus benches and reads their summary lines), the Verilog-A model's parameters from block
  runs (osc_params) and its bench against the transistors (agree_bench), the phase-noise
  estimate (pn_bench), and the make targets' sweeps (hold, crossings, code_table, sweep_codes).
- `model/`: pestrip_osc.va, the oscillator's Verilog-A model (a tank with the gain cell's
  limiting negative conductance, ddt only; doc/model.md), and the stripe fit's scripts.
- `benches/`: plain decks (tank_ac, trip, tail step in blocks/) and the decks of the command
  benches (trim, whole, vgon_step on pestrip_tb); `benches/blocks/` the leaf blocks' design benches.
- `layout/`: core.tcl (the core in Magic, `make layout`), leads.py (its leads' resistances into
  spice/core_leads.spice), plot_layout.py (`make layout-plot`).
- `signoff/`: pestrip.limits.toml (the specification's locked corners and rows, included unchanged),
  pestrip.toml (cells, benches, the project's own rows, the planted faults: two in circuits and
  one in the trim logic, each a patch in tests/faults/), core.toml (the drawn core: DRC, LVS,
  core_band_high, its planted layout fault), pending.
- `flow/`: the trim logic's stock OpenROAD flow (config.mk, trim_sar.sdc, run.sh, sta.tcl).
- `doc/`: datasheet.md (the user guide), design_review.rst and review.md (the design review's
  findings, each with its test or run), failures.md (each design failure, its cause and fix), the
  recorded sweeps (code_table, sweep_codes, hold, crossings), model.md, flow.md, layout.md, plots/.
  DEVELOPERS.md (in the root) holds the house style.

### Bench conventions
IBIAS from the bench is proportional to absolute temperature (100 uA at 27 C). TRIM_CLK, EN,
TRIM_REQ, W and TRIM_WORD come through 50 to 100 ohm with 50 ps edges; the outputs carry 50 fF per
side. The tester trims at 1.2 V and 27 C: the whole bench runs the search on the corner's process
at 1.2 V and 27 C, fuses the larger of the all-off and all-on codes, and then runs the corner's own
supply and temperature with that one code (so drift of the fused code over supply and temperature
is judged). That run starts from EN at the end word of lower R_p with a 1 mV kick across P-N at
EN's 50% point (the start-up row), then measures the other end word and the two in-band words of
lowest and highest R_p at its corner (from the stripe solve run inside the bench), so the swing
rows cover every word in the band. The first word's swing still rises about 1% over its window
(0.410 to 0.416 V from 22 to 30 ns at slow_hot; whole, extracted, CI of 25 December), so it reads
slightly low there.

### The stripe model
Each stripe is two coupled half-inductors meeting at its centre (the centre tap for the fixed
stripes, the switch's break for the others), with a stated stripe Q of 12 at 12 GHz and the
resistance's temperature coefficient of TopMetal2, 3800 ppm/K (SG13G2 process specification,
sheet-resistance temperature coefficients). Each switched stripe leaves out its own part d_b of the
main loop's flux and adds its own path L_o,b; so the bits do not tune each other and a bit's weight
is d_b^2 / L_o,b (pestrip/stripes.py). The weights are in ratio 1.89 from bit to bit; the switches'
widths follow their stripes' currents. `model/fit_stripes.py` fits the main inductance and the
all-on reduction to f(all-off) = 11.39 GHz and f(all-on) = 12.78 GHz at typical with the switch and
tank admittances that ngspice gives there (the L.C products, not L alone; the fit takes each switch
as a series admittance). The steps bench solves all 16,384 words at each corner as a nodal network:
the stripes' halves, the tank's 2 x 2 block at P and N, and the 28 breaks' admittance matrix of the
drawn core (each bit's own block on or off, the capacitance between bits' breaks kept), read at 11,
12 and 13 GHz and at the tank's DC level: the tail current, in through the fixed stripes from the
centre tap, holds P, N and the breaks 0.35 to 0.77 mV below VDD, which sets the on switches' Vsg.
The solve sits within 1.84 ppm of ngspice's AC of the same tank (solve_check, CI).

## Times

Wall times on this machine (8 cores; one ngspice thread a run). The last clean-clone CI (`.ci/run`
under /usr/bin/time -v, with an empty HOME, CI=true and shared/ beside the clone, 25 December 2026,
commit 5c7123d, nothing else running; CI itself puts up to two ngspice runs on a core, since each
whole and trip run simulates two decks side by side) took 2,499 s and 294.4 CPU-minutes (user
17,504 s and system 160 s): core.toml 225 s, run beside pestrip.toml's 2,468 s. The one before it
(commit 773908d, the bench timings below) took 2,326 s and 275.6 CPU-minutes by bash's time. Before the startup bench was folded into whole, CI took 2,992 s
(24 December, commit bad55aa) and 3,064 s (commit c8fd747). Each bench's runs in the last CI (the
spread over its corners or seeds, from the first to the last file written in each run folder):

| bench | runs | wall time a run in CI |
|---|---|---|
| whole (the stripe solve, two trim searches side by side to 97 ns each, then 63 ns at the corner from EN) | 4 | 28 to 34 min |
| vgon_step (stripe solve, then 50 ns of pestrip at 1 ps steps) | 4 | 7.8 to 8.5 min |
| tail_step | 4 | 2.8 to 3.2 min |
| agree (AC, DC sweep, four driven runs, the model, two 6 ns transistor transients) | 4 | 2.6 to 3.3 min |
| tank_ac (66 AC sweeps) | 4 | 1.8 to 2.3 min |
| flow (the stock OpenROAD flow to detailed route, timing at two corners; 2 threads) | 1 | 2.0 min (CI of 24 December) |
| trip (one seed, with its run without mismatch beside it; 6 mV steps) | 40 | 0.7 to 2.5 min |
| steps, solve_check (the tank's block, the breaks' matrix and the switches, then the solve; solve_check adds 16 AC sweeps) | 4 each | 1.4 to 2.0 min |
| pn, sb_level, sb_loop, det_loop, tail_supply, logic | 4 each (logic 1) | under 15 s |

Outside CI: `make layout` about 10 s; `make test` about 15 s; `make hold` 3,255 s and `make
sweep-codes` 3,484 s, side by side on 7 cores.

CI is over the 30 minutes and the 150 CPU-minutes aimed at (pending ci-time): the trims (two search
transients of the whole oscillator in each of the four whole runs) and the 40 trip seeds carry it
(doc/failures.md).
