# Timing of the routed trim_sar at one corner, with only that corner's Liberty loaded (OpenROAD's
# OpenSTA). Run by flow/run.sh once for each corner, in the run folder, with the environment:
#   CORNER  slow or fast          LIB  that corner's Liberty      ODB  the routed design (5_route.odb)
#   SDC     flow/trim_sar.sdc      RCX_RULES  the platform's OpenRCX rules
# Parasitics: OpenRCX on the routed wires (the platform's one set of rules, nominal). Derate: 5%,
# early and late, on cells and nets, clock and data. Prints setup and hold slack in ns.
foreach var {CORNER LIB ODB SDC RCX_RULES} {
  if { ![info exists ::env($var)] || $::env($var) eq "" } {
    error "sta.tcl: $var is not set"
  }
}
set corner $::env(CORNER)

read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef trim_sar_$corner.spef
read_spef trim_sar_$corner.spef

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Recovery and removal of the registers' asynchronous clears count with setup and hold.
sta::set_recovery_removal_checks_enabled 1

# Every endpoint constrained, every input delayed, no loop: otherwise the slack leaves paths out.
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if { [string trim $problems] ne "" } {
  puts $problems
  error "sta.tcl: check_setup at $corner is not clean"
}
puts "== check_setup ($corner): clean"
puts "== setup paths ($corner)"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
puts "== setup: from DEC, between registers, and to the outputs ($corner)"
report_checks -path_delay max -from [get_ports DEC] -format end -digits 4
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
  -format end -digits 4
report_checks -path_delay max -to [all_outputs] -group_path_count 20 -format end -digits 4
puts "== hold paths ($corner)"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4

# Slews, loads and fanouts within Liberty's and the SDC's limits: outside them the tables are
# extrapolated and the slack is not to be trusted.
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set problems [sta::redirect_string_end]
if { [string trim $problems] ne "" } {
  puts $problems
  error "sta.tcl: slew, capacitance or fanout beyond its limit at $corner"
}
puts "== slew, capacitance and fanout ($corner): within limits"

# The figures: worst setup (and recovery) and worst hold (and removal) slack over every path.
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
