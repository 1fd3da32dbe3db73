* pestrip: 14-bit switched-stripe-inductor DCO, 11.98 to 12.15 GHz, with its production tail trim.
* Hand-written top level.  Ports: the frequency word W13..W0, the enable, the trim word
* TRIM_WORD (TW4..TW0), the trim request, the bench's bias current and trim clock, the bench's
* reference VREF, the clock OUTP/OUTN into the doubler, the found trim code FOUND (F4..F0), DONE.
* Needs: core (the leaves' level, or the drawn core's extraction), core_leads.spice (the drawn
* series resistance of its leads), stripe_inductor.spice, trim_logic.spice and the leaf cells.
* VGON, the switches' on-level, is held by switch_bias beside the core.
.subckt pestrip W13 W12 W11 W10 W9 W8 W7 W6 W5 W4 W3 W2 W1 W0 EN TW4 TW3 TW2 TW1 TW0 TRIM_REQ IBIAS TRIM_CLK VREF OUTP OUTN F4 F3 F2 F1 F0 DONE VDD VSS
XCORE P N a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 W13 W12 W11 W10 W9 W8 W7 W6 W5 W4 W3 W2 W1 W0 VBT VBC VGON EN TC4 TC3 TC2 TC1 TC0 VDD VSS core
* The drawn series resistance of P, N and the 28 switch leads, between the core and the inductor.
XLEADS P N a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 LP LN la13 la12 la11 la10 la9 la8 la7 la6 la5 la4 la3 la2 la1 la0 lb13 lb12 lb11 lb10 lb9 lb8 lb7 lb6 lb5 lb4 lb3 lb2 lb1 lb0 core_leads
* The inductor's centre tap is VDD: the tank nodes sit at VDD in DC.
XL LP LN VDD la13 la12 la11 la10 la9 la8 la7 la6 la5 la4 la3 la2 la1 la0 lb13 lb12 lb11 lb10 lb9 lb8 lb7 lb6 lb5 lb4 lb3 lb2 lb1 lb0 stripe_inductor
XBIAS IBIAS EN VBT VBC VBB VBD VBS VDD VSS bias
* The switches' on-level VGON: held by switch_bias whenever IBIAS flows (EN does not gate it), so
* it is settled before EN rises and before a trim.
XSB VBS VGON VDD VSS switch_bias
XBUF P N OUTP OUTN VBB VDD VSS cml_buffer
XDET P N VREF DET REF_DET VBD VDD VSS peak_detector
* The comparator strobes on TRIM_CLK's falling edge: CLKB from a kit inverter.
XCLKB CLKB TRIM_CLK VDD VSS sg13g2_inv_1
XCMP DET REF_DET CLKB DEC VDD VSS comparator
XLOG TRIM_CLK EN TRIM_REQ DEC TW4 TW3 TW2 TW1 TW0 TC4 TC3 TC2 TC1 TC0 F4 F3 F2 F1 F0 DONE VDD VSS trim_logic
* Estimated wire loads between the blocks (schematic only): the bias lines run from the bias
* block beside the core to the tail DAC, the buffer and the detector, about 150 um on Metal2 to 3
* (about 0.15 fF/um with neighbours); the trim code and the comparator's lines are shorter.
CWVBT VBT VSS 25f
CWVBC VBC VSS 25f
CWVBS VBS VSS 20f
CWVBB VBB VSS 20f
CWVBD VBD VSS 15f
CWDET DET VSS 5f
CWREF REF_DET VSS 5f
CWCLKB CLKB VSS 5f
CWDEC DEC VSS 5f
CWTC4 TC4 VSS 10f
CWTC3 TC3 VSS 10f
CWTC2 TC2 VSS 10f
CWTC1 TC1 VSS 10f
CWTC0 TC0 VSS 10f
.ends pestrip
