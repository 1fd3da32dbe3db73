# pestrip datasheet: 14-bit switched-stripe DCO, 11.98 to 12.15 GHz, IHP SG13G2

This guide is for two readers: you who trim the part on a tester, and you who put it in an ADPLL.
Every figure names the run that made it and whether it comes from the schematic, the stripe model
or the extracted layout. "Extracted" means transistor-level ngspice with the drawn core's
extraction (Magic, capacitance only, each transistor's fingers joined into one instance) and its
leads' drawn series resistance, the other blocks from their schematics; "model" means the stripe
network's solve, fed by admittances that ngspice gives from that netlist at the corner. A run
named `signoff sim BENCH --corner C` is one bench at one corner of signoff/pestrip.toml; "CI" is
the sign-off of a clean clone (`.ci/run`).

## What it is and how it works

pestrip is a digitally controlled LC oscillator for the ADPLL of a 24 GHz FMCW radar. Its
differential output OUTP/OUTN drives a frequency doubler (50 fF per side) into 24.00 to 24.25 GHz.

- **The tank.** A switched-stripe inductor: sixteen parallel TopMetal2 stripes between the tank
  nodes P and N, two always on and fourteen each broken at its electrical centre by an sg13_lv PMOS
  switch. Closing a switch adds a stripe's path to the loop and lowers the net inductance slightly
  (about 115 to 95 pH over the whole word), against about 1.66 pF of capacitance (cap_cmim, the gain
  cell, the switches, the buffer and the detector). The stripes are weighted unequally, in ratio
  1.89 from bit 0 to bit 13, so that all 16,384 words are distinct; the word is not monotonic in
  frequency.
- **The gain cell.** An NMOS cross-coupled pair on a binary-weighted NMOS tail (21 + TC units,
  TC = 0 to 31), cascoded so that its current holds over supply.
- **The switch drive.** Each switch is driven to VDD (off) or to a rail VGON (on) that switch_bias
  holds so that a replica switch's on-resistance tracks a poly (rsil) reference: every word's loss
  follows one temperature law, which the PTAT bias current cancels.
- **The trim.** A peak detector reads the tank's swing; a StrongARM comparator, strobed on
  TRIM_CLK's falling edge, compares it with the reference VREF; the trim logic (trim_sar) searches
  for the smallest tail code whose swing clears the reference, in five clock cycles. You fuse the
  code off-macro and drive it on TRIM_WORD.

The block diagram is in the README; the layout of the core (80 x 764 um, DRC and LVS clean:
`signoff run signoff/core.toml`) in doc/plots/core_layout.png.

![core layout](plots/core_layout.png)

## Pins

| pin | dir | level | what it does |
|---|---|---|---|
| W[13:0] | in | CMOS, VDD | the frequency word; bit i closes stripe i's switch. It never reaches the trim. |
| EN | in | CMOS | enable: high starts the oscillator; low stops the tail and resets the trim logic at once |
| TRIM_WORD[4:0] | in | CMOS | the fused tail code; reaches the tail whenever no search holds it, with no clock |
| TRIM_REQ | in | CMOS, asynchronous | high starts a search (synchronised on TRIM_CLK); FOUND is held on TC while it stays high after DONE |
| TRIM_CLK | in | CMOS, 100 MHz | the search's clock; the comparator strobes on its falling edge. Needed only while trimming |
| IBIAS | in | current | 100 uA at 27 C, proportional to absolute temperature, into the pin (from VDD) |
| VREF | in | voltage | the detector's reference: 0.169 V sets the trip at about 0.47 V of differential peak swing |
| OUTP, OUTN | out | CML | the buffered tank, into the doubler (50 fF per side) |
| FOUND[4:0] | out | CMOS | the search's result, valid when DONE is high |
| DONE | out | CMOS | high when FOUND is valid; cleared when TRIM_REQ falls |
| VDD, VSS | supply | | 1.08 to 1.32 V |

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | -20 C | 27 C | 85 C |
| IBIAS at 27 C (PTAT) | | 100 uA | |
| VREF | | 0.169 V | |
| TRIM_CLK (trimming only) | | 100 MHz | |
| load on OUTP, OUTN | | 50 fF | |

The corners that every row is judged at: typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C,
passives worst), slow_cold (ss, 1.08 V, -20 C, passives worst), fast_cold (ff, 1.32 V, -20 C,
passives best).

## Results

From the clean-clone CI of 25 December 2026 (`signoff run` at the four corners, commit 773908d). The README's results table
has every row of the sign-off with its status.

| figure | value (corner) | limit | run, source |
|---|---|---|---|
| all-off word, highest frequency over the 32 tail codes | 11.791 GHz (fast_cold) | <= 11.98 | tank_ac, extracted |
| all-on word, lowest frequency over the 32 tail codes | 12.265 GHz (slow_hot) | >= 12.15 | tank_ac, extracted |
| mean sorted step in the band | 6.32 (fast_cold) to 8.07 ppm (typical) | <= 10 | steps, model |
| largest sorted step in the band | 32.8 to 43.4 ppm | <= 26 (stretch, missed) | steps, model |
| swing after trim, the lower end word | 0.415 V (slow_hot) to 0.503 V | >= 0.4 | whole, extracted |
| swing after trim, the higher end word | 0.558 to 0.719 V (fast_cold) | <= 0.7 (**missed** at fast_cold) | whole, extracted |
| power after trim | 25.1 mW (typical) | <= 26 | whole, extracted |
| band covered, margin at the doubler input | 113 (fast_cold) to 517 MHz (typical) | >= 0 | whole, extracted |
| start-up, EN to 90% swing from 1 mV, all-off word | 18.3 ns (slow_hot), 14.8 ns (slow_cold) | <= 20 | whole, extracted |
| trip, sigma of 40 mismatch seeds at slow_cold | 12.3 mV (trip 471.1 mV without mismatch); largest deviation 24.1 mV | <= 16.67; each <= 50 | trip, schematic |
| detector loop's phase margin | 54.2 (fast_cold) to 64.5 deg | >= 45 | det_loop, schematic |
| VGON (switch on-level) | 56 mV (slow_cold) to 384 mV (fast_cold) | >= 50 mV | sb_level, schematic |
| word change, frequency within 10 ppm | 3.39 (fast_cold) to 4.28 ns (typical) | <= 5 | vgon_step, extracted |
| word change, phase kick | 92 (fast_cold) to 260 mrad (typical) | <= 20 (**missed**) | vgon_step, extracted |
| tail current over 1.08 to 1.32 V | 3.3 (fast_cold) to 6.6% (slow_hot) | <= 2 (**missed**) | tail_supply, extracted |
| phase noise at 1 MHz, Leeson estimate from .noise | -111.0 (slow_hot) to -113.7 dBc/Hz (slow_cold) | <= -105 (stretch) | pn, extracted |
| Verilog-A model against transistors, frequency | 0.025 to 0.146% (fast_cold) | <= 0.5 | agree, model against extracted |
| stripe solve against AC of the same tank, 16 words | 1.55 (fast_cold) to 1.84 ppm (slow_cold) | <= 20 | solve_check, model against extracted |
| trim logic: bench misses; unknowns after reset | 0; 0 | 0; 0 | logic, RTL in Icarus |
| trim logic routed: slack slow / fast; route violations | -1.13 / -0.43 ns (**missed**); 0 | >= 0; 0 | flow, routed gates |

## Curves

The density of the sorted frequencies in and around the band, and R_p against frequency (model,
typical, `python3 model/plot_steps.py`):

![sorted-frequency density](plots/steps_density.png)

Swing against tail code at both end words (`make sweep-codes`, extracted):

![swing against tail code](plots/swing_vs_code.png)

Start-up at the fused code, slow_hot (the whole bench's run in the CI of 25 December, extracted,
`python3 model/plot_datasheet.py startup`):

![start-up](plots/startup.png)

The trip of the 40 mismatch samples at slow_cold (the CI run of 24 December, schematic of the detector and the
comparator, `python3 model/plot_datasheet.py trip`):

![trip histogram](plots/trip_hist.png)

The fused code's hold over supply and temperature: k, each word's swing there over its swing at
the trim conditions (`make hold`, extracted, `python3 model/plot_datasheet.py hold`): k runs
0.86 to 1.10 over tt, ss and ff at 1.08 and 1.32 V, -20 and 85 C (doc/hold.md). The search's
code against the per-code decisions is in doc/sweep_codes.md: it is the smallest clearing code in
three of four cases and one code high in the fourth (tt, all-on).

![hold k](plots/hold_k.png)

## Trimming the part (tester procedure)

The tail current is trimmed once, at 1.2 V and 27 C, and the code is fused off-macro. The search
finds the smallest tail code whose swing clears the detector's reference at the word that is
applied. Run it at both end words and fuse the larger code: the end that swings less needs the
larger code, and which end that is changes with process.

1. Supply 1.2 V, 27 C. IBIAS 100 uA; VREF 0.169 V; TRIM_WORD = 0; TRIM_REQ low; TRIM_CLK running
   at 100 MHz.
2. Apply the all-off word (W = 0). Raise EN, and TRIM_REQ with it or later; hold TRIM_REQ high.
   The trim logic leaves reset on the second rising TRIM_CLK edge after EN and synchronises
   TRIM_REQ over the next two, so the first trial goes onto the tail on the fifth edge after EN
   (43 ns in the benches: EN at 2 ns, TRIM_REQ at 5 ns), past the detector's reference loop's
   start (about 25 ns). The search tries bits 4 to 0, one per cycle; DONE rises five edges after
   the first trial (95 ns in the benches). Read FOUND while DONE is high. This is FOUND_off.
3. Before the search the tail runs at TRIM_WORD (0 before fusing), where the oscillator swings
   little or not at all (typical: nothing at the all-off word; 0.165 V at the all-on word in the
   slow per-code sweep): the first trial (code 15) is strobed 5 ns after the tail moves from
   there, before the swing has grown. A part whose threshold is near 15 therefore reads a code
   high at that word (seen at typical, all-on: 16 against 15). The fused code is the all-off search's at every
   corner simulated (24 to 29), so this does not reach the fuse here.
4. Lower TRIM_REQ (DONE falls within three edges; TC returns to TRIM_WORD). Apply the all-on word
   (W = 16383) and raise TRIM_REQ again: the search starts on the third edge after it (no reset
   this time). FOUND_on.
5. Fuse max(FOUND_off, FOUND_on). Reject the part if either FOUND is 31 (no code cleared the
   reference, or only the last one) or 0 (the reference is below the smallest code's swing: the
   swing is not known to be inside the window).
6. With the fused code on TRIM_WORD, TRIM_REQ low, the part needs no clock: stop TRIM_CLK.

The first search takes about 95 ns from EN, the second about 80 ns from its TRIM_REQ. In the benches the found codes run
from 24 (fast_cold's process) to 29 (the slow process) (whole, extracted).

Known limit of the search: each trial gets half a TRIM_CLK period between TC moving and the
comparator's strobe. The routed trim logic puts TC out 0.53 (fast) to 1.23 ns (slow) after the
clock edge (flow), where the transistor benches model 0.19 ns; with TC 2.0 ns late the all-off
search found one code higher at tt and ss (27 to 28, 29 to 30; extracted, the tester's
conditions), so a part may fuse one code (about 2% of swing) above the smallest that clears.

A running TRIM_CLK pulls the frequency by 100 to 200 ppm for about 2 ns at each edge (typical,
schematic), through the comparator's strobe and reset on the tank: stop it after the trim.

## Using it in an ADPLL

- **Frequency against word.** The word is not monotonic: sort the 16,384 frequencies once and
  let the loop index the sorted list. Each bit's frequency step (the word with the bit less the
  word without it, over the pairs that touch the band, mean and spread) is in doc/code_table.md
  (`make code-table`, model). At typical: bit 13 682 MHz (641 to 724), bit 12 324 MHz, bit 7
  17.5 MHz (14.7 to 20.6), bit 0 0.70 MHz (0.53 to 0.90); each bit's step moves 0.6 to 1.6x over
  the corners (fast_cold the largest). The sorted step in the band: mean 6.32 (fast_cold) to
  8.07 ppm (typical), largest 32.8 to 43.4 ppm (model).
- **Words in the band.** 1,745 (typical) to 2,229 (fast_cold) of the 16,384 (model).
- **After a word change.** The largest sorted-neighbour change (an MSB carry) and back: the
  frequency comes within 10 ppm in 3.39 (fast_cold) to 4.28 ns (typical), and the phase kicks 92
  (fast_cold) to 260 mrad (typical) (vgon_step, extracted, CI). The kick comes from the switch
  array's own edges (the turn-off edges finish before the turn-on edges; 67 to 225 mrad with VGON
  from an ideal source, schematic): budget it in the loop, or change the word where the loop
  allows.
- **The oscillating frequency against the small-signal one.** The tank runs 0.7 to 0.8% above
  the stripe solve's small-signal resonance (12.145 against 12.056 GHz at typical, 12.248 against
  12.149 at fast_cold; vgon_step, extracted, CI), and two words that the solve places under 3 ppm
  apart can step 53 to 878 ppm in oscillation: calibrate
  the sorted list on the running part.
- **Power-up order.** IBIAS first: switch_bias, VBC and the detector's reference run from it
  whether EN is high or not (about 5 mA with EN low at typical: switch_bias 3.1 mA, sb_level,
  schematic; VBC's branch 1.7 mA, with VBS and VBD beside them; the whole macro 5.24 mA at
  typical, 3.70 (slow_cold) to 6.18 mA (fast_cold), whole, extracted, CI, mean supply current
  before EN rises), so VGON is settled before EN. Then EN; the
  trimmed part starts within 20 ns (18.3 ns at slow_hot; whole, extracted, CI). EN low stops the tail.
- **Power.** 25.1 mW at typical after trim (whole, extracted).
- **Phase noise.** An estimate from .noise, not a periodic noise analysis: Leeson's law with the
  noise factor at the operating point and the tank's Q2 (pn bench), at the smallest swing a trimmed
  part has (0.4 V), tail code 24: -111.0 (slow_hot) to -113.7 dBc/Hz (slow_cold) at 1 MHz, FoM 183
  to 189 dB on the core's supply current (pn, extracted, single runs). The noise factor at the
  balanced operating point, 2.0 to 2.5, is an upper estimate: in oscillation the pair spends part
  of each period switched.
