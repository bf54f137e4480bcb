import re
import subprocess

import pytest

from conftest import CASES, ROOT, needs_signoff


@pytest.fixture(scope="module")
def cell_checks(tmp_path_factory):
    """Figures of the cell benches at tt on the schematic, as signoff sim prints them."""
    folder = tmp_path_factory.mktemp("checks")
    command = ["signoff", "sim", str(CASES / "checks.toml"), "op_branches", "zt_resistor", "ac_copy", "op_probes", "op_copy",
               "--schematic", "--corner", "tt", "-j", "1", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=300)
    assert done.returncode == 0, done.stdout
    found = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) (\w+): (.*)$", line)
        if match:
            pairs = (item.split("=", 1) for item in match.group(3).split(", "))
            found[match.group(1), match.group(2)] = {name: float(value) for name, value in pairs}
    return found


@needs_signoff
def test_supply_current_is_sum_of_branches(cell_checks):
    values = cell_checks["op_branches", "tt"]
    assert values["idd_ua"] == pytest.approx(values["branches_ua"], rel=1e-4)
    assert values["m1_ua"] == pytest.approx(values["m2_ua"], rel=1e-4)


@needs_signoff
def test_transimpedance_is_the_resistor(cell_checks):
    values = cell_checks["zt_resistor", "tt"]
    # r is 32 kOhm nominal in the design point, and without a bleed only the output resistance
    # of the regulated m2, far above R, sits beside it
    assert values["r_kohm"] == pytest.approx(32.0, rel=0.01)
    assert values["zt_kohm"] == pytest.approx(values["r_kohm"], rel=1e-3)


@needs_signoff
def test_zt_error_against_resistor_alone(cell_checks):
    resistor = cell_checks["zt_resistor", "tt"]
    ac = cell_checks["ac_copy", "tt"]
    # m2's output conductance can only lower Zt below R
    expected = (ac["zt_kohm"] / resistor["r_kohm"] - 1) * 100
    assert expected < 0
    assert ac["zt_error_pct"] == pytest.approx(expected, abs=0.05)


@needs_signoff
def test_sat_margin_against_device_probes(cell_checks):
    # sat_margin.py reads the show table; the probe deck names every device instead
    assert cell_checks["op_copy", "tt"]["sat_margin_mv"] == pytest.approx(cell_checks["op_probes", "tt"]["probe_margin_mv"], abs=0.05)

