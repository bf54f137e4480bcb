import os
import random
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from nipsizer import NipsizerError, cli, kit
from nipsizer.checks import antenna

pytestmark = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout is not on PATH")

# one NMOS gate, 0.13 um long and 1 um wide, with its metal1 strap 0.5 um wide running to the right
GATE_AREA = 0.13
STRAP = 0.5
LIMIT = 200.0


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*kit.LAYERS[layer])).insert(db.DBox(left, bottom, right, top))


def gate_cell(path, metal_area, diode=None):
    """An NMOS gate with metal_area um2 of metal1 on it; diode joins an n+ diffusion to the strap through
    metal1 or through metal2."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gate")

    # device and its source and drain contacts
    box(cell, "activ", 0.0, 0.0, 1.2, 1.0)
    box(cell, "poly", 0.535, -0.2, 0.665, 1.2)
    for x in (0.2, 1.0):
        box(cell, "cont", x - 0.08, 0.42, x + 0.08, 0.58)
        box(cell, "metal1", x - 0.13, 0.37, x + 0.13, 0.63)

    # gate contact and strap
    box(cell, "poly", 0.44, 1.2, 0.76, 1.52)
    box(cell, "cont", 0.52, 1.28, 0.68, 1.44)
    length = metal_area / STRAP
    box(cell, "metal1", 0.4, 1.11, 0.4 + length, 1.11 + STRAP)

    if diode:
        # n+ diffusion under the far end of the strap
        x = 0.4 + length - 0.5
        box(cell, "activ", x - 0.3, 2.5, x + 0.3, 3.1)
        box(cell, "cont", x - 0.08, 2.72, x + 0.08, 2.88)
        if diode == "metal1":
            box(cell, "metal1", x - 0.13, 1.11, x + 0.13, 2.93)
        else:
            box(cell, "metal1", x - 0.13, 2.67, x + 0.13, 2.93)
            for y in (1.36, 2.8):
                box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(cell, "metal2", x - 0.2, 1.26, x + 0.2, 2.9)
    layout.write(str(path))
    return path


def run_cli(capsys, *arguments):
    status = cli.main(["antenna", *map(str, arguments)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def nipsizer(*words):
    return subprocess.run([sys.executable, "-m", "nipsizer", *map(str, words)], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=300)


def test_long_metal_on_a_bare_gate_fails(tmp_path, capsys):
    layout = gate_cell(tmp_path / "long.gds", 100.0)
    status, out, err = run_cli(capsys, layout, "--folder", tmp_path / "runs")
    assert status == 1
    assert f"{layout}: Ant.b_Metal1: 1 place, first at" in out
    assert "with ratio 769.2" in out
    assert "antenna violations in 1 of 1 layouts" in err


def test_short_metal_on_a_bare_gate_passes(tmp_path, capsys):
    layout = gate_cell(tmp_path / "short.gds", 1.0)
    status, out, _ = run_cli(capsys, layout, "--folder", tmp_path / "runs")
    assert status == 0
    assert out == f"{layout}: pass, 31 rules on 1 gates\n"


@pytest.mark.parametrize("ratio, status", [(201.5, 1), (198.5, 0)])
def test_metal1_ratio_either_side_of_the_limit(tmp_path, capsys, ratio, status):
    layout = gate_cell(tmp_path / "limit.gds", ratio * GATE_AREA)
    found, out, _ = run_cli(capsys, layout, "--folder", tmp_path / "runs")
    assert found == status
    assert ("Ant.b_Metal1" in out) == (ratio > LIMIT)


def test_diode_on_metal1_lifts_the_limit(tmp_path, capsys):
    layout = gate_cell(tmp_path / "diode.gds", 100.0, diode="metal1")
    status, out, _ = run_cli(capsys, layout, "--folder", tmp_path / "runs")
    assert status == 0, out


@pytest.mark.xfail(strict=True, reason="the kit's deck takes a diode that joins the net on any layer as protecting "
                                       "the metal1 step as well, although metal2 is not there when metal1 is etched")
def test_diode_joined_only_on_metal2_does_not_protect_metal1(tmp_path, capsys):
    layout = gate_cell(tmp_path / "late.gds", 100.0, diode="metal2")
    status, out, _ = run_cli(capsys, layout, "--folder", tmp_path / "runs")
    assert status == 1
    assert "Ant.b_Metal1" in out


def test_each_layout_gets_its_own_line_and_folder(tmp_path, capsys):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
    long = gate_cell(tmp_path / "a/gate.gds", 100.0)
    short = gate_cell(tmp_path / "b/gate.gds", 1.0)
    status, out, _ = run_cli(capsys, long, short, "--folder", tmp_path / "runs")
    assert status == 1
    assert f"{short}: pass" in out
    assert f"{long}: Ant.b_Metal1" in out
    assert (tmp_path / "runs/gate/antenna.lyrdb").is_file()
    assert (tmp_path / "runs/gate_2/antenna.lyrdb").is_file()


def test_missing_layout_fails(tmp_path, capsys):
    status, _, err = run_cli(capsys, tmp_path / "none.gds", "--folder", tmp_path / "runs")
    assert status == 2
    assert "none.gds: no such file" in err


def test_unreadable_layout_is_refused_with_one_line(tmp_path):
    layout = tmp_path / "random.gds"
    layout.write_bytes(random.Random(15).randbytes(4096))
    done = nipsizer("antenna", layout, "--folder", tmp_path / "runs")
    assert done.returncode == 2, done.stderr
    assert done.stdout == ""
    [line] = done.stderr.splitlines()
    assert line.startswith(f"nipsizer: {layout}: not a readable layout ("), line
    assert not (tmp_path / "runs").exists()


def test_layout_without_gates_fails(tmp_path, capsys):
    layout = db.Layout()
    box(layout.create_cell("empty"), "metal1", 0.0, 0.0, 1.0, 1.0)
    layout.write(str(tmp_path / "empty.gds"))
    status, _, err = run_cli(capsys, tmp_path / "empty.gds", "--folder", tmp_path / "runs")
    assert status == 2
    assert "no gate" in err


def test_missing_deck_fails(tmp_path, capsys):
    layout = gate_cell(tmp_path / "short.gds", 1.0)
    status, _, err = run_cli(capsys, layout, "--deck", tmp_path / "nokit/antenna.drc", "--folder", tmp_path / "runs")
    assert status == 2
    assert "no antenna deck" in err


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    layout = gate_cell(tmp_path / "short.gds", 1.0)
    status, _, err = run_cli(capsys, layout, "--folder", tmp_path / "runs")
    assert status == 2
    assert "no ihp-sg13g2 kit" in err


def test_missing_klayout_fails(tmp_path, capsys, monkeypatch):
    layout = gate_cell(tmp_path / "short.gds", 1.0)
    monkeypatch.setenv("PATH", str(tmp_path))
    status, _, err = run_cli(capsys, layout, "--folder", tmp_path / "runs")
    assert status == 2
    assert "klayout is not on PATH" in err


# stand-in decks for the ways a run can go wrong
DECKS = {
    "raises": 'raise "stand-in failure"\n',
    "silent": 'puts "no report"\n',
    "garbled": 'File.write($report, "<report-database><categories><category><name>Ant.a")\n',
    "slow": "sleep 120\n",
}


# klayout takes about 5 s to start on this machine, which the time-out of the slow deck leaves room for
@pytest.mark.parametrize("deck, timeout, message", [
    ("raises", antenna.TIMEOUT_S, "klayout exited with 1 on the antenna deck"),
    ("silent", antenna.TIMEOUT_S, "antenna.lyrdb: no report written"),
    ("garbled", antenna.TIMEOUT_S, "antenna.lyrdb: not a readable report"),
    ("slow", 15, "did not finish within 15 s"),
])
def test_broken_run_fails(tmp_path, deck, timeout, message):
    path = tmp_path / f"{deck}.drc"
    path.write_text(DECKS[deck])
    layout = gate_cell(tmp_path / "short.gds", 1.0)
    with pytest.raises(NipsizerError, match=message):
        list(antenna.check([layout], tmp_path / "runs", path, timeout))


def test_stale_report_is_not_read(tmp_path):
    layout = gate_cell(tmp_path / "short.gds", 1.0)
    list(antenna.check([layout], tmp_path / "runs"))
    path = tmp_path / "silent.drc"
    path.write_text(DECKS["silent"])
    with pytest.raises(NipsizerError, match="no report written"):
        list(antenna.check([layout], tmp_path / "runs", path))


HEAD = '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <top-cell>gate</top-cell>\n'
CATEGORIES = (" <categories>\n  <category><name>Ant.a</name><categories/></category>\n"
              "  <category><name>Ant.b_Metal2</name><categories/></category>\n </categories>\n")


def item(rule, shape, ratio):
    return (f"  <item><category>'{rule}'</category><cell>gate</cell><values>"
            f"<value>{shape}</value><value>[#m1_ratio] float: 1</value>"
            f"<value>[#sum_m1_m2] float: {ratio}</value></values></item>\n")


@pytest.mark.parametrize("text, message", [
    ("", "not a readable report"),
    (HEAD + CATEGORIES, "not a readable report"),
    ('<?xml version="1.0"?>\n<other/>\n', "not a report database"),
    (HEAD + CATEGORIES + "</report-database>\n", "no categories or no items"),
    (HEAD + " <categories/>\n <items/>\n</report-database>\n", "lists no rules"),
    (HEAD + " <categories>\n  <category><name>M1.a</name><categories/></category>\n </categories>\n <items/>\n"
     "</report-database>\n", r"no antenna rules \(M1\.a\)"),
    (HEAD + CATEGORIES.replace("</categories>", " <category><name>M1.b</name><categories/></category>\n </categories>")
     + " <items/>\n</report-database>\n", r"no antenna rules \(M1\.b\)"),
    (HEAD + CATEGORIES + " <items>\n" + item("Ant.q", "box: (0,0;1,1)", 1) + " </items>\n</report-database>\n",
     "which the report does not list"),
    (HEAD.replace("gate", "other") + CATEGORIES + " <items/>\n</report-database>\n", "not 'gate'"),
])
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "report.lyrdb"
    path.write_text(text)
    with pytest.raises(NipsizerError, match=message):
        antenna.read_report(path, "gate")


def test_report_gives_count_first_place_and_ratio(tmp_path):
    first = item("Ant.b_Metal2", "polygon: (1,2;1,4;3,4;3,2)", 250.5)
    second = item("Ant.b_Metal2", "box: (10,10;12,12)", 900)
    for items, expected in (((first, second), ((2.0, 3.0), 250.5)), ((second, first), ((11.0, 11.0), 900.0))):
        path = tmp_path / "report.lyrdb"
        path.write_text(HEAD + CATEGORIES + " <items>\n" + "".join(items) + " </items>\n</report-database>\n")
        rules, violations = antenna.read_report(path, "gate")
        assert rules == ("Ant.a", "Ant.b_Metal2")
        assert [(found.rule, found.count, found.place, found.ratio) for found in violations] == \
            [("Ant.b_Metal2", 2, *expected)]


def test_ratio_keys_follow_the_deck():
    deck = (kit.root() / antenna.DECK).read_text()
    for rule in ("Ant.b_Metal1", "Ant.e_Metal3", "Ant.b_TopMetal2", "Ant.d_Via1", "Ant.f_Via4", "Ant.d_TopVia1"):
        assert f"'{antenna.ratio_key(rule)}'" in deck or f'"{antenna.ratio_key(rule)}"' in deck
    assert antenna.ratio_key("Ant.a") is None


def test_real_cell_passes(tmp_path, capsys):
    layout = tmp_path / "tia.gds"
    assert cli.main(["layout", str(ROOT / "designs/tia.json"), "-o", str(layout),
                     "--limits", str(ROOT / "signoff/tia.limits.toml")]) == 0
    capsys.readouterr()
    status, out, _ = run_cli(capsys, layout, "--folder", tmp_path / "runs")
    assert status == 0
    assert out == f"{layout}: pass, 31 rules on 45 gates\n"
