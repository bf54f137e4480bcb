import json
import math
import shutil

import pytest

from nipsizer import NipsizerError
from studies import common
from studies.large_signal import run as large_signal
from studies.matched_mirrors import run as matched_mirrors
from studies.mismatch_before_cascode import run as mismatch
from studies.output_load import run as output_load
from studies.supply_and_reference import run as supply

STUDIES = common.ROOT / "studies"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
EARLIER = [("nulling_resistor", "design.json", "tia.spice"),
           ("mismatch_before_cascode", "design.json", "tia.spice"),
           ("supply_and_reference", "before_cascode.json", "before_cascode.spice")]


def test_crossing_between_points():
    assert common.crossing([0.2, 0.3, 0.4], [62.0, 61.0, 59.0], 60) == pytest.approx(0.35)


def test_crossing_just_past_level():
    assert common.crossing([1, 2], [60.0, 59.999], 60) == pytest.approx(1.0)
    with pytest.raises(NipsizerError, match="never below"):
        common.crossing([1, 2], [60.001, 60.0], 60)


def test_crossing_takes_the_first_fall():
    assert common.crossing([1, 2, 3, 4], [61, 59, 61, 59], 60) == pytest.approx(1.5)


@pytest.mark.parametrize("xs, ys, message", [
    ([1, 2], [59, 58], "already below"),
    ([1, 2, 3], [61, 62], "as many x as y"),
    ([1], [61], "two or more"),
    ([1, 2], [61, math.nan], "finite"),
])
def test_crossing_fails(xs, ys, message):
    with pytest.raises(NipsizerError, match=message):
        common.crossing(xs, ys, 60)


def test_rising():
    assert common.rising([1.0, 1.1], [58.0, 62.0], 60) == pytest.approx(1.05)
    with pytest.raises(NipsizerError):
        common.rising([1.0, 1.1], [61.0, 62.0], 60)


def test_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrin_mismatch,ff_hot sample 2 cin=0.2p,44.9,Ohm,schematic\n")
    assert common.read_values(path) == [("rin_mismatch", "ff_hot sample 2 cin=0.2p", 44.9)]


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nrin,tt,forty\n", "not a number"),
    ("row,where,value\nrin,tt,nan\n", "nan"),
    ("row,place,value\nrin,tt,1\n", "columns"),
    ("", "columns"),
])
def test_values_garbled(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(NipsizerError, match=message):
        common.read_values(path)


def test_values_missing(tmp_path):
    with pytest.raises(NipsizerError, match="no such file"):
        common.read_values(tmp_path / "values.csv")


def test_samples():
    values = [("zt_match", f"tt sample {index}", -index / 10) for index in range(1, 41)]
    values.append(("rin", "tt cin=0.2p", 30.0))
    found = common.samples(values, "zt_match")
    assert len(found) == 40 and found[40] == -4.0
    with pytest.raises(NipsizerError, match="not 1 to 40"):
        common.samples(values[1:], "zt_match")


@pytest.mark.parametrize("study, point, cell", EARLIER)
def test_earlier_netlists(study, point, cell):
    netlists = common.earlier_netlists(STUDIES / study / point, STUDIES / study / cell, "test")
    assert "xm9 pbias ibias vss vss" in netlists["tia.spice"]
    assert "mm_ok=0" in netlists["tia_bias.spice"]


def test_earlier_netlists_of_another_point():
    with pytest.raises(NipsizerError, match="against"):
        common.earlier_netlists(STUDIES / "nulling_resistor/design.json", STUDIES / "mismatch_before_cascode/tia.spice", "test")


def sizes(study):
    data = json.loads((STUDIES / study / "design.json").read_text())
    return data, (STUDIES / study / "tia.spice").read_text()


def test_sizes_one_finger_off():
    data, text = sizes("nulling_resistor")
    common.check_sizes(data, text, "case")
    data["transistors"]["m13"]["ng"] = 4
    with pytest.raises(NipsizerError, match="m13 has ng=3"):
        common.check_sizes(data, text, "case")


def test_sizes_missing_and_extra_device():
    data, text = sizes("nulling_resistor")
    with pytest.raises(NipsizerError, match="m13 of the design point is not"):
        common.check_sizes(data, text.replace("xm13 ", "* xm13 "), "case")
    del data["transistors"]["m13"]
    with pytest.raises(NipsizerError, match="m13 is not in the design point"):
        common.check_sizes(data, text, "case")


def test_sizes_garbled():
    data, text = sizes("nulling_resistor")
    with pytest.raises(NipsizerError, match="m2 has w=None"):
        common.check_sizes(data, text.replace("w=20u", "w=twenty"), "case")
    with pytest.raises(NipsizerError, match="no device"):
        common.check_sizes({}, text, "case")
    del data["transistors"]["m2"]["w"]
    with pytest.raises(NipsizerError, match="unreadable device entry"):
        common.check_sizes(data, text, "case")


def test_earlier_netlists_without_resistor(tmp_path):
    data, text = sizes("nulling_resistor")
    data["resistors"]["r"]["type"] = "metal"
    (tmp_path / "design.json").write_text(json.dumps(data))
    with pytest.raises(NipsizerError, match="resistor r"):
        common.earlier_netlists(tmp_path / "design.json", STUDIES / "nulling_resistor/tia.spice", "test")
    with pytest.raises(NipsizerError, match="no such file"):
        common.earlier_netlists(tmp_path / "missing.json", STUDIES / "nulling_resistor/tia.spice", "test")


def test_least_device(tmp_path):
    folder = tmp_path / "spec/op/ff_hot_sample_7"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("sat_margin_mv = 31.8850\nsmallest margin in n.xdut.xpair.xm6.nsg13_lv_n\n")
    assert mismatch.least_device(tmp_path, "ff_hot", 7) == "xm6"
    (folder / "post.log").write_text("sat_margin.py: no transistor table\n")
    with pytest.raises(NipsizerError, match="names no device"):
        mismatch.least_device(tmp_path, "ff_hot", 7)
    with pytest.raises(NipsizerError, match="names no device"):
        mismatch.least_device(tmp_path, "ff_hot", 8)


def currents(*values):
    return {("point", "ff_hot", scale): {"idd_ua": value} for scale, value in zip(supply.SCALES, values)}


def test_reference_room():
    assert supply.reference_room(currents(57.0, 59.0, 61.0), "point", "ff_hot") == pytest.approx(1.075)
    assert supply.reference_room(currents(60.0, 62.0, 64.0), "point", "ff_hot") == 1.0
    assert supply.reference_room(currents(57.0, 58.0, 59.999), "point", "ff_hot") is None


def test_room_text_takes_the_least():
    assert supply.room_text([1.07, None, 1.04]) == "4.0"
    assert supply.room_text([1.04, 1.07]) == "4.0"
    assert supply.room_text([None, None]) == "more than 10"


def test_large_signal_judge():
    names = ["tt", "ss_hot"]
    assert large_signal.judge({"tt": -0.3, "ss_hot": -0.7}, names) == ("ss_hot", "tt", True)
    assert large_signal.judge({"tt": -0.7, "ss_hot": -0.3}, names) == ("tt", "ss_hot", True)
    assert large_signal.judge({"tt": -1.001, "ss_hot": -0.3}, names)[2] is False
    assert large_signal.judge({"tt": -1.0, "ss_hot": 1.0}, names)[2] is True
    with pytest.raises(NipsizerError, match="no large_signal value at ss_hot"):
        large_signal.judge({"tt": -0.3}, names)


def test_check_resistor():
    supply.check_resistor({"r_ua": 12.05, "r_copy_ua": 12.0}, "case")
    supply.check_resistor({"r_ua": 11.95, "r_copy_ua": 12.0}, "case")
    with pytest.raises(NipsizerError, match="12.070 uA from the branches"):
        supply.check_resistor({"r_ua": 12.07, "r_copy_ua": 12.0}, "case")
    with pytest.raises(NipsizerError, match="11.930 uA from the branches"):
        supply.check_resistor({"r_ua": 11.93, "r_copy_ua": 12.0}, "case")
    with pytest.raises(NipsizerError):
        supply.check_resistor({"r_ua": math.nan, "r_copy_ua": 12.0}, "case")


def branches(tmp_path, netlists, corner):
    job = ("branches", common.corners()[corner], tmp_path / corner, netlists, {}, supply.FIGURES)
    return common.nominal([job], STUDIES / "supply_and_reference/branches.sp")[0]


@needs_ngspice
@pytest.mark.parametrize("point", ["before_cascode", "current"])
def test_branches_deck(tmp_path, point):
    netlists = supply.points(STUDIES / "supply_and_reference")[point][0]
    run = branches(tmp_path, netlists, "ff_cold")
    assert run["r_ua"] == pytest.approx(run["r_copy_ua"], rel=1e-3)
    assert run["m8_ua"] == pytest.approx(4.0, rel=1e-3)
    supply.check_resistor(run, point)


@needs_ngspice
def test_branches_deck_without_bleed(tmp_path):
    netlists = dict(supply.points(STUDIES / "supply_and_reference")["current"][0])
    netlists["tia.spice"] = "\n".join(line for line in netlists["tia.spice"].splitlines() if not line.startswith("xm13 "))
    with pytest.raises(NipsizerError):
        branches(tmp_path, netlists, "tt")


def load_values(corners, margins):
    """phase_margin values as signoff's values.csv gives them, from {(load, corner, source): value}."""
    return [("phase_margin", f"{corner} cin=0.2p cload={load} rsrc={source}", margins.get((load, corner, source), 70.0))
            for load in ("0.0", "2.5e-14", "5e-14", "7.5e-14", "1e-13") for corner in corners
            for source in output_load.SOURCES]


@pytest.mark.parametrize("order", ["least first", "least last"])
def test_output_load_least_margin(order):
    corners = ["tt", "ff_hot"] if order == "least first" else ["ff_hot", "tt"]
    values = load_values(corners, {("0.0", "ff_hot", "10meg"): 58.5, ("0.0", "tt", "1k"): 59.9})
    least = output_load.margins_by_load(values, corners)
    assert least["0"] == (58.5, "ff_hot", "10meg")
    assert least["0.1p"][0] == 70.0


def test_output_load_missing_point_fails():
    values = [row for row in load_values(["tt"], {}) if row[1] != "tt cin=0.2p cload=5e-14 rsrc=100k"]
    with pytest.raises(NipsizerError, match="no phase margin at cload=0.05p, tt rsrc=100k"):
        output_load.margins_by_load(values, ["tt"])


def test_output_load_garbled_conditions_fail():
    values = load_values(["tt"], {}) + [("phase_margin", "tt cin=0.2p rsrc=1k", 65.0)]
    with pytest.raises(NipsizerError, match="cannot read the conditions"):
        output_load.margins_by_load(values, ["tt"])


def test_output_load_units():
    assert [output_load.to_pf(text) for text in ("0", "0.05p", "50f", "1e-13")] == pytest.approx([0, 0.05, 0.05, 0.1])


@pytest.mark.parametrize("line, figure", [
    ("row phase_margin_mismatch, met: 61.59 deg (at least 60) at ff_hot sample 3", True),
    ("currents tt: ir_ua=13.1, ratio_m1=1.03", True),
    ("startup_late ss_cold bias_delay=5u: out_error_mv=1.2e-06, settled=1", True),
    ("Not a sign-off. Schematic of tia; runs in build/x", False),
    ("signoff: error in the deck", False),
])
def test_review_margins_figure_lines(line, figure):
    from studies.review_margins import run as review_margins

    assert bool(review_margins.FIGURE.match(line)) == figure


@pytest.mark.parametrize("line, failed", [
    ("row drop_current, not measured: 11 of 11 runs gave no value: at tt", True),
    ("currents tt: the post of bench currents exited with 1: ModuleNotFoundError", True),
    ("row drop_current, met on the schematic: 13.45 uA (at most 14.8) at ss_low_rc_cold", False),
])
def test_review_margins_failed_lines(line, failed):
    from studies.review_margins import run as review_margins

    assert bool(review_margins.FAILED.search(line)) == failed


def test_search_summary_of_a_journal(tmp_path):
    import optuna
    from optuna.storages.journal import JournalFileBackend

    from studies.search import attempts

    path = tmp_path / "tia.journal"
    study = optuna.create_study(study_name="tia", storage=optuna.storages.JournalStorage(JournalFileBackend(str(path))))
    study.set_user_attr("commit", "abc1234")
    for value, feasible, rin in ((300.0, False, 0.2), (420.0, True, -0.1), (350.0, True, -0.3)):
        study.add_trial(optuna.trial.create_trial(value=value, constraints={"rin": rin}, user_attrs={"feasible": feasible}))
    assert attempts.summary(path) == {"commit": "abc1234", "trials": 3, "feasible": 2, "first": 1, "least_um2": 350.0,
                                      "least_trial": 2}


def test_search_summary_of_a_study_named_by_its_space(tmp_path):
    import optuna
    from optuna.storages.journal import JournalFileBackend

    from studies.search import attempts

    path = tmp_path / "tia-0123456789ab.journal"
    study = optuna.create_study(study_name="tia-0123456789ab",
                                storage=optuna.storages.JournalStorage(JournalFileBackend(str(path))))
    study.set_user_attr("runs", [{"commit": "abc1234", "seed": 7}, {"commit": "def5678", "seed": 8}])
    study.add_trial(optuna.trial.create_trial(value=300.0, constraints={"rin": 0.2}, user_attrs={"feasible": False}))
    assert attempts.summary(path) == {"commit": "abc1234", "trials": 1, "feasible": 0, "first": None,
                                      "least_um2": None, "least_trial": None}


def test_search_summary_refuses_a_missing_journal(tmp_path):
    from studies.search import attempts

    with pytest.raises(NipsizerError, match="no such journal"):
        attempts.summary(tmp_path / "none.journal")


def test_matched_points_share_one_unit_finger_per_mirror():
    winner = json.loads((STUDIES / "matched_mirrors/search_winner.json").read_text())
    points = matched_mirrors.points(winner)
    for name, data in points.items():
        if name == "search winner":
            continue
        devices = data["transistors"]
        for group in (("m8", "m1", "m9"), ("m10", "m7", "m12")):
            units = {(devices[device]["l"], round(devices[device]["w"] / devices[device]["ng"], 4)) for device in group}
            assert len(units) == 1, (name, group, units)
        assert devices["m5"]["ng"] % 2 == 0 and devices["m3"]["ng"] % 2 == 0


def test_committed_point_is_the_studys_choice():
    winner = json.loads((STUDIES / "matched_mirrors/search_winner.json").read_text())
    committed = json.loads((common.ROOT / "designs/tia.json").read_text())
    committed.pop("made_by")
    assert matched_mirrors.points(winner)["F as C, R 2 um wide"] == committed
    # the winner's own mirror groups are on different lengths
    assert winner["transistors"]["m1"]["l"] != winner["transistors"]["m8"]["l"]
