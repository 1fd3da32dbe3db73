"""The bench logic: the trim logic's self-checking Icarus bench and its reset test.

Compiles rtl/trim_sar.sv with each bench (rtl/trim_sar_tb.sv, rtl/trim_sar_reset_tb.sv) in Icarus
(iverilog -g2012) and runs it with vvp, in $SIGNOFF_DIR inside the sign-off, else in build/logic.
Each bench counts its own misses and ends with one summary line; this module reads that line,
passes the bench's MISS and UNKNOWN lines on, and prints the counts as the figures `failures` and
`unknown_after_reset`.  A compile or run that fails, or a summary line that is missing, repeated,
garbled or at odds with the lines it counts, is an error (exit 1): a check that can't run fails.
No process corner bears on RTL: the sign-off runs this once.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_sar.sv"


@dataclass(frozen=True)
class Bench:
    top: str           # the bench's module, and its file's stem in rtl/
    counted: str       # the word of the summary line for what it counts
    line: str          # the prefix of each counted line


LOGIC = Bench("trim_sar_tb", "misses", "MISS ")
RESET = Bench("trim_sar_reset_tb", "unknown", "UNKNOWN ")


def parse_summary(bench: Bench, text: str) -> tuple[int, int]:
    """(checks, counted) from a bench's output.  There must be exactly one summary line, with at
    least one check, and as many counted lines as it states."""
    pattern = re.compile(rf"{bench.top} summary: checks (\d+) {bench.counted} (\d+)")
    lines = text.splitlines()
    summary = [ln for ln in lines if ln.startswith(f"{bench.top} summary:")]
    if len(summary) != 1:
        raise ValueError(f"{bench.top}: {len(summary)} summary lines, expected 1")
    found = pattern.fullmatch(summary[0].rstrip())
    if not found:
        raise ValueError(f"{bench.top}: a garbled summary line: {summary[0]!r}")
    checks, counted = int(found.group(1)), int(found.group(2))
    if checks == 0:
        raise ValueError(f"{bench.top}: no checks made")
    listed = sum(ln.startswith(bench.line) for ln in lines)
    if listed != counted:
        raise ValueError(f"{bench.top}: the summary counts {counted}, the output lists {listed}")
    return checks, counted


def run_bench(bench: Bench, folder: Path) -> str:
    """Compile and run one bench; its output.  Fails when Icarus can't compile or run it."""
    vvp = folder / f"{bench.top}.vvp"
    source = ROOT / "rtl" / f"{bench.top}.sv"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", bench.top, "-o", str(vvp), str(source), str(RTL)],
        capture_output=True, text=True)
    (folder / f"{bench.top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench.top} ({compiled.returncode}):\n"
                           f"{compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    (folder / f"{bench.top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp failed on {bench.top} ({ran.returncode}):\n{ran.stderr.strip()}")
    return ran.stdout


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    for bench, name in ((LOGIC, "failures"), (RESET, "unknown_after_reset")):
        try:
            text = run_bench(bench, folder)
            checks, counted = parse_summary(bench, text)
        except (RuntimeError, ValueError, OSError) as e:
            print(f"logic bench: {e}", file=sys.stderr)
            return 1
        for ln in text.splitlines():
            if ln.startswith(bench.line):
                print(ln)
        print(f"{bench.top}: {checks} checks, {counted} {bench.counted}")
        figures[name] = counted
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
