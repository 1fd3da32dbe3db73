# Design failures

Each failure seen while building pestrip, with its cause and its fix. Figures name the run that
showed them; "model" is the stripe-network solve, "schematic" a transistor-level ngspice run.

## Trim logic outputs lost inside d_cosim
Seen: in the trim logic's block bench (benches/blocks/trim_logic_tb.sp, schematic), after a
multi-bit change of TRIM_WORD some TC bits stayed at their old level.
Cause: d_cosim in ngspice 45 posts one set of output changes per call of its code model. The
rising and falling input bits pass the kit's input buffers with different delays, so two input
changes a few ps apart made two output changes inside one analog step, and the second cancelled
the first.
Fix: the wrapper rtl/trim_sar_cosim.v drives its outputs through a 50 ps inertial delay, above the
d_cosim delay (10 ps), so one call never sees two output changes. The block bench passes at the
four corners since.

## `>` in an ngspice .control condition is a redirect
Seen: the whole bench's tester step (benches/pestrip_tb.spice) wrote a file named after the right
operand and kept the wrong trim code.
Cause: in ngspice's control language `>` redirects output; `if cb > ca` is not a comparison.
Fix: `gt` (and `lt`) in every .control comparison.

## The machine's PDK variable names another kit
Seen: xschem netlisted with the wrong symbol library and ngspice's start-up file looked for the
other kit's models.
Cause: the shell sets PDK to another kit by default.
Fix: the Makefile exports PDK=ihp-sg13g2 and .ci/run sets it too.

## First stripe model: bits that tune each other
Seen: with the first parametrisation (each switched stripe linking a share alpha_b of the fixed
pair's own flux), the network solve gave at best 1,086 to 1,377 words inside the band at its worst
position over the middle of the range (model, typical switch and tank admittances), against the
1,410 that a 10 ppm mean step needs, and the fine bits' weights changed sign between the all-off
and all-on words.
Cause: every switched stripe's departure from the fixed pair lay in the same flux path, so closing
a coarse stripe moved the loop's current away from where the fine stripes sit, and their weights
followed the coarse bits (the deviations were correlated).
Fix: the stripe model of pestrip.stripes, in which each switched stripe leaves out its own part of
the main loop's flux and adds its own path; the stripes then carry currents set by the loop
current alone, and a bit's weight is d_b^2 / L_o,b whatever else is on. Stated values were then
chosen with the solve at the four corners (see the next note); the fewest words in band at any
corner rose to about 2,000 (steps bench, model).

## Choosing the stated stripe values: R_p all-on / all-off
Attempts, all with the network solve at the four corners (switch and tank admittances from the
schematic switch array and tank at each corner, no detector yet):
1. Equal own paths (L_o = 150 pH for every stripe), switches 18 to 840 um: fewest words in band
   1,499 (fast_cold), R_p all-on / all-off 0.65 (slow_cold) to 0.95 (fast_cold).
2. Coordinate search on the weight ratio, the own-path exponent, bit 13's own path, the fixed
   stripes' own path, bit 13's switch width and the width rule: fewest words 2,056, ratio 0.81
   (slow_cold) to 1.18 (fast_cold); fine stripes' own paths up to 11 nH, which no stripe of a
   130 pH loop can have.
3. The same with own paths held at 1 nH or less (exponent 0.2): fewest words 2,027, ratio 0.80
   (slow_cold) to 1.17 (fast_cold). A grid over the fixed stripes' own path (5 to 40 pH), bit 13's
   own path (120 to 260 pH) and its switch (1,100 to 1,300 um) moved both ends together: the ratio
   of the fast_cold to the slow_cold figure stayed 1.45 to 1.47.
Cause: Ron carries about half of the all-on loss at fast_cold, and Ron over the stripes' metal
resistance is 1.9 times higher at slow_cold (higher Ron, colder and so less resistive metal), so
the all-on R_p moves 1.45 times against all-off, more than the window's 1.41.
State: attempt 3 is the design. R_p all-on / all-off at slow_cold stays below 0.85; what that does
to the swing is judged where it matters, by the whole bench's swing rows at slow_cold.

## First tail range: the search had nowhere to go
Seen: oscillator transients at typical (core, stripe model, bias, buffer; tail codes 0, 16 and 31)
with the first tail DAC (units of 0.25 mA, base 20): 0.51 V differential swing already at code 0
(schematic, 14 ns transient).
Cause: the stripe model gives R_p of 155 to 165 ohm at typical, against the plan's 95 ohm, so a
0.47 V trip needs only about 4.5 mA.
Fix: units of 0.125 mA (3 um / 0.25 um at the same current density, so VBT is unchanged) and a
base of 21 units: 2.6 to 6.5 mA; code 16 then swings 0.45 to 0.48 V at typical (same run).

## The trim logic's Icarus run can't be restarted within one ngspice run
Seen: the first whole bench ran the trim and the judged run as two transients of one ngspice run
(alterparam, reset); after the reset d_cosim printed "This VVP simulation has already run and can
not be reused" and its ports came up with no signals (schematic, typical).
Cause: d_cosim's Icarus simulation lives once per ngspice process.
Fix: whole and startup are command benches (pestrip/trimmed.py) that run two ngspice processes:
the tester's trim (benches/trim.sp) at 1.2 V and 27 C, then the corner's run with the fused code.

## The trim deck's control-language arithmetic gave wrong codes
Seen: the first trim deck computed FOUND in .control (`let code = code + 2^$k * (bit gt half)`)
and printed 0 and a DONE of 1.2 with the comparator stand-in holding DEC low, which must give 31.
Cause: not found; the comparison results were not the 0/1 vectors expected.
Fix: the deck prints the raw voltages at the tester's input cells, and pestrip.trimmed decodes them
at vdd/2, failing on a missing, failed (-1), out-of-rail or undecided level (tests/test_trimmed.py).

## The start-up kick rang away while it flowed
Seen: startup at slow_hot printed start_imbalance_mv = 0.16 where the bench means 1 mV (first
startup run, schematic).
Cause: the kick was C_tank x 1 mV delivered over 100 ps, longer than a period (85 ps): the tank
rang through it and the charge never stood as one step.
Fix: the same charge in 10 ps.

## In the oscillator the comparator did not decide
Seen: the first whole run at typical found code 27 at both searches' first word, where a 0.47 V
trip needs about 17, and swung 0.62 to 0.70 V (whole, typical, schematic). Inside the oscillator
DET sat near 0.95 V and REF_DET near 0.80 V at 1.2 V, where the comparator's PMOS input pair has
almost no overdrive: it missed strobes with DET - REF_DET at +135 to +185 mV, and DET drifted by
hundreds of mV at a constant swing (trim deck with DET, REF_DET and DEC saved, typical).
Cause: first taken to be the tank's harmonics and 2f common mode lifting the hold node; the
fixed-code runs that followed showed the tank clean (2f common mode 13 mV at 0.46 V of swing) and
the detector's V-to-I loop drifting for tens of ns after EN, which moved DET and REF_DET by
hundreds of mV, out of the PMOS input pair's range. Fix: in "Detector and comparator inside the
oscillator" below (a single-stage OTA, an NMOS-input StrongARM); and the trim's first request moved
from 20 to 30 ns after time zero, 28 ns after EN, for the loop's start.

## peak_detector and comparator

- **Follower gain 0.33, not near 1.** The detector's NMOS followers sit on the substrate (body at VSS),
  so H rises by only about 0.78 of the peak through the body effect, and the moderate-inversion
  rectification takes more: DET - REF_DET moves 0.33 mV per mV of differential swing. Every offset at
  the comparator's input counts three times in the trip swing. Cause: no isolated p-well for
  sg13_lv_nmos. Fix: offsets sized against that gain (followers 7.2 um2, OTA pair 48 um2, OTA mirror
  128 um2, resistors 2 um wide, PMOS comparator pair 6 um2).
- **Rectification deficit drifted with temperature.** With the replica at a plain 3x current ratio
  (every unit copied 3x), DET - REF_DET at a fixed swing moved 5 mV from -20 to 85 C; at 2x it moved
  the other way. Cause: the deficit of a peak detector grows with n kT/q; in moderate inversion the
  replica's extra Vgs at a higher current density cancels it only at one ratio, and the bleed (PTAT)
  and VREF/R1 (constant) currents have different temperature laws. Fix: replica 3 V-to-I units with 2
  bleed units against 1 and 1: 1.9 mV spread over the four corners at a fixed swing (ideal drive).
- **Detector mismatch 3.0 mV sigma at DET (9 mV of swing) in the first cut.** Cause: the OTA that holds
  X0 = VREF (PMOS pair 8 um2, NMOS mirror 4 um2) and 1 um-wide rppd resistors (0.34% each) dominated,
  not the followers. Fix: OTA pair 24u/2u, mirror 8u/8u, stage two 16u/8u; resistors 2u x 50u:
  1.34 mV at DET (slow_cold, 20 seeds, detector alone).
- **Trip bench lost 9% of the swing in its source.** An ideal 12 GHz L-C at the tank nodes is damped
  numerically by gear integration at 4 to 6 ps steps. Fix: the source is R_p/2 per side without L-C,
  and the swing is measured (sqrt(2) x RMS of v(p)-v(n) over 12 periods) rather than taken from
  the command; the largest sample of v(p)-v(n) at 6 ps steps reads up to 2.5% low and was dropped.
- **Comparator bench saw no decision at slow_hot.** DEC came out of the operating point already high,
  so the first strobe (+1 mV) made no rising edge. Fix: a priming strobe at -1 mV first.

## Detector and comparator inside the oscillator
- **The detector's V-to-I loop drifted for tens of ns.** Seen: fixed-code oscillator transients (code
  17, all-off, typical) with DET, REF_DET and the loop's nodes saved: X0, to be held at VREF = 0.170 V,
  went 0.05 -> 0.38 -> 0.33 V over 30 ns, and DET moved by 0.4 V at a constant swing. Cause: the
  two-stage OTA's first stage (6 uA a side) drove about 2 pF (mirror 8u/8u, stage two 16u/8u, Miller
  0.15 pF), and its PMOS bias line took 15 ns after EN. Fix: a single-stage OTA with its output on the
  gates of MC0/MCR and a 0.2 pF cap (one dominant pole), bias line from a short 3-unit sink into an
  8u/1u diode; MC0/MCR wide (16u, 48u at 0.5u) so that G sits low and the pair keeps 0.25 V of Vsd.
  X0 now settles to 1 mV about 25 ns after EN (typical); its loop gain is only about 13, so X0 sits 2 to 4 mV
  below VREF (corner-dependent, 2.5 mV spread): a known residue in the trip's corner drift.
- **NMOS-input StrongARM misjudged by up to 9 mV each way (hysteresis 17 mV).** Seen: comparator bench,
  typical, first NMOS cut with a NAND latch on OA/OB. Cause: the latch's gates loaded OA and OB by its
  own state. Fix: an equal inverter on each of OA, OB (both low through the reset) before a NOR latch:
  hysteresis 0.25 mV, offset 0.
- **Differential kickback turned -5 mV into a 1.** Seen: in the oscillator, code 17, DET - REF_DET =
  -4.7 mV at the strobe, DEC = 1. Cause: the kickback (about 80 mV common mode) met the wide MC0's drain
  capacitance on DET only. Fix: an off dummy of MC0 on REF_DET, 96 fF (was 54) on each input and a
  smaller input pair (3 um2, was 4): DEC = 0 at -3.7 mV, 1 at +11.7 mV (codes 17 and 20, VREF 0.169 V).

## Swing below 0.4 V at the slow corners after the fused code (swing_min)
Seen: `signoff run` (whole, schematic): with the code fused at 1.2 V and 27 C, slow_cold swings
0.332 V at the all-on word (0.461 V all-off) and slow_hot 0.377 V (all-on) and 0.383 V (all-off);
typical 0.474 to 0.547 V and fast_cold 0.588 to 0.683 V pass.
Cause, measured with fixed-code oscillator transients (core, stripe model, bias, buffer, detector;
ss, code 24, 14 ns): from 1.2 V to 1.08 V at 27 C the all-off swing falls 14% and the all-on swing
23%. The extra 9% at all-on is the switches' Ron at a Vsg of 1.08 V (the second review's first case,
as it said). The common 12 to 14% goes with the supply: VBT falls 7 mV and the tail node follows VDD
down by 0.12 V (0.61 to 0.50 V) into the tail units' channel-length modulation. The bias block
alone (benches/blocks/bias_tb.sp, ss, 27 C) shows where VBT goes: from 1.2 to 1.08 V its supply
current falls 6.4% (1.709 to 1.599 mA), VBT 10.6 mV, the tail at code 31 11% (5.83 to 5.19 mA) and the
buffer's current 12%: the x5 NMOS copy into the PMOS diode and the PMOS copy into the VBT diode
both see their drains move with VDD, against diodes that do not.
Attempt 1 (not kept): tail units 6u/0.25u (twice as wide) then 12u/0.5u with the VBT diode scaled
alike: the swing rose at both supplies (the units copy the diode better) but the 1.08 V / 1.2 V ratio
only moved from 0.86 to 0.88 (all-off); a bias PMOS mirror at L = 1 um did not hold VBT either. The
tail range would have to be recentred with any of them, so the committed design keeps the first
cut. Next: copies in the bias block whose drains do not move with VDD (cascodes, or the VBT diode fed
by an NMOS-only path), a tail unit that does not follow the tail node, and Ron held over supply (switch gates driven from a supply-independent
level or wider switches with the R_p balance redone).

## CI failed from a temporary folder with capitals in its name
Seen: `.ci/run` in a clone under `mktemp -d` (a name like /tmp/tmp.SBWP7ehQvI): every whole and
startup run stopped with "trim_sar.vvp: Unable to open input file", the path shown in lower case;
clones in lower-case folders had passed.
Cause: ngspice folds a .model line to lower case, quoted strings too, so d_cosim's sim_args path
no longer named the file.
Fix: the command benches copy the program into their run folder as ./cosim_trim_sar.vvp
(pestrip.ngspice.local_cosim, tested in tests/test_trimmed.py), as the sign-off does for plain decks.

## The stripe solve placed words up to 168 ppm away from the circuit
Seen: the first solve_check run (the network solve against ngspice AC of the same tank, 16 fixed
words, typical, model against schematic) gave a largest error of 168 ppm against the 20 ppm row;
the design review had found up to 220 ppm with the switches read alone.
Cause, three parts, each found by comparing the solve's admittance with the AC bench's at the
same frequencies (all-off and all-on words, 10 to 13.5 GHz): (1) the switches were read as a bare
switch_array, without the 28 leads' loads that core puts on them; (2) the rest of the tank was read
at 12 GHz only, but its capacitance falls 0.06% from 11.4 to 12.8 GHz (the gain cell and the
buffer), 300 ppm of frequency across the range; (3) each switch's admittance was taken from the
current at its a side alone, and the MOS model's capacitances are not reciprocal: the a and b
currents differ, which left the off switches 0.16 fF heavy in all.
Fix: the switches are read inside core, the tank at 11, 12 and 13 GHz (a parabola between), and a
switch's admittance is the mean of the currents into its two sides.  solve_check then gave 3.7 to
11.6 ppm over the four corners (largest at slow_hot).

## The stripe solve drifted 28 ppm from the circuit at slow_hot (switches read at VDD)
Seen: after the switches moved to VGON at 1.10x width, CI's clean-clone run gave solve_error
28.2 ppm at slow_hot (6.4 ppm and up elsewhere). Rerun here (solve_check, model against
schematic): slow_hot 28.15 ppm, typical 10.93 ppm, the error a tilt across the range that grows
with the words' on switches, not with their frequency: slow_hot -9.4 ppm at the all-off word,
+4.2 ppm at bit 13 alone (11.63 GHz), +15.8 ppm at bits 0 to 12 (11.70 GHz), +27.8 ppm all on.
Ruled out, each by comparing admittances over 10.5 to 13.5 GHz (slow_hot, typical): the switches'
frequency (each switch's G and C, read inside core, are flat to 1e-10 over the range: the kit's
MOS is quasi-static and the estimated leads carry no resistance); the stripe model's temperature
(the SPICE model alone against the solve's nodal form at 85 C: 0.02 uS); the solve's form (a nodal
solve with each switch's full two-port, its two sides' unequal shunts and the common mode at the
breaks, up to 0.2% of the break voltage, gave the same error); the tank's interpolation. With EN low the
whole tank's AC and the solve agreed to 0.03 uS; with EN high the all-on word's admittance differed
by 9 + 6.2j uS at 12 GHz; 0.2% more Ron in every on switch gives 8.2 + 7.2j uS.
Cause: the characterisation held P, N and every break at VDD. In the oscillator, and in the AC
bench, the running tail current (5.5 mA at slow_hot, code 16) comes in from the centre tap through
the fixed stripes' halves (0.28 ohm a side at 85 C), so the tank sits 0.77 mV below VDD (0.35 to
0.57 mV at the other corners): the on switches' Vsg is 0.77 mV less and their Ron 0.2% more, and
the stripes' Q of 12 turns that into frequency. A second, smaller part: the decks echoed their
figures with six digits (`echo $&x` ignores numdgt), which quantises the tank's C by up to 5e-6,
2.5 ppm of frequency.
Fix (first attempt, kept): pestrip.characterise finds the tank's DC level first (the running core
at an operating point, P and N held on a node TK set to VDD less each side's current times the
fixed halves in parallel, StripeModel.r_tap; twice) and reads the tank's C and the switches there;
switches and tank are read at 11, 12 and 13 GHz (a parabola between, as the tank already was, for
a drawn core whose leads carry resistance) and written with wrdata at 12 digits. The fit reads them
the same way and again with its own result (the tap resistance moves with L_m); `make fit` rerun:
L_m -66 ppm (130.952 pH), red +177 ppm, the stale part from circuit changes since the last fit.
Result (solve_check, model against schematic): 0.98 ppm (typical), 0.85 (slow_hot), 1.13
(slow_cold), 0.98 (fast_cold), RMS 0.5 to 0.6 ppm with no trend over the words (the rest not traced
further). Each corner's run takes the same 38 to 40 s as before (the tank deck
solves five operating points where it solved six). steps barely moved (typical mean_step 6.08 ppm,
was 6.08; slow_cold 6.65, was 6.65); tank_ac's band: f_off_max 11.793 GHz (fast_cold, was
11.793), f_on_min 12.276 GHz (slow_hot, was 12.276).
Left: the level follows the tail current and is read at code 16; at another fused code the circuit
sits higher or lower by r_tap / 2, 0.14 mV per mA of tail at slow_hot, which by the figures above
moves the all-on word by about 5 ppm per mA (an estimate, not run; solve_check runs at code 16).

## The stripe solve sat 220 to 350 ppm above the extracted tank
Seen: once every run took the drawn core's extraction, CI's solve_check gave 277.8 (slow_hot) to
350.4 ppm (fast_cold) against the 20 ppm row (0.85 to 1.13 ppm on the schematic): at typical 221
ppm at the all-off word, 245 ppm all on, up to 316 ppm at mixed words (0x2AAA).
Cause, two parts, found here at typical (scratch decks on the joined extraction, the solve against
the CI's own AC frequencies):
1. Word-dependent, up to 95 ppm: the extraction puts 578 fF between break leads (a_i to b_j,
   a_i to a_j and b_i to b_j of different bits too) and 316 fF from them to ground, which a series
   admittance per switch, read with every break driven in antiphase at once, can only approximate.
   A nodal solve (the stripes' halves as the SPICE form has them, the 28 breaks' own matrix read
   one break at a time) took the spread over the 16 words down to 215 to 244 ppm.
2. An offset of about 215 ppm: the tank was read with P and N driven in antiphase and the current
   taken at P alone. The drawn P and N are not alike (the running Y_NN is 2.5 fF above Y_PP), so
   that reading held half the difference, 0.63 fF of 1280 (490 ppm of C): a current drive of the
   same tank with the inductor open read 1280.45 fF where the deck read 1279.83. The DC level
   (0.57 mV) moved nothing; P and N have no coupling to the breaks (read: zero).
Fix: pestrip.characterise reads the tank's 2 x 2 block (P driven alone, then N) and the breaks'
28 x 28 matrix at all off and all on (each bit's own 2 x 2 block switches with its state, the
drawn capacitance between bits stays), and the solve is nodal (pestrip.stripes, Network with
BreakPorts); 15 s for the 16,384 words at a corner. Result (signoff sim solve_check, each corner
alone, extracted core): 1.62 ppm (typical), 1.74 (slow_hot), 1.84 (slow_cold), 1.55 (fast_cold).
steps at typical: mean_step 8.07 ppm (was 8.05), max_step 43.4 (43.3), 1,745 words in band (1,749).
A first explanation, that an off stripe's breaks follow their sides of the tank so that their
shunt to ground loads P and N in full, was wrong: the case written for it (tests/test_stripes.py,
now with the answer the solve gives) showed 112 fF of such shunt worth 0.4 fF across P-N, since a
tightly coupled open stripe's centre sits near the centre tap's potential.

## The tail current followed the supply (three attempts; still open)
Seen (design review R3.1): the landed tail at code 16, ss, -20 C gave 3.06 / 3.50 / 3.92 mA at
1.08 / 1.2 / 1.32 V (+/-12%): 0.25 um units and mirror copies whose drains follow VDD.
Attempts, each judged by benches/blocks/tail_supply_tb.sp (codes 0, 16, 31; P and N at the supply;
schematic) against the plan's +/-2%:
1. Units cascoded by their group switches (gate on VBC from a resistor-over-diode branch), the
   bias block's mirrors unchanged: +/-5.4 to 7.3% over the four corners (exploration decks).
2. As 1, with the bias mirrors at longer channels (NMOS 2 um, PMOS 1 to 2 um): worse at 1.08 V,
   +/-4 to 21%: the longer PMOS needs more Vsg and squeezes the NMOS copy out of saturation.
3. Self-cascoded mirrors on both sides of the bias block, units of 12u/0.5u at a low overdrive,
   cascodes of 12u/0.3u, VBC 0.4 to 0.5 V above VBT: 3.4% (fast_cold), 3.7% (typical), 4.3%
   (slow_cold), 7.8% (slow_hot) (tail_supply, schematic). The change is the same at every code
   (about +/-3% at fast_cold), so it sits in the bias block, not in the units' headroom: VBC moves
   18 mV and the units' drains 20 mV over the supply, and the units at 0.17 V (fast_cold) are not
   deep in saturation.
State: attempt 3 is the design; the row tail_supply stays pending with its best figure. What is
left: VBC from a branch whose current does not follow the supply (its PMOS copy is the one
uncascoded path), and units held deeper in saturation within TAIL's 0.40 V at slow_hot.

## Stopping the tail's groups kicked VBT and lost a third of the tail for 1 ns
Seen: with the groups switched off by their cascodes (no steering), tail_step at typical gave VBT
settling in 1.76 to 2.07 ns and a tail current 34% low 1 ns after the 15 -> 16 step (schematic);
the cascode gate drivers on the VBC rail rose in about 2 ns (a PMOS with only VBC, 0.7 V, of
overdrive), so the old group stopped long before the new one started.
Cause: a stopped group's drains fall to VSS and come back through the units' gate-drain
capacitance onto VBT (3 pF of unit gates, held by a 1 mA diode), and break-before-make at every
step.
Fix: each binary group steers its current to VDD through a second cascode while its bit is 0, so
the units never stop; the cascode gates switch through CMOS pass gates from VBC (the NMOS half fast
from VSS) with weaker pull-downs (make before break); the VBT diode carries 3 mA, with 1.4 pF of
cap_cmim beside it.  tail_step then gave VBT settled within 1% at once (0 ns) at the four corners.
The current itself still dips after the largest step at slow_cold (-20% 1 ns after it, settled
well within the 5 ns before the comparator strobes), where VBC's pass gates are slowest.

## switch_bias: the first loops missed the reference (block benches, schematic)
- The kit's Rparasitic (aluminium) was the planned metal reference; the sign-off simulates only
  the kit's rsil, rppd and rhigh ("the schematic of switch_bias has no .subckt Rparasitic"). The
  reference is rsil (TC1 3.1e-3): Ron follows rsil's law, not the stripes' 3.8e-3, and rsil's
  corner (+14% at ss, -14% at ff). Open: what this leaves in k is for the hold sweep to show.
- An NMOS-pair folded-cascode amplifier reading nodes 30 mV below VDD balanced 2 to 8 mV off
  (6 to 20% of Ron) and could not reach the drive level at ff. Fix: a common-gate current
  comparator (replica and reference each into a cascoded common-gate PMOS, compared by an NMOS
  cascode mirror), and a translator from its output to the follower's input.
- Equal PTAT currents in replica and reference doubled the replica's drop over temperature and
  bent bit 13's law 2.5 to 3% flat. Fix: the drop set by an rppd and kept at 8 to 25 mV: the law
  holds within +/-1.3% (switch_bias_tb, eight corners).
- At ff the mirror's cascode was starved (40 mV across it) and the replica missed by 5.9%. Fix:
  cascode bias from a replica leg (Vgs + 0.15 V), mirror devices 8u/2u: residual +/-0.5%.
- After a word change's charge dump VGON undershot 23 to 26% (the follower's second pole). Fix:
  a 10 pF / 70 ohm snubber on VGON: 13 to 16 mV.
- With all 14 gates timed, middle bits' edges reached 192 ps at slow_hot (pre-drivers too small
  for the final inverters). Fix: pre-drive at least a quarter of the inverter's input, three
  stages on bits 10 to 13: 95 to 99 ps at slow_hot.

## Core layout: the first drawings that failed LVS or DRC (layout/core.tcl, signoff extract / drc)
- The gain cell's nets matched but its bodies sat on a net of their own ("untied_substrate"):
  the substrate ties were drawn as the kit's ptap type, which the kit's Magic LVS extraction
  does not take as substrate. Fix: substrate ties in psubdiff (psd/psc), NWell ties in nsubdiff.
- With the switch array added, bit 1's steering lines, its cascodes and its kit cells shorted to
  VBC, and only when bit 11's band was drawn. Cause: the kit's generator names each device cell
  by a short hash of its parameters, and bit 11's middle inverter hashed to the name of a tail
  cascode's cell, which was then drawn over with the other device. Fix: each generated cell is
  renamed to its own size (type, w, l, nf) before the next is made; LVS then matched.
- Kit cells' pins: a Via1 with its 0.3 um Metal1 pad stood 0.02 um outside buf_2's narrow X pin,
  under Metal1 spacing (M1.b, six places). Fix: on kit pins only the cut and the Metal2 pad.
- A one-finger device's far gate contact alone is 0.08 um2 of Metal1, under M1.d (23 places).
  Fix: that contact's Metal1 grown away from the device to 0.13 um2.

## The all-on trim search ran with the all-off word
Seen: four words given to the whole bench as `.param wd=...` before its deck all ran the deck's
own default word (the same swing and frequency in every window). The same pattern set the trim's
word: `.param won=1` put before benches/trim.sp, whose own line `.param won = 0` came later.
Cause: ngspice keeps the last `.param` of a name, so every all-on search since the trim became two
parallel runs searched at the all-off word; FOUND all-on equalled FOUND all-off in every run
(16 / 16 typical, 17 / 17 slow corners, 12 / 12 fast_cold on the schematic; 27, 29, 29, 24 on the
extraction).
Fix: pestrip.trimmed.trim_body replaces the deck's `.param won = 0` line (and fails unless it
stands there once); the test test_trim_body_sets_the_word_in_place holds it. The fused code did
not change where the all-off word is the lower-R_p end, as it is at every corner on the extracted
core (R_p all-on / all-off 1.10 to 1.36, steps).

## The swing window on the extracted core (swing_max)
Seen: whole on the extracted core (single-bench runs, VREF 0.169 V): swing 0.494 to 0.683 V
(typical), 0.417 to 0.599 V (slow_hot), 0.462 to 0.559 V (slow_cold), 0.504 to 0.717 V
(fast_cold); swing_max misses by 17 mV at fast_cold, at the all-on word.
Cause: the drawn switches' off capacitance (463 fF at bit 13, 184 fF of it between its fingers'
metal) lowers R_p of the all-off word far more than the all-on word's: 112 / 144 ohm at typical,
136 / 186 ohm at fast_cold (steps, model). The trim fuses the all-off word's code (the lower-R_p
end), so the all-on word swings 1.29 to 1.36 times the trip, and the window's 1.75 (0.7 / 0.4)
holds 0.717 / 0.417 = 1.72 with no room for one tail step (2.2%).
Attempt (the trip placed from the extraction): VREF 0.164 V (3% lower trip). fast_cold kept code 24
and 0.717 V (the code is quantised: one unit is 2.2% of the tail), slow_hot went to code 28 and
0.404 V, typical to 0.467 to 0.654 V. Not kept: VREF stays 0.169 V.
Next: the all-on / all-off R_p ratio itself, with the switches' drawn off capacitance lower (Metal1
and Metal2 combs that do not run side by side over the fingers for their whole length) or the
stripe weights refitted for r near 1.1 at the trim conditions.

## vgon_step gave no figure, then missed the phase kick (three attempts; word_phase_kick still open)
Seen: the first run of vgon_step (typical, schematic) stopped at its own check, "VGON is not back
within 1 mV before the next change", so word_phase_kick and word_settle had no figure.
Causes, found from the waveforms and from block runs of switch_array and switch_bias
(benches/blocks/vgon_bump_tb.sp stretched to 400 ns, exploration decks, typical):
- A real slow tail. The replica's gate was VGON itself, so the Ron loop's integrator (1.9 pF at OUT,
  unity gain near 4 MHz) took up the bump's area and gave it back over some 40 ns: 0.5 to 1.1 mV
  low 8 to 10 ns after an edge, 0.2 to 0.35 mV after 38 ns. In the oscillator VGON was 1.34 mV
  (typical) and 1.10 mV (slow_cold) low at the next change. The settled level does not depend on
  the word: 200 ns after bit 13 alone and after bits 12..0 it differed by 4 uV.
- M1's Cgs carried two thirds of VGON's bump onto its gate line VIN (4.5 kohm): VIN +25 / -11 mV,
  and VGON followed it 12 mV below its level 3 ns after the bump.
- Measurement: the check read single samples, and VGON carries 0.3 mV of the oscillation's ripple;
  and the trim clock's edges (every 5 ns) pulled the frequency 100 to 200 ppm for about 2 ns each,
  which no 5 ns settling window escapes.
The frequency moves 12 to 24 ppm per mV of VGON (typical and slow_cold: the oscillator's frequency
against an otherwise identical run with VGON from an ideal source, 0.5 to 9.5 ns after each change),
not the 1 ppm per mV first assumed: 10 ppm needs VGON within about 0.5 mV.
Bench fix: VGON is judged by its mean over each oscillation period against its set-point (the level
before the first change), 10 ns after each change (the reference period; the run ends at 50 ns);
the trim clock is held (the fused code reaches the tail without it), its first edge past the run's
end, since its breakpoints every 5 ns left a numerical phase step of 0.5 mrad. It still fails on a
VGON that is not back at the next change. With the first switch_bias and this bench: typical 264
mrad and 6.2 ns, slow_cold 172 mrad and about 10 ns, and VGON still 1.34 / 1.10 mV low at the next
change, so the check fails (schematic).
Attempts in switch_bias (vgon_step, schematic; kick / settling, the larger of the two changes):
1. Rail A (one follower unit, CDA 5 pF) for the replica's gate alone and rail B (two units, the
   first follower's strength) for the switches, both from VIN; B's gate line VINB filtered (5 kohm,
   10 pF to VDD). The loop never sees the charge, and VIN no longer carries the bump. VGON back
   within 1 mV in 2.5 ns (typical) and 3.8 ns (slow_cold); 264 mrad / 4.59 ns (typical), 154 mrad /
   5.26 ns (slow_cold). The tail is gone; the kick is not VGON's.
2. Rail B of four units (118 mS at 10 MHz, typical; 83 mS slow_cold): 254 mrad / 3.86 ns (typical),
   197 / 5.13 (slow_hot), 136 / 4.44 (slow_cold), 76 / 2.78 (fast_cold). slow_hot's VGON still had
   0.7 mV 3 ns after the larger bump (block run).
3. Rail B of six units (173 mS at 10 MHz typical, 89 mS slow_hot; switch_bias 3.1 mA at typical,
   was 1.1; power 25.1 mW at typical against 26, whole): 249.9 mrad / 3.78 ns (typical), 180.7 /
   4.39 (slow_hot), 128.9 / 4.19 (slow_cold), 74.9 / 2.78 (fast_cold). word_settle is met at the
   four corners. Halving VGON's 20 pF instead rang (slow_hot, block run) and was not kept.
With an ideal source for VGON (a probe, not a design; clock held): 225 mrad / 3.61 ns (typical),
146 / 3.43 (slow_hot), 106 / 3.94 (slow_cold), 67 / 2.53 (fast_cold). That floor is the switch
array's own: the turn-off edges (pulled up to VDD) are through 50 to 90% about 30 ps before the
turn-on edges (pulled down to VGON) are through 90 to 10% (typical, bits 13 and 12), so for about
one period the tank runs with neither, 2.5% slow (typical), and the amplitude drops 10%, which
then comes back through the tank's own amplitude-to-phase conversion. No switch_bias reaches 20
mrad; the driver timing in switch_array (make before break) is the place, and it is fixed while
the core is drawn. word_phase_kick stays pending with these figures.
The oscillating tank also steps by 76 (fast_cold) to 456 ppm (typical) between two words that the
stripe solve places 1 to 7 ppm apart, and runs 1% above the solve's frequency (12.197 against
12.074 GHz, typical): the large-signal frequency is not the small-signal one word for word.

## The core's own sign-off read the band 2.7% low (core_band_high on Magic's netlist)
CI's `signoff run signoff/core.toml` failed core_band_high: 11.970 GHz at slow_hot against 12.15,
where pestrip.toml's band_high read 12.265 GHz on the same layout. Cause: core.toml simulated
Magic's netlist as it comes, one transistor instance a finger (2,219), and pestrip.toml the same
netlist with each transistor's fingers joined into one instance with ng fingers (188). The kit's
MOS parameters give the outer fringe capacitance per instance divided by ng (cfrw = '1e-16 / ng'
for the PMOS, '2e-16 / ng' for the NMOS), so one instance a finger counts it once a finger. Bit
13's switch (215 fingers, off, tt, 12 GHz): 511 fF drain capacitance as 215 instances, 404 fF as
one instance with ng = 215, and 511 fF again as one instance with ng = 1: ng alone makes the
difference. Over the core the tank sat 2.7% lower on Magic's netlist (the all-off word at tail
code 0, slow_hot: 10.750 against 11.049 GHz). Fix: the kit describes a multi-finger transistor
as one instance with ng, so core.toml too simulates the joined netlist (its `extracted` key);
`make netlists` has Magic's own extraction written with that key emptied and joins it
(layout/merge_fingers.py). core_band_high on it: 12.265 GHz at slow_hot (tank_ac, extracted).
What stays: the band's 1.6% and 0.94% to spare at the two ends do not cover the 2.7% that the two
ways of writing the same drawn fingers differ by; the joined netlist is the one that follows the
kit's model.

## The trim logic's gates miss the trial's budget for TC (slack_slow, slack_fast; open, two attempts)
Seen: the bench flow (the stock OpenROAD flow, routed, OpenRCX, 5% derate, 23 December 2026; doc/flow.md)
gives TC at its pins 1.52 ns after TRIM_CLK rises at the slow corner and 0.66 ns at the fast
corner, where flow/trim_sar.sdc asks for 0.3 ns: slack -1.42 and -0.56 ns. Every other path
meets (DEC 1.95 ns at slow, between registers 7.3 ns, hold 0.16 ns at fast).
Cause: the plan's trial timing gives each trial half a period (TC on the rising edge, the
comparator's strobe on the falling edge) and the cells 0.3 ns of it, the tail, tank and detector
the rest; the trim logic's model in the benches (d_cosim with kit cells, spice/trim_logic.spice)
answers in about 0.19 ns at typical, so the whole and startup benches ran their searches with
that. The gates take the clock tree (0.34 ns at slow), a register's clock to Q (0.32 ns) and
TC's two muxes with the output buffer (0.86 ns). A TC taken straight from registers with one mux
for TRIM_WORD would still be about 1 ns at slow (estimated from the same report's stage delays,
not run), and the detector already takes 2.1 to 2.6 ns to settle within 2 mV (peak_detector_tb,
make crossings).
Attempt 1 (whether the analog part tolerates the gates' delay): the tester's six searches
(tt, ss and ff at 1.2 V and 27 C, all-off and all-on words; benches/trim.sp from the whole runs'
folders, extracted core) rerun with the trim logic's model giving TC 2.0 ns after TRIM_CLK rises
(1.8 ns in the d_cosim wrapper, a scratch build, not committed), the slow corner's 1.52 ns with
the derate and some margin. ff found 24 / 9 as with TC at 0.19 ns; the all-on searches at tt and
ss found 16 and 24 as before; the all-off searches found 28 at tt (27 before) and 30 at ss (29
before). So a later TC does change the search: a code whose swing sits a few mV above the trip
is read as not clearing when the detector has 2 ns less to rise, and the search ends one code
high. The half-period trial holds the kit's gates to a delay that they can't reach, and the
search's right answer depends on it.
Not made: a trial every two clocks (against the specification's five trim-clock cycles), or a
next trial put on TC as soon as DEC resolves (both candidates ready before the strobe; about 8 ns
for each trial after the first, within five cycles): a change of the RTL, its bench and the
plan, not begun. The constraint stays as the plan states it, so the rows show the miss; the
transistor benches still run the logic's model at about 0.19 ns, not the routed gates' delay.
Attempt 2 (kept): TC from flops of its own. rtl/trim_sar.sv works out the next cycle's TC before
the edge (the search's next state, then its trial code or FOUND) into tc_q and a select flop,
tc_own, and TC is one mux after them (TRIM_WORD still reaches TC through that mux alone, with no
clock). The same TC at every edge: the logic bench 0 misses of 3,993 checks, the reset test 0
unknowns; the planted fault rewritten for the new lines, still caught (262 misses). The flow
(python3 -m pestrip.flow_bench, outside the sign-off, 24 December 2026): TC at the slow corner
1.23 ns after TRIM_CLK rises (clock tree 0.36, tc_own's clock to Q 0.39 with its five loads,
mux2 0.34, output buffer 0.14), slack -1.13 ns (was -1.42); fast -0.43 ns (was -0.56); hold 0.43
and 0.15 ns; 0 route violations. Still 0.9 ns over the plan's 0.3 ns: the budget is below a
flop, a mux and a buffer of this kit at ss, so a third attempt has to move the trial's timing
(the strobe later in the cycle, or the next trial on TC as soon as DEC resolves), with the
analog part's settling checked against it as in attempt 1.

## CI takes more than its 30 minutes (ci-time; open, three attempts)
Seen: clean-clone CI 2,728 s (23-24 December, nothing else running), against the 30 minutes that
CI aims at; 3,992 s with the machine loaded by other work.
Attempt 1 (the session before, none kept): a content-keyed cache of identical trims (removed
before use: benches share no results), reltol 1e-3 (the search at ss found 30 where it found 29),
KLU (no gain), a two-stage tank_ac sweep (the operating points dominate).
Attempt 2 (24 December): each bench's cost measured alone first (scratch copies of CI's decks,
typical, one ngspice each, the machine otherwise idle). A trim search ran 585 s: 27,600 steps at
rest (the tail at the unfused code 0 does not oscillate at this word; 2 ps steps, 5.2 ms each) to the first
trial, 43,000 while oscillating (1.1 ps, set by the truncation error, not by the 2 ps bound; 10.3
ms each, 82% of it in the MOS models: 391 PSP instances). The whole deck after the trim ran 505
s, a trip seed 84 s with 44 s for its run without mismatch, vgon_step 345 s (40 ns).
Kept: TRIM_REQ at 5 ns instead of 30 ns (the logic's reset and synchroniser still hold the first
trial to 45 ns, 43 ns after EN), FOUND read at 96 ns: 526 s a search, FOUND the same at typical
on both words (27 and 16); the trip's sample window from 43 mV under the nominal trip (3.6 sigma;
the largest deviation over the 40 seeds is 24.2 mV) and its run without mismatch from two steps
under its trip: 69 s and 36 s at seed 7; the two configurations run side by side; the vgon_step
rows first among the project's own rows, so that the sign-off starts that bench sooner.
Tried and not kept: a 200 mV start kick, to read the whole bench's words sooner (the swing still
rises after start-up: the all-on word 0.660 V over 12 to 20 ns against 0.684 V over 22 to 30 ns
at typical, settle 3.6%; vgon_step's frequency settling read 6.20 ns against 4.28); a 5 or 10 ps
step bound in the trim (the oscillator, started from rest by the first trial, is damped by the
integration: FOUND 28 and 31 against 27); trtol 14 (6% less time, figures unchanged; not worth a
second tolerance). A sign-off's bench order in the configuration does not set the order of runs:
the rows do (seen in CI's run folders).
Analysis: about 290 CPU-minutes in all at the costs above (the twelve searches 110, the 40 trip
seeds 70, the four whole decks 34, vgon_step 33, the rest about 40), so at least 36 minutes on 8
cores, CI's 2 to 3 minutes of set-up and the core's configuration aside. 30 minutes needs fewer
search transients (benches share no results: each whole and startup run trims for itself, the
slow corners four times the same trim) or less simulated oscillator time than the rows ask for.
CI after attempt 2: 2,992 s (24 December, commit bad55aa).
Attempt 3 (25 December, kept): start-up read from the whole bench, whose run at the corner already
started from EN with the 1 mV kick at the fused code; the whole run now starts at the end word of
lower R_p and saves from 0, and the startup bench, with its two trim searches at each slow corner,
goes. Clean-clone CI: 2,326 s and 275.6 CPU-minutes (bash's time), then 2,499 s and 294.4
CPU-minutes (/usr/bin/time -v, user and system of `.ci/run`), same verdicts. Still over the 30 minutes and the 150 CPU-minutes: the eight searches of the four whole
runs and the 40 trip seeds carry it; what is left is the plan's cuts (one search a run unless the
all-on word swings less by more than a tail step, the word change inside the whole run, the trip
at most 20 s a seed). See signoff/pending (ci-time) and the README's times.

## The Verilog-A model's first cut ran 0.55% fast
Seen: with the tank's L, C and R_p from its AC with EN low (tail off) and the gain cell's DC law,
the model at the all-off word, tail code 24, ran at 11.549 GHz. The transistor transient of the
same tank ran at 11.485 GHz (typical, exploratory runs: +0.55%, where model_agree allows 0.5%).
The same tank's AC with EN high resonates at 11.381 GHz (-0.9%). A first-order lag on the cell's
current, read from its small-signal admittance against its DC slope, overshot to -0.43%.
Cause: the running pair's capacitance at the fundamental depends on the swing. Over the idle
core's it adds 43 fF at 20 mV, 26 fF at 0.30 V and 15 fF at 0.45 V (the core driven across P-N
at 11.55 GHz). Neither small-signal value holds at the swing, and the model's own harmonic shift
is only -0.01%.
Fix: C_cell in the model, the running cell's added capacitance at the fundamental. The bench agree
reads it from the core driven at the word's idle resonance and at the swing that the model's law
balances against R_p. The model then agrees within 0.06% (typical), 0.03% (slow_hot), 0.07%
(slow_cold) and 0.15% (fast_cold), both end words (agree, model against extracted; doc/model.md).
The same runs showed an integrator error: the model at a 1 ps maximum step (gear) read 0.17% low.
It now runs at 0.05 ps, where 0.1 ps agrees to 0.001%.
