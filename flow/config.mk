# trim_sar through the kit's stock OpenROAD flow (ORFS, $FLOW_HOME) on ihp-sg13g2.
# flow/run.sh copies this file, flow/trim_sar.sdc and rtl/trim_sar.sv into one run folder and runs
# the flow there (DESIGN_DIR is that folder), synthesis to detailed route.
export DESIGN_NAME = trim_sar
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/trim_sar.sv
export SDC_FILE      = $(DESIGN_DIR)/trim_sar.sdc
# SystemVerilog (logic, always_ff, always_comb): Yosys's built-in slang front end.
export SYNTH_HDL_FRONTEND = slang

# The kit's own Liberty (libs.ref, revision 0.1.4; the platform's copy is 0.1.3 and its tables
# differ): the flow repairs at both ends, slow (ss, 1.08 V, 125 C) and fast (ff, 1.32 V, -40 C),
# and synthesis maps against the slow one.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# About 70 cells (21 registers): a small core, with room for the platform's power ring
# (CORE_MARGIN 17.5 um) and the hold buffers the fast corner may ask for.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks a leaf buffer.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair hold past zero, so that the timing after routing (OpenRCX parasitics, 5% derate,
# one corner loaded at a time: flow/sta.tcl) keeps a margin over the flow's own estimates.
export HOLD_SLACK_MARGIN = 0.1

# Filler cells only, no decap cells (the sg13g2 traps in `signoff help closing`).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
