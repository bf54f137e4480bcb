import math
from pathlib import Path

import pytest

from conftest import CASES, ROOT, needs_ngspice
from nipsizer import NipsizerError, bench, hand, spec

LIMITS = spec.load(ROOT / "signoff/tia.limits.toml")


# thesis inputs of section 2.2

def test_pair_gain_of_the_thesis():
    assert hand.pair_gain_eq_2_2(240e-6, 830e3, 830e3) == pytest.approx(99.6, abs=0.05)


def test_ten_ohm_from_a_one_kilohm_buffer():
    # a buffer of 1 kOhm alone, so the second term of equation 2.1 is left out with ro2 unbounded
    assert hand.rin_eq_2_1(1e-3, math.inf, 32e3, 99.6) == pytest.approx(10.04, abs=0.01)


def test_equation_2_1_keeps_the_load_term():
    # 1/gm2 = 1 kOhm and R/(gm2 ro2) = 32 kOhm / (1 mS * 64 kOhm) = 500 Ohm, divided by 100
    assert hand.rin_eq_2_1(1e-3, 64e3, 32e3, -100) == pytest.approx(15.0)


def test_second_form_of_equation_2_2_agrees():
    # vov = 0.175 V and 42 uA / 2 give gm3 = 240 uS; lambda is chosen so that ro = 830 kOhm
    id3 = 21e-6
    lambda_n = 0.6 / (830e3 * id3)
    lambda_p = -0.39 / (830e3 * id3)
    gain = hand.pair_gain_eq_2_2_lambda(id3, 0.175, 0.6, lambda_n, id3, 0.39, lambda_p)
    assert gain == pytest.approx(hand.pair_gain_eq_2_2(2 * id3 / 0.175, 830e3, 830e3), rel=1e-12)


def test_equation_2_3_by_hand():
    # 415 kOhm times 0.5 pF
    omega = hand.pole_eq_2_3(830e3, 830e3, 0.4e-12, 0.05e-12, 0.03e-12, 0.02e-12)
    assert omega == pytest.approx(1 / (415e3 * 0.5e-12))


# bootstrap of DR-8

def test_low_source_leaves_equation_2_3():
    # 100 Ohm against 10 kOhm into m2 gives G near 0.01
    exact = hand.pole_eq_2_3(830e3, 830e3, 0.4e-12, 0.05e-12, 0.03e-12, 0.02e-12)
    scaled = hand.pole_bootstrapped(830e3, 830e3, 0.4e-12, 0.05e-12, 0.03e-12, 0.02e-12, 100, 0.0, 10e3)
    assert scaled == pytest.approx(exact, rel=0.012)


def test_open_source_bootstraps_cc_and_cgs2():
    # G = 10 MOhm / (10 MOhm + 10 kOhm) with no line, so cc + cgs2 shrink by 1000
    scaled = hand.pole_bootstrapped(830e3, 830e3, 0.4e-12, 0.05e-12, 0.03e-12, 0.02e-12, 10e6, 0.0, 10e3)
    expected = 1 / (415e3 * (0.45e-12 * (1 - 10e6 / (10e6 + 10e3)) + 0.05e-12))
    assert scaled == pytest.approx(expected, rel=1e-6)


def test_line_capacitance_undoes_the_bootstrap():
    without = hand.pole_bootstrapped(830e3, 830e3, 0.4e-12, 0.05e-12, 0.03e-12, 0.02e-12, 10e6, 0.0, 10e3)
    with_line = hand.pole_bootstrapped(830e3, 830e3, 0.4e-12, 0.05e-12, 0.03e-12, 0.02e-12, 10e6, 1e-12, 10e3)
    assert with_line < without


def test_two_stage_pole_by_hand():
    # the Miller term dominates: 1 / (gm R1 R2 Cc) = 1 / (100 uS * 1 MOhm * 1 MOhm * 0.1 pF)
    omega = hand.pole_two_stage(1e6, 0.0, 1e6, 0.0, 0.1e-12, 100e-6)
    assert omega == pytest.approx(1 / (0.1e-12 * (2e6 + 100e-6 * 1e12)))


def test_loop_gains():
    assert hand.loop_gain_one_stage(30, 0.5) == pytest.approx(15)
    assert hand.loop_gain_two_stage(30, 20, 0.5) == pytest.approx(300)


def test_supply_current_adds_branches():
    assert hand.supply_current({"a": 1e-6, "b": 2.5e-6}) == pytest.approx(3.5e-6)


def test_cmim_of_the_cell():
    # 1.5 fF/um2 on 85.56 um2 and 40 aF/um on 37 um of edge
    assert hand.cmim(9.25, 9.25) == pytest.approx(128.34e-15 + 1.48e-15)


# standing current through r (DR-1)

def test_review_bounds():
    # the review's 14.8 uA and 11.4 uA follow from an output floor of 0.55 V at 1.08 V,
    # with rppd at 1.122 and rhigh at 1.454 of 32 kOhm
    assert hand.r_current_bound(1.08, 0.45, 32e3 * 1.122) == pytest.approx(14.8e-6, abs=0.05e-6)
    assert hand.r_current_bound(1.08, 0.45, 32e3 * 1.454) == pytest.approx(11.4e-6, abs=0.05e-6)


def test_bound_refuses_a_resistance_that_is_not_positive():
    with pytest.raises(NipsizerError, match="not positive"):
        hand.r_current_bound(1.08, 0.3, 0.0)


# band

@pytest.mark.parametrize("predicted, simulated, inside", [
    (1.49, 1.0, True), (1.51, 1.0, False), (1.0, 1.49, True), (1.0, 1.51, False),
    (-1.2, -1.0, True), (1.0, -1.0, False), (0.0, 1.0, False), (1.0, 0.0, False),
])
def test_band_edges(predicted, simulated, inside):
    assert hand.within(predicted, simulated) is inside


def test_band_catches_a_factor_of_two():
    assert not hand.within(2.0, 1.0) and not hand.within(1.0, 2.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1"])
def test_band_refuses_a_figure_that_is_not_a_number(value):
    with pytest.raises(NipsizerError, match="not a finite number"):
        hand.within(value, 1.0)


def test_bound_row_has_its_own_band():
    assert hand.Row("r", 1.019, 1.0, "uA", hand.BOUND_BAND).inside
    assert not hand.Row("r", 1.021, 1.0, "uA", hand.BOUND_BAND).inside
    assert not hand.Row("r", 1.0, 1.021, "uA", hand.BOUND_BAND).inside


# operating point tables

SHOW = """ PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xpair.xm5.nsg1 n.xrin.xm2.nsg13_lv_n n.xdut.xm2.nsg13_lv_n
      model xdut.xpair.xm5:sg13g2 xrin.xm2:sg13g2_lv_nm xdut.xm2:sg13g2_lv_nm
{rows}
 r3_cmc: A simulator independent device loaded with OSDI
     device       n.xdut.xr_1.nr1
         gm             ?????????
"""


def show(**changes):
    rows = []
    for index, name in enumerate(hand.SHOWN):
        values = changes.get(name, f"{index + 1}e-6 {index + 2}e-6 {index + 3}e-6")
        if values is not None:
            rows.append(f"{name:>11} {values}")
    return SHOW.format(rows="\n".join(rows))


def test_operating_point_reads_own_instance():
    found = hand.operating_point(show())
    assert sorted(found) == ["m2", "m5"]
    assert found["m5"]["gm"] == pytest.approx(1e-6) and found["m2"]["gm"] == pytest.approx(3e-6)
    assert found["m2"]["cjd"] == pytest.approx(13e-6)


@pytest.mark.parametrize("changes, message", [
    ({"gds": "1e-6 2e-6"}, "2 values for 3 devices"),
    ({"gds": "1e-6 2e-6 ?????????"}, "not a number"),
    ({"gds": "1e-6 2e-6 nan"}, "reads nan"),
    ({"cgg": None}, "no cgg"),
])
def test_operating_point_refuses_garbled_tables(changes, message):
    with pytest.raises(NipsizerError, match=message):
        hand.operating_point(show(**changes))


def test_operating_point_refuses_a_log_without_tables():
    with pytest.raises(NipsizerError, match="no transistor"):
        hand.operating_point("Note: no show output\n")


# equation 2.3 and its bootstrap against the committed hand bench, on a one-stage stand-in

def one_stage(folder, label):
    netlists = {"tia.spice": (CASES / "standin_one_stage.spice").read_text(),
                "tia_bias.spice": (CASES / "standin_bias.spice").read_text()}
    run = Path(folder, label)
    figures = bench.simulate(ROOT / hand.HAND_BENCH, spec.corner(LIMITS, "tt"), run, "tia", netlists,
                             {"rsrc": label}, list(hand.AC_FIGURES))
    return figures, hand.operating_point((run / hand.OP_TABLE).read_text())


def stand_in_poles(op, rsrc):
    """Equation 2.3 and its bootstrapped form for the stand-in, from its own operating point, in Hz."""
    cc = hand.cmim(10, 10)
    cgs2 = op["m2"]["cgs"] + op["m2"]["cgsol"]
    cgd4 = op["m4"]["cgd"] + op["m4"]["cgdol"]
    cgd6 = op["m6"]["cgd"] + op["m6"]["cgdol"]
    ro4, ro6, ro2 = (1 / op[name]["gds"] for name in ("m4", "m6", "m2"))
    rin_cg = hand.rin_common_gate(op["m2"]["gm"], ro2, 32e3)
    r_node = hand.parallel(rsrc, 1 / op["m1"]["gds"])
    given = hand.pole_eq_2_3(ro4, ro6, cc, cgs2, cgd4, cgd6)
    other = op["m4"]["cjd"] + op["m6"]["cjd"] + op["m2"]["cgd"] + op["m2"]["cgdol"]
    scaled = hand.pole_bootstrapped(ro4, ro6, cc, cgs2, cgd4, cgd6, r_node, 0.2e-12, rin_cg, other)
    return given / (2 * math.pi), scaled / (2 * math.pi)


@needs_ngspice
def test_equation_2_3_at_one_kilohm(tmp_path):
    figures, op = one_stage(tmp_path, "1k")
    given, _ = stand_in_poles(op, 1e3)
    assert hand.within(given, figures["pole_hz"]), (given, figures["pole_hz"])


@needs_ngspice
def test_bootstrap_at_ten_megohm(tmp_path):
    figures, op = one_stage(tmp_path, "10meg")
    given, scaled = stand_in_poles(op, 10e6)
    assert hand.within(scaled, figures["pole_hz"]), (scaled, figures["pole_hz"])

    # equation 2.3 alone lands at a quarter of the pole here
    assert figures["pole_hz"] / given > 2


@needs_ngspice
def test_pair_gain_of_the_bench_by_hand(tmp_path):
    figures, op = one_stage(tmp_path, "1k")
    by_hand = hand.pair_gain_eq_2_2(op["m4"]["gm"], 1 / op["m4"]["gds"], 1 / op["m6"]["gds"])
    assert figures["pair_gain"] == pytest.approx(by_hand, rel=0.1)


# refused input of nipsizer hand

def nipsizer_hand(*words):
    import os
    import subprocess
    import sys

    return subprocess.run([sys.executable, "-m", "nipsizer", "hand", *map(str, words)], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)


def garbled_point(tmp_path, field, value):
    import json

    data = json.loads((ROOT / "designs/tia_hand.json").read_text())
    data[field] = value
    path = tmp_path / "point.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("case, message", [
    ("missing", "no such table"),
    ("nokit", "kit 'nokit' is not supported"),
    ("corner", "no corner ss_warm"),
    ("garbled", "field vref must be a number"),
])
def test_hand_refuses_bad_input(tmp_path, case, message):
    output = tmp_path / "hand.txt"
    output.write_text("earlier table\n")
    tables = CASES / "tables"
    point, corner = ROOT / "designs/tia_hand.json", "tt"
    if case == "missing":
        tables = tmp_path / "empty"
        tables.mkdir()
    elif case == "nokit":
        point = garbled_point(tmp_path, "kit", "nokit")
    elif case == "corner":
        corner = "ss_warm"
    else:
        point = garbled_point(tmp_path, "vref", "0.3 V")

    done = nipsizer_hand(point, "--tables", tables, "--corner", corner, "--folder", tmp_path / "sim", "-o", output)
    assert done.returncode == 2, done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("nipsizer: ") and message in lines[0], done.stderr
    assert output.read_text() == "earlier table\n"
    assert not (tmp_path / "sim").exists()


@needs_ngspice
def test_bound_bench_on_an_ideal_resistor(tmp_path):
    # the stand-in's tia_rref is 32 kOhm, so out reaches vref + 0.1 V = 0.4 V at 0.8 V / 32 kOhm
    netlists = {"tia.spice": (CASES / "standin_one_stage.spice").read_text(),
                "tia_bias.spice": (CASES / "standin_bias.spice").read_text()}
    figures = bench.simulate(ROOT / hand.BOUND_BENCH, spec.corner(LIMITS, "tt"), tmp_path, "tia", netlists, {},
                             ["i_bound_ua"])
    assert figures["i_bound_ua"] == pytest.approx(25.0, abs=0.05)
    assert hand.r_current_bound(1.2, 0.3, 32e3) * 1e6 == pytest.approx(figures["i_bound_ua"], abs=0.05)
