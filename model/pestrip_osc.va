// pestrip_osc: the oscillator as a parallel tank across P-N with the gain cell's nonlinear
// negative conductance.  Continuous time only (ddt): OpenVAF compiles cross, timer, transition,
// idtmod and absdelay but gets them wrong.
//
// With v = V(P, N), the current from P to N through the model is
//
//   i = (C + C_cell) dv/dt + v / R_p + i_L + i_cell(v),     L di_L/dt = v,
//   i_cell(v) = -(I_tail / 2) x / (1 + |x|^shape)^(1 / shape),   x = gm v / I_tail.
//
// L, C, R_p: the tank at one word with the gain cell idle (tail off): the inductor, every
//   capacitance on P-N and every loss, as a parallel L, C and R_p at the resonance.
// i_cell: the cross-coupled pair's differential current.  For small v it is -gm v / 2 (the pair
//   draws i_1 from P and i_2 from N, so (i_1 - i_2) / 2 flows from P to N, and i_1 - i_2 = gm (v_N
//   - v_P) for a pair of transconductance gm); for large |v| one side carries the whole tail
//   current, and i_cell limits at -/+ I_tail / 2.  shape sets how sharply: 2 is softer than tanh,
//   large values approach a hard limit.  The amplitude is then set by I_tail and R_p.
// C_cell: the capacitance that the running gain cell adds to its idle one at the fundamental, at
//   the oscillation's amplitude (a large-signal, describing-function value).
//
// The inductor's current is carried as the voltage of the internal node il (1 V per A), so that
// the only state equation besides the capacitor's is L d(i_L)/dt = v.
`include "disciplines.vams"

module pestrip_osc(p, n);
  inout p, n;
  electrical p, n;
  electrical il;

  parameter real L = 125e-12 from (0:inf);       // H, tank inductance across P-N
  parameter real C = 1.4e-12 from (0:inf);       // F, idle tank capacitance across P-N
  parameter real R_p = 120 from (0:inf);         // ohm, tank loss as a parallel resistance
  parameter real gm = 25e-3 from [0:inf);        // S, the pair's transconductance at balance
  parameter real I_tail = 6e-3 from (0:inf);     // A, the tail current
  parameter real shape = 4 from [1:inf);         // sharpness of the limiting
  parameter real C_cell = 0 from (-inf:inf);     // F, running cell's added capacitance

  real v, x, i_cell;

  analog begin
    v = V(p, n);
    x = gm * v / I_tail;
    i_cell = -0.5 * I_tail * x / pow(1 + pow(abs(x), shape), 1 / shape);
    I(p, n) <+ (C + C_cell) * ddt(v) + v / R_p + V(il) + i_cell;
    // node il: L d(i_L)/dt - v = 0, with i_L = V(il)
    I(il) <+ L * ddt(V(il)) - v;
  end
endmodule
