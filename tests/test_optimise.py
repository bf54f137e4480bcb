import copy
import json
import math

import pytest

from conftest import ROOT, needs_ngspice
from nipsizer import NipsizerError, bench, design, gmid, optimise, spec

LIMITS = spec.load(ROOT / "signoff/tia.limits.toml")
HAND = json.loads((ROOT / "designs/tia_hand.json").read_text())
BOUNDS = {bound.name: bound for bound in optimise.bounds(LIMITS)}


# bounds from the limits file

def test_binding_rows_become_bounds():
    assert sorted(BOUNDS) == sorted([
        "rin", "zt_flatness", "phase_margin@rsrc=1k", "phase_margin@rsrc=100k", "phase_margin@rsrc=10meg",
        "supply_current", "width", "startup", "zt_error", "sat_margin"])
    assert BOUNDS["rin"].high == LIMITS.bound("rin", "max") - optimise.ALLOWANCE["rin"]
    assert BOUNDS["phase_margin@rsrc=10meg"].low == LIMITS.bound("phase_margin", "min") + optimise.ALLOWANCE["phase_margin"]
    assert BOUNDS["phase_margin@rsrc=10meg"].params == {"rsrc": "10meg", "cin": "0.2p"}
    assert BOUNDS["supply_current"].high == LIMITS.bound("supply_current", "max")
    assert BOUNDS["width"].high == LIMITS.bound("width", "max")


@pytest.mark.parametrize("name", sorted(BOUNDS))
def test_just_past_each_bound(name):
    bound = BOUNDS[name]
    step = 1e-3 * bound.scale
    for edge, outward in ((bound.low, -1), (bound.high, 1)):
        if math.isfinite(edge):
            assert bound.violation(edge - outward * step) <= 0, (name, edge)
            assert bound.violation(edge + outward * step) > 0, (name, edge)


def test_dr3_bounds():
    assert (BOUNDS["zt_error"].low, BOUNDS["zt_error"].high) == (-2.0, 2.0)
    assert BOUNDS["sat_margin"].low == optimise.SAT_MARGIN_MV == 50.0


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_missing_figure_violates(value):
    assert BOUNDS["rin"].violation(value) == math.inf


def test_missing_figure_ranks_behind_a_large_miss():
    # a crashed bench must not look closer to feasible than one that ran and missed by far
    large = optimise.squash(BOUNDS["rin"].violation(437.0))
    assert large < optimise.squash(BOUNDS["rin"].violation(None)) == 1.0


def test_non_finite_margin_fails_the_op_run(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "_sat_margins", lambda: lambda text: [(0.3, "m2"), (math.nan, "m1")])
    monkeypatch.setattr(bench, "simulate", lambda *args, **kwargs: {"idd_ua": 50.0})
    assert optimise._run("op", {}, spec.corner(LIMITS, "tt"), tmp_path, design.Design(HAND), {}, ["idd_ua"]) == {}


# worst corner

@pytest.mark.parametrize("values, corner", [
    ({"tt": 40.0, "ss_hot": 85.0}, "ss_hot"),
    ({"ss_hot": 85.0, "tt": 40.0}, "ss_hot"),
    ({"tt": 85.0, "ss_hot": 40.0}, "tt"),
])
def test_worst_corner_of_an_upper_bound(values, corner):
    assert optimise.worst(values, BOUNDS["rin"])[:2] == (corner, values[corner])


@pytest.mark.parametrize("values, corner", [
    ({"ff_hot": 62.0, "tt": 80.0}, "ff_hot"),
    ({"tt": 80.0, "ff_hot": 62.0}, "ff_hot"),
])
def test_worst_corner_of_a_lower_bound(values, corner):
    assert optimise.worst(values, BOUNDS["phase_margin@rsrc=10meg"])[:2] == (corner, values[corner])


def test_worst_corner_of_a_window():
    # -1.9 % lies 0.1 from its edge, 1.5 % lies 0.5 from the other
    assert optimise.worst({"tt": 1.5, "ff_cold": -1.9}, BOUNDS["zt_error"])[0] == "ff_cold"
    assert optimise.worst({"ff_cold": -1.9, "tt": 1.5}, BOUNDS["zt_error"])[0] == "ff_cold"


def test_missing_corner_is_the_worst():
    corner, value, violation = optimise.worst({"tt": 40.0, "ss_hot": None}, BOUNDS["rin"])
    assert (corner, value) == ("ss_hot", None) and violation > 0


def test_no_figure_at_all_is_refused():
    with pytest.raises(NipsizerError, match="no figure"):
        optimise.worst({}, BOUNDS["rin"])


# area

def test_area_of_the_hand_point():
    # gate area: m1 65.6, m2 6, m3 and m4 5 each, m5 and m6 3 each, m7 59.4, m8 and m9 11 each, m10 29.7,
    # m11 4.5, m12 118.8, m13 156.8, m15 6.6 and m16 15.4, in all 500.8 um2; r 0.5 * 15.48 * 4 = 30.96 um2
    # and rz 0.5 * 10 * 3 = 15 um2
    point = design.Design(HAND)
    assert point.gate_area_um2() == pytest.approx(500.8)
    assert point.area_um2() == pytest.approx(546.76)


# design points of the search

class Fixed:
    """A trial that answers every suggestion from a table, as an enqueued trial does."""

    def __init__(self, params):
        self.params = params

    def suggest_categorical(self, name, choices):
        assert self.params[name] in choices, name
        return self.params[name]

    def suggest_float(self, name, low, high, step=None):
        assert low <= self.params[name] <= high, name
        return self.params[name]

    def suggest_int(self, name, low, high):
        assert low <= self.params[name] <= high, name
        return self.params[name]


@pytest.fixture(scope="module")
def resistance():
    return gmid.ResistorTable.load(ROOT / "tests/cases/tables", "tt")


def test_enqueued_hand_point_comes_back(resistance):
    data = optimise.propose(Fixed(optimise.hand_params(HAND)), HAND, resistance)
    expected = copy.deepcopy(HAND)
    for key in ("made_by", "notes"):
        expected.pop(key)
    got_r, want_r = data["resistors"]["r"].pop("l"), expected["resistors"]["r"].pop("l")
    assert data == expected

    # the segment length comes from the table, so it lands near the hand point's 15.48 um
    assert got_r == pytest.approx(want_r, rel=0.02)


def test_segment_length_gives_its_share(resistance):
    length = optimise.segment_length(resistance, "rppd", 0.5, 8000.0)
    assert resistance.resistance("rppd", length, 0.5) == pytest.approx(8000.0, rel=1e-3)


def test_segment_length_out_of_the_table(resistance):
    with pytest.raises(NipsizerError, match="cannot give"):
        optimise.segment_length(resistance, "rppd", 0.5, 1e6)


# evaluation

def test_width_estimate_of_the_hand_point():
    # four fingers of m1 and of m13 at L = 4 um give the widest rows, 4 * 4.7 + 0.44 = 19.24 um as drawn
    assert optimise.estimated_width(design.Design(HAND)) == pytest.approx(19.24)


def test_windows_hold_the_hand_point():
    for name, device in HAND["transistors"].items():
        (first, last), (low, high, step), (fewest, most) = optimise.window(HAND, name)
        assert first <= optimise.LENGTHS_UM.index(device["l"]) <= last
        finger = device["w"] / device["ng"]
        assert low <= finger <= high and abs((finger - low) / step - round((finger - low) / step)) < 1e-6
        assert fewest <= device["ng"] <= most


def test_row_too_wide_is_refused_before_any_run(tmp_path, monkeypatch):
    def never(*args, **kwargs):
        raise AssertionError("a bench ran")

    monkeypatch.setattr(bench, "simulate", never)
    point = copy.deepcopy(HAND)
    point["transistors"]["m1"].update(w=16.5, ng=6)
    result = optimise.evaluate(point, LIMITS, tmp_path / "trial")
    assert not result.feasible and result.violations["width"] > 0
    assert result.figures["width"] == {"estimate": pytest.approx(6 * 4.7 + 0.44)}


def test_failed_run_violates(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise NipsizerError("ngspice exited with 1")

    monkeypatch.setattr(bench, "simulate", broken)
    result = optimise.evaluate(HAND, LIMITS, tmp_path / "trial")
    assert not result.feasible
    assert result.violations["supply_current"] > 0 and result.violations["sat_margin"] > 0
    assert all(value is None for value in result.figures["supply_current"].values())


@needs_ngspice
def test_bleed_in_triode_is_rejected(tmp_path):
    # the bleed at a quarter of its length sources about four times its 12 uA, more than M2 sinks,
    # so out is pulled up to vdd and m13 leaves saturation
    point = copy.deepcopy(HAND)
    point["transistors"]["m13"].update(l=1.0)
    result = optimise.evaluate(point, LIMITS, tmp_path / "trial")
    assert not result.feasible
    assert result.violations["sat_margin"] > 0
    corner, value, _ = optimise.worst(result.figures["sat_margin"], BOUNDS["sat_margin"])
    assert value < 0, (corner, value)


# the search itself

@needs_ngspice
def test_twenty_trials_on_one_worker(tmp_path):
    study = optimise.search(trials=20, seed=3, jobs=1, folder=tmp_path / "search", limits_path=ROOT / optimise.LIMITS,
                            hand_path=ROOT / optimise.HAND)
    assert len(study.trials) == 20
    assert (tmp_path / "search/tia.journal").is_file()
    first = study.trials[0]
    assert first.params == optimise.hand_params(HAND)
    for trial in study.trials:
        assert trial.constraints, trial.number
    winner = optimise.best(study)
    if winner is not None:
        assert all(value <= 0 for value in winner.constraints.values())


def test_search_refuses_a_negative_count(tmp_path):
    with pytest.raises(NipsizerError, match="must be 0 or more"):
        optimise.search(trials=-1, folder=tmp_path)


# winner

def trial(value, feasible, constraints):
    import optuna

    return optuna.trial.create_trial(value=value, user_attrs={"feasible": feasible, "design": HAND},
                                     constraints=constraints)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_best_is_the_least_feasible_area(order):
    import optuna

    trials = [trial(300.0, False, {"rin": 0.2}), trial(500.0, True, {"rin": -0.1}), trial(400.0, True, {"rin": -0.2}),
              trial(350.0, True, {"rin": 0.01})]
    study = optuna.create_study()
    for index in order:
        study.add_trial(trials[index])
    assert optimise.best(study).value == 400.0


def test_no_feasible_trial_gives_no_winner():
    import optuna

    study = optuna.create_study()
    study.add_trial(trial(300.0, False, {"rin": 0.2}))
    study.add_trial(trial(200.0, True, {"rin": 0.0, "width": 0.5}))
    assert optimise.best(study) is None


def test_squash_keeps_order_and_sign():
    assert optimise.squash(-0.3) == -0.3 and optimise.squash(0.0) == 0.0
    assert 0 < optimise.squash(0.1) < optimise.squash(10.0) < 1.0 == optimise.squash(math.inf)


@needs_ngspice
@pytest.mark.parametrize("kind, width", [("rppd", 0.75), ("rhigh", 0.75), ("rhigh", 0.6)])
def test_segment_length_against_ngspice(tmp_path, resistance, kind, width):
    from nipsizer import ngspice

    length = optimise.segment_length(resistance, kind, width, 8000.0)
    deck = "\n".join(["* one segment", spec.header(spec.corner(LIMITS, "tt")).rstrip(), "vtop top 0 0.1",
                      f"xr top 0 0 {kind} w={width}u l={length}u", ".control", "op",
                      "let r_ohm = -0.1 / i(vtop)", "print r_ohm", ".endc", ".end", ""])
    figures = ngspice.figures(ngspice.run(deck, tmp_path), ["r_ohm"])
    assert figures["r_ohm"] == pytest.approx(8000.0, rel=0.005)


def test_finalists_run_at_the_crossings_too():
    import tomllib

    corners = spec.load(ROOT / optimise.CONFIG).corners
    crossings = [corner["name"] for corner in tomllib.loads((ROOT / "signoff/parts/tia_crossings.toml").read_text())["corner"]]
    assert set(LIMITS.corners) | set(crossings) == set(corners) and len(corners) == 11


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_finalist_that_misses_a_crossing_is_passed_over(tmp_path, monkeypatch, order):
    import optuna

    points = [dict(HAND, vref=vref) for vref in (0.31, 0.32, 0.33)]
    areas = (300.0, 310.0, 320.0)
    study = optuna.create_study()
    for index in order:
        study.add_trial(optuna.trial.create_trial(value=areas[index], constraints={"rin": -0.1},
                                                  user_attrs={"feasible": True, "design": points[index]}))

    # the smallest point misses the phase margin at a crossing, the next meets everything
    def evaluate(data, limits, folder, **options):
        missed = data["vref"] == 0.31
        return optimise.Result(300.0, {}, {"rin": -0.1, "phase_margin@rsrc=10meg": 0.2 if missed else -0.1}, True)

    monkeypatch.setattr(optimise, "evaluate", evaluate)
    trial, refused = optimise.finalists(study, spec.load(ROOT / optimise.CONFIG), tmp_path)
    assert trial.value == 310.0
    assert [(loser.value, missed) for loser, missed in refused] == [(300.0, ["phase_margin@rsrc=10meg"])]


def test_width_estimate_of_a_shared_row():
    # m8 and m9 share a row: two devices of two 8 um fingers, 2 * 2 * 8.7 + 0.6 + 0.44 = 35.84 um
    point = copy.deepcopy(HAND)
    for name in ("m8", "m9"):
        point["transistors"][name].update(w=5.7, l=8.0, ng=2)
    assert optimise.estimated_width(design.Design(point)) == pytest.approx(35.84)


@pytest.mark.parametrize("count, length, devices, fitted", [
    (4, 4.0, 1, 4),   # 4 * 4.7 = 18.8 um of the 19.56 um room
    (3, 6.0, 1, 2),   # 3 * 6.7 = 20.1 um does not fit
    (3, 1.0, 2, 3),   # two devices of 3 * 1.7 um and the gap
    (6, 1.0, 2, 5),   # (19.56 - 0.6) / 2 = 9.48 um holds five 1.7 um fingers
    (2, 8.0, 2, 1),   # one finger is always kept
])
def test_finger_count_cut_to_the_row(count, length, devices, fitted):
    assert optimise.fitted(count, length, devices) == fitted
    assert optimise.WIDTH_ROOM_UM == pytest.approx(LIMITS.bound("width", "max") - optimise.ROW_EXTRA_UM)


def test_loop_devices_move_in_narrower_windows():
    # m2: 0.3 um (index 4) one step either way, 5 um fingers within 1.25 either way, 4 fingers plus or minus one
    assert optimise.window(HAND, "m2") == ((3, 5), (4.0, 6.25, 0.05), (3, 5))
    # m13, a bias device: two steps, half to twice its 9.8 um finger and its four fingers
    assert optimise.window(HAND, "m13") == ((11, 15), (4.9, 10.0, 0.05), (2, 8))
