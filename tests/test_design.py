import json

import pytest

from conftest import ROOT
from nipsizer import NipsizerError, design

POINT = ROOT / "designs/tia_hand.json"


def edited(tmp_path, change):
    data = json.loads(POINT.read_text())
    change(data)
    path = tmp_path / "point.json"
    path.write_text(json.dumps(data))
    return path


def test_committed_point_loads():
    point = design.load(POINT)
    assert point.cell == "tia"
    assert set(point.transistors) == set(point.needed())


def test_missing_field_fails(tmp_path):
    path = edited(tmp_path, lambda data: data.pop("ibias_ua"))
    with pytest.raises(NipsizerError, match="field ibias_ua is missing"):
        design.load(path)


def finger(width):
    def change(data):
        data["transistors"]["m1"].update(w=width, ng=1)
    return change


def test_finger_below_minimum_fails(tmp_path):
    with pytest.raises(NipsizerError, match=r"transistor m1: finger width 0\.29 um lies outside"):
        design.load(edited(tmp_path, finger(0.29)))


def test_finger_off_grid_fails(tmp_path):
    with pytest.raises(NipsizerError, match=r"transistor m1: finger width 0\.305 um is not a multiple of 10 nm"):
        design.load(edited(tmp_path, finger(0.305)))


def test_unknown_kit_fails(tmp_path):
    path = edited(tmp_path, lambda data: data.update(kit="nokit"))
    with pytest.raises(NipsizerError, match="kit 'nokit' is not supported"):
        design.load(path)


def device(table, name, **values):
    def change(data):
        data[table][name].update(values)
    return change


def top(**values):
    def change(data):
        data.update(values)
    return change


def option(name, value):
    def change(data):
        data["options"][name] = value
    return change


@pytest.mark.parametrize("change", [
    finger(0.3),
    finger(10.0),
    device("transistors", "m1", l=0.13),
    device("transistors", "m1", l=10.0),
    device("transistors", "m1", w=3.3, ng=1),
    device("transistors", "m1", type="pmos"),
    top(vref=0.3),
    top(vref=0.5),
    top(ibias_ua=1.0),
    top(ibias_ua=8.0),
    device("resistors", "r", segments=1),
    device("resistors", "r", w=0.5, l=0.5),
    device("resistors", "r", type="rhigh"),
    device("capacitors", "cc", w=7.0, l=7.0),
])
def test_just_inside_loads(tmp_path, change):
    design.load(edited(tmp_path, change))


@pytest.mark.parametrize("change, message", [
    (finger(10.01), r"transistor m1: finger width 10\.01 um lies outside 0\.3 to 10"),
    (device("transistors", "m1", l=0.12), r"transistor m1: l of 0\.12 um lies outside 0\.13 to 10 um"),
    (device("transistors", "m1", l=10.01), r"transistor m1: l of 10\.01 um lies outside 0\.13 to 10 um"),
    (device("transistors", "m1", w=3.3, ng=0), "transistor m1: ng must be 1 or more"),
    (device("transistors", "m1", type="nfet"), "transistor m1: type 'nfet' is neither nmos nor pmos"),
    (top(vref=0.29), r"vref 0\.29 V lies outside 0\.3 to 0\.5 V"),
    (top(vref=0.51), r"vref 0\.51 V lies outside 0\.3 to 0\.5 V"),
    (top(ibias_ua=0.99), r"ibias_ua 0\.99 uA lies outside 1 to 8 uA"),
    (top(ibias_ua=8.01), r"ibias_ua 8\.01 uA lies outside 1 to 8 uA"),
    (device("resistors", "r", segments=0), "resistor r: segments must be 1 or more"),
    (device("resistors", "r", w=0.49), r"resistor r: w of 0\.49 um is under 0\.5 um"),
    (device("resistors", "rz", l=0.49), r"resistor rz: l of 0\.49 um is under 0\.5 um"),
    (device("resistors", "r", type="rsil"), "resistor r: type 'rsil' is neither rppd nor rhigh"),
    (device("capacitors", "cc", w=6.99), r"capacitor cc: w of 6\.99 um is under 7 um"),
    (device("capacitors", "cc", l=6.99), r"capacitor cc: l of 6\.99 um is under 7 um"),
    (device("capacitors", "cc", type="mim"), "capacitor cc: type 'mim' is not cmim"),
    (option("bleed", "maybe"), "option bleed is 'maybe', not one of off, on"),
    (option("trim", "on"), "unknown option trim"),
])
def test_just_outside_fails(tmp_path, change, message):
    with pytest.raises(NipsizerError, match=message):
        design.load(edited(tmp_path, change))


@pytest.mark.parametrize("text", ["[]", '"tia"', "3"])
def test_json_that_is_not_an_object_fails(tmp_path, text):
    path = tmp_path / "point.json"
    path.write_text(text)
    with pytest.raises(NipsizerError, match="point.json: a design point is a JSON object"):
        design.load(path)
