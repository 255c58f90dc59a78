import pytest

from andsam_meas import area

NETLIST = """
.subckt inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends inv
.subckt block a y vdd vss
x1 a b vdd vss inv wn=2 wp=4
x2 b y vdd vss inv
xc y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=3 mult=3
xr a
+ y vss sky130_fd_pr__res_high_po w=1 l=4
.ends block
"""


def test_known_areas():
    # gate plus 0.29 um of diffusion a side: (2 + 4) x 0.73 + (1 + 2) x 0.73, three 50 um2 plates, a 4 um2 body
    found = area.areas(NETLIST, ["inv", "block"])
    assert found["inv"] == pytest.approx((0, 3 * 0.73))
    assert found["block"] == pytest.approx((150, 9 * 0.73 + 4))


def test_unknown_parts_fail():
    with pytest.raises(area.BadNetlist, match="no subcircuit"):
        area.areas(NETLIST, ["ring"])
    with pytest.raises(area.BadNetlist, match="neither"):
        area.areas(NETLIST.replace("x2 b y vdd vss inv", "x2 b y vdd vss nand2"), ["block"])
    with pytest.raises(area.BadNetlist, match="not a number"):
        area.areas(NETLIST.replace("w=10", "w=wide"), ["block"])


def test_a_fixed_width_resistor_takes_its_width_from_its_name():
    # the extracted netlist's 0.69 um resistor, 19 um long, against the same drawn by w and l; a 0.35 um one
    extracted = ".subckt r a b vss\nx1 a b vss sky130_fd_pr__res_high_po_0p69 l=19\nx2 a b vss sky130_fd_pr__res_high_po_0p35 l=2\n.ends r\n"
    drawn = ".subckt r a b vss\nx1 a b vss sky130_fd_pr__res_high_po w=0.69 l=19\n.ends r\n"
    assert area.areas(extracted, ["r"])["r"] == pytest.approx((0, 0.69 * 19 + 0.35 * 2))
    assert area.areas(drawn, ["r"])["r"] == pytest.approx((0, 0.69 * 19))
    with pytest.raises(area.BadNetlist, match="lacks w or l"):
        area.areas(extracted.replace(" l=19", ""), ["r"])
