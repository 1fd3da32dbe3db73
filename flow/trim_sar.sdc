# trim_sar's constraints: TRIM_CLK at 100 MHz, and what drives and loads each pin inside pestrip
# (spice/pestrip.spice, spice/trim_logic.spice). Read by the flow (flow/config.mk) and by the
# timing of the routed design (flow/sta.tcl), in ns and pF.
current_design trim_sar

# TRIM_CLK comes from the tester through the macro's pin (50 to 100 ohm, 50 ps edges). Uncertainty:
# the tester's clock jitter, unknown here, with 0.2 ns held back for setup and 0.05 ns for hold.
set clk_period 10.0
set half [expr {$clk_period / 2.0}]
create_clock -name TRIM_CLK -period $clk_period [get_ports CLK]
set_input_transition 0.05 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks TRIM_CLK]
set_clock_uncertainty -hold 0.05 [get_clocks TRIM_CLK]

# Pins from outside the macro: the same sources as TRIM_CLK.
set pins_in [get_ports {EN TRIM_REQ TRIM_WORD*}]
set_input_transition 0.05 $pins_in

# DEC: the comparator's output inverter (PMOS 2 um, NMOS 1 um; the kit's inv_1 is 1.12 / 0.74 um, so
# inv_1 is the weaker bound). The comparator decides on TRIM_CLK's falling edge (its CLKB from a kit
# inverter of TRIM_CLK) and holds DEC to the next falling edge, so DEC counts from the falling edge
# and has half a period to the rising edge that takes it. Decision time, CLKB to DEC at 1 mV across
# its inputs: 0.32 to 1.01 ns over the crossings of the ranges (comparator_tb, make crossings); -max
# is twice the slowest, for smaller inputs that regenerate longer, plus the inverter; -min is the
# earliest DEC can move, at the falling edge itself.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports DEC]
set_input_delay -clock TRIM_CLK -clock_fall -max 2.1 [get_ports DEC]
set_input_delay -clock TRIM_CLK -clock_fall -min 0.0 [get_ports DEC]

# EN (the asynchronous reset: it clears the two reset flops directly, and rst_meta releases it) and
# TRIM_REQ (two synchronising flops) are asynchronous to TRIM_CLK: no hold check, and a bound of
# 1 ns from the pin to the first flop, clock latency aside, so that the synchroniser's first stage
# sits close to its pin.
set pins_async [get_ports {EN TRIM_REQ}]
set_input_delay -clock TRIM_CLK 0.0 $pins_async
# exception: asynchronous inputs keep a bound of their own, not the clock's.
set_max_delay -ignore_clock_latency -from $pins_async 1.0
# exception: an asynchronous input has no hold relation to TRIM_CLK.
set_false_path -hold -from $pins_async

# TRIM_WORD: the fused code, static while TRIM_CLK runs. Timed as if it moved on TRIM_CLK's rising
# edge, so that its way to TC meets the same budget as the search's own trial code.
set_input_delay -clock TRIM_CLK 0.0 [get_ports TRIM_WORD*]

# TC drives the tail DAC's gate drivers: per bit a kit inv_1 (2.7 fF) and buf_1 (2.1 fF) at the slow
# corner's Liberty, and about 100 um of Metal2/Metal3 to them (0.17 fF/um): 22 fF. A trial code moves
# TC on the rising edge and the comparator strobes on the falling edge; the plan gives the cells
# 0.3 ns of that half period (tail 1 ns, tank envelope 1.5 ns, detector 2.5 ns after it). So TC must
# be at the tail DAC 0.3 ns after TRIM_CLK rises at the pin, that is half a period minus 0.3 ns
# before the falling edge. -min: TC may move at once after the rising edge (the strobe is half a
# period later).
set_load 0.022 [get_ports TC*]
set_output_delay -clock TRIM_CLK -clock_fall -max [expr {$half - 0.3}] [get_ports TC*]
set_output_delay -clock TRIM_CLK -clock_fall -min 0.0 [get_ports TC*]

# FOUND and DONE go to the tester's input cells (kit buf_1, 2.1 fF) through the macro's pins, about
# 50 um of wire: 10 fF. They change on one rising edge and the tester reads FOUND once DONE is high,
# on a later edge; half a period is left for the pins and the tester's capture.
set_load 0.010 [get_ports {FOUND* DONE}]
set_output_delay -clock TRIM_CLK -max $half [get_ports {FOUND* DONE}]
set_output_delay -clock TRIM_CLK -min 0.0 [get_ports {FOUND* DONE}]

# The kit's Liberty limits fanout to 8.
set_max_fanout 8 [current_design]
