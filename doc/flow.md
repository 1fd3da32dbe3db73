# The trim logic's flow

`rtl/trim_sar.sv` goes through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform
ihp-sg13g2, unchanged) by one script, `flow/run.sh [RUN_DIR]` (`make flow`: `build/flow`). The
script empties the run folder, copies `flow/config.mk`, `flow/trim_sar.sdc`, `flow/sta.tcl` and
the RTL into it, and runs the flow's Makefile there (WORK_HOME is the run folder; nothing is
written into `$FLOW_HOME` or the repository outside build/) from synthesis (Yosys, its built-in
slang front end) to detailed route, on two threads. The flow repairs at both ends, CORNERS = slow
fast, with the kit's own Liberty (libs.ref, revision 0.1.4; the platform's copy is 0.1.3 and its
tables differ): slow_1p08V_125C and fast_1p32V_m40C. Then `flow/sta.tcl` times the routed design
(5_route.odb) in one OpenROAD session for each corner, with only that corner's Liberty loaded:
OpenRCX parasitics from the platform's rules (one, nominal set: no RC corners), propagated clocks,
a 5% derate early and late on cells and nets, recovery and removal counted with setup and hold.
It fails if check_setup finds an unconstrained endpoint or input, or if a slew, load or fanout is
beyond its limit.

The command bench `flow` (`pestrip/flow_bench.py`, no corners) runs the script in its own folder
and prints slack_slow_ns and slack_fast_ns (the worse of setup and hold at that corner),
drc_violations (the router's last count in its log, checked against the entries of its report)
and each corner's setup and hold slack. It exits non-zero when a step fails or a figure can't be
read (tests/test_flow_bench.py).

## Constraints (flow/trim_sar.sdc)

| pin | drive or load | timing |
|---|---|---|
| CLK (TRIM_CLK) | 50 ps edges from the pin | 100 MHz; uncertainty 0.2 ns setup, 0.05 ns hold |
| DEC | the comparator's output inverter, as the kit's inv_1 | from TRIM_CLK's falling edge, max 2.1 ns (twice the comparator's slowest decision at 1 mV over the crossings, 1.01 ns, and its clock inverter), min 0: half a period to the capturing rising edge |
| EN, TRIM_REQ | 50 ps edges | asynchronous: at most 1 ns from the pin to the first flop (clock latency aside), no hold check |
| TRIM_WORD | 50 ps edges | static fuses, timed as if they moved on the rising edge |
| TC | 22 fF: each bit's kit inv_1 and buf_1 in the tail DAC and about 100 um of wire | at the tail DAC 0.3 ns after TRIM_CLK rises (the plan's trial budget for the cells; the comparator strobes on the falling edge) |
| FOUND, DONE | 10 fF: the tester's kit buf_1 and about 50 um | half a period before the next rising edge |

## The run

The bench flow inside the clean-clone CI of 24 December 2026 (commit bad55aa, `signoff run
signoff/pestrip.toml`, beside the other benches): synthesis to detailed route in 119 s by run.sh's
own count, the two timing sessions under a second each. Routed gates, OpenRCX parasitics; no
transistor-level simulation. The rows marked (23 Dec) are from the run before TC moved into flops
of its own (`signoff sim signoff/pestrip.toml flow --out build/run_flow`, commit 9c94259): the
timing logs list each group's three worst paths, and those paths are not among them now.

| figure | slow (ss, 1.08 V, 125 C) | fast (ff, 1.32 V, -40 C) |
|---|---|---|
| setup slack (worst, ns) | -1.1297 (TC[3]) | -0.4289 (TC[3]) |
| hold slack (worst, ns) | 0.4305 (req_meta to tc_own) | 0.1501 (req_meta to tc_own) |
| slack_*_ns (the row) | **-1.1297** | **-0.4289** |
| clock to TC at the pin | 1.23 ns | 0.53 ns |
| EN and TRIM_REQ to the first flop, against 1 ns | 0.63 ns to spare | 0.84 ns |
| recovery, rst_n to the search's flops | 8.24 ns | 9.14 ns |
| DEC to its register, setup slack (23 Dec) | 1.95 ns | 2.41 ns |
| between registers, setup slack (23 Dec) | 7.32 ns | 8.75 ns |
| FOUND, DONE, setup slack (23 Dec) | 3.83 ns | 4.38 ns |

drc_violations = 0 (the router's log and its empty report agree). Design area 2,674 um2 at 29%
utilisation (the 23 December run: 94 cells, 22 flip-flops; the RTL has since added six flops,
tc_q and tc_own).

slack_slow and slack_fast are missed: every path meets but those to TC. At slow TC comes 1.23 ns
after TRIM_CLK rises (clock tree 0.36 ns, tc_own's clock to Q 0.39 ns with its five loads, the
mux 0.34 ns, the output buffer 0.14 ns; 1.52 ns with the search's and the fused word's muxes
after the search's registers, the first cut), against the 0.3 ns the plan's trial timing leaves
the cells before the tail, tank and detector take the rest of the half period. The whole
bench runs the logic through d_cosim with about 0.19 ns from clock to TC, so their
searches assumed that budget. This is the trial's timing, not a flow setting: doc/failures.md
("The trim logic's gates miss the trial's budget for TC") and signoff/pending.

## What was not run

The flow stops at detailed route: no fill, GDS, DRC deck or LVS (its `make lvs` fails as
installed). No RC corners: the platform has one set of OpenRCX rules, and the 5% net derate stands
for their spread. The routed logic is not simulated at transistor level, and the sign-off's own
timing check (kind block) is not applied to it: the logic has no configuration of its own.
