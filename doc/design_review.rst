pestrip: review table
=====================

Each finding of the design reviews (of the plan: DR1 to DR12; second review: R2.1 to R2.3; after
the first landing: R3.1 to R3.9), with its failing case, its severity, the fix or the reason for
none, and the test or run that covers it with its figure. "Schematic" figures are transistor-level
ngspice runs of the xschem leaf cells with estimated wire loads, from before the core was drawn;
"extracted" figures are runs with the drawn core's extraction (capacitance only, fingers joined)
and its leads' drawn resistance, the other blocks as schematics; "model" figures are the stripe
network solve fed by admittances read from the same netlists.
Runs named `signoff sim` are one bench at one corner on signoff/pestrip.toml; "CI" is
`signoff run signoff/pestrip.toml` inside .ci/run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and its figure
   * - DR1
     - the search read each decision one trial late
     - high
     - comparator strobed on TRIM_CLK's falling edge through a kit inverter
     - trim_logic block bench (a stand-in comparator answering after the falling edge): every trial
       right at typical. The logic bench (rtl/trim_sar_tb.sv; comparator model answering 0.2 to
       4.8 ns after its strobe, the falling edge): every trial strobed steady and right, 0 misses of
       3,993 checks (`signoff sim` logic, RTL in Icarus); the same bench with the search clocked on
       the falling edge, sampling DEC at the strobe, gave 618 misses (a scratch copy, not a
       planted fault). The per-code sweep (make sweep-codes, extracted, tester's conditions):
       FOUND equals the smallest code whose DEC is 1 at tt all-off, ss all-off and ss all-on, and is
       one code high at tt all-on (16 against 15; pending search-smallest): before the search the
       tail runs at the unfused code 0, where the oscillator swings little or not at all, and the
       first trial (code 15) is strobed before its swing has grown, so a threshold near 15 reads a
       code high; the fused code (the all-off search's, 24 to 29) is not reached
   * - DR2
     - the fixed trim word is not the lower-swing end everywhere
     - high
     - the tester searches at all-off and all-on and fuses the larger code
     - whole runs both searches at every corner (two parallel ngspice runs): found 16 / 16 at
       typical, 17 / 17 at slow_cold (`signoff sim`, schematic); rp_ratio 0.83 (slow_cold) to 1.02
       (fast_cold) (steps, model)
   * - DR3
     - trim steps kick the shared bias line
     - high
     - steered, cascoded tail groups (the units never stop); VBT diode at 3 mA with 1.4 pF beside it
     - tail_settle row: VBT within 1% at once (0 ns) at typical and slow_cold (`signoff sim`,
       schematic); the first unsteered redesign took 1.8 to 2.1 ns (doc/failures.md)
   * - DR4
     - the start-up bench did not start from 1 mV
     - medium
     - operating point with EN low, a C_tank x 1 mV kick at EN's 50% point
     - whole, its run at the corner from EN at the all-off word: start_imbalance_mv 1.10 to 1.26;
       t90 18.3 ns (slow_hot) and 14.8 ns (slow_cold) at the fused code 29 (extracted, CI)
   * - DR5
     - Q from a running gain cell is not the tank's Q
     - medium
     - tank_ac adds an AC with EN low; resonance at the peak of \|Z\|
     - tank_ac's q2 rows; Q2 tests include net negative conductance (make test)
   * - DR6
     - the swing window did not close
     - high
     - trip, step and word-ratio budget
     - whole: swing 0.482 to 0.549 V at typical; 0.243 V (all-on word, still starting in its
       window) to 0.469 V at slow_cold (`signoff sim`, schematic): swing_min pending
   * - DR7
     - the plan tuned L alone
     - high
     - the fit targets L.C with the switches' and tank's admittances
     - lc_ratio 1.245 (slow_hot) to 1.272 (fast_cold) (steps, model)
   * - DR8
     - gain-cell gm and capacitance budgeted apart
     - medium
     - gm margin about 1.6 at slow_hot, about 0.25 pF
     - tank_ac tail_shift_pct (CI)
   * - DR9
     - CI time
     - medium
     - trip stops once it trips; the two searches run side by side; no wall-clock limit anywhere
     - CI's time in the README
   * - DR10
     - one fused code across temperature
     - high
     - PTAT IBIAS; switch Ron held to a metal law by switch_bias
     - whole trims at 1.2 V, 27 C and runs the corner; make hold (extracted, tt, ss and
       ff, four supply-temperature ends): k 0.859 to 1.103 against the plan's 0.95 to 1.05
       (pending hold-k; doc/hold.md)
   * - DR11
     - the tail range and the search's end codes
     - medium
     - search from 31; tester rejects 0 and 31
     - found 16 (typical) and 17 (slow_cold), inside 1..30 (whole, schematic); the logic bench's
       thresholds 0, 1, 16, 31, none (FOUND 31) and every one in between: 0 misses (logic, RTL in
       Icarus); the planted fault trim_last_decision_dropped (FOUND one code high after an even
       threshold) gave 262 misses on a scratch copy
   * - DR12
     - the weights' spread was not budgeted
     - high
     - weights in ratio 1.89
     - n_in_band 2,063 (fast_cold) to 2,314 (typical); mean step 6.1 to 6.8 ppm (steps, model)
   * - R2.1
     - one fused code was never judged away from the trim conditions
     - high
     - whole trims at 1.2 V, 27 C, judges the corner
     - in place; what it exposes is swing_min at slow_cold (pending)
   * - R2.2
     - swing bounded only at the end words
     - medium
     - whole also runs the in-band words of extreme R_p
     - rp_word_low 1.03 to 1.06, rp_word_high 1.06 to 1.12 (steps, model); in-band words 0.40 and
       0.43 V at slow_cold, 0.53 and 0.55 V at typical (whole, schematic)
   * - R2.3
     - capacitance-only extraction hides series loss
     - high
     - series R of P, N, plates and leads in every extracted run
     - spice/core_leads.spice, computed from the drawn metal and vias by layout/leads.py: P and N
       39.9 mohm each (plates lumped in), bit 13's leads 85 / 80 mohm, bit 0's 3.7 / 6.0 ohm; in
       tank_ac, pestrip and the characterisation (doc/layout.md). Typical values at every corner
       (pending leads-corner). R_p on the extraction 91 (slow_hot) to 186 ohm (steps, model)
   * - R3.1
     - the tail current follows the supply (+/-12%)
     - high
     - cascoded, steered units on VBC; self-cascoded bias mirrors
     - tail_supply: 3.4% (fast_cold) to 7.8% (slow_hot) against 2% (schematic), three attempts in
       doc/failures.md; pending
   * - R3.2
     - the all-on word's loss has its own supply and temperature law
     - high
     - switch gates pulled to VGON, held by switch_bias so a replica's Ron tracks rsil
     - switch_bias_tb: bit 13's Ron within +/-1.3% of rsil's law over eight corners, 0.39% over
       supply (schematic); vgon_headroom 56 mV at slow_cold, 35 mV at the ss-with-bcs crossing
       (doc/crossings.md)
   * - R3.3
     - the k budget left no trip level
     - high
     - k per word within 0.95 to 1.05, r <= 1.1
     - on the extracted core r = 1.29 at typical and 1.10 to 1.36 over the corners (steps, model;
       pending rp-ratio); k per word in doc/hold.md (make hold, extracted); the trip placed from
       them (VREF 0.164 V tried, not kept: doc/failures.md); swing_max 0.717 V at fast_cold
       (pending)
   * - R3.4
     - a Ron loop holds every corner to the worst Ron
     - medium
     - tail re-derived: 21 + 31 units of 143 uA at 27 C
     - R_p 110 to 188 ohm over the corners (steps, model); power 25.1 mW at typical (whole, with the six-unit VGON rail)
   * - R3.5
     - VGON ramps during the trim and start-up
     - high
     - switch_bias runs whenever IBIAS flows; VBC and the tail line's reference run with EN low
     - every bench starts from an operating point with VGON settled (VGON takes 377 to 533 ns after
       IBIAS itself starts, switch_bias_tb, since rail B's gate line is filtered)
   * - R3.6
     - a word change dumps gate charge on VGON
     - high
     - the switches' rail B (six follower units, 89 to 271 mS at 10 MHz, 20 pF and a snubber) apart
       from rail A, which alone drives the replica and closes the loop; B's gate line filtered
     - vgon_bump_tb: 97 to 112 mV bump, back within 1 mV in 0.5 to 1.7 ns (schematic); vgon_step:
       frequency within 10 ppm in 2.78 to 4.39 ns (word_settle met), phase kick 75 to 250 mrad
       against 20 (word_phase_kick pending: 67 to 225 mrad with an ideal VGON, the switch array's
       own edges)
   * - R3.7
     - benches without switch_bias misjudge Ron
     - medium
     - switch_bias in every bench that holds the tank
     - tank_ac, steps, whole, vgon_step include it
   * - R3.8
     - the stripe solve is not fed from the tank it models
     - high
     - switches read inside core, both sides' currents; switches and tank at three frequencies
       and at the tank's DC level (the tail current's drop in the fixed stripes); on the drawn
       core, the tank as a 2 x 2 block and the breaks as a 28-node matrix in a nodal solve
     - solve_check: 1.55 (fast_cold) to 1.84 ppm (slow_cold) against the 20 ppm row on the
       extracted core (signoff sim, each corner alone), with the tank's P-N block and the breaks'
       own matrix in a nodal solve; 277.8 to 350.4 ppm with a series admittance per switch and the
       tank read at P alone (doc/failures.md); 0.85 to 1.13 ppm on the schematic
   * - R3.9
     - CI's verdict depends on the machine's load
     - high
     - no wall-clock limits; parallel searches; detector bias without EN; the trip's run without
       mismatch starts near its trip and its staircase takes 6 mV steps; the extracted core's
       fingers joined for simulation, in core.toml too; the tester's request at 5 ns; the two
       configurations side by side
     - CI on a clean clone passes: SIGNOFF PASS core, SIGNOFF OPEN pestrip, 2,499 s and 294.4
       CPU-minutes (/usr/bin/time -v) with nothing else running (25 December, start-up read from
       whole; 2,992 s on 24 December, 3,992 s with the machine loaded 20 to 26 by other work), not the 30 minutes
       aimed at (pending ci-time; the attempts and the CPU analysis in doc/failures.md)
