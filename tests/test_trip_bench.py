"""Known-answer tests for the nominal header of the trip bench (pestrip.trip_bench)."""
import pytest

from pestrip.trip_bench import nominal_header

SAMPLE = """* slow_cold
.lib /k/cornerMOSlv.lib mos_ss_mismatch
.lib /k/cornerRES.lib res_wcs_mismatch
.lib /k/cornerDIO.lib dio_ss
.option seed=7
.temp -20
"""


def test_mismatch_sections_become_plain():
    out = nominal_header(SAMPLE)
    assert ".lib /k/cornerMOSlv.lib mos_ss\n" in out
    assert ".lib /k/cornerRES.lib res_wcs\n" in out
    assert "_mismatch" not in out
    assert ".lib /k/cornerDIO.lib dio_ss" in out and ".temp -20" in out


def test_header_without_mismatch_fails():
    with pytest.raises(ValueError):
        nominal_header(SAMPLE.replace("_mismatch", ""))
