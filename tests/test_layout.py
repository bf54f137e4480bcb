import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from nipsizer import design, kit, layout as layout_script, netlist, spec

import klayout.db as db

pytestmark = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout is not on PATH")

POINT = ROOT / "designs/tia.json"
WIDTH_MAX_UM = spec.load(ROOT / "signoff/tia.limits.toml").bound("width", "max")
POLY, ACTIV = kit.LAYERS["poly"], kit.LAYERS["activ"]
LABELS = {kit.LAYERS[f"{metal}_label"]: kit.LAYERS[metal] for metal in ("metal1", "metal2")}


def draw(point, output):
    return layout_script.draw(point, output)


def draw_with_size_limit(point, output, size_limit_kb):
    """The layout verb under a file-size limit, as a user's shell would run it."""
    command = ["bash", "-c", f'ulimit -f {size_limit_kb}; exec "$@"', "bash",
               sys.executable, "-m", "nipsizer", "layout", str(point), "-o", str(output)]
    return subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    output = tmp_path_factory.mktemp("gds") / "tia.gds"
    done = draw(POINT, output)
    assert done.returncode == 0, done.stdout
    return output


@pytest.fixture(scope="module")
def cell(drawn):
    layout = db.Layout()
    layout.read(str(drawn))
    return layout, layout.top_cell()


def test_cell_rings_pass_the_rule(drawn, capsys):
    from nipsizer import cli

    # the rings that 'make guard-ring' checks
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("RINGS ="))
    rings = line.split("=", 1)[1].split()
    assert rings.count("--ring") == 4
    assert cli.main(["guard-ring", str(drawn), *rings]) == 0
    out = capsys.readouterr().out
    for ring in ("ntap:vdd:m3,m4,dummy_pair", "ptap:vss:m5,m6", "ptap:vss:m8,m1,m9", "ptap:vss:m2"):
        assert f"{ring}: pass" in out


def gate_count(layout, device):
    """Gates of one device, as the merged pieces of poly over active."""
    poly = db.Region(device.begin_shapes_rec(layout.layer(*POLY)))
    activ = db.Region(device.begin_shapes_rec(layout.layer(*ACTIV)))
    return (poly & activ).merged().count()


def test_fingers_match_point_and_netlist(cell):
    # an interdigitated row is one instance named after its devices, so its gates add up over them
    layout, top = cell
    point = design.load(POINT)
    counts = netlist.finger_counts((ROOT / "cells/tia.spice").read_text())
    assert counts == {name: device.ng for name, device in point.transistors.items()}

    placed = []
    for instance in top.each_inst():
        name = instance.property(1)
        assert name is not None, f"an instance of {instance.cell.name} has no device name"
        devices = name.split("+")
        if not set(devices) <= set(point.transistors) | set(netlist.PAIR_DUMMIES):
            continue
        placed += devices
        assert gate_count(layout, instance.cell) == sum(counts.get(device, 1) for device in devices), name
    assert sorted(placed) == sorted([*point.transistors, *netlist.PAIR_DUMMIES])


def test_mirrors_share_their_rows(cell):
    _, top = cell
    names = {instance.property(1) for instance in top.each_inst()}
    assert {"m8+m1+m9", "m10+m7", "m12", "m3+m4", "m5+m6"} <= names


def gate_nets(layout, top, instance_name):
    """(x, net) of every gate of one instance, the net read from the port label its poly reaches."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*kit.LAYERS[name]), name)
              for name in ("poly", "cont", "metal1", "via1", "metal2", "via2", "metal3")}
    label = l2n.make_text_layer(layout.layer(*kit.LAYERS["metal2_label"]), "metal2_label")
    chain = ["poly", "cont", "metal1", "via1", "metal2", "via2", "metal3"]
    for name in chain:
        l2n.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["metal2"], label)
    l2n.extract_netlist()

    instance = next(instance for instance in top.each_inst() if instance.property(1) == instance_name)
    poly = db.Region(instance.cell.begin_shapes_rec(layout.layer(*POLY)))
    activ = db.Region(instance.cell.begin_shapes_rec(layout.layer(*ACTIV)))
    found = []
    for gate in (poly & activ).merged().transformed(instance.cplx_trans).each():
        middle = gate.bbox().center()
        net = l2n.probe_net(layers["poly"], db.DPoint(middle.x * layout.dbu, middle.y * layout.dbu))
        found.append((middle.x * layout.dbu, net.expanded_name() if net else None))
    return sorted(found)


def test_pair_is_common_centroid(cell):
    layout, top = cell
    gates = gate_nets(layout, top, "m3+m4")
    assert sorted({net for _, net in gates}) == ["sense", "vref"]
    centres = {net: sum(x for x, other in gates if other == net) / len([1 for _, other in gates if other == net])
               for net in ("sense", "vref")}
    assert centres["sense"] == pytest.approx(centres["vref"], abs=0.005)
    assert [net for _, net in gates] == ["sense", "vref", "vref", "sense"] * (len(gates) // 4)


def gate_positions(layout, top, name):
    instance = next(instance for instance in top.each_inst() if instance.property(1) == name)
    poly = db.Region(instance.cell.begin_shapes_rec(layout.layer(*POLY)))
    activ = db.Region(instance.cell.begin_shapes_rec(layout.layer(*ACTIV)))
    gates = (poly & activ).merged().transformed(instance.cplx_trans)
    return sorted(gate.bbox().center().x * layout.dbu for gate in gates.each())


def test_pair_has_a_dummy_at_each_end(cell):
    # each dummy's gate lies outside the array and within two of the array's gate pitches of its end gate
    layout, top = cell
    pair = gate_positions(layout, top, "m3+m4")
    left, right = (gate_positions(layout, top, name) for name in netlist.PAIR_DUMMIES)
    pitch = pair[1] - pair[0]
    assert len(left) == len(right) == 1
    assert 0 < pair[0] - left[0] <= 2 * pitch and 0 < right[0] - pair[-1] <= 2 * pitch


def test_cell_width(cell):
    # NW.b keeps 0.62 um between the n-wells of neighbouring cells, which reach both edges
    _, top = cell
    assert top.dbbox().width() <= WIDTH_MAX_UM - 0.62


@pytest.fixture(scope="module")
def tile(drawn, tmp_path_factory):
    output = tmp_path_factory.mktemp("tile") / "tia_tile2.gds"
    done = layout_script.tile(drawn, output)
    assert done.returncode == 0, done.stdout
    layout = db.Layout()
    layout.read(str(output))
    return layout, layout.top_cell()


def test_tile_holds_two_channels_at_the_pitch(tile):
    layout, top = tile
    assert top.name == "tia_tile2"
    offsets = sorted(instance.dcplx_trans.disp.x for instance in top.each_inst())
    assert offsets == [0.0, WIDTH_MAX_UM]
    assert all(not instance.dcplx_trans.is_mirror() for instance in top.each_inst())


def test_tile_wells_keep_their_space(tile):
    layout, top = tile
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["nwell"]))).merged()
    assert nwell.space_check(round(0.62 / layout.dbu)).is_empty()
    assert not nwell.space_check(round(1.5 / layout.dbu)).is_empty()


def test_tile_labels(tile):
    layout, top = tile
    header = re.search(r"^\.subckt tia_tile2 (.+)$", (ROOT / "cells/tia_tile2.spice").read_text(), re.MULTILINE)
    labels = []
    for layer in LABELS:
        labels += [shape.text.string for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()]
    assert sorted(labels) == sorted(header.group(1).split())
    child = next(top.each_child_cell())
    for layer in LABELS:
        assert layout.cell(child).shapes(layout.layer(*layer)).is_empty()


@pytest.mark.parametrize("layer, box, message", [
    # an n-well out to 19.6 um leaves less than NW.b to the next channel
    ("nwell", (18.0, 90.0, 19.6, 95.0), "more than 19.38 um, the widest that tiles at the 20 um pitch"),
    # metal4 of the cell under the vdd strap of the second channel, which runs 1.5 um above the trunk's foot
    ("metal4", (10.0, 5.8, 11.0, 6.3), "the vdd strap comes within 0.21 um of the cell's own metal4"),
])
def test_tile_refuses_a_cell_it_cannot_place(drawn, tmp_path, layer, box, message):
    layout = db.Layout()
    layout.read(str(drawn))
    layout.top_cell().shapes(layout.layer(*kit.LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(tmp_path / "changed.gds"))
    done = layout_script.tile(tmp_path / "changed.gds", tmp_path / "tile.gds")
    assert done.returncode != 0
    assert message in done.stdout, done.stdout
    assert not (tmp_path / "tile.gds").exists()


def test_tile_refuses_a_cell_without_a_label(drawn, tmp_path):
    layout = db.Layout()
    layout.read(str(drawn))
    shapes = layout.top_cell().shapes(layout.layer(*kit.LAYERS["metal2_label"]))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == "vref":
            shapes.erase(shape)
    layout.write(str(tmp_path / "unlabelled.gds"))
    done = layout_script.tile(tmp_path / "unlabelled.gds", tmp_path / "tile.gds")
    assert done.returncode != 0
    assert "the cell has no label for vref" in done.stdout
    assert not (tmp_path / "tile.gds").exists()


def test_every_port_is_labelled(cell):
    layout, top = cell
    header = re.search(r"^\.subckt tia (.+)$", (ROOT / "cells/tia.spice").read_text(), re.MULTILINE)
    ports = header.group(1).split()

    labels = {}
    for label, drawing in LABELS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*drawing))).merged()
        for shape in top.shapes(layout.layer(*label)).each():
            if shape.is_text():
                spot = db.Box(shape.text.position(), shape.text.position()).enlarged(1, 1)
                labels[shape.text.string] = not (metal & db.Region(spot)).is_empty()

    assert sorted(labels) == sorted(ports)
    assert [port for port, on_metal in labels.items() if not on_metal] == []


@pytest.fixture(scope="module")
def refused(tmp_path_factory):
    # twelve of the mirror's fingers make the row of m8, m1 and m9 wider than the cell may be
    folder = tmp_path_factory.mktemp("wide")
    data = json.loads(POINT.read_text())
    finger = data["transistors"]["m8"]["w"] / data["transistors"]["m8"]["ng"]
    data["transistors"]["m1"].update(w=round(12 * finger, 4), ng=12)
    (folder / "wide.json").write_text(json.dumps(data))
    output = folder / "wide.gds"
    return draw(folder / "wide.json", output), output, folder / "wide.json"


def test_wide_point_is_refused(refused):
    done, _, _ = refused
    assert done.returncode != 0
    assert re.search(r"the cell is [\d.]+ um wide, more than 19.38 um, the widest that tiles at the 20 um pitch",
                     done.stdout), done.stdout


@pytest.mark.parametrize("change", [{"l": 4.0}, {"w": 24.0}])
def test_mirror_off_its_unit_finger_is_refused(change, tmp_path):
    data = json.loads(POINT.read_text())
    data["transistors"]["m1"].update(change)
    (tmp_path / "point.json").write_text(json.dumps(data))
    done = draw(tmp_path / "point.json", tmp_path / "tia.gds")
    assert done.returncode != 0
    assert "the mirror m8, m1, m9 is not drawn from one unit finger" in done.stdout, done.stdout
    assert not (tmp_path / "tia.gds").exists()


def test_refused_point_leaves_no_gds(refused):
    # make has no .DELETE_ON_ERROR, so a file left behind would count as an up-to-date layout
    _, output, _ = refused
    assert not output.exists()


def test_rhigh_resistors_draw(tmp_path):
    data = json.loads(POINT.read_text())
    data["resistors"]["r"].update(type="rhigh", l=5.8)
    data["resistors"]["rz"].update(type="rhigh", l=2.0)
    point = tmp_path / "rhigh.json"
    point.write_text(json.dumps(data))
    output = tmp_path / "tia.gds"
    done = draw(point, output)
    assert done.returncode == 0, done.stdout

    layout = db.Layout()
    layout.read(str(output))
    resistors = {instance.property(1): instance.cell.name for instance in layout.top_cell().each_inst()
                 if str(instance.property(1)).startswith("r")}
    assert len(resistors) == 7
    assert all(name.startswith("rhigh") for name in resistors.values()), resistors


def test_layout_verb_fails_on_a_refused_point(refused, tmp_path, capsys):
    from nipsizer import cli

    _, _, point = refused
    assert cli.main(["layout", str(point), "-o", str(tmp_path / "wide.gds")]) == 2
    assert "the layout script failed" in capsys.readouterr().err
    assert not (tmp_path / "wide.gds").exists()


def test_file_size_limit_keeps_the_old_layout(tmp_path):
    # the kit's PCell library writes copies of its modules of up to about 100 KB at start,
    # and the layout takes about 130 KB
    output = tmp_path / "tia.gds"
    output.write_bytes(b"previous layout\n")
    done = draw_with_size_limit(POINT, output, 120)
    assert done.returncode != 0
    assert done.stdout == f"nipsizer: {output}: file too large\n", done.stdout
    assert output.read_bytes() == b"previous layout\n"
    assert [path.name for path in tmp_path.iterdir()] == ["tia.gds"]


def test_layout_replaces_the_old_one(tmp_path):
    output = tmp_path / "tia.gds"
    output.write_bytes(b"previous layout\n")
    done = draw(POINT, output)
    assert done.returncode == 0, done.stdout
    layout = db.Layout()
    layout.read(str(output))
    assert layout.top_cell().name == "tia"
    assert [path.name for path in tmp_path.iterdir()] == ["tia.gds"]


def test_layout_verb_takes_paths_from_the_callers_folder(tmp_path, monkeypatch):
    from nipsizer import cli

    shutil.copy(POINT, tmp_path / "point.json")
    shutil.copy(ROOT / "signoff/tia.limits.toml", tmp_path / "tia.limits.toml")
    (tmp_path / "out").mkdir()
    monkeypatch.chdir(tmp_path)
    assert cli.main(["layout", "point.json", "-o", "out/tia.gds", "--limits", "tia.limits.toml"]) == 0
    assert (tmp_path / "out/tia.gds").is_file()
    assert not (ROOT / "out").exists()
