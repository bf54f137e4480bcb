import json
import math

import optuna
import pytest

from conftest import ROOT
from nipsizer import NipsizerError, design, kit, netlist, optimise
from nipsizer.generators import tia_space
from test_hand_prediction import tables_of_every_corner

SIGNED_OFF = json.loads((ROOT / "designs/tia.json").read_text())
HAND = json.loads((ROOT / "designs/tia_hand.json").read_text())


@pytest.fixture(scope="module")
def block():
    tables_of_every_corner()
    return tia_space.Block(ROOT / "signoff/tia.limits.toml", ROOT / "build/tables")


def back(block, params):
    return block.propose(optuna.trial.FixedTrial(params))


def proposals(block, count, seed=3):
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=seed))
    found = []
    while len(found) < count:
        trial = study.ask()
        try:
            found.append(block.propose(trial))
        except NipsizerError:
            pass
        study.tell(trial, 1.0)
    return found


# currents from the mirror counts

def test_currents_of_the_signed_off_point():
    # 3 uA into m8, four m8 fingers in m1, four and seven m10 fingers in m7 and m12
    flowing = tia_space.currents(SIGNED_OFF["options"], 3e-6, {"m8": 1, "m1": 4, "m10": 1, "m7": 4, "m12": 7})
    assert flowing["m1"] == pytest.approx(12e-6) and flowing["m2"] == pytest.approx(12e-6)
    assert flowing["m3"] == pytest.approx(6e-6) and flowing["m5"] == pytest.approx(6e-6)
    assert flowing["m11"] == pytest.approx(21e-6)
    assert flowing["m15"] == flowing["m16"] == flowing["m10"] == pytest.approx(3e-6)


def test_copy_current_follows_its_reference_count():
    one = tia_space.currents(SIGNED_OFF["options"], 3e-6, {"m8": 2, "m1": 4, "m10": 1, "m7": 4, "m12": 7})
    assert one["m1"] == pytest.approx(6e-6)
    other = tia_space.currents(SIGNED_OFF["options"], 3e-6, {"m8": 1, "m1": 4, "m10": 2, "m7": 4, "m12": 7})
    assert other["m7"] == pytest.approx(6e-6) and other["m12"] == pytest.approx(10.5e-6)


# the design points in the space

def test_signed_off_point_maps_into_the_space_and_back(block):
    params, differences = block.loaded()["space"].params(SIGNED_OFF)
    assert differences == []
    point = back(block, params)
    assert point == {key: SIGNED_OFF[key] for key in point}


def test_hand_point_maps_to_its_snapped_point(block):
    params, differences = block.loaded()["space"].params(HAND)

    # m1's 4.1 um fingers and m13's 4 um length cannot be drawn from m8's and m10's unit fingers
    assert differences == ["m5 takes 4 fingers for 3",
                           "m1 becomes 6 fingers of m8's 2.75/4 um for 4 of 4.1/4 um",
                           "m13 becomes 4 fingers of m10's 9.9/3 um for 4 of 9.8/4 um"]
    point = back(block, params)
    changed = sorted(name for name, device in point["transistors"].items() if device != HAND["transistors"][name])

    # the rows of m8, m1 and m9 and of m10, m7 and m13 are then cut to fit the cell, which moves m1's current
    # and so m2's width
    assert changed == ["m1", "m13", "m2", "m5", "m6"]
    assert point["transistors"]["m1"]["ng"] < 6 and point["transistors"]["m13"]["ng"] < 4


def test_a_length_off_the_space_is_refused(block):
    data = json.loads(json.dumps(SIGNED_OFF))
    data["transistors"]["m2"]["l"] = 0.21
    with pytest.raises(NipsizerError, match="length 0.21 um of m2 is not among"):
        block.loaded()["space"].params(data)


def test_gm_id_gives_the_width_at_the_current(block):
    space = block.loaded()["space"]
    finger = space.finger("nmos", 2.0, 15.0, 4, 12e-6, kit.FINGER_MIN_UM)
    assert space.gm_id("nmos", 2.0, finger, 4, 12e-6) == pytest.approx(15.0, rel=0.01)

    # a higher gm/ID at the same current needs a wider device
    assert space.finger("nmos", 2.0, 20.0, 4, 12e-6, kit.FINGER_MIN_UM) > finger


# every proposal can be drawn

def test_proposals_follow_the_layout_rules(block):
    for data in proposals(block, 25):
        point = design.Design(data, "<proposal>")
        for leader in tia_space.CENTROIDS:
            assert point.transistors[leader].ng % 2 == 0
        for copy, reference in tia_space.COPIES.items():
            if copy in point.transistors:
                assert point.transistors[copy].l == point.transistors[reference].l
                assert point.transistors[copy].finger == pytest.approx(point.transistors[reference].finger)
        for leader, floor in tia_space.TRACKED_FINGER_UM.items():
            assert point.transistors[leader].finger >= floor - 1e-9
        for members in tia_space.GROUPS.values():
            assert len({(point.transistors[name].w, point.transistors[name].l) for name in members}) == 1
        assert optimise.estimated_width(point) <= optimise.WIDTH_ROOM_UM + optimise.ROW_EXTRA_UM + 1e-9
        netlist.write(point, "test")


def test_proposals_are_drawn(block, tmp_path):
    from nipsizer import layout

    for index, data in enumerate(proposals(block, 2, seed=11)):
        path = tmp_path / f"point_{index}.json"
        path.write_text(json.dumps(data))
        done = layout.draw(path, tmp_path / f"cell_{index}.gds")
        assert done.returncode == 0, done.stdout[-2000:]


# the screen

def bound(name):
    return next(item for item in optimise.bounds(optimise.spec.load(ROOT / "signoff/tia.limits.toml"),
                                                 tia_space.ALLOWANCE) if item.name == name)


@pytest.mark.parametrize("factor, screened", [(1.001, True), (0.999, False)])
def test_upper_bound_just_past_the_band(factor, screened):
    rin = bound("rin")
    value = rin.high * tia_space.SCREEN_BANDS["rin"] * factor
    assert tia_space.beyond_band(rin, value) is screened


@pytest.mark.parametrize("factor, screened", [(0.999, True), (1.001, False)])
def test_lower_bound_just_past_the_band(factor, screened):
    margin = bound("phase_margin@rsrc=10meg")
    value = margin.low / tia_space.SCREEN_BANDS["phase_margin"] * factor
    assert tia_space.beyond_band(margin, value) is screened


def test_no_prediction_is_screened():
    assert tia_space.beyond_band(bound("rin"), math.nan)


def test_signed_off_point_is_not_screened(block):
    assert block.screen(SIGNED_OFF) is None


def test_hand_point_is_screened_by_its_saturation_margin(block):
    # the hand point keeps about 10 mV of saturation margin at ss_cold (studies/hand_prediction)
    violations = block.screen(HAND)
    assert violations is not None and violations["sat_margin"] > 0
    assert all(violations[name] <= 0 for name in violations if name != "sat_margin")


def test_screen_takes_the_worst_corner(block):
    predicted = block.predictions(HAND)
    margins = {corner: figures["sat_margin_mv"] for corner, figures in predicted.items()}
    worst = min(margins, key=margins.get)
    expected = bound("sat_margin").violation(margins[worst])
    assert block.screen(HAND)["sat_margin"] == pytest.approx(expected)


# zt with R's mismatch

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, missed", [(0.001, True), (-0.001, False)])
def test_zt_with_mismatch_just_past_the_row(block, sign, margin, missed):
    from nipsizer import mismatch

    point = design.Design(SIGNED_OFF, "<point>")
    r = point.resistors["r"]
    three_sigma = 3 * mismatch.resistor_sigma_pct(r.type, r.w, r.l, r.segments)
    zt = next(item for item in block.bounds() if item.name == "zt_error")
    nominal = sign * (tia_space.ZT_MATCH["max"] - three_sigma + margin)
    assert (zt.violation(tia_space.zt_with_mismatch(point, nominal)) > 0) is missed


def test_narrow_r_leaves_less_room_for_the_nominal_error():
    wide = json.loads(json.dumps(SIGNED_OFF))
    narrow = json.loads(json.dumps(SIGNED_OFF))
    narrow["resistors"]["r"]["w"] = 0.5
    values = [tia_space.zt_with_mismatch(design.Design(data, "<point>"), 1.0) for data in (wide, narrow)]
    assert values[1] > values[0] > 1.0


def clamped(data):
    """True when a group's finger sits at its track floor or at 10 um, where the gm/ID does not set it."""
    point = design.Design(data, "<proposal>")
    for group in tia_space.groups(point.options):
        finger = point.transistors[group.leader].finger
        floor = max(tia_space.TRACKED_FINGER_UM.get(group.leader, kit.FINGER_MIN_UM), kit.FINGER_MIN_UM)
        if abs(finger - floor) < 1e-9 or abs(finger - kit.FINGER_MAX_UM) < 1e-9:
            return True
    return False


def test_points_near_the_signed_off_one_map_into_the_space_and_back(block):
    # RS-3: the finger's fixed point could swing and stop short; the gm/ID of every group is lowered by up to 15 %,
    # because m2 already sits near the top of its branch
    import random

    space = block.loaded()["space"]
    params, _ = space.params(SIGNED_OFF)
    rng = random.Random(17)
    free = []
    for _ in range(12):
        moved = {name: value * rng.uniform(0.85, 1.0) if name.endswith("_gm_id") else value
                 for name, value in params.items()}
        data = back(block, moved)
        if not clamped(data):
            free.append(data)
    assert len(free) >= 6
    for data in free:
        params, differences = space.params(data)
        assert differences == []
        assert back(block, params) == data


def test_clamped_proposals_map_into_the_space_and_back(block):
    # a finger held at its floor or at 10 um maps to the gm/ID at which it carries its current, which can lie
    # outside the sampled range; a trial given it, as an enqueued one is, gives the point back
    space = block.loaded()["space"]
    for data in [data for data in proposals(block, 60, seed=5) if clamped(data)]:
        params, _ = space.params(data)
        assert back(block, params) == data


@pytest.mark.parametrize("device_type, length, gm_id, count, current", [
    ("nmos", 0.13, 27.4, 15, 5e-6),     # RS-3: m16 of a random proposal, where the fixed point swung
    ("nmos", 0.15, 8.0, 15, 60e-6), ("pmos", 0.13, 16.0, 3, 6e-6), ("nmos", 2.0, 16.0, 3, 6e-6),
    ("pmos", 2.0, 8.0, 15, 60e-6)])
def test_finger_carries_its_current(block, device_type, length, gm_id, count, current):
    space = block.loaded()["space"]
    table = space.tables[device_type]
    if True:
        finger = space.finger(device_type, length, gm_id, count, current, kit.FINGER_MIN_UM)
        if kit.FINGER_MIN_UM < finger < kit.FINGER_MAX_UM:
            carried = count * finger * table.lookup("id_w", length, tia_space.SIZING_VDS, finger, gm_id=gm_id)
            # the 10 nm grid of the finger is the only error left
            assert carried == pytest.approx(current, rel=kit.FINGER_STEP_UM / finger)
