import math

import pytest

from conftest import ROOT
from nipsizer import NipsizerError, design, mismatch, spec
from studies import common
from studies.resistor_mismatch import run as study

# the area law understates rppd at 0.5 um by up to 24 %, as the study's README says
STUDY_BAND = {"rppd": 0.25, "rhigh": 0.20}

# a sample standard deviation of 40 samples scatters by 11 % (one sigma), and a slip of a factor of 2 must fail
SAMPLE_BAND = 0.30
SAMPLE_SEEDS = range(1, 41)


def zt_limit():
    return spec.load(ROOT / common.CONFIG).bound("zt_match", "max")


def test_coefficients_reproduce_the_study_points():
    points = study.read_points()
    assert {chain.kind for chain, _ in points} == set(study.KINDS)
    assert len(points) == len(study.geometries())
    for chain, sigma in points:
        fitted = mismatch.resistor_sigma_pct(chain.kind, chain.w, chain.l, chain.segments)
        assert abs(fitted / sigma - 1) <= STUDY_BAND[chain.kind], chain.label()


def test_coefficients_are_the_fit_of_the_study_points():
    points = study.read_points()
    for kind in study.KINDS:
        coefficient = study.fit([(chain.area, sigma) for chain, sigma in points if chain.kind == kind])
        assert mismatch.PELGROM_PCT_UM[kind] == pytest.approx(coefficient, rel=study.ROUNDING)


def test_load_resistor_in_40_samples(tmp_path):
    resistor = design.load(ROOT / "designs/tia.json").resistors["r"]
    chain = study.Geometry(resistor.type, resistor.w, resistor.l, resistor.segments)
    assert chain == study.Geometry("rhigh", 2.0, 8.92, 5)
    corner = study.row_corners()["tt"]

    found = study.measure(corner, [chain], SAMPLE_SEEDS, tmp_path)
    values = found["samples"][0]
    assert len(values) == 40 and len(set(values)) == 40
    sigma = study.sigma_pct(values)
    expected = mismatch.resistor_sigma_pct(chain.kind, chain.w, chain.l, chain.segments)
    assert abs(sigma / expected - 1) <= SAMPLE_BAND, f"{sigma:.3f} % in 40 samples against {expected:.3f} %"

    # the samples scatter about the mm_ok=0 copy that the ac bench measures Zt against
    mean = sum(values) / len(values)
    assert abs(mean / found["copy"][0] - 1) * 100 < 3 * sigma / math.sqrt(len(values))

    # the kit's draws have a mean of 1, which puts the copy above the plain library's value
    assert found["copy"][0] > found["plain"][0] * 1.001


def test_samples_repeat_with_their_seeds(tmp_path):
    chain = study.Geometry("rhigh", 1.0, 5.0, 2)
    corner = study.row_corners()["ss_hot"]
    first = study.measure(corner, [chain], [3, 4], tmp_path / "first")
    second = study.measure(corner, [chain], [4, 3], tmp_path / "second", workers=1)
    assert first["samples"][0] == list(reversed(second["samples"][0]))
    assert first["samples"][0][0] != first["samples"][0][1]


@pytest.mark.parametrize("error", [-0.5, 0.5])
def test_zt_bound_just_inside_the_limit_passes(error):
    assert mismatch.zt_bound_pct(error, 2.49 / 3) == pytest.approx(2.99)
    assert mismatch.zt_bound_pct(error, 2.49 / 3) <= zt_limit()


@pytest.mark.parametrize("error", [-0.5, 0.5])
def test_zt_bound_just_past_the_limit_fails(error):
    assert mismatch.zt_bound_pct(error, 2.51 / 3) == pytest.approx(3.01)
    assert mismatch.zt_bound_pct(error, 2.51 / 3) > zt_limit()


def test_zt_limit_is_the_rows_bound():
    assert zt_limit() == 3.0
    assert spec.load(ROOT / common.CONFIG).bound("zt_match", "min") == -zt_limit()


def test_load_resistor_bound():
    sigma = mismatch.resistor_sigma_pct("rhigh", 2.0, 8.92, 5)
    assert sigma == pytest.approx(5.14 / math.sqrt(89.2))
    assert mismatch.zt_bound_pct(1.0, sigma) == pytest.approx(1.0 + 3 * sigma)


def test_narrower_and_fewer_segments_give_more_spread():
    assert mismatch.resistor_sigma_pct("rhigh", 1.0, 8.92, 5) == pytest.approx(
        math.sqrt(2) * mismatch.resistor_sigma_pct("rhigh", 2.0, 8.92, 5))
    assert mismatch.resistor_sigma_pct("rppd", 2.0, 10.0, 1) > mismatch.resistor_sigma_pct("rppd", 2.0, 10.0, 4)


def test_unknown_kind_is_refused():
    with pytest.raises(NipsizerError, match="'noresistor' has no fitted mismatch"):
        mismatch.resistor_sigma_pct("noresistor", 2.0, 8.92, 5)


@pytest.mark.parametrize("w, l, segments, message", [
    (None, 8.92, 5, "w_um must be a finite number"),
    (math.nan, 8.92, 5, "w_um must be a finite number"),
    (2.0, math.inf, 5, "l_um must be a finite number"),
    ("2", 8.92, 5, "w_um must be a finite number"),
    (0.0, 8.92, 5, "w_um must be positive"),
    (2.0, -8.92, 5, "l_um must be positive"),
    (2.0, 8.92, None, "segments must be a whole number"),
    (2.0, 8.92, 0, "segments must be a whole number"),
    (2.0, 8.92, 2.5, "segments must be a whole number"),
    (2.0, 8.92, True, "segments must be a whole number"),
])
def test_sigma_inputs_refused(w, l, segments, message):
    with pytest.raises(NipsizerError, match=message):
        mismatch.resistor_sigma_pct("rhigh", w, l, segments)


@pytest.mark.parametrize("error, sigma, message", [
    (None, 0.5, "zt_error_pct must be a finite number"),
    (math.nan, 0.5, "zt_error_pct must be a finite number"),
    (1.0, math.inf, "sigma_pct must be a finite number"),
    (1.0, None, "sigma_pct must be a finite number"),
    (1.0, -0.1, "sigma_pct must not be negative"),
])
def test_bound_inputs_refused(error, sigma, message):
    with pytest.raises(NipsizerError, match=message):
        mismatch.zt_bound_pct(error, sigma)


@pytest.mark.parametrize("values", [{"a": -3.0, "b": 2.0, "c": 0.5}, {"c": 0.5, "b": 2.0, "a": -3.0}])
def test_worst_takes_the_largest_magnitude_in_either_order(values):
    assert study.worst(values) == ("a", -3.0)


@pytest.mark.parametrize("values", [{"a": 2.5, "b": -1.0}, {"b": -1.0, "a": 2.5}])
def test_worst_of_a_positive_residual_in_either_order(values):
    assert study.worst(values) == ("a", 2.5)


@pytest.mark.parametrize("values, message", [({}, "no value"), ({"a": 1.0, "b": math.nan}, "b is not a finite")])
def test_worst_refuses(values, message):
    with pytest.raises(NipsizerError, match=message):
        study.worst(values)


def test_fit_of_exact_area_law_points():
    points = [(area, 5.0 / math.sqrt(area)) for area in (1.0, 8.0, 89.2, 640.0)]
    assert study.fit(points) == pytest.approx(5.0)
    assert study.fit(list(reversed(points))) == pytest.approx(5.0)
    assert study.residual_pct(5.0, 89.2, 5.0 / math.sqrt(89.2)) == pytest.approx(0.0)


@pytest.mark.parametrize("points", [[], [(4.0, math.nan)], [(0.0, 1.0)], [(4.0, -1.0)]])
def test_fit_refuses(points):
    with pytest.raises(NipsizerError):
        study.fit(points)


def test_sigma_of_samples():
    assert study.sigma_pct([99.0, 101.0]) == pytest.approx(math.sqrt(2))
    for values in ([100.0], [100.0, math.nan], [-1.0, -2.0]):
        with pytest.raises(NipsizerError):
            study.sigma_pct(values)


def test_chain_written_as_the_cell_netlist_writes_r():
    resistor = design.load(ROOT / "designs/tia.json").resistors["r"]
    text = study.chains_netlist([study.Geometry(resistor.type, resistor.w, resistor.l, resistor.segments)])
    written = [line.split() for line in text.splitlines() if line.startswith("xc0_")]
    cell = [line.split() for line in (ROOT / "cells/tia.spice").read_text().splitlines() if line.startswith("xr_")]
    assert len(written) == len(cell) == 5
    assert [words[4:] for words in written] == [words[4:] for words in cell] == [["rhigh", "w=2u", "l=8.92u"]] * 5
    assert written[-1][:4] == ["xc0_4", "c0_4", "0", "0"]
    assert "vc0 c0 0 dc 0.5" in text
    assert study.chains_netlist([study.Geometry("rhigh", 2.0, 8.92, 5)], copy=True).count(" mm_ok=0") == 5


def test_chain_under_the_kit_minimum_is_refused():
    with pytest.raises(NipsizerError, match="chain 0: .* under 0.5 um"):
        study.chains_netlist([study.Geometry("rppd", 0.4, 5.0, 1)])


def test_header_as_the_sign_off_writes_it():
    corners = study.row_corners()
    assert list(corners) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    text = study.header(corners["ss_hot"], 7)
    assert "cornerRES.lib res_wcs_mismatch" in text and ".option seed=7" in text and ".temp 125" in text
    plain = study.header(corners["ff_cold"], sampled=False)
    assert plain.endswith("cornerRES.lib res_bcs\n.temp -40")


def test_row_without_samples_is_refused():
    with pytest.raises(NipsizerError, match="no single row zt_match with samples"):
        study.row_corners(ROOT / "signoff/tia.limits.toml")


GOOD = "vc0#branch = -3.0e-06\nvc1#branch = -1.0e-06\n"


def test_resistances_from_branch_currents():
    chains = [study.Geometry("rhigh", 2.0, 8.92, 1), study.Geometry("rppd", 1.0, 10.0, 2)]
    assert study.resistances(GOOD, chains) == [pytest.approx(0.1 / 3e-6), pytest.approx(0.2 / 1e-6)]


@pytest.mark.parametrize("text, message", [
    ("vc0#branch = -3.0e-06\n", "no current of vc1"),
    ("vc0#branch = -3.0e-06\nvc1#branch = 1.0e-06\n", "not a finite current"),
    ("vc0#branch = -3.0e-06\nvc1#branch = nan\n", "not a finite current"),
    ("vc0#branch = -3.0e-06\nvc1#branch = many\n", "not a number"),
    (GOOD + "Error: unknown subckt\n", "ngspice reported an error"),
])
def test_resistances_refused(text, message):
    chains = [study.Geometry("rhigh", 2.0, 8.92, 1), study.Geometry("rppd", 1.0, 10.0, 2)]
    with pytest.raises(NipsizerError, match=message):
        study.resistances(text, chains)


def test_points_of_a_garbled_results_file(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text("kind w_um l_um segments sigma_pct\nrhigh 2 8.92 five 0.5\n")
    with pytest.raises(NipsizerError, match="unreadable chain line"):
        study.read_points(path)
    path.write_text("nothing here\n")
    with pytest.raises(NipsizerError, match="0 tables of chains"):
        study.read_points(path)
    with pytest.raises(NipsizerError, match="no such file"):
        study.read_points(tmp_path / "missing.txt")
