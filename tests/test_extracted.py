import subprocess

import pytest

from conftest import CASES, ROOT, needs_signoff
from nipsizer import NipsizerError, cli, design, extracted, netlist

# the committed logs are of the hand-sized point, and the probe deck reads the signed-off cell
DEVICES = [element.name for element in netlist.flat_elements(design.load(ROOT / "designs/tia_hand.json"))
           if element.kind == "mos"]
SIGNED = [element.name for element in netlist.flat_elements(design.load(ROOT / "designs/tia.json"))
          if element.kind == "mos"]
DEVICES_IN_PRINT_ORDER = ["m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "m9", "m10", "m11", "m12", "m13", "m15", "m16"]


def line(values, bench="vgs", corner="tt"):
    """A figure line as signoff sim prints it, from {device: mV}."""
    return f"{bench} {corner}: " + ", ".join(f"vgs_{name}={value}" for name, value in values.items()) + "\n"


def test_signoff_output_is_read():
    schematic = extracted.parse((CASES / "vgs_schematic.log").read_text())
    assert list(schematic) == DEVICES_IN_PRINT_ORDER
    assert schematic["m2"] == pytest.approx(338.23)
    assert schematic["m7"] == pytest.approx(507.21)

    result = extracted.compare(schematic, extracted.parse((CASES / "vgs_extracted.log").read_text()), DEVICES)
    assert result.passed, result.problems
    assert [row[0] for row in result.rows] == DEVICES_IN_PRINT_ORDER


@pytest.mark.parametrize("extracted_mv, passed", [(348.01, False), (347.99, True), (327.99, False), (328.01, True)])
def test_limit_of_10_mv(extracted_mv, passed):
    schematic = extracted.parse(line({"m1": 330.0, "m2": 338.0}))
    other = extracted.parse(line({"m1": 330.0, "m2": extracted_mv}))
    result = extracted.compare(schematic, other)
    assert result.passed == passed
    if not passed:
        assert len(result.problems) == 1
        assert "m2" in result.problems[0]
        assert "338.00" in result.problems[0] and f"{extracted_mv:.2f}" in result.problems[0]


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_largest_difference_is_found(order):
    # 7 mV down in m5 and 3 mV up in m11, both inside the limit
    schematic = {"m5": 322.0, "m11": 385.0, "m1": 330.0}
    other = {"m5": 315.0, "m11": 388.0, "m1": 330.5}
    if order == "larger last":
        schematic = dict(reversed(schematic.items()))
        other = dict(reversed(other.items()))
    result = extracted.compare(extracted.parse(line(schematic)), extracted.parse(line(other)))
    assert result.passed
    assert result.largest[0] == "m5"
    assert result.largest[1] == pytest.approx(-7.0)
    assert "largest difference -7.00 mV in m5" in extracted.table(result)


@pytest.mark.parametrize("side", ["schematic", "extracted"])
def test_missing_figure_fails(side):
    full = {"m1": 330.85, "m2": 338.23}
    short = {"m1": 330.85}
    schematic, other = (short, full) if side == "schematic" else (full, short)
    result = extracted.compare(schematic, other, ["m1", "m2"])
    assert not result.passed
    assert result.problems == [f"m2: no figure in the {side} run ({'extracted' if side == 'schematic' else 'schematic'} 338.23 mV)"]


def test_figure_missing_from_both_runs_fails():
    result = extracted.compare({"m1": 330.85}, {"m1": 330.93}, ["m1", "m2"])
    assert result.problems == ["m2: no figure in either run"]


def test_different_device_sets_fail():
    result = extracted.compare({"m1": 330.85, "m3": 470.95}, {"m1": 330.93, "m4": 473.63})
    assert not result.passed
    assert len(result.problems) == 2
    assert "m3: no figure in the extracted run" in result.problems[0]
    assert "m4: no figure in the schematic run" in result.problems[1]


def test_device_outside_design_point_fails():
    result = extracted.compare({"m1": 330.85, "m14": 300.0}, {"m1": 330.93, "m14": 300.0}, ["m1"])
    assert result.problems == ["m14: printed, but not a transistor of the design point"]


def test_no_figures_fail():
    assert not extracted.compare({}, {}).passed


@pytest.mark.parametrize("text", [
    "vgs tt: vgs_m1=330.85, vgs_m2=3x8.23\n",
    "vgs tt: vgs_m1=330.85, vgs_m2=nan\n",
    "vgs tt: vgs_m1=330.85, vgs_m2\n",
    "vgs tt: vgs_m1=330.85, gm_m2=1.2\n",
    "vgs tt: vgs_m1=330.85, vgs_m1=330.85\n",
    "vgs tt: ngspice: Error: RHS \"v(xdut.g2) * 1e3\" invalid\n",
    "vgs tt: vgs_m1=330.85\nvgs tt: vgs_m1=330.85\n",
    "Not a sign-off. Schematic of tia\n",
    "",
])
def test_unreadable_output_fails(text):
    with pytest.raises(NipsizerError):
        extracted.parse(text, "schematic")


@pytest.mark.parametrize("shift_mv, code", [(0.0, 0), (12.0, 2)])
def test_verb_exit_code(shift_mv, code, monkeypatch, capsys):
    schematic = (CASES / "vgs_schematic.log").read_text()
    shifted = schematic.replace("vgs_m11=385.14", f"vgs_m11={385.14 + shift_mv:.2f}")
    # stands in for signoff sim, so that nothing is simulated
    monkeypatch.setattr(extracted, "run", lambda config, folder, side: schematic if side == "schematic" else shifted)
    assert cli.main(["vgs-check", "--design", str(ROOT / "designs/tia_hand.json")]) == code
    printed = capsys.readouterr()
    assert "device" in printed.out and "difference" in printed.out
    if code:
        assert "m11: schematic 385.14 mV, extracted 397.14 mV" in printed.err


@needs_signoff
def test_vgs_against_device_probe(tmp_path):
    # the bench reads node voltages and the probe deck asks the device, so a wrong net or sign shows here
    command = ["signoff", "sim", str(CASES / "vgs_checks.toml"), "vgs", "vgs_probes",
               "--schematic", "--corner", "tt", "-j", "1", "--out", str(tmp_path)]
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=300)
    assert done.returncode == 0, done.stdout
    bench = extracted.parse(done.stdout, "schematic")
    probe = extracted.parse(done.stdout, "probe", bench="vgs_probes")
    assert sorted(bench) == sorted(SIGNED)
    assert sorted(probe) == sorted(SIGNED)
    for name in SIGNED:
        assert bench[name] > 0, name
        assert bench[name] == pytest.approx(probe[name], abs=0.1), name
