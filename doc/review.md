# pestrip: review table

Each finding of the plan's design review (DR1 to DR12) and each case of the second review of the
plan, with the test or run that shows it in this project and its result. "Schematic" figures come
from transistor-level ngspice runs of the schematic cells; "model" from the stripe-network solve fed
by schematic runs. Runs named `signoff run` are CI's (signoff/pestrip.toml, every corner); others
name their command. Nothing here is from an extracted layout: the core is not drawn yet.

## Design review of the plan

| id | finding | shown by | result |
|---|---|---|---|
| DR1 | the search read each decision one trial late | spice/pestrip.spice strobes the comparator on TRIM_CLK's falling edge through a kit sg13g2_inv_1; benches/blocks/trim_logic_tb.sp (the trim logic in d_cosim between kit cells, a comparator stand-in deciding on the falling edge and answering 150 ps after it, so a same-edge sample would fail) | trim_logic_tb at typical (`make blocks`): found 21, 0 and 31 (none clears) for thresholds 21, 0 and none, every trial code right (trials_ok = 1), clock to TC 187 ps. The logic bench (rtl/trim_sar_tb.sv, a comparator model answering 0.2 to 4.8 ns after its strobe): every trial strobed steady and right, 0 misses of 3,993 checks (`signoff sim` logic, RTL in Icarus); with the search clocked on the falling edge (a scratch copy) 618 misses. The per-code sweep is not built yet (pending) |
| DR2 | the fixed trim word is not the lowest-swing end everywhere | steps prints rp_ratio at each corner; the whole bench searches at all-off and all-on and fuses the larger code (pestrip/trimmed.py) | rp_ratio 0.99 (slow_hot), 0.80 (slow_cold), 1.16 (fast_cold), 1.06 (typical): outside 0.85 to 1.2 at slow_cold (pending rp-ratio, three attempts in doc/failures.md); both searches run at every corner, found all-off / all-on 17/16, 23/24, 23/24, 13/6: the larger end flips between corners, as the finding said |
| DR3 | trim steps kick the shared bias line | tail_step bench (benches/blocks/tail_step_tb.sp), project row tail_settle (VBT within 1% in 1 ns) at every corner | vbt_settle_ns 0.31 to 0.48 over the four corners (signoff run), met |
| DR4 | the start-up bench did not start from 1 mV | startup bench: operating point with EN low and no .ic, the trim first, then a second run with the fused code and a charge of C_tank x 1 mV at EN's 50% point; prints start_imbalance_mv beside t90_ns; tests/test_wave.py checks t90 on known exponential and first-order envelopes | start_imbalance_mv 1.08 at slow_hot and slow_cold; t90 8.47 and 6.33 ns (signoff run), met; t90 tests pass (make test). Read off the slow_hot waveform: the 1 mV kick decays to about 0.1 mV before the tail's current is up (about 2 to 3 ns after EN), and growth runs from there; t90 counts from EN's 50% point, so this is inside the figure |
| DR5 | Q from a running gain cell is not the tank's Q | tank_ac takes resonance at the peak of \|Z\| and adds an AC with EN low for q2_off, q2_on; tests/test_q2.py includes an RLC with net negative conductance (phase 180 degrees at the peak) | q2_off 12.7 to 19.0, q2_on 13.2 to 23.1 over the corners (signoff run); Q2 tests with net negative conductance pass |
| DR6 | the swing window did not close | whole at every corner (swing_min, swing_max); trip's sigma against 11 mV | swing 0.332 to 0.683 V over the corners: swing_min missed at slow_cold (0.332) and slow_hot (0.377), pending; trip sigma 13.3 mV at slow_cold against the plan's 11 mV (the row's 16.67 mV met) |
| DR7 | the plan tuned L alone | model/fit_stripes.py fits the end words' L.C (switch and tank admittances from ngspice), steps prints lc_ratio, ron_ohm, coff_ff at every corner | lc_ratio 1.247 to 1.270 (window 1.247 to 1.278: slow_hot at its edge, 1.2466); Ron of bit 13 2.93 ohm at slow_hot; Coff of bit 13 284 fF at fast_cold; mean step 5.9 to 6.8 ppm (steps, model) |
| DR8 | gain-cell gm and capacitance budgeted apart | tank_ac prints tail_shift_pct, the half-spread of f over the 32 tail codes | tail_shift_pct 0.22 to 0.26% over the corners, within 0.3% (signoff run) |
| DR9 | CI time | trip is one transient per seed with an amplitude staircase; start-up's second run is 25 ns; CI's and each bench's wall times in the README | CI's time and the benches' wall times in the README; CI took 1,526 s on a clean clone (the sign-off's spec group 1,523 s on 8 cores) |
| DR10 | one fused code across temperature | IBIAS PTAT in every bench; the stripes' resistance carries TopMetal2's 3800 ppm/K; whole and startup trim at 27 C and 1.2 V and run the corner's temperature and supply with that code | done in the benches; the per-process-and-supply temperature sweep (make target, recorded) is not built yet (pending sweep-temperature). The slow corners show the fused code's drift: see swing_min |
| DR11 | the tail range and the search's end codes | trim_sar searches from 31 (exact for 0..31, 31 when none clears); benches/blocks/trim_logic_tb.sp covers thresholds 21, 0 and none; whole prints found at every corner | trim_logic_tb: thresholds 21, 0 and none give 21, 0, 31; the logic bench covers 0, 1, 16, 31, none (FOUND 31) and every threshold in between: 0 misses (RTL in Icarus); found 6 to 24 over the corners, inside 1..30 |
| DR12 | the weights' spread was not budgeted | steps prints n_in_band at every corner; doc/plots/steps_density.png plots the sorted-frequency density | n_in_band 2,060 (fast_cold) to 2,400 (typical) against 1,410; weights in ratio 1.89 (span 3,900:1); max step 32 to 58 ppm, the stretch row missed |

## Second review of the plan

| case | what it said | held? | what was done | result |
|---|---|---|---|---|
| R2.1 | swing rows re-trimmed at every corner, so drift of the one fused code was never judged | yes: the first whole bench searched again at each corner | whole and startup now run the tester's trim on the corner's process at 1.2 V and 27 C, fuse the larger code, and run the corner's supply and temperature with it (pestrip/trimmed.py); the swing budget below has a supply term | fixed in the benches; what it exposes is still open and listed: at 1.08 V the fused code's swing falls 14% (all-off) to 23% (all-on), swing_min 0.332 V at slow_cold, 0.377 V at slow_hot (pending swing_min) |
| R2.2 | swing bounded only at the end words, though every working word lies between them | yes: with independent stripes the current that a stripe shares follows d_b while tuning and Ron loss follow d_b^2 | steps prints rp_spread and, against the lower end word, rp_word_low and rp_word_high at every corner (project rows, 0.952 and 1.28 from the swing window); whole also measures the in-band words of lowest and highest R_p at its corner (found by the stripe solve inside the bench) | fixed: rp_word_low 1.027 to 1.084 and rp_word_high 1.052 to 1.145 over the corners (rows met, model); the two in-band words swing within the end words' window at every corner in the transistor run (whole, e.g. typical 0.528 and 0.547 V) |
| R2.3 | capacitance-only extraction hides the layout's series resistance | yes, for the plan's layout step | not built yet: the rule stands in the core-layout entry of signoff/pending (series resistance on P, N, capacitor plates and switch leads in every run that uses the extracted core) | not built yet |

## Swing budget with supply drift
The fused code is found at 1.2 V and 27 C. Its swing then moves with supply through the switches'
Ron (the all-on end's loss) and the tail's headroom, and with temperature only a little (IBIAS is
PTAT). The window is: trip 0.42 to 0.52 V (nominal 0.47 V, sigma 11 mV, drift 15 mV), one tail step
5%, in-band words within rp_word_low and rp_word_high of the lower end, and supply drift of the
fused code, which the whole bench measures at each corner's supply (1.08 V slow, 1.32 V fast).
