"""Known-answer tests for the flow bench's reading of its timing logs and router reports."""
import pytest

from pestrip.flow_bench import ROUTE_LOG, ROUTE_RPT, figures, parse_slack, parse_violations

# The tail of a timing log as flow/sta.tcl writes it.
TIMING = """== check_setup (slow): clean
== setup paths (slow)
                                       -1.4228   slack (VIOLATED)
== slew, capacitance and fanout (slow): within limits
setup_slack_ns = -1.4228
hold_slack_ns = 0.4868
"""

# The detailed router's log: counts after each iteration, the last one before it completes.
ROUTE = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 15 violations.
[INFO DRT-0199]   Number of violations = 15.
Viol/Layer      Metal2
Metal Spacing       10
Short                5
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
Total wire length = 3029 um.
[INFO DRT-0180] Post processing.
"""
REPORT = """violation type: Short
\tsrcs: net:VDD net:probe\\[2\\]
\tbbox = (69.2000, 90.5750) - (69.3150, 90.8650) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:net58
\tbbox = (55.7500, 77.5750) - (55.7600, 77.7900) on Layer Metal2
"""


def test_slack_known_answer():
    assert parse_slack(TIMING) == {"setup": -1.4228, "hold": 0.4868}


@pytest.mark.parametrize("bad", [
    TIMING.replace("hold_slack_ns = 0.4868\n", ""),                          # missing
    TIMING.replace("-1.4228\n", "INF\n"),                                    # no path
    TIMING.replace("= -1.4228\n", "= 1e30\n"),                               # no path, as a number
    TIMING.replace("= 0.4868", "= nan"),
    TIMING.replace("= 0.4868", "= 0.48.68"),                                 # garbled
    TIMING + "setup_slack_ns = 2.0\n",                                       # twice
    "",
])
def test_slack_missing_or_garbled_fails(bad):
    with pytest.raises(ValueError):
        parse_slack(bad)


def test_violations_known_answer():
    assert parse_violations(ROUTE, REPORT) == 2


def test_violations_zero_with_empty_report():
    log = ROUTE.replace("Number of violations = 2.", "Number of violations = 0.")
    assert parse_violations(log, "") == 0


@pytest.mark.parametrize("log, report", [
    (ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""), REPORT),  # cut short
    (ROUTE.replace("= 2.", "= two."), REPORT),                                   # garbled
    ("[INFO DRT-0198] Complete detail routing.\n", ""),                          # no count
    (ROUTE, REPORT + REPORT),                                                    # log and report differ
    (ROUTE.replace("= 2.", "= 0."), REPORT),                                     # a zero the report denies
])
def test_violations_missing_or_garbled_fails(log, report):
    with pytest.raises(ValueError):
        parse_violations(log, report)


def _run_folder(tmp_path, slow, fast):
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (tmp_path / f"timing_{corner}.log").write_text(
            f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n")
    for rel, text in ((ROUTE_LOG, ROUTE), (ROUTE_RPT, REPORT)):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / rel).write_text(text)
    return tmp_path


def test_figures_take_the_worst_of_setup_and_hold_in_both_orders(tmp_path):
    v = figures(_run_folder(tmp_path, slow=(1.25, 0.5), fast=(0.25, 2.0)))
    assert v["slack_slow_ns"] == 0.5      # hold is the worse at slow
    assert v["slack_fast_ns"] == 0.25     # setup is the worse at fast
    assert v["setup_slack_slow_ns"] == 1.25 and v["hold_slack_fast_ns"] == 2.0
    assert v["drc_violations"] == 2


def test_figures_missing_report_fails(tmp_path):
    run = _run_folder(tmp_path, slow=(1.0, 0.5), fast=(1.0, 0.5))
    (run / "timing_fast.log").unlink()
    with pytest.raises(OSError):
        figures(run)
    run = _run_folder(tmp_path, slow=(1.0, 0.5), fast=(1.0, 0.5))
    (run / ROUTE_RPT).unlink()
    with pytest.raises(OSError):
        figures(run)
