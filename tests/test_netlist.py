from conftest import ROOT
from nipsizer import design, netlist

# the command that 'make netlist' runs, which the header line records
COMMAND = "nipsizer netlist designs/tia_hand.json -o cells/tia.spice --bias cells/tia_bias.spice --vgs benches/vgs.sp"


def test_finger_counts_match_design_point():
    point = design.load(ROOT / "designs/tia_hand.json")
    counts = netlist.finger_counts((ROOT / "cells/tia.spice").read_text())
    assert counts == {name: device.ng for name, device in point.transistors.items()}


def test_committed_netlists_are_current():
    point = design.load(ROOT / "designs/tia_hand.json")
    assert (ROOT / "cells/tia.spice").read_text() == netlist.write(point, COMMAND)
    assert (ROOT / "cells/tia_bias.spice").read_text() == netlist.write_bias(point, COMMAND)
    assert (ROOT / "benches/vgs.sp").read_text() == netlist.write_vgs_bench(point, COMMAND)


def test_sizes_are_written_in_full():
    point = design.load(ROOT / "designs/tia_hand.json")
    point.transistors["m1"].w = 123.45
    point.transistors["m1"].l = 2.0
    point.transistors["m1"].ng = 6
    point.resistors["r"].l = 15.48
    text = netlist.write(point, COMMAND)
    assert "xm1 in nbias vss vss sg13_lv_nmos w=123.45u l=2u ng=6" in text
    assert "rppd w=0.5u l=15.48u" in text
