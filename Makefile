# pestrip: build from source, test, and run the main bench.
#   make          the whole oscillator at the typical corner (the main job)
#   make test     the project's tests
#   make logic    the trim logic's Icarus bench and reset test
#   make signoff  the sign-off, every configuration in signoff/
#   make flow     the trim logic through the stock OpenROAD flow
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

SCH      := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
VVP      := build/rtl/trim_sar.vvp
OSDI     := build/model/pestrip_osc.osdi

.PHONY: all netlists model extracted layout layout-plot test signoff logic blocks fit plots hold crossings clean code-table sweep-codes flow
all: netlists
	signoff sim signoff/pestrip.toml whole --corner typical

netlists: $(NETLISTS) build/xschem/switch_bias_open.spice build/layout/core.spice $(VVP) \
  build/layout/core.gds build/extracted/core_merged.spice $(OSDI)

# The core as the sign-off compares and simulates it (LVS's schematic): the hand-written level
# spice/core.spice without estimated wire loads (CW*: the drawn core's extraction replaces them)
# and the netlists of its four leaves (gain cell, tail DAC, tank capacitor, switch array).
CORE_LEAVES := $(addprefix build/xschem/,gain_cell.spice tail_dac.spice tank_cap.spice switch_array.spice)
build/layout/core.spice: spice/core.spice $(CORE_LEAVES)
	@mkdir -p build/layout
	grep -v '^CW' spice/core.spice > $@
	cat $(CORE_LEAVES) >> $@

# The drawn core: Magic in batch draws it from the kit's generators and cells (layout/core.tcl,
# about 10 s) into build/layout/core.gds, with the leads' geometry; layout/leads.py turns that
# into their resistances, spice/core_leads.spice (committed, generated).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/core.gds spice/core_leads.spice
build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 || \
	  { tail -20 build/layout/magic.log; exit 1; }
	@grep '^core:' build/layout/magic.log
	@test -s $@ -a -s build/layout/core_geom.txt || { echo "magic wrote no core.gds"; exit 1; }
build/layout/core_geom.txt: build/layout/core.gds
spice/core_leads.spice: build/layout/core_geom.txt layout/leads.py
	$(PYTHON) layout/leads.py build/layout/core_geom.txt > $@.tmp && mv $@.tmp $@

# The drawn core's extraction (Magic, capacitance only: signoff extract, with core.toml's own
# netlist emptied so that Magic's is written), with each transistor's fingers joined again into one
# multi-finger instance (layout/merge_fingers.py): the netlist that both sign-off configurations
# simulate for core, and the make targets outside the sign-off (fit, plots, hold) with it.
extracted: build/extracted/core_merged.spice
build/extracted/core.spice: build/layout/core.gds build/layout/core.spice
	signoff extract -D core_extracted= signoff/core.toml core
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }
build/extracted/core_merged.spice: build/extracted/core.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< > $@.tmp && mv $@.tmp $@

# The layout's picture for the documentation (KLayout's Python module, the kit's layer colours).
PYTHON_EXE ?= python3
layout-plot: doc/plots/core_layout.png
doc/plots/core_layout.png: build/layout/core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/layout/core.gds $@

# Leaf cells: xschem netlists each schematic as a .subckt with the kit's symbols.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	  -o ../build/xschem -N $*.spice $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# switch_bias with its loop opened at the replica's gate (new ports VGR, the replica's gate, and VGA,
# rail A that drives it, first), for the loop bench benches/blocks/switch_bias_loop_tb.sp: derived
# from the schematic's netlist, never edited by hand.
build/xschem/switch_bias_open.spice: build/xschem/switch_bias.spice
	sed -e 's/^\.subckt switch_bias /.subckt switch_bias_open VGR VGA /' \
	    -e 's/^XMR NR VGA VDD VDD /XMR NR VGR VDD VDD /' $< > $@
	@test $$(grep -c -e '^\.subckt switch_bias_open VGR VGA ' -e '^XMR NR VGR ' $@) -eq 2 || \
	  { echo "switch_bias_open: the replica's line or the header was not found"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for f in signoff/*.toml; do case $$f in *.limits.toml) continue;; esac; \
	  signoff run $$f || exit 1; done

# The trim logic's self-checking bench and reset test in Icarus (the sign-off's bench logic): prints
# each miss and unknown, then failures and unknown_after_reset; logs in build/logic.
logic:
	$(PYTHON) -m pestrip.logic_bench

# Design benches of the leaf blocks at typical (figures printed, nothing judged).
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*_tb.sp)))
blocks: netlists
	$(PYTHON) -m pestrip.block_bench $(BLOCKS)

# The stripe model's fit (writes spice/stripe_*), and the datasheet's plots (tuning, VGON's bump).
fit: netlists
	$(PYTHON) model/fit_stripes.py
plots: netlists
	$(PYTHON) model/plot_steps.py
	$(PYTHON) model/plot_vgon_bump.py

# The fused code's swing over supply and temperature at tt, ss and ff (writes doc/hold.md).
hold: netlists
	$(PYTHON) -m pestrip.hold -j $(shell nproc)

# Each block's shortest bench at the crossings of the ranges (writes doc/crossings.md).
crossings: netlists
	$(PYTHON) -m pestrip.crossings -j $(shell nproc)

# The trim logic through the kit's stock OpenROAD flow ($FLOW_HOME): synthesis to detailed route
# with the slow and fast corners, then the routed design timed at each alone (build/flow; doc/flow.md).
flow:
	flow/run.sh build/flow

clean:
	rm -rf build

# The oscillator's Verilog-A model for ngspice (OpenVAF; [spice] osdi in signoff/pestrip.toml
# loads it).  A generic CPU target: OpenVAF's default, the build machine's own CPU, is not portable.
model: $(OSDI)
$(OSDI): model/pestrip_osc.va
	@mkdir -p build/model
	openvaf --target_cpu generic -o $@ $<

# The trim logic for ngspice's d_cosim (Icarus).
build/rtl/trim_sar.vvp: rtl/trim_sar_cosim.v rtl/trim_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s trim_sar_cosim -o $@ $^

# Every word's frequency at each corner from the stripe model (build/code_table/, doc/code_table.md).
code-table: netlists
	$(PYTHON) -m pestrip.code_table -j 4

# Every tail code's swing at both end words (typical, slow_hot, slow_cold) and the search's code
# against the per-code comparator decisions at the tester's conditions (doc/sweep_codes.md,
# doc/plots/swing_vs_code.png); about an hour of ngspice on four cores.
sweep-codes: netlists
	$(PYTHON) -m pestrip.sweep_codes -j 4
