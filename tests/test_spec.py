import tomllib

import pytest

from conftest import CASES, ROOT
from nipsizer import NipsizerError, kit, spec

LIMITS = ROOT / "signoff/tia.limits.toml"


def test_one_header_per_corner():
    models = kit.models_folder()
    limits = spec.load(LIMITS)
    entries = tomllib.loads(LIMITS.read_text())["corner"]
    assert list(limits.corners) == [entry["name"] for entry in entries]
    for entry in entries:
        lines = spec.header(spec.corner(limits, entry["name"])).splitlines()
        assert lines == [
            f".lib {models}/cornerMOSlv.lib mos_{entry['process']}",
            f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}",
            f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
            f".temp {entry['temp']:g}",
            f".param vdd={entry['vdd']:g}",
        ]


def test_ss_hot_header():
    header = spec.header(spec.corner(spec.load(LIMITS), "ss_hot"))
    assert "cornerMOSlv.lib mos_ss\n" in header
    assert "cornerRES.lib res_wcs\n" in header
    assert "cornerCAP.lib cap_wcs\n" in header
    assert ".temp 125\n" in header
    assert ".param vdd=1.08\n" in header


def test_spec_rows_are_read():
    rows = {row["name"]: row for row in spec.load(LIMITS).specs}
    assert rows["supply_current"]["figure"] == "op.idd_ua"


@pytest.mark.parametrize("case, message", [
    ("bad_toml", "not valid TOML"),
    ("no_vdd", "corner tt: field vdd is missing"),
    ("no_temp", "corner tt: field temp is missing"),
    ("unknown_process", "corner slow: process 'sss' is not one of"),
    ("bad_res", "corner ss_hot: res 'high' is not one of typ, bcs, wcs"),
    ("nokit", "kit 'nokit' is not supported"),
])
def test_garbled_limits_fail(case, message):
    with pytest.raises(NipsizerError, match=message):
        spec.load(CASES / f"{case}.limits.toml")


def test_unknown_corner_fails():
    with pytest.raises(NipsizerError, match="no corner tt_hot"):
        spec.corner(spec.load(LIMITS), "tt_hot")


def test_configuration_adds_its_corners_to_the_limits():
    limits = spec.load(ROOT / "signoff/tia.limits.toml")
    configuration = spec.load(ROOT / "signoff/tia.toml")
    assert list(configuration.corners)[:len(limits.corners)] == list(limits.corners)
    assert "ff_hot_low_vdd" in configuration.corners and "ff_hot_low_vdd" not in limits.corners
    assert [row["name"] for row in configuration.specs][:len(limits.specs)] == [row["name"] for row in limits.specs]


def test_committed_mismatch_rows_are_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    command = "nipsizer mismatch-rows --limits signoff/tia.limits.toml -o signoff/parts/tia_mismatch.toml"
    expected = spec.mismatch_rows(spec.load("signoff/tia.limits.toml"), command)
    assert (ROOT / "signoff/parts/tia_mismatch.toml").read_text() == expected


def test_mismatch_rows_follow_the_corners(tmp_path):
    text = LIMITS.read_text().replace('name = "ff_hot"', 'name = "ff_warm"')
    (tmp_path / "other.limits.toml").write_text(text)
    rows = tomllib.loads(spec.mismatch_rows(spec.load(tmp_path / "other.limits.toml"), "test"))["spec"]
    assert [row["name"] for row in rows] == ["rin_mismatch", "saturation_mismatch", "zt_match"]
    for row in rows:
        assert row["corners"] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_warm"]
        assert row["samples"] == 40
        assert str(row["samples"]) in row["about"]


def test_configuration_rows_come_after_the_limits():
    names = [row["name"] for row in spec.load(ROOT / "signoff/tia.toml").specs]
    assert names.index("area") < names.index("rin_mismatch")


def test_include_of_a_missing_file_fails(tmp_path):
    (tmp_path / "config.toml").write_text(f'include = ["{LIMITS}", "{tmp_path}/absent.toml"]\n')
    with pytest.raises(NipsizerError, match="absent.toml: no such limits file"):
        spec.load(tmp_path / "config.toml")


def edited(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "edited.limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


RIN_AT = 'at = {cin = "0.2p"}'
RIN_NAME = 'name = "rin"\n'
OFFSET_SAMPLES = "samples = 40"


@pytest.mark.parametrize("old, new", [
    ("vdd = 1.2", "vdd = 0.001"),
    ('cap = "wcs"', 'cap = "bcs"'),
    ('res = "wcs"', 'res = "typ"'),
    (RIN_AT, 'at = {cin = ["0.2p", 1e-12], vdd = 1.2, temp = -40}'),
    (RIN_NAME, RIN_NAME + 'corners = ["tt", "ss_hot"]\n'),
    (OFFSET_SAMPLES, "samples = 2"),
])
def test_just_inside_passes(tmp_path, old, new):
    spec.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("vdd = 1.2", "vdd = 0", "corner tt: vdd must be positive"),
    ("vdd = 1.2", "vdd = -1.2", "corner tt: vdd must be positive"),
    ('name = "ss_cold"', 'name = "tt"', "corner tt is given twice"),
    ('cap = "wcs"', 'cap = "high"', "corner ss_cold: cap 'high' is not one of typ, bcs, wcs"),
    ('res = "wcs"', 'res = "nom"', "corner ss_cold: res 'nom' is not one of typ, bcs, wcs"),
    (RIN_AT, 'at = "cin=0.2p"', "spec rin: at must be a table"),
    (RIN_AT, "at = {cin = true}", "spec rin: at.cin must be a string, a number or a list of them"),
    (RIN_AT, "at = {cin = []}", "spec rin: at.cin must be"),
    (RIN_AT, 'at = {cin = ["0.2p", ["1p"]]}', "spec rin: at.cin must be"),
    (RIN_AT, "at = {cin = {value = 1}}", "spec rin: at.cin must be"),
    (RIN_AT, "at = {cin = nan}", "spec rin: at.cin must be"),
    (RIN_AT, 'at = {cin = ""}', "spec rin: at.cin must be"),
    (RIN_AT, 'at = {cin = " "}', "spec rin: at.cin must be"),
    (RIN_AT, 'at = {cin = "0.2p 1p"}', "spec rin: at.cin must be"),
    (RIN_AT, 'at = {cin = "rsrc=1k"}', "spec rin: at.cin must be"),
    (RIN_AT, 'at = {"1cin" = "0.2p"}', "spec rin: at.1cin must be"),
    (RIN_NAME, RIN_NAME + 'corners = ["tt", "tt_hot"]\n', "spec rin: corners names tt_hot, which is not a corner"),
    (RIN_NAME, RIN_NAME + 'corners = "tt"\n', "spec rin: corners must be a list of corner names"),
    (RIN_NAME, RIN_NAME + "corners = []\n", "spec rin: corners must be a list of corner names"),
    (OFFSET_SAMPLES, "samples = 1", "spec output_offset: samples must be a whole number of 2 or more"),
    (OFFSET_SAMPLES, "samples = 2.5", "spec output_offset: samples must be a whole number"),
    (OFFSET_SAMPLES, "samples = true", "spec output_offset: samples must be a whole number"),
])
def test_just_outside_fails(tmp_path, old, new, message):
    with pytest.raises(NipsizerError, match=message):
        spec.load(edited(tmp_path, old, new))


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(NipsizerError, match="missing.limits.toml: no such limits file"):
        spec.load(tmp_path / "missing.limits.toml")


def test_missing_included_file_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(f'include = "{tmp_path / "missing.limits.toml"}"\n')
    with pytest.raises(NipsizerError, match="missing.limits.toml: no such limits file"):
        spec.load(path)


def test_rin_mismatch_takes_the_rin_row(tmp_path):
    text = LIMITS.read_text().replace('max = 100\nunit = "Ohm"', 'max = 80\nunit = "Ohm"', 1)
    text = text.replace(RIN_AT, 'at = {cin = "0.3p"}', 1)
    (tmp_path / "other.limits.toml").write_text(text)
    rows = tomllib.loads(spec.mismatch_rows(spec.load(tmp_path / "other.limits.toml"), "test"))["spec"]
    rin = next(row for row in rows if row["name"] == "rin_mismatch")
    assert (rin["figure"], rin["max"], rin["unit"], rin["at"]) == ("ac.rin_max_ohm", 80, "Ohm", {"cin": "0.3p"})
    assert "min" not in rin


def test_mismatch_rows_without_a_rin_row_fail(tmp_path):
    text = LIMITS.read_text().replace('name = "rin"\n', 'name = "rin_other"\n', 1)
    (tmp_path / "other.limits.toml").write_text(text)
    with pytest.raises(NipsizerError, match="no single row rin for rin_mismatch"):
        spec.mismatch_rows(spec.load(tmp_path / "other.limits.toml"), "test")
