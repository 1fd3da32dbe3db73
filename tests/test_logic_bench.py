"""Known-answer tests for reading the trim logic benches' summary lines (pestrip.logic_bench)."""
import pytest

from pestrip.logic_bench import LOGIC, RESET, parse_summary

FINISH = "rtl/trim_sar_tb.sv:416: $finish called at 14818205 (1ps)\n"


def logic_output(checks, misses, listed=None):
    listed = misses if listed is None else listed
    text = "".join(f"MISS threshold 16: FOUND 17 at DONE, expected 16 (at {k}.001 ns)\n"
                   for k in range(listed))
    return text + f"trim_sar_tb summary: checks {checks} misses {misses}\n" + FINISH


def test_clean_run():
    assert parse_summary(LOGIC, logic_output(3993, 0)) == (3993, 0)


@pytest.mark.parametrize("misses", [1, 2, 262])
def test_misses_counted(misses):
    assert parse_summary(LOGIC, logic_output(3993, misses)) == (3993, misses)


def test_checks_and_misses_not_swapped():
    assert parse_summary(LOGIC, logic_output(7, 3)) == (7, 3)


def test_reset_summary():
    text = ("UNKNOWN a FOUND xxxxx during reset (EN driven low) (at 2.002 ns)\n"
            "trim_sar_reset_tb summary: checks 816 unknown 1\n")
    assert parse_summary(RESET, text) == (816, 1)


def test_missing_summary_fails():
    with pytest.raises(ValueError):
        parse_summary(LOGIC, "MISS threshold 0: DONE x\n" + FINISH)


def test_empty_output_fails():
    with pytest.raises(ValueError):
        parse_summary(LOGIC, "")


@pytest.mark.parametrize("line", [
    "trim_sar_tb summary: checks 3993 misses",
    "trim_sar_tb summary: checks 3993 misses -1",
    "trim_sar_tb summary: checks x misses 0",
    "trim_sar_tb summary: checks 3993 misses 0 extra",
    "trim_sar_tb summary: misses 0 checks 3993",
])
def test_garbled_summary_fails(line):
    with pytest.raises(ValueError):
        parse_summary(LOGIC, line + "\n" + FINISH)


def test_two_summaries_fail():
    with pytest.raises(ValueError):
        parse_summary(LOGIC, logic_output(10, 0) + logic_output(10, 0))


def test_other_benchs_summary_fails():
    with pytest.raises(ValueError):
        parse_summary(RESET, logic_output(3993, 0))


def test_no_checks_fails():
    with pytest.raises(ValueError):
        parse_summary(LOGIC, logic_output(0, 0))


@pytest.mark.parametrize("listed", [0, 2])
def test_count_at_odds_with_listed_misses_fails(listed):
    with pytest.raises(ValueError):
        parse_summary(LOGIC, logic_output(3993, 1, listed=listed))
