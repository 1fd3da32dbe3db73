"""Known-answer tests for opening a loop at one wire (pestrip.loop_break)."""
import pytest

from pestrip.loop_break import opened

NET = """* two cells
.subckt other A B
R1 A B 1k
.ends
.subckt amp IN OUT VDD VSS
XM1 G IN S VSS nmos w=1u l=1u
XM2 OUT G VDD VDD pmos w=2u
+ l=1u
CG G VSS 1p
R9 GX VSS 1k
.ends
"""


def lines(text):
    return [ln.split() for ln in text.strip().splitlines()]


def test_gate_moves_to_load_and_node_to_drive():
    out = lines(opened(NET, "amp", "XM2", 1, "amp_open"))
    assert out[0] == [".subckt", "amp_open", "IN", "OUT", "VDD", "VSS", "DRIVE", "LOAD"]
    xm1, xm2, cg, r9 = out[1], out[2], out[3], out[4]
    assert xm1[1] == "DRIVE"                      # the driving side keeps the node
    assert xm2[1:4] == ["OUT", "LOAD", "VDD"]     # only the named terminal moves
    assert "l=1u" in xm2                          # continuation line joined
    assert cg[1:3] == ["DRIVE", "VSS"]
    assert r9[1] == "GX"                          # a longer name that starts alike is untouched
    assert out[-1] == [".ends"]


def test_drain_side_break():
    out = lines(opened(NET, "amp", "XM1", 0, "amp_open"))
    assert out[1][1:4] == ["LOAD", "IN", "S"]     # XM1's drain G moves onto LOAD
    assert out[2][2] == "DRIVE"                   # XM2's gate keeps the node, now DRIVE
    assert out[3][1] == "DRIVE"


def test_port_node_cannot_be_broken():
    with pytest.raises(ValueError):
        opened(NET, "amp", "XM1", 1, "x")         # XM1's gate is the port IN


@pytest.mark.parametrize("device", ["XM9", "xm"])
def test_missing_device_fails(device):
    with pytest.raises(ValueError):
        opened(NET, "amp", device, 1, "x")


def test_missing_or_unterminated_subckt_fails():
    with pytest.raises(ValueError):
        opened(NET, "nosuch", "XM1", 1, "x")
    with pytest.raises(ValueError):
        opened(NET.replace(".ends\n", "", 2), "amp", "XM1", 1, "x")
