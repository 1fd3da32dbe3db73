# The oscillator's Verilog-A model

`model/pestrip_osc.va` is the oscillator as one tank across P-N with the gain cell's nonlinear
negative conductance. It uses `ddt` only (OpenVAF compiles cross, timer, transition, idtmod and
absdelay, and gets them wrong). `make model` compiles it with OpenVAF, for a generic CPU, into
build/model/pestrip_osc.osdi. `signoff/pestrip.toml` loads it through `[spice] osdi`. The bench
`agree` (pestrip/agree_bench.py) takes its parameters from block runs at the corner and compares it
with a transistor transient. That comparison is the row model_agree.

## Equations

With v = V(P) - V(N), the current from P to N through the model is

    i = (C + C_cell) dv/dt + v / R_p + i_L + i_cell(v)
    L di_L/dt = v
    i_cell(v) = -(I_tail / 2) x / (1 + |x|^shape)^(1/shape),   x = gm v / I_tail

The inductor's current is the voltage of an internal node, at 1 V per A.

- L, C and R_p are the tank at one word with the gain cell idle: the stripes, the switches, the
  tank capacitor, the core's wiring, the idle pair and the buffer's and detector's inputs.
- i_cell is the cross-coupled pair's differential current. The pair draws i_1 from P and i_2
  from N, so (i_1 - i_2)/2 flows from P to N. For small v that is -gm v / 2. For large |v|, one
  side carries the whole tail, so the current limits at -/+ I_tail/2. `shape` sets how sharply
  it limits: 2 is softer than tanh, and a large value tends to a hard limit. The swing is then
  set by I_tail and R_p. For a square-wave current it would be (2/pi) I_tail R_p.
- C_cell is the capacitance that the running cell adds to its idle one, at the fundamental and at
  the swing. It is a large-signal (describing-function) value.

## Where each parameter comes from

The bench `agree` runs all of these at its own corner, at tail code 24, for the all-off and all-on
words. It uses the extracted core (capacitance only, fingers joined) with its leads, and the
schematic netlists of the neighbours, as benches/tank_ac.sp has them.

| parameter | block run | how |
|---|---|---|
| L, C | AC across P-N of core, its leads and the stripe model, EN low (tail off) | w Im Y = C w^2 - 1/L, a line fitted within 2% of the peak of \|Z\| (pestrip.q2). The resonance is where the line crosses zero. |
| R_p | the same sweep | 1 / Re Y at that resonance. Q2 from pestrip.q2 is printed beside it: they agree (w R_p C = Q2 within 0.5%). |
| gm, I_tail | DC sweep of core with P and N driven about VDD, EN high, each switch lead at VDD, V(P) - V(N) from -1.2 to 1.2 V | i_cell = (i_P - i_N)/2. I_tail = i_P + i_N at balance. gm = -2 di_cell/dv at balance (a cubic through the points within 20 mV). |
| shape | the same sweep | least squares of the law against the sweep, with gm and I_tail held. 4.0 to 4.3, with an RMS misfit of 1.2 to 1.8% of I_tail/2. tanh would be about 2.6. |
| C_cell | the same driven core, a sine across P-N at the word's idle resonance. Running (EN high) at the swing that the law balances against R_p; idle (EN low) at 10 mV. | Im(I_1 / V_1) / w from whole periods of the last 0.6 ns of 1.5 ns: the running value less the idle one. The idle one is already inside C. |

The model then runs at both words from a 10 mA, 40 ps kick, with a maximum step of 0.05 ps. A
1 ps step lost 0.17% of frequency to the integrator; 0.1 and 0.05 ps agreed to 0.001%. The
transistor transient runs core, its leads and the stripe model with their neighbours, EN high, code
24. It starts from the operating point, gets the same kick across P-N, and runs 6 ns with a
maximum step of 0.5 ps. At typical, 0.5 and 0.25 ps agreed within 0.01%, and 1 ps was 0.04% low.
Frequency comes from rising zero crossings (pestrip.wave) and swing from the cycles' peaks, both
over 3.5 to 6 ns. The bench fails unless the two halves of that window agree within 0.05% in
frequency and 1% in swing.

## Agreement

Runs: `signoff sim signoff/pestrip.toml agree --corner C`, one corner at a time, 23 December 2026.
The model is compared with transistor transients on the extracted core, at all four corners.

| corner | word | f model (GHz) | f transistors (GHz) | error | swing model / transistors (V) | swing error |
|---|---|---|---|---|---|---|
| typical | all-off | 11.4737 | 11.4803 | -0.058% | 0.385 / 0.456 | -15.6% |
| typical | all-on | 12.9204 | 12.9140 | +0.050% | 0.534 / 0.643 | -17.0% |
| slow_hot | all-off | 11.0742 | 11.0715 | +0.025% | 0.322 / 0.348 | -7.5% |
| slow_hot | all-on | 12.3856 | 12.3861 | -0.004% | 0.449 / 0.524 | -14.4% |
| slow_cold | all-off | 11.1024 | 11.1093 | -0.062% | 0.342 / 0.407 | -15.9% |
| slow_cold | all-on | 12.4306 | 12.4336 | -0.024% | 0.392 / 0.467 | -16.2% |
| fast_cold | all-off | 11.8869 | 11.8914 | -0.038% | 0.417 / 0.507 | -17.8% |
| fast_cold | all-on | 13.4747 | 13.4551 | +0.146% | 0.606 / 0.721 | -15.9% |

f_err_pct, the row model_agree (at most 0.5%), is 0.058% at typical, 0.025% at slow_hot, 0.062%
at slow_cold and 0.146% at fast_cold. The swing error (amp_err_pct) is 17.0%, 14.4%, 16.2% and
17.8%. No row judges it; it is listed in signoff/pending.

Parameters at typical: gm 27.8 mS, I_tail 6.02 mA, shape 4.03. All-off: L 133.9 pH, C 1.419 pF,
R_p 112.1 ohm, C_cell 17.1 fF. All-on: L 122.8 pH, C 1.224 pF, R_p 147.2 ohm, C_cell 10.6 fF.

### Why C_cell

The idle tank's own resonance (f_idle) is 0.48 to 0.85% above the transistors at the four
corners. The running pair's capacitance at the swing lies between its idle and its small-signal
running values. At typical, all-off, from exploratory driven runs of the core at 11.55 GHz, over
the idle core's 1.239 pF:

| swing (V) | 0.02 | 0.30 | 0.45 | 0.60 |
|---|---|---|---|---|
| added capacitance (fF) | 43 | 26 | 15 | 8.5 |

So neither the EN-low AC (the tank alone: 0.55% fast) nor the EN-high AC (11.38 GHz, 0.9%
slow) would give the frequency. The describing-function value does. The model's own harmonic
shift (Groszkowski) is only about -0.01%.

### Why the swing is low

The DC law gives the cell less fundamental current than the driven core delivers at 12 GHz and at
the same swing. The bench prints both:

- typical: 8.9 mS (law) against 9.8 mS (driven) all-off, and 6.8 against 7.9 mS all-on;
- fast_cold: 7.4 against 8.4 mS, and 5.3 against 6.3 mS.

At typical the transistors swing 0.456 V. That is above the (2/pi) I_tail R_p = 0.43 V that a
current limited to I_tail/2 allows, so the running pair gives the tank more than its DC tail
current at the fundamental. This fits the tail node's capacitance, which the pair charges and
discharges at twice the frequency. A law read at DC can't hold that. With the law read at 12 GHz
from the driven core (G_1 against swing), the swing would follow; that is not built.
Only the frequency is judged.
