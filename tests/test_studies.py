import pytest

from nipsizer import NipsizerError
from studies import runs
from studies.cascodes import run as cascodes
from studies.compensation import extracted, schematic

SHOW = """ PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xm13.nsg13_lv_ n.xdut.xpair.xm6.nsg1
      model xdut.xm13:sg13g2_lv_p xdut.xpair.xm6:sg13g2
        vds              0.377362              0.385141
       vdss              0.179394              0.135826
        vgs              0.507206              0.322622
        ids          -1.19550e-05           4.04709e-06

 r3_cmc: A simulator independent device loaded with OSDI
     device      n.xdut.xrz_2.nr1
        ids             ?????????
"""


def figures(rin, pm=(70.0, 70.0, 70.0)):
    return {"rin_max_ohm": rin, **{f"pm_{source}": value for source, value in zip(runs.SOURCES, pm)}}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_either_order(order):
    values = {"a": figures(80.0), "b": figures(90.0)}
    results = {name: values[name] for name in order}
    assert runs.worst(results, "rin_max_ohm", max) == (90.0, "b")
    assert runs.worst(results, "rin_max_ohm", min) == (80.0, "a")


def test_worst_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(NipsizerError, match="missing at b"):
        runs.worst({"a": figures(80.0), "b": {}}, "rin_max_ohm", max)
    with pytest.raises(NipsizerError, match="not a finite number"):
        runs.worst({"a": figures(float("nan"))}, "rin_max_ohm", max)
    with pytest.raises(NipsizerError, match="no corner"):
        runs.worst({}, "rin_max_ohm", max)


@pytest.mark.parametrize("pm, expected", [((61.0, 60.5, 62.0), (60.5, "100k")), ((60.5, 61.0, 62.0), (60.5, "1k")),
                                          ((62.0, 61.0, 60.5), (60.5, "10meg"))])
def test_least_phase_margin_over_the_sources(pm, expected):
    assert runs.least_phase_margin(figures(80.0, pm)) == expected


def test_least_phase_margin_fails_without_a_source():
    with pytest.raises(NipsizerError, match="pm_10meg"):
        runs.least_phase_margin({"pm_1k": 70.0, "pm_100k": 70.0})


def test_drain_currents_of_the_psp_tables_only():
    assert runs.currents(SHOW) == pytest.approx({"m13": 1.1955e-05, "m6": 4.04709e-06})


def test_operating_point_names_the_devices():
    found = runs.operating_point(SHOW)
    assert found["margin_mv"]["m13"] == pytest.approx(197.968)
    assert set(found["margin_mv"]) == {"m13", "m6"}


def test_device_name_of_an_unreadable_instance_fails():
    with pytest.raises(NipsizerError):
        runs.device("m13")


def test_currents_fail_on_a_short_row():
    with pytest.raises(NipsizerError, match="differ in length"):
        runs.currents(SHOW.replace("           4.04709e-06", ""))


def test_errors_are_listed_by_corner():
    results = {"tt": figures(80.0), "ss_hot": {"error_stb_10meg": "figure pm_deg was not printed"}}
    assert runs.errors(results) == [("ss_hot", "figure pm_deg was not printed")]


def summary_of(rin, pm):
    results = {"tt": figures(rin - 10.0), "ss_hot": figures(rin, (pm + 5.0, pm, pm + 1.0))}
    return schematic.summary("cc_rz", "p00", {"cc_um": 9.25}, results)


@pytest.mark.parametrize("rin, pm, meets", [(100.0, 60.0, "yes"), (100.01, 60.0, "no"), (100.0, 59.99, "no")])
def test_a_point_meets_rin_and_phase_margin_at_their_limits(rin, pm, meets):
    row = summary_of(rin, pm)
    assert (row["rin_ohm"], row["rin_corner"], row["pm_deg"], row["pm_rsrc"]) == (rin, "ss_hot", pm, "100k")
    assert row["meets"] == meets


def test_a_point_without_a_crossing_does_not_meet():
    row = schematic.summary("cc_rz", "p00", {}, {"tt": {"error_stb_1k": "no figure"}})
    assert row["meets"] == "no" and row["problem"] == "tt: no figure"


@pytest.mark.parametrize("margins, idd, meets", [({"m2": 1.0, "m13": 0.0}, 60.0, "yes"),
                                                 ({"m2": 1.0, "m13": -0.01}, 60.0, "no"),
                                                 ({"m2": -0.01, "m13": 1.0}, 60.0, "no"),
                                                 ({"m2": 1.0, "m13": 0.0}, 60.01, "no")])
def test_saturation_margin_and_supply_current_at_their_limits(margins, idd, meets):
    results = {"tt": {**figures(80.0), "idd_ua": idd - 1.0, "margin_mv": {"m2": 5.0, "m13": 5.0}},
               "ff_hot": {**figures(80.0), "idd_ua": idd, "margin_mv": margins}}
    row = schematic.summary("sizes", "p00", {}, results)
    assert (row["margin_mv"], row["idd_ua"], row["meets"]) == (min(margins.values()), idd, meets)


def test_sweeps_are_fixed():
    base = schematic.sizes(runs.point_data())
    assert schematic.draw("cc_rz", base) == schematic.draw("cc_rz", base)
    assert len(schematic.draw("sizes", base)) == schematic.SWEEPS["sizes"][1]


def test_variants_hold_their_added_devices():
    found = cascodes.variants()
    assert "xm17 out pcas bleed vdd" in found["bleed_cascode_rb5"][0]
    assert "xm15 pcas ibias ncas vss" in found["bleed_cascode_rb5"][0]
    assert "xm2 d2 g2 in vss" in found["m2_cascode"][0]
    assert "xm15" not in found["bleed_long"][0] and "xm9 pbias ibias vss vss" in found["bleed_long"][0]


def test_editing_a_missing_device_fails():
    cell = cascodes.variants()["design"][0]
    with pytest.raises(NipsizerError, match="no m99"):
        cascodes.edit(cell, removed=["m99"])


def test_extracted_lines_are_read():
    text = ("ac ss_hot cin=0.2p: rin_max_ohm=85.665, zt_kohm=35.303\n"
            "stb ff_hot cin=0.2p rsrc=10meg: pm_deg=64.431, ugf_mhz=62.357\n")
    assert extracted.parse(text) == {"ss_hot": {"rin_max_ohm": 85.665, "zt_kohm": 35.303}, "ff_hot": {"pm_10meg": 64.431}}


@pytest.mark.parametrize("text", ["", "stb ff_hot cin=0.2p rsrc=10meg: pm_deg=nan\n",
                                  "ac tt cin=0.2p: rin_max_ohm=8o.1\n",
                                  "stb ff_hot cin=0.2p: pm_deg=64.4\n"])
def test_extracted_lines_that_cannot_be_read_fail(text):
    with pytest.raises(NipsizerError):
        extracted.parse(text)


def test_study_configuration_holds_the_signoff_corners():
    extracted.check_corners()


@pytest.mark.parametrize("rin, pm, meets", [(100.0, 60.0, "yes"), (100.01, 60.0, "no"), (100.0, 59.99, "no")])
def test_an_extracted_point_meets_at_the_limits(rin, pm, meets):
    results = {"tt": figures(rin - 10.0), "ff_hot": figures(rin, (pm + 1.0, pm + 2.0, pm))}
    row = extracted.summary("p", 9.25, 10.0, results, ["tt", "ff_hot"])
    assert (row["rin_ohm"], row["rin_corner"], row["pm_deg"], row["pm_rsrc"], row["meets"]) == (rin, "ff_hot", pm, "10meg", meets)


def test_an_extracted_point_without_a_corner_fails():
    with pytest.raises(NipsizerError, match="no figures at ss_hot"):
        extracted.summary("p", 9.25, 10.0, {"tt": figures(80.0)}, ["tt", "ss_hot"])


def test_write_csv_stamps_and_rounds(tmp_path):
    path = tmp_path / "table.csv"
    runs.write_csv(path, "make study-x", ("point", "rin_ohm"), [{"point": "committed", "rin_ohm": 87.33583}])
    assert path.read_text().splitlines() == ["# generated by 'make study-x'; do not edit", "point,rin_ohm", "committed,87.34"]


def test_write_csv_refuses_an_unknown_column(tmp_path):
    with pytest.raises(ValueError):
        runs.write_csv(tmp_path / "table.csv", "make study-x", ("point",), [{"point": "p01", "pm_deg": 60.0}])
