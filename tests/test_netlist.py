import pytest

from conftest import ROOT
from nipsizer import NipsizerError, design, netlist

# the header lines record this, whichever writer made the cell netlist
COMMAND = "make netlist DESIGN=designs/tia.json"


def test_finger_counts_match_design_point():
    point = design.load(ROOT / "designs/tia.json")
    counts = netlist.finger_counts((ROOT / "cells/tia.spice").read_text())
    assert counts == {name: device.ng for name, device in point.transistors.items()}


def test_committed_netlists_are_current():
    point = design.load(ROOT / "designs/tia.json")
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


def test_committed_netlist_has_prefixed_sizes():
    netlist.check_sizes((ROOT / "cells/tia.spice").read_text(), "cells/tia.spice")


@pytest.mark.parametrize("line", [
    "xm1 d g s b sg13_lv_nmos w=10u l=0.13u ng=1",
    "xm1 d g s b sg13_lv_nmos w = 0.3u l =5u ng= 12",
    "xcc top bottom cap_cmim w=7u l=7.25u",
    ".param w=10 l=3",
    "* xm1 d g s b sg13_lv_nmos w=10",
])
def test_sizes_with_a_prefix_pass(line):
    netlist.check_sizes(line, "standin")


@pytest.mark.parametrize("line, message", [
    ("xm1 d g s b sg13_lv_nmos w=10 l=1u ng=1", "w=10 is not a number in um"),
    ("xm1 d g s b sg13_lv_nmos w=10u l=0.5 ng=1", "l=0.5 is not a number in um"),
    ("XM1 d g s b sg13_lv_nmos W=1e-05 L=1u NG=1", "W=1e-05 is not a number in um"),
    ("xm1 d g s b sg13_lv_nmos w='10u' l=1u ng=1", "w='10u' is not a number in um"),
    ("xm1 d g s b sg13_lv_nmos w=10U l=1u ng=1", "w=10U is not a number in um"),
    ("xm1 d g s b sg13_lv_nmos w=10meg l=1u ng=1", "w=10meg is not a number in um"),
    ("xm1 d g s b sg13_lv_nmos w=20m l=1u ng=1", "w=20m is not a number in um"),
    ("xm1 d g s b sg13_lv_nmos w=10u l=5n ng=1", "l=5n is not a number in um"),
    ("xm1 d g s b sg13_lv_nmos w=10u l=1u ng=1 m = 2", "m=2 is given"),
    ("xr_0 a b vss rppd w=0.5u l=", "l= is not a number in um"),
    ("xm1 d g s b sg13_lv_nmos w=10u l=1u ng=0", "ng=0 is not a whole number of fingers"),
    ("xm1 d g s b sg13_lv_nmos w=10u l=1u ng=2.0", "ng=2.0 is not a whole number of fingers"),
    ("xm1 d g s b sg13_lv_nmos w=10u l=1u ng=1 m=1", "m=1 is given"),
    ("xpair a b c d e f tia_pair m=2", "m=2 is given"),
])
def test_sizes_without_a_prefix_are_refused(line, message):
    text = f"* standin\n\n{line}\n"
    with pytest.raises(NipsizerError, match=f"standin: line 3 .*{message}"):
        netlist.check_sizes(text, "standin")
