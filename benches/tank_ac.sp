tank_ac: the tank's resonance at every tail code, all-off and all-on words, and its own Q2
* core + its drawn leads (core_leads) + stripe_inductor + bias + switch_bias, with the buffer and
* the detector on the tank as in pestrip.
* AC current across P-N; Z = v(P) - v(N).  With EN high the gain cell's negative conductance is
* across the tank (Z at 180 degrees at resonance), so the resonance is taken at the peak of |Z|
* (pestrip.q2, in the post script).  One more AC per end word with EN low gives the tank's own Q2: the
* tail off, switch_bias still on (it runs whenever IBIAS flows), so Ron is the working one.
* Each sweep is written to z_w<0|1>_<code>.txt for the post script pestrip.post_tank_ac.
.include $ROOT/spice/stripe_inductor.spice
.include $ROOT/spice/core_leads.spice
.param en=1 wv=0 tc=0
VDD VDD 0 {vdd}
VEN ENS 0 {en*vdd}
REN ENS EN 100
* bench bias: 100 uA at 27 C, proportional to absolute temperature, into IBIAS (1 Meg source R)
BIB VDD IBIAS I = 100u*(temper+273.15)/300.15
RIB VDD IBIAS 1Meg
VREF VREF 0 0.169
VW0 W0 0 {wv*vdd}
VW1 W1 0 {wv*vdd}
VW2 W2 0 {wv*vdd}
VW3 W3 0 {wv*vdd}
VW4 W4 0 {wv*vdd}
VW5 W5 0 {wv*vdd}
VW6 W6 0 {wv*vdd}
VW7 W7 0 {wv*vdd}
VW8 W8 0 {wv*vdd}
VW9 W9 0 {wv*vdd}
VW10 W10 0 {wv*vdd}
VW11 W11 0 {wv*vdd}
VW12 W12 0 {wv*vdd}
VW13 W13 0 {wv*vdd}
VTC0 TC0 0 {vdd*(floor(tc/1)-2*floor(tc/2))}
VTC1 TC1 0 {vdd*(floor(tc/2)-2*floor(tc/4))}
VTC2 TC2 0 {vdd*(floor(tc/4)-2*floor(tc/8))}
VTC3 TC3 0 {vdd*(floor(tc/8)-2*floor(tc/16))}
VTC4 TC4 0 {vdd*(floor(tc/16)-2*floor(tc/32))}
XCORE P N a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 W13 W12 W11 W10 W9 W8 W7 W6 W5 W4 W3 W2 W1 W0 VBT VBC VGON EN TC4 TC3 TC2 TC1 TC0 VDD 0 core
* the drawn series resistance of P, N and the 28 switch leads (spice/core_leads.spice, from the layout)
XLEADS P N a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 LP LN la13 la12 la11 la10 la9 la8 la7 la6 la5 la4 la3 la2 la1 la0 lb13 lb12 lb11 lb10 lb9 lb8 lb7 lb6 lb5 lb4 lb3 lb2 lb1 lb0 core_leads
XL LP LN VDD la13 la12 la11 la10 la9 la8 la7 la6 la5 la4 la3 la2 la1 la0 lb13 lb12 lb11 lb10 lb9 lb8 lb7 lb6 lb5 lb4 lb3 lb2 lb1 lb0 stripe_inductor
XBIAS IBIAS EN VBT VBC VBB VBD VBS VDD 0 bias
XSB VBS VGON VDD 0 switch_bias
XBUF P N OUTP OUTN VBB VDD 0 cml_buffer
COP OUTP 0 50f
CON OUTN 0 50f
XDET P N VREF DET REF_DET VBD VDD 0 peak_detector
IAC N P dc 0 ac 1
* only P and N are kept: 66 sweeps of every node
* of the extracted core passed 6.6 GB in one run
.save v(p) v(n)
.control
set num_threads=1
set numdgt=12
* word w0: all off (W = 0); w1: all on
foreach wv 0 1
  alterparam wv = $wv
  let code = 0
  while code < 32
    alterparam tc = $&code
    reset
    ac lin 451 10e9 14.5e9
    let z = v(p) - v(n)
    set fn = z_w{$wv}_{$&code}.txt
    wrdata $fn z
    let code = code + 1
  end
  alterparam en=0
  reset
  ac lin 451 10e9 14.5e9
  let z = v(p) - v(n)
  set fn = z_w{$wv}_idle.txt
  wrdata $fn z
  alterparam en=1
end
echo "tank_ac_sweeps = 66"
.endc
.end
