* pestrip_tb: the bench around the whole pestrip, shared by the decks trim, whole and vgon_step
* (the command benches pestrip.whole_bench and pestrip.vgon_step_bench run them) and by the sweeps
* of make hold and make sweep-codes.
*
* The including deck adds TRIM_REQ (source REQS) and the word (sources WS0..WS13), and sets the
* parameters c4..c0 (TRIM_WORD, DC).  EN rises at 2 ns.  Inputs come through real source
* impedances (100 ohm; 50 ohm for the clock) with 50 ps edges; the outputs carry 50 fF per side.
.include $ROOT/spice/pestrip.spice
.include $ROOT/spice/stripe_inductor.spice
.include $ROOT/spice/core_leads.spice
.include $ROOT/spice/trim_logic.spice
.param vref=0.169 ctank=1.66p
VDD VDD 0 {vdd}
VEN ENS 0 pwl(0 0 2n 0 2.05n {vdd})
REN ENS EN 100
RREQ REQS TRIM_REQ 100
VCLK CLKS 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)
RCLK CLKS TRIM_CLK 50
RW0 WS0 W0 100
RW1 WS1 W1 100
RW2 WS2 W2 100
RW3 WS3 W3 100
RW4 WS4 W4 100
RW5 WS5 W5 100
RW6 WS6 W6 100
RW7 WS7 W7 100
RW8 WS8 W8 100
RW9 WS9 W9 100
RW10 WS10 W10 100
RW11 WS11 W11 100
RW12 WS12 W12 100
RW13 WS13 W13 100
VREFS VREFS 0 {vref}
RREF VREFS VREF 100
* bench bias: 100 uA at 27 C, proportional to absolute temperature, into IBIAS (1 Meg source R)
BIB VDD IBIAS I = 100u*(temper+273.15)/300.15
RIB VDD IBIAS 1Meg
* start: a charge of C_tank x 1 mV across P-N at EN's 50% point (2.025 ns), in 10 ps (an eighth of
* a period, so it lands as a step of about 1 mV rather than ringing away while it flows)
IKICK XDUT.N XDUT.P pulse(0 {ctank*1m/10p} 2.025n 1p 1p 9p 1)
XDUT W13 W12 W11 W10 W9 W8 W7 W6 W5 W4 W3 W2 W1 W0 EN TW4 TW3 TW2 TW1 TW0 TRIM_REQ IBIAS TRIM_CLK VREF OUTP OUTN F4 F3 F2 F1 F0 DONE VDD 0 pestrip
* the doubler's input: 50 fF per side
COP OUTP 0 50f
CON OUTN 0 50f
* FOUND and DONE into the tester's input cells
XTBD ts_done DONE VDD 0 sg13g2_buf_1
XTBF4 ts_f4 F4 VDD 0 sg13g2_buf_1
XTBF3 ts_f3 F3 VDD 0 sg13g2_buf_1
XTBF2 ts_f2 F2 VDD 0 sg13g2_buf_1
XTBF1 ts_f1 F1 VDD 0 sg13g2_buf_1
XTBF0 ts_f0 F0 VDD 0 sg13g2_buf_1
* TRIM_WORD: the parameters c4..c0, through 100 ohm
VTW4 twd4 0 {c4*vdd}
RTW4 twd4 TW4 100
VTW3 twd3 0 {c3*vdd}
RTW3 twd3 TW3 100
VTW2 twd2 0 {c2*vdd}
RTW2 twd2 TW2 100
VTW1 twd1 0 {c1*vdd}
RTW1 twd1 TW1 100
VTW0 twd0 0 {c0*vdd}
RTW0 twd0 TW0 100
