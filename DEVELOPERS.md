# Working on pestrip

How the project's files are written. The README says what the macro is and how to build it; the
datasheet (doc/datasheet.md) says how to use it.

## Files and blocks
- One block a file: a leaf is an xschem schematic in xschem/, a level above it hand-written SPICE
  in spice/, the logic synthesisable SystemVerilog in rtl/, the core's drawing one Magic script in
  layout/, the oscillator's model Verilog-A in model/.
- Benches are plain ngspice decks in benches/ (blocks' design benches in benches/blocks/); a bench
  that needs more than one run, or a model, is a command bench in pestrip/ that writes its decks
  around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and fails when a run fails.
- Generated files say on their first lines that they are generated and by what; they are committed
  with their generator. GDS, waveforms and extraction output stay in build/.

## Comments
- A device's comment sits beside it and gives the reason for its size, with the figure that set it
  and where that figure came from ("W 140u: gm 34.6 mS at 8.4 mA tail, slow_hot").
- Say why, not what the line does. Units always; the corner whenever a figure depends on one.
- A figure in a comment or a document names the run that made it and whether it comes from the
  schematic, the model or the extracted layout. Say what was run and what was not.
- The project's own terms only: a limit is the specification's; documents are cited by title and
  section, not by file name.
- English throughout; a foreign title is cited in translation.

## Python
- A module opens with a short title line: what the module is. The lines after it may say what it
  reads and prints.
- A measurement is product code and has short tests on known answers: tight enough to catch a
  factor of 2, a swapped edge or a sign; unequal values in both orders where it picks a worst; a
  missing or garbled input, which must fail.
- No wall-clock limit on any run; one ngspice thread a run (`set num_threads=1`); fixed seeds.
- A check that can't run fails: no silent skip, no zero for a figure that was not read.

## Sign-off
- `signoff` judges every row; the project writes no runner, parser or test of what it checks.
- What is not met stands in signoff/pending with its figure; a planted fault is a patch in
  tests/faults/ whose first lines say that it is a deliberate test bug.
