import copy
import json
import math
import os
import shutil
import subprocess
import sys
import time

import pytest

from conftest import ROOT, needs_ngspice
from nipsizer.generators import tia_space
from nipsizer import NipsizerError, bench, design, gmid, layout, optimise, spec

needs_klayout = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout is not on PATH")

LIMITS = spec.load(ROOT / "signoff/tia.limits.toml")
HAND = json.loads((ROOT / "designs/tia_hand.json").read_text())
BLOCK = tia_space.Block(ROOT / "signoff/tia.limits.toml", ROOT / "build/tables")
BOUNDS = {bound.name: bound for bound in BLOCK.bounds()}


def snapped():
    """The hand-sized point as the matched layout can draw it, which is the search's first trial."""
    point = copy.deepcopy(HAND)
    for key in ("made_by", "notes"):
        point.pop(key)
    devices = point["transistors"]
    devices["m1"].update(w=2.75, ng=1)
    devices["m5"].update(w=4.0, ng=4)
    devices["m6"].update(w=4.0, ng=4)
    devices["m13"].update(w=19.8, l=3.0, ng=2)
    return point


# bounds from the limits file

def test_binding_rows_become_bounds():
    assert sorted(BOUNDS) == sorted([
        "rin", "zt_flatness", "phase_margin@rsrc=1k", "phase_margin@rsrc=100k", "phase_margin@rsrc=10meg",
        "supply_current", "width", "startup", "zt_error", "sat_margin"])
    assert BOUNDS["rin"].high == LIMITS.bound("rin", "max") - tia_space.ALLOWANCE["rin"]
    assert BOUNDS["phase_margin@rsrc=10meg"].low == LIMITS.bound("phase_margin", "min") + tia_space.ALLOWANCE["phase_margin"]
    assert BOUNDS["phase_margin@rsrc=10meg"].params == {"rsrc": "10meg", "cin": "0.2p"}
    assert BOUNDS["supply_current"].high == LIMITS.bound("supply_current", "max")
    assert BOUNDS["width"].high == pytest.approx(LIMITS.bound("width", "max") - 0.62)


@pytest.mark.parametrize("name", sorted(BOUNDS))
def test_just_past_each_bound(name):
    bound = BOUNDS[name]
    step = 1e-3 * bound.scale
    for edge, outward in ((bound.low, -1), (bound.high, 1)):
        if math.isfinite(edge):
            assert bound.violation(edge - outward * step) <= 0, (name, edge)
            assert bound.violation(edge + outward * step) > 0, (name, edge)


def test_dr3_bounds():
    # zt_error judges the nominal error with three standard deviations of R's mismatch (tests/test_tia_space.py)
    assert (BOUNDS["zt_error"].low, BOUNDS["zt_error"].high) == (-math.inf, 3.0)
    assert BOUNDS["sat_margin"].low == optimise.SAT_MARGIN_MV == 50.0


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_missing_figure_violates(value):
    assert BOUNDS["rin"].violation(value) == math.inf


def test_missing_figure_ranks_behind_a_large_miss():
    # a crashed bench must not look closer to feasible than one that ran and missed by far
    large = optimise.squash(BOUNDS["rin"].violation(437.0))
    assert large < optimise.squash(BOUNDS["rin"].violation(None)) == 1.0


def test_non_finite_margin_fails_the_op_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "sat_margins", lambda: lambda text: [(0.3, "m2"), (math.nan, "m1")])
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
    window = optimise.Bound("zt_window", "ac", "zt_error_pct", -2.0, 2.0, 3.0)
    assert optimise.worst({"tt": 1.5, "ff_cold": -1.9}, window)[0] == "ff_cold"
    assert optimise.worst({"ff_cold": -1.9, "tt": 1.5}, window)[0] == "ff_cold"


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


@pytest.fixture(scope="module")
def resistance():
    return gmid.ResistorTable.load(ROOT / "tests/cases/tables", "tt")


def test_segment_length_gives_its_share(resistance):
    length = optimise.segment_length(resistance, "rppd", 0.5, 8000.0)
    assert resistance.resistance("rppd", length, 0.5) == pytest.approx(8000.0, rel=1e-3)


def test_segment_length_out_of_the_table(resistance):
    with pytest.raises(NipsizerError, match="cannot give"):
        optimise.segment_length(resistance, "rppd", 0.5, 1e6)


# evaluation

def test_width_estimate_of_the_hand_point():
    # the matched rows at each device's own size: m8, m1 and m9 at 6 * 4.7 = 28.2 um and their ring 2.4 um,
    # wider than m10 3.7 + m7 2 * 3.7 + m13 4 * 4.7 = 29.9 um, so 30.6 + 0.44 = 31.04 um, and the hand-sized
    # point cannot be drawn
    assert optimise.estimated_width(design.Design(HAND)) == pytest.approx(31.04)


def test_width_estimate_of_the_snapped_point():
    # m10, m7 and m13 in one row of 5 * 3.7 = 18.5 um, ahead of m8, m1 and m9 at 3 * 4.7 + 2.4 = 16.5 um and
    # m5 and m6 at 8 * 1.7 + 2.4 = 16 um; 18.5 + 0.44 = 18.94 um
    assert optimise.estimated_width(design.Design(snapped())) == pytest.approx(18.94)


def test_width_estimate_of_the_pair_row():
    # eight fingers each of m3 and m4 and two dummies at L = 0.5 um, and the ring: 18 * 1.2 + 2.4 + 0.44 = 24.44 um
    point = snapped()
    for name in ("m3", "m4"):
        point["transistors"][name].update(w=40.0, ng=8)
    assert optimise.estimated_width(design.Design(point)) == pytest.approx(24.44)


def test_width_estimate_of_the_load_row():
    # six fingers each of m5 and m6 at L = 1 um and the ring, no dummies: 12 * 1.7 + 2.4 + 0.44 = 23.24 um
    point = snapped()
    for name in ("m5", "m6"):
        point["transistors"][name].update(w=6.0, ng=6)
    assert optimise.estimated_width(design.Design(point)) == pytest.approx(23.24)


def test_width_estimate_of_the_bias_row():
    # m8 and m9 with two fingers each and m1 with five, all at L = 2 um, as one block in its ring:
    # 9 * 2.7 + 2.4 + 0.44 = 27.14 um
    point = snapped()
    for name, count in (("m8", 2), ("m9", 2), ("m1", 5)):
        point["transistors"][name].update(w=2.75 * count, l=2.0, ng=count)
    assert optimise.estimated_width(design.Design(point)) == pytest.approx(27.14)


def test_width_estimate_of_the_cascode_row():
    # m16 and m15 on one 7.7 um finger share a row as two blocks: 7 * 2.7 + 0.6 + 0.44 = 19.94 um
    point = snapped()
    point["transistors"]["m16"].update(w=30.8, ng=4)
    point["transistors"]["m15"].update(w=23.1, ng=3)
    assert optimise.estimated_width(design.Design(point)) == pytest.approx(19.94)

    # on unequal fingers each has a row of its own, and the row of m10, m7 and m13 is the widest
    point["transistors"]["m15"].update(w=9.9, ng=3)
    assert optimise.estimated_width(design.Design(point)) == pytest.approx(18.94)


def sizes(row, counts, length, steps=None):
    """Sizes of a row's devices, with group members sharing one Size as propose gives them."""
    found = {}
    for name, count in counts.items():
        found[name] = optimise.Size(length, 1.0, count, (steps or {}).get(name, 1))
    for leader, members in tia_space.GROUPS.items():
        for name in members:
            if leader in found and name in row.devices:
                found[name] = found[leader]
    return found


@pytest.mark.parametrize("counts, length, cut", [
    ({"m8": 1, "m1": 6}, 4.0, {"m8": 1, "m1": 1}),    # 3 fingers of 4.7 um fit the 18.94 um room less the ring
    ({"m8": 4, "m1": 2}, 2.0, {"m8": 2, "m1": 2}),    # 6 fingers of 2.7 um fit; m8 counts twice
    ({"m8": 2, "m1": 4}, 2.0, {"m8": 2, "m1": 2}),
    ({"m8": 1, "m1": 1}, 8.0, {"m8": 1, "m1": 1}),    # 3 * 8.7 um does not fit, one finger each is kept
])
def test_bias_row_cut_to_the_cell(counts, length, cut):
    row = optimise.ROWS[0]
    found = sizes(row, counts, length)
    optimise.cut(row, found)
    assert {name: found[name].count for name in cut} == cut
    assert found["m9"].count == found["m8"].count


def test_copy_is_cut_before_its_reference():
    # 6 fingers of 3.7 um against room for 5; of three equal counts the last, m13, goes first
    row = optimise.ROWS[1]
    found = sizes(row, {"m10": 2, "m7": 2, "m13": 2}, 3.0)
    optimise.cut(row, found)
    assert [found[name].count for name in ("m10", "m7", "m13")] == [2, 2, 1]


@pytest.mark.parametrize("count, length, cut", [
    (8, 0.5, 4),    # 18 * 1.2 + 2.4 = 24 um and 14 * 1.2 + 2.4 = 19.2 um do not fit, 10 * 1.2 + 2.4 = 14.4 um does
    (6, 0.5, 4),
    (4, 0.5, 4),
    (2, 8.0, 2),    # the least even count is kept
])
def test_pair_row_cut_in_even_steps(count, length, cut):
    row = optimise.ROWS[3]
    found = sizes(row, {"m3": count}, length, {"m3": 2})
    optimise.cut(row, found)
    assert found["m3"].count == found["m4"].count == cut


def test_single_row_cut_to_the_cell():
    # 3 * 6.7 = 20.1 um does not fit the 18.94 um room, 2 * 6.7 um does
    row = optimise.Row(("m2",))
    found = {"m2": optimise.Size(6.0, 1.0, 3)}
    optimise.cut(row, found)
    assert found["m2"].count == 2
    assert optimise.WIDTH_ROOM_UM == pytest.approx(LIMITS.bound("width", "max") - 0.62 - optimise.ROW_EXTRA_UM)


class Reached(Exception):
    pass


@pytest.mark.parametrize("length, refused", [(5.0, True), (4.96, False)])
def test_row_just_too_wide_is_refused_before_any_run(tmp_path, monkeypatch, length, refused):
    # three fingers of the bias row and its ring at L = 5 um estimate 3 * 5.7 + 2.4 + 0.44 = 19.94 um, which is
    # past the 19.38 um that tiles by more than the 0.5 um slack; at L = 4.96 um the estimate is 19.82 um and the
    # benches run
    def reached(*args, **kwargs):
        raise Reached()

    monkeypatch.setattr(bench, "simulate", reached)
    point = snapped()
    for name in ("m8", "m1", "m9"):
        point["transistors"][name]["l"] = length
    if not refused:
        with pytest.raises(Reached):
            optimise.evaluate(point, LIMITS, tmp_path / "trial")
        return
    result = optimise.evaluate(point, LIMITS, tmp_path / "trial")
    assert not result.feasible and result.violations["width"] > 0
    assert result.figures["width"] == {"estimate": pytest.approx(19.94)}


def test_hand_point_is_refused_before_any_run(tmp_path, monkeypatch):
    def never(*args, **kwargs):
        raise AssertionError("a bench ran")

    monkeypatch.setattr(bench, "simulate", never)
    result = optimise.evaluate(HAND, LIMITS, tmp_path / "trial")
    assert not result.feasible and result.violations["width"] > 0
    assert result.figures["width"] == {"estimate": pytest.approx(31.04)}


def test_failed_run_violates(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise NipsizerError("ngspice exited with 1")

    monkeypatch.setattr(bench, "simulate", broken)
    result = optimise.evaluate(snapped(), LIMITS, tmp_path / "trial")
    assert not result.feasible
    assert result.violations["supply_current"] > 0 and result.violations["sat_margin"] > 0
    assert all(value is None for value in result.figures["supply_current"].values())


@needs_ngspice
def test_bleed_in_triode_is_rejected(tmp_path, monkeypatch):
    # the bleed at a quarter of its length sources about four times its 12 uA, more than M2 sinks,
    # so out is pulled up to vdd and m13 leaves saturation. The matched layout cannot draw this point,
    # so its width estimate is set aside to reach op.
    monkeypatch.setattr(optimise, "estimated_width", lambda point: 19.24)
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
    block = tia_space.Block(ROOT / "signoff/tia.limits.toml", ROOT / "build/tables", known=[ROOT / "designs/tia.json"])
    study = optimise.search(block, 20, 3, 1, 6, folder=tmp_path / "search")
    assert len(study.trials) == 20
    assert (tmp_path / f"search/{optimise.default_study(block)}.journal").is_file()

    # the signed-off point, tried first, is feasible under the search's bounds
    first = study.trials[0]
    assert first.params == block.known_points()[0]
    assert first.user_attrs["feasible"] and first.user_attrs["design"]["transistors"] == \
        json.loads((ROOT / "designs/tia.json").read_text())["transistors"]
    for trial in study.trials:
        assert trial.constraints, trial.number
    winner = optimise.best(study)
    if winner is not None:
        assert all(value <= 0 for value in winner.constraints.values())


def test_search_refuses_a_negative_count(tmp_path):
    with pytest.raises(NipsizerError, match="must be 0 or more"):
        optimise.search(Bowl(), -1, 7, 1, 6, folder=tmp_path)


@pytest.mark.parametrize("jobs, batch", [(0, 6), (1, 0)])
def test_search_refuses_no_workers_or_an_empty_batch(tmp_path, jobs, batch):
    with pytest.raises(NipsizerError, match="1 or more"):
        optimise.search(Bowl(), 6, 7, jobs, batch, folder=tmp_path)
    assert not list(tmp_path.iterdir())


def test_tia_block_digest_follows_its_space(monkeypatch):
    digest = optimise.space_digest(BLOCK)
    assert optimise.default_study(BLOCK) == f"tia-{digest}" and len(digest) == 12
    json.dumps(BLOCK.description(), allow_nan=False)

    # the tables and the known points leave the space as it is, its ranges and allowances do not
    other = tia_space.Block(ROOT / "signoff/tia.limits.toml", ROOT / "tests/cases/tables", known=["a.json"])
    assert optimise.space_digest(other) == digest
    monkeypatch.setattr(tia_space, "GM_ID", (4.0, 27.0))
    assert optimise.space_digest(BLOCK) != digest
    monkeypatch.undo()
    monkeypatch.setitem(tia_space.ALLOWANCE, "rin", 12.0)
    assert optimise.space_digest(BLOCK) != digest
    monkeypatch.undo()

    # RS-7: what maps the parameters to sizes counts too
    from nipsizer import kit, mismatch

    for owner, name, value in ((tia_space, "REACH", {}), (optimise, "RING_UM", 3.4), (kit, "models_digest", lambda: "0")):
        monkeypatch.setattr(owner, name, value)
        assert optimise.space_digest(BLOCK) != digest, name
        monkeypatch.undo()
    monkeypatch.setitem(mismatch.PELGROM_PCT_UM, "rhigh", 5.0)
    assert optimise.space_digest(BLOCK) != digest


def test_tia_block_leaves_its_tables_behind_when_pickled():
    import pickle

    block = tia_space.Block(ROOT / "signoff/tia.limits.toml", ROOT / "build/tables")
    block._loaded = {"space": "tables"}
    copied = pickle.loads(pickle.dumps(block))
    assert copied._loaded is None and block._loaded == {"space": "tables"}
    assert optimise.space_digest(copied) == optimise.space_digest(block)


def test_row_sweeping_two_conditions_is_refused_before_any_run(tmp_path):
    text = (ROOT / optimise.LIMITS).read_text()
    old = 'at = {cin = "0.2p"}'
    assert text.index(old) < text.index('name = "zt_flatness"')
    limits = tmp_path / "swept.limits.toml"
    limits.write_text(text.replace(old, 'at = {rsrc = ["1k", "100k"], cin = ["0.1p", "0.2p"]}', 1))
    folder = tmp_path / "search"
    done = subprocess.run([sys.executable, "-m", "nipsizer", "size", "tia", "--trials", "0", "--limits", str(limits),
                           "--folder", str(folder), "-o", str(tmp_path / "tia.json")], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 2, done.stderr
    [line] = done.stderr.splitlines()
    assert line == f"nipsizer: {limits}: row rin sweeps more than one condition"
    assert not folder.exists()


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
    trial, refused = optimise.finalists(study, BLOCK, spec.load(ROOT / optimise.CONFIG), tmp_path)
    assert trial.value == 310.0
    assert [(loser.value, missed) for loser, missed in refused] == [(300.0, ["phase_margin@rsrc=10meg"])]


class Bowl:
    """A stand-in block without ngspice: the area is a bowl whose least point lies outside the feasible region.

    A point is feasible inside a disc and above a line. Points with x above screen_above are screened, points with
    y below refuse_below are refused, and each evaluation leaves a file in its run folder, so that the calls can
    be counted across processes.
    """

    name = "bowl"

    def __init__(self, radius=1.0, screen_above=None, refuse_below=None):
        self.radius = radius
        self.screen_above = screen_above
        self.refuse_below = refuse_below

    def description(self):
        return {"space": {"x": [-2.0, 2.0], "y": [-2.0, 2.0]}, "radius": self.radius,
                "screen_above": self.screen_above, "refuse_below": self.refuse_below}

    def propose(self, trial):
        x = trial.suggest_float("x", -2.0, 2.0)
        y = trial.suggest_float("y", -2.0, 2.0)
        if self.refuse_below is not None and y < self.refuse_below:
            raise NipsizerError(f"y {y:.3f} is below {self.refuse_below}")
        return {"x": x, "y": y}

    def screen(self, data):
        if self.screen_above is not None and data["x"] > self.screen_above:
            return {"reach": data["x"] - self.screen_above}
        return None

    def evaluate(self, data, folder):
        # unequal run times, so that three workers finish out of order
        time.sleep(0.05 * abs(data["y"]))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "evaluated").write_text(json.dumps(data))
        x, y = data["x"], data["y"]
        violations = {"reach": x * x + y * y - self.radius ** 2, "slope": 0.5 - x - y}
        return optimise.Result((x - 1.0) ** 2 + (y - 1.0) ** 2 + 1.0, {"x": x, "y": y}, violations, True)

    def constraint_names(self):
        return ["reach", "slope"]

    def known_points(self):
        return [{"x": 0.0, "y": 0.0}]


class BrokenBowl(Bowl):
    def evaluate(self, data, folder):
        if data["x"] > 0:
            raise ValueError("broken evaluation")
        return super().evaluate(data, folder)


def trials_of(study):
    return [(trial.number, trial.state, trial.params, trial.value, trial.constraints, trial.user_attrs)
            for trial in study.trials]


def test_batches_repeat_on_one_and_three_workers(tmp_path):
    import optuna

    block = Bowl(screen_above=1.5, refuse_below=-1.5)
    one = optimise.search(block, 26, 5, 1, 6, folder=tmp_path / "one")
    three = optimise.search(block, 26, 5, 3, 6, folder=tmp_path / "three")
    assert len(one.trials) == len(three.trials) == 26
    for left, right in zip(trials_of(one), trials_of(three)):
        assert left == right

    # the runs end in a cut batch, go on past TPE's ten random trials, and hold every kind of outcome
    attributes = [trial.user_attrs for trial in one.trials]
    assert any("screened" in found for found in attributes) and any("refused" in found for found in attributes)
    assert any(trial.state == optuna.trial.TrialState.COMPLETE and trial.user_attrs["feasible"]
               for trial in one.trials)


def test_same_batch_size_repeats_and_another_may_differ(tmp_path):
    block = Bowl()
    four = [trials_of(optimise.search(block, 24, 5, 2, 4, folder=tmp_path / f"four_{index}")) for index in range(2)]
    six = trials_of(optimise.search(block, 24, 5, 2, 6, folder=tmp_path / "six"))
    assert four[0] == four[1]
    assert four[0] != six


def test_journal_of_another_space_is_refused(tmp_path):
    folder = tmp_path / "search"
    first, second = Bowl(), Bowl(radius=1.5)
    optimise.search(first, 3, 5, 1, 3, study_name="shared", folder=folder)
    path = folder / "shared.journal"
    before = {found: found.read_bytes() for found in folder.rglob("*") if found.is_file()}
    message = (f"{path}: study shared holds trials of search space {optimise.space_digest(first)}, not of this "
               f"search's {optimise.space_digest(second)}")
    for trials in (0, 3):
        with pytest.raises(NipsizerError) as caught:
            optimise.search(second, trials, 5, 1, 3, study_name="shared", folder=folder)
        assert str(caught.value) == message
    assert {found: found.read_bytes() for found in folder.rglob("*") if found.is_file()} == before

    # under their default names the two spaces keep apart
    assert optimise.default_study(first) != optimise.default_study(second)
    study = optimise.search(second, 3, 5, 1, 3, folder=folder)
    assert study.study_name == optimise.default_study(second) and len(study.trials) == 3
    assert (folder / f"{study.study_name}.journal").is_file()


def two_runs(folder):
    block = Bowl()
    optimise.search(block, 4, 1, 1, 2, folder=folder, command="first run")
    return optimise.search(block, 3, 2, 2, 3, folder=folder, command="second run")


def test_runs_record_their_own_seed_command_and_commit(tmp_path):
    study = two_runs(tmp_path / "search")
    commit = optimise.commit()
    assert study.user_attrs["runs"] == [
        {"seed": 1, "sampler": "tpe", "trials": 4, "batch": 2, "jobs": 1, "start": 0, "command": "first run",
         "commit": commit},
        {"seed": 2, "sampler": "tpe", "trials": 3, "batch": 3, "jobs": 2, "start": 4, "command": "second run",
         "commit": commit}]
    assert [trial.user_attrs["run"] for trial in study.trials] == [0, 0, 0, 0, 1, 1, 1]
    assert study.user_attrs["digest"] == optimise.space_digest(Bowl())

    # the known point goes into a study without trials only
    assert [trial.params for trial in study.trials].count({"x": 0.0, "y": 0.0}) == 1
    assert study.trials[0].params == {"x": 0.0, "y": 0.0}


def test_known_points_can_be_left_out(tmp_path):
    study = optimise.search(Bowl(), 3, 1, 1, 3, folder=tmp_path, enqueue=False)
    assert {"x": 0.0, "y": 0.0} not in [trial.params for trial in study.trials]


def test_winner_names_the_run_that_made_it(tmp_path):
    study = two_runs(tmp_path / "search")
    commit = optimise.commit()
    early = optimise.winner_point(study, study.trials[1], "pick")["made_by"]
    late = optimise.winner_point(study, study.trials[5], "pick")["made_by"]
    assert early.startswith(f"trial 1 of study {study.study_name} (7 trials), made by run 1 of 2, 4 trials from trial "
                            f"0 of optuna TPE with seed 1 in batches of 2 on 1 worker, run by 'first run' from commit "
                            f"{commit} and picked by 'pick'. ")
    assert late.startswith(f"trial 5 of study {study.study_name} (7 trials), made by run 2 of 2, 3 trials from trial "
                           f"4 of optuna TPE with seed 2 in batches of 3 on 2 workers, run by 'second run' from commit "
                           f"{commit} and picked by 'pick'. ")


def test_screened_trials_are_not_evaluated(tmp_path):
    import optuna

    study = optimise.search(Bowl(screen_above=0.0), 12, 5, 2, 4, folder=tmp_path)
    screened = [trial for trial in study.trials if "screened" in trial.user_attrs]
    evaluated = sorted(path.parent.name for path in (tmp_path / "trials").glob("*/evaluated"))
    assert screened and len(screened) < 12
    assert evaluated == [f"trial_{trial.number:05d}" for trial in study.trials if trial not in screened]
    for trial in screened:
        miss = trial.params["x"]
        assert trial.state == optuna.trial.TrialState.PRUNED
        assert trial.user_attrs["screened"] == {"reach": miss}
        # a screened trial ranks behind every simulated one, whose constraints lie at 1 or below
        assert trial.constraints == {"reach": 1 + miss / (1 + miss), "slope": 1.0}
    simulated = [trial for trial in study.trials if trial not in screened]
    assert max(sum(trial.constraints.values()) for trial in simulated) < \
        min(sum(trial.constraints.values()) for trial in screened)


def test_refused_proposal_is_pruned_with_every_constraint_missed(tmp_path):
    import optuna

    study = optimise.search(Bowl(refuse_below=0.0), 8, 5, 1, 4, folder=tmp_path)
    refused = [trial for trial in study.trials if "refused" in trial.user_attrs]
    assert refused and len(refused) < 8
    for trial in refused:
        assert trial.state == optuna.trial.TrialState.PRUNED
        assert trial.constraints == {"reach": 1.0, "slope": 1.0}
        assert trial.user_attrs["refused"] == f"y {trial.params['y']:.3f} is below 0.0"
        assert not (tmp_path / "trials" / f"trial_{trial.number:05d}").exists()


def test_broken_evaluation_fails_its_batch(tmp_path):
    import optuna

    with pytest.raises(ValueError, match="broken evaluation"):
        optimise.search(BrokenBowl(), 12, 5, 2, 4, folder=tmp_path)
    study = optuna.load_study(study_name=optimise.default_study(BrokenBowl()),
                              storage=optimise.storage_for(None, tmp_path, optimise.default_study(BrokenBowl())))
    states = [trial.state for trial in study.trials]
    assert optuna.trial.TrialState.RUNNING not in states
    assert states[-4:] == [optuna.trial.TrialState.FAIL] * 4


# a layout whose trunks find no room

@pytest.mark.parametrize("count, width", [(1, 20.38), (2, 21.38)])
def test_unplaced_trunks_count_as_columns(monkeypatch, tmp_path, count, width):
    nets = ", ".join(["g2", "x", "vdd"][:count])
    stdout = f"ERROR: RuntimeError: no room for a trunk of {nets} ({count} of 13 nets)\n  nipsizer/layout/tia.py:221\n"
    monkeypatch.setattr(layout, "draw", lambda *args: subprocess.CompletedProcess([], 1, stdout))
    assert optimise.layout_width(tmp_path / "point.json", tmp_path) == pytest.approx(width)


@pytest.mark.parametrize("stdout", ["ERROR: RuntimeError: no room for a trunk of g2\n",
                                    "ERROR: RuntimeError: the PCell of m2 has 3 contacts\n", ""])
def test_other_layout_failures_give_no_width(monkeypatch, tmp_path, stdout):
    monkeypatch.setattr(layout, "draw", lambda *args: subprocess.CompletedProcess([], 1, stdout))
    assert optimise.layout_width(tmp_path / "point.json", tmp_path) is None


@needs_klayout
def test_crowded_point_names_every_trunk_without_room(tmp_path):
    assert optimise.layout_width(ROOT / "tests/cases/tia_crowded.json", tmp_path) == pytest.approx(21.38)
