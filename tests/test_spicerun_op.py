import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spicerun  # noqa: E402

DECK = """* deck
vvdd vdd 0 1.2
vscp vcp vctrl 0
bfbs ys0 0 v=v(ph)
rfbs ys0 ys 1k
xpfdcp ref fb vdd vss pfdcp
"""


def test_nodesets_leave_out_driven_held_and_ground_nodes():
    state = {"vdd": 1.2, "vcp": 0.8, "vctrl": 0.8, "ys0": 0.9, "ys": 0.9, "ph": 0.0, "0": 0.0,
             "xpfdcp.xwin.xre.x_a": 1.2e-7}
    lines = spicerun.nodesets(state, DECK, skip=("ph",)).splitlines()
    assert lines == [".nodeset v(ys)=0.9", ".nodeset v(xpfdcp.xwin.xre.x_a)=1.2e-07"]


def test_nodesets_name_only_the_nodes_of_the_state():
    # a netlist without an inner node (a layout) simply gives no nodeset for it
    assert spicerun.nodesets({"ys": 0.9}, DECK) == ".nodeset v(ys)=0.9"


def test_checked_tran_quits_on_a_failed_or_off_operating_point():
    lines = spicerun.checked_tran("tran 1p 1n", "vctrl", 0.8, 5e-3)
    assert lines[0] == "tran 1p 1n"
    assert lines.count("quit 1") == 2
    assert "let off_checked = abs(v(vctrl)[0] - 0.800000)" in lines
