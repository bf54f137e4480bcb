import pytest

from conftest import CASES, needs_ngspice
from nipsizer import NipsizerError, ngspice

AC = ["rin_max_ohm", "zt_flat_db", "zt_kohm"]


def output(case):
    return (CASES / f"{case}.log").read_text()


def test_good_output_parses():
    assert ngspice.figures(output("ac_good"), AC) == {"rin_max_ohm": 70.3412, "zt_flat_db": -0.12345, "zt_kohm": 31.876}


def test_missing_figure_fails():
    with pytest.raises(NipsizerError, match="figure zt_kohm was not printed"):
        ngspice.figures(output("ac_missing"), AC)


def test_blank_figure_is_not_zero():
    with pytest.raises(NipsizerError, match="figure zt_kohm was not printed"):
        ngspice.figures(output("ac_blank"), AC)


def test_unparsed_value_fails():
    with pytest.raises(NipsizerError, match="rin_max_ohm = abc is not a number"):
        ngspice.figures(output("ac_unparsed"), AC)


@pytest.mark.parametrize("case", ["ac_measure_failed", "tran_aborted"])
def test_error_line_fails(case):
    with pytest.raises(NipsizerError, match="ngspice reported an error"):
        ngspice.figures(output(case), AC)


def test_failed_measure_alone_fails():
    text = output("ac_good") + " .meas ac zt_1m find vdb(out) at=1e6 failed!\n"
    with pytest.raises(NipsizerError, match="zt_1m"):
        ngspice.figures(text, AC)


@needs_ngspice
def test_divider_run(tmp_path):
    text = ngspice.run((CASES / "divider.sp").read_text(), tmp_path / "divider")
    values = ngspice.figures(text, ["vmid_v", "i_ua"])
    assert values["vmid_v"] == pytest.approx(1.2 * 2 / 3, rel=1e-9)
    assert values["i_ua"] == pytest.approx(400, rel=1e-9)
    assert (tmp_path / "divider/.spiceinit").read_text().startswith("set num_threads=1\n")


@needs_ngspice
def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(NipsizerError, match=r"exited with .*\(log .*unknown/run\.log\)"):
        ngspice.run((CASES / "unknown_subckt.sp").read_text(), tmp_path / "unknown")
    assert (tmp_path / "unknown/run.log").is_file()


@needs_ngspice
def test_time_out_fails(tmp_path):
    with pytest.raises(NipsizerError, match="did not finish within"):
        ngspice.run((CASES / "divider.sp").read_text(), tmp_path / "slow", timeout=0.001)
