import pytest

from conftest import CASES, ROOT
from nipsizer import NipsizerError, design
from studies.pex_klayout import run as study

KPEX_STYLE = """*** NGSPICE file created by KLayout-PEX
.SUBCKT tia ibias in out vdd sense vref vss
X$1 \\$12 \\$8 vdd vdd sg13_lv_pmos w=3.73e-06 l=1.5e-06
+ as=1.2682e-12 ad=7.087e-13 ps=8.14e-06 pd=4.11e-06
X$2 out \\$12.P0.GatPoly in vss sg13_lv_nmos w=9.4e-06 l=2e-07
X$3 \\$14.P0.MIM \\$12.P0.Metal5 cap_cmim w=1.125e-05 l=1.125e-05 m=1
X$4 out.P0.GatPoly \\$2 vss rhigh w=2e-06 l=8.92e-06 ps=0 b=0 m=1
Cext_1 \\$12 vdd.$175.Metal2 0.5f
Cext_2 \\$12.P0.Metal5 in 2f
Cext_3 in.P1.nSD vss 1.5f
Cext_4 sense vref 0.25f
Cext_5 ibias \\$8 0.125f
Cext_6 \\$2 out 0.2f
Rext_1 \\$12 \\$12.P0.Metal5 1.29
Rext_2 \\$12.P0.Metal5 \\$12.P0.GatPoly 6.6
.ENDS tia
"""

MAGIC_STYLE = """* tia, extracted by Magic
.subckt tia in sense vref out ibias vdd vss
X0 vdd__label5xt11 pbias g2__a_800_21077t3 vdd sg13_lv_pmos ad=0.7087p w=3.73u l=1.5u pre_layout=0
X15 cz g2__a_800_21077t7 cap_cmim l=11.25u w=11.25u
Cw0 cz g2__a_800_21077t7 1e-15
Cw1 g2 in__label0xt1 3e-15
Cw2 net_4_43_13 vss 2e-15
Cw3 net_4_43_13 out__label3xt0 0.5e-15
Rw0 g2 g2__a_800_21077t3 10.3
Rfloat5 net_4_43_13 0 1e15
.ends tia
"""

NAMES = {"$12": "g2", "$8": "pbias", "$14": "cz", "$2": "r_4"}


def test_missing_netlist_fails_with_its_name(tmp_path):
    with pytest.raises(NipsizerError, match=r"none\.spice: no such netlist"):
        study.read(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no subcircuit tia"),
    (".subckt other a b\n.ends other\n", "line 1: cannot read '.subckt other a b'"),
    (".subckt tia in sense vref out ibias vdd vss\nCext_1 in vss 1f\n", "subcircuit tia has no .ends"),
    (".subckt tia in sense out ibias vdd vss\n.ends tia\n", "subcircuit tia has no port vref"),
    (".subckt tia in sense vref out ibias vdd\n+ vss vsubs\n.ends tia\n",
     "subcircuit tia has port vsubs, which the cell does not have"),
    (".subckt tia in in sense vref out ibias vdd vss\n.ends tia\n", "port in of tia is repeated"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NipsizerError, match=message):
        study.read_cell(text, "kpex.spice")


@pytest.mark.parametrize("line", [
    "garbage in the cell",
    "Cext_1 in vss",
    "Cext_1 in vss 1f 2f",
    "Rext_1 in vss one",
    "X1 in vss",
    "X1 in vss sg13_lv_nmos w=1u stray",
    "M1 in g vss vss sg13_lv_nmos w=1u l=1u",
    ".include other.spice",
])
def test_unparsable_line_fails_with_its_number(line):
    text = f".subckt tia in sense vref out ibias vdd vss\nCext_0 in vss 1f\n{line}\n.ends tia\n"
    with pytest.raises(NipsizerError, match=r"kpex\.spice line 3: cannot read"):
        study.read_cell(text, "kpex.spice")


def test_ports_are_put_in_the_schematic_order_by_name():
    cell = study.read_cell(KPEX_STYLE, "kpex.spice")
    assert cell.ports == ["ibias", "in", "out", "vdd", "sense", "vref", "vss"]
    lines = study.render(cell).splitlines()
    assert lines[1] == ".subckt tia in sense vref out ibias vdd vss"
    assert lines[2] == ("X$1 \\$12 \\$8 vdd vdd sg13_lv_pmos w=3.73e-06 l=1.5e-06 as=1.2682e-12 ad=7.087e-13 "
                        "ps=8.14e-06 pd=4.11e-06")
    assert lines[-1] == ".ends tia"


def test_port_order_of_the_source_does_not_change_the_netlist():
    shuffled = KPEX_STYLE.replace(".SUBCKT tia ibias in out vdd sense vref vss", ".SUBCKT tia vss vdd vref sense in out ibias")
    assert study.render(study.read_cell(shuffled, "a")) == study.render(study.read_cell(KPEX_STYLE, "a"))


def test_post_layout_switches_on_transistors_and_resistors_once():
    cell = study.post_layout(study.read_cell(KPEX_STYLE, "kpex.spice"))
    assert [words[0] for words in cell.elements if "pre_layout=0" in words] == ["X$1", "X$2"]
    assert [words[0] for words in cell.elements if "postsim=1" in words] == ["X$4"]
    magic = study.post_layout(study.read_cell(MAGIC_STYLE, "magic.spice"))
    assert sum(word.startswith("pre_layout=") for word in magic.elements[0]) == 1
    assert magic.elements[1] == "X15 cz g2__a_800_21077t7 cap_cmim l=11.25u w=11.25u".split()


def test_node_names_of_both_extractions():
    assert study.magic_net("g2__a_800_21077t3") == "g2"
    assert study.magic_net("vss") == "vss"
    assert study.kpex_net("\\$12.P0.Metal5", NAMES) == "g2"
    assert study.kpex_net("vdd.$175.Metal2", NAMES) == "vdd"
    assert study.kpex_net("\\$99", NAMES) == "$99"


def test_capacitance_of_the_kpex_style_netlist(monkeypatch):
    monkeypatch.setattr(study, "NETS", ("in", "g2", "vdd", "sense", "vref", "ibias", "out", "cz"))
    found = study.capacitance(study.read_cell(KPEX_STYLE, "kpex.spice"), lambda node: study.kpex_net(node, NAMES))
    assert found.total == pytest.approx(4.575)
    assert found.nets == pytest.approx({"in": 3.5, "g2": 2.5, "vdd": 0.5, "sense": 0.25, "vref": 0.25,
                                        "ibias": 0.125, "out": 0.2, "cz": 0.0})
    assert (found.floating, found.capacitors, found.resistors) == (0.0, 6, 2)


def test_capacitance_to_floating_nodes_counts_on_no_net(monkeypatch):
    monkeypatch.setattr(study, "NETS", ("g2", "cz", "in", "out", "vss"))
    found = study.capacitance(study.read_cell(MAGIC_STYLE, "magic.spice"), study.magic_net)
    assert found.total == pytest.approx(6.5)
    assert found.nets == pytest.approx({"g2": 4.0, "cz": 1.0, "in": 3.0, "out": 0.0, "vss": 0.0})
    assert found.floating == pytest.approx(2.5)


def test_capacitance_fails_on_a_missing_net(monkeypatch):
    monkeypatch.setattr(study, "NETS", ("in", "tail"))
    with pytest.raises(NipsizerError, match="magic.spice: no net tail"):
        study.capacitance(study.read_cell(MAGIC_STYLE, "magic.spice"), study.magic_net)


@pytest.mark.parametrize("text, value", [("0.281221f", 0.281221e-15), ("3.41265e-16", 3.41265e-16),
                                         ("10meg", 1e7), ("1e15", 1e15), ("6.6", 6.6), ("2.2K", 2.2e3)])
def test_spice_numbers(text, value):
    assert study.spice_number(text) == pytest.approx(value)


def test_figure_reader_on_committed_logs():
    assert study.read_figures(CASES / "pex_ac.log", "ac") == {"rin_max_ohm": pytest.approx(44.99665),
                                                               "zt_flat_db": pytest.approx(-0.00101244)}
    assert study.read_figures(CASES / "pex_stb.log", "stb") == {"pm_deg": pytest.approx(60.41704)}


@pytest.mark.parametrize("name, kind, message", [
    ("pex_stb_no_crossing.log", "stb", "figure pm_deg was not printed"),
    ("pex_stb.log", "ac", "figure rin_max_ohm was not printed"),
    ("pex_none.log", "stb", "no such log"),
    ("pex_stb.log", "noise", "no figures for bench noise"),
])
def test_figure_reader_fails_on_a_missing_figure(name, kind, message):
    with pytest.raises(NipsizerError, match=message):
        study.read_figures(CASES / name, kind)


def figures(magic, kpex, post):
    names = [figure for figure, _, _ in study.ROWS]
    return {name: {"ss_hot": dict(zip(names, values))} for name, values in
            (("magic", magic), ("kpex", kpex), ("kpex_post", post))}


@pytest.mark.parametrize("magic, kpex", [((82.19, -0.0036, 98.57, 81.48, 80.0), (82.40, -0.0038, 97.73, 78.18, 76.63)),
                                         ((82.40, -0.0038, 97.73, 78.18, 76.63), (82.19, -0.0036, 98.57, 81.48, 80.0))])
def test_comparison_gives_kpex_less_magic_in_either_order(magic, kpex):
    table = study.comparison(figures(magic, kpex, magic), corners=("ss_hot",))
    assert table[0] == ("corner", "figure", "Magic", "kpex", "kpex, post-layout", "kpex - Magic",
                        "kpex, post-layout - Magic")
    rows = {row[1]: row for row in table[1:]}
    for (figure, label, digits), old, new in zip(study.ROWS, magic, kpex):
        assert rows[label][2:] == (f"{old:.{digits}f}", f"{new:.{digits}f}", f"{old:.{digits}f}",
                                   f"{new - old:+.{digits}f}", f"{0:+.{digits}f}")
    assert rows["rin (Ohm)"][5] == ("+0.21" if kpex[0] > magic[0] else "-0.21")


@pytest.mark.parametrize("broken, message", [(None, "rin_max_ohm of kpex at ss_hot is missing"),
                                             (float("nan"), "rin_max_ohm of kpex at ss_hot is not a finite number")])
def test_comparison_fails_on_a_missing_figure(broken, message):
    found = figures((82.19, -0.0036, 98.57, 81.48, 80.0), (82.40, -0.0038, 97.73, 78.18, 76.63),
                    (82.0, -0.0036, 98.0, 82.0, 81.0))
    if broken is None:
        del found["kpex"]["ss_hot"]["rin_max_ohm"]
    else:
        found["kpex"]["ss_hot"]["rin_max_ohm"] = broken
    with pytest.raises(NipsizerError, match=message):
        study.comparison(found, corners=("ss_hot",))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_phase_margins_pick_the_least_source_and_corner(order):
    margins = {"a": {"pm_deg_1k": 90.0, "pm_deg_100k": 62.5, "pm_deg_10meg": 63.0},
               "b": {"pm_deg_1k": 88.0, "pm_deg_100k": 61.0, "pm_deg_10meg": 60.4}}
    found = {name: {corner: margins[corner] for corner in order} for name in study.EXTRACTIONS}
    table = study.phase_margins(found, list(order))
    rows = {row[0]: row for row in table[1:]}
    assert rows["a"][1] == "62.50 at 100k"
    assert rows["b"][1] == "60.40 at 10meg"
    assert rows["least"][1:] == ("60.40 at b",) * 3


def test_lvs_schematic_has_one_line_a_finger():
    point = design.load(ROOT / "designs/tia.json")
    text = study.lvs_schematic(point)
    lines = text.splitlines()
    assert lines[1] == ".subckt tia in sense vref out ibias vdd vss"
    m2 = [line for line in lines if line.startswith("Mm2_")]
    assert m2 == [f"Mm2_{index} out g2 in vss sg13_lv_nmos W=9.4u L=0.2u" for index in range(5)]
    fingers = sum(int(item.ng) for item in point.transistors.values())
    assert sum(line.startswith("M") for line in lines) == fingers + 2
    assert "Ccc cz g2 cap_cmim w=11.25u l=11.25u" in lines


def test_size_without_um_is_refused():
    with pytest.raises(NipsizerError, match="size '47e-6' is not a plain number of um"):
        study.micro("47e-6")


def test_missing_kpex_environment_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "KPEX", tmp_path / "kpex")
    with pytest.raises(NipsizerError, match=r"kpex: no such command \(make venv-kpex\)"):
        study.run_kpex(tmp_path, tmp_path / "schematic.spice")


# lvs databases of klayout-pex on build/gds/tia.gds at d4c3356, with the study's schematic and with cells/tia.spice
def test_layout_nets_are_named_by_the_lvs_cross_reference():
    names = study.layout_names(CASES / "pex_match.lvsdb.gz")
    assert {names[net] for net in names} >= set(study.NETS)
    assert names["in"] == "in"
    assert sorted(name for layout, name in names.items() if layout.startswith("$")) == [
        "cz", "g2", "nbias", "ncas", "pair_mirror", "pbias", "r_1", "r_2", "r_3", "r_4", "rz_1", "tail", "x"]


def test_lvs_mismatch_fails():
    with pytest.raises(NipsizerError, match="KLayout's LVS does not match the layout of tia with the design point"):
        study.layout_names(CASES / "pex_mismatch.lvsdb.gz")


def test_garbled_lvs_database_fails(tmp_path):
    path = tmp_path / "tia.lvsdb.gz"
    path.write_text("not a database")
    with pytest.raises(NipsizerError, match="tia.lvsdb.gz: holds no LVS cross-reference"):
        study.layout_names(path)


@pytest.mark.parametrize("ohm, floating", [("0.999e9", 0.0), ("1e9", 2.0)])
def test_floating_node_needs_a_tie_of_at_least_a_gigaohm(ohm, floating, monkeypatch):
    monkeypatch.setattr(study, "NETS", ("in",))
    text = f".subckt tia in sense vref out ibias vdd vss\nC1 body in 2f\nR1 body 0 {ohm}\n.ends tia\n"
    found = study.capacitance(study.read_cell(text, "magic.spice"), study.magic_net)
    assert found.floating == pytest.approx(floating)


# every listed net once, with the layout names of pex_match.lvsdb.gz on kpex's side
MAGIC_NETS = """* tia, extracted by Magic
.subckt tia in sense vref out ibias vdd vss
X0 vdd__label5xt11 pbias g2__a_800_21077t3 vdd sg13_lv_pmos w=3.73u l=1.5u pre_layout=0
X15 cz g2__a_800_21077t7 cap_cmim l=11.25u w=11.25u
C0 in__label0xt1 vss 3f
C1 sense vref 0.5f
C2 out__label3xt0 g2 1.25f
C3 ibias vss 0.75f
C4 x__a_1200_300 tail 2f
C5 cz pbias 0.25f
C6 nbias ncas 1.5f
C7 vdd vss 4f
C8 net_4_43_13 vss 2f
R0 g2 g2__a_800_21077t3 10.3
R1 x x__a_1200_300 20
Rfloat5 net_4_43_13 0 1e15
.ends tia
"""

KPEX_NETS = """*** NGSPICE file created by KLayout-PEX
.SUBCKT tia ibias in out vdd sense vref vss
X$1 \\$12 \\$8 vdd vdd sg13_lv_pmos w=3.73e-06 l=1.5e-06
X$2 \\$15.P0.MIM \\$12.P0.Metal5 cap_cmim w=1.125e-05 l=1.125e-05 m=1
Cext_1 in.P1.nSD vss 2.5f
Cext_2 sense vref 0.75f
Cext_3 out \\$12.P0.Metal5 1f
Cext_4 ibias vss 0.5f
Cext_5 \\$14 \\$18.P0.Metal1 2.25f
Cext_6 \\$15 \\$8 0.5f
Cext_7 \\$6 \\$9 1.25f
Cext_8 vdd.$175.Metal2 vss 4.5f
Cext_9 \\$99 vss 0.5f
Cext_10 vref \\$6 0.1f
Rext_1 \\$12 \\$12.P0.Metal5 1.29
Rext_2 \\$99 0 1e9
.ENDS tia
"""


def test_capacitance_table_gives_kpex_less_magic():
    names = study.layout_names(CASES / "pex_match.lvsdb.gz")
    capacitances = {"magic": study.capacitance(study.read_cell(MAGIC_NETS, "magic.spice"), study.magic_net),
                    "kpex": study.capacitance(study.read_cell(KPEX_NETS, "kpex.spice"),
                                              lambda node: study.kpex_net(node, names))}
    assert study.capacitance_table(capacitances) == [
        ("net", "Magic (fF)", "kpex (fF)", "kpex - Magic (fF)"),
        ("in", "3.00", "2.50", "-0.50"),
        ("sense", "0.50", "0.75", "+0.25"),
        ("vref", "0.50", "0.85", "+0.35"),
        ("out", "1.25", "1.00", "-0.25"),
        ("ibias", "0.75", "0.50", "-0.25"),
        ("g2", "1.25", "1.00", "-0.25"),
        ("x", "2.00", "2.25", "+0.25"),
        ("cz", "0.25", "0.50", "+0.25"),
        ("tail", "2.00", "2.25", "+0.25"),
        ("pbias", "0.25", "0.50", "+0.25"),
        ("nbias", "1.50", "1.35", "-0.15"),
        ("ncas", "1.50", "1.25", "-0.25"),
        ("vdd", "4.00", "4.50", "+0.50"),
        ("vss", "7.75", "7.50", "-0.25"),
        ("on floating nodes", "2.00", "0.50", "-1.50"),
        ("all capacitors", "15.25", "13.85", "-1.40"),
        ("capacitors", "9", "10", "+1"),
        ("resistors", "3", "2", "-1"),
    ]
