import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from nipsizer import NipsizerError, kit
from nipsizer.checks import guard_ring

PAIR = guard_ring.parse("ntap:vdd:m3,m4,dummy_pair")
LOAD = guard_ring.parse("ptap:vss:m5,m6,dummy_load")

# four devices in a row, 1 um wide with 1 um between them
PITCH = 2.0
INNER = (-1.0, -1.0, 8.0, 3.0)
WIDTH = 0.6
CONTACT = 0.16
CONTACT_PITCH = 0.5


class Sketch:
    """A stand-in cell drawn with klayout.db: devices as named child cells, rings, straps and labels."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("standin")

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*kit.LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def frame(self, layer, inner, width, grow=0.0):
        left, bottom, right, top = inner
        left, bottom, right, top = left + grow, bottom + grow, right - grow, top - grow
        width += 2 * grow
        self.box(layer, left - width, bottom - width, right + width, bottom)
        self.box(layer, left - width, top, right + width, top + width)
        self.box(layer, left - width, bottom, left, top)
        self.box(layer, right, bottom, right + width, top)

    def device(self, name, x, kind):
        cell = self.layout.create_cell(f"{kind}_{name}")
        for layer, box in (("activ", (0.0, 0.0, 1.0, 2.0)), ("poly", (0.4, -0.3, 0.6, 2.3))):
            cell.shapes(self.layout.layer(*kit.LAYERS[layer])).insert(db.DBox(*box))
        if kind == "pmos":
            cell.shapes(self.layout.layer(*kit.LAYERS["psd"])).insert(db.DBox(-0.1, -0.1, 1.1, 2.1))
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
        instance.set_property(1, name)

    def ring(self, kind, inner=INNER, width=WIDTH, gap=None, right_gap=CONTACT_PITCH, contacts=True):
        """A tap ring with metal1 over it and contacts along its middle line.

        gap cuts the diffusion of the right side; right_gap is the first space between contact centres up the
        right side, and None there leaves the right side without contacts.
        """
        self.frame("activ", inner, width)
        self.frame("metal1", inner, width)
        if kind == "ptap":
            self.frame("psd", inner, width, grow=0.1)
        if gap is not None:
            middle = (inner[1] + inner[3]) / 2
            self.erase("activ", db.DBox(inner[2] - 0.1, middle - gap / 2, inner[2] + width + 0.1, middle + gap / 2))
        if not contacts:
            return
        left, bottom = inner[0] - width / 2, inner[1] - width / 2
        right, top = inner[2] + width / 2, inner[3] + width / 2
        for x in spaced(left, right):
            self.contact(x, bottom)
            self.contact(x, top)
        for y in spaced(bottom, top)[1:-1]:
            self.contact(left, y)
        if right_gap is not None:
            for y in [bottom + right_gap] + spaced(bottom + right_gap, top)[1:-1]:
                self.contact(right, y)

    def contact(self, x, y):
        self.box("cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    def erase(self, layer, box):
        index = self.layout.layer(*kit.LAYERS[layer])
        kept = db.Region(self.top.shapes(index)) - db.Region(box.to_itype(self.layout.dbu))
        self.top.shapes(index).clear()
        self.top.shapes(index).insert(kept)

    def unlabel(self, layer, text):
        shapes = self.top.shapes(self.layout.layer(*kit.LAYERS[layer]))
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text.string == text:
                shapes.erase(shape)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*kit.LAYERS[layer])).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def spaced(start, end):
    count = max(1, round((end - start) / CONTACT_PITCH))
    return [start + (end - start) * step / count for step in range(count + 1)]


def pair_cell(ring=True, names=("dummy_pair_0", "m3", "m4", "dummy_pair_1"), **options):
    """PMOS-like pair and dummies in an nwell, an n-tap ring labelled vdd, and a vss rail outside it."""
    sketch = Sketch()
    sketch.box("nwell", -4.0, -4.0, 14.0, 7.0)
    for number, name in enumerate(names):
        sketch.device(name, number * PITCH, "pmos")
    if ring:
        sketch.ring("ntap", **options)
        sketch.label("metal1_label", "vdd", 3.5, INNER[1] - WIDTH / 2)
    sketch.box("metal1", -1.6, 7.5, 8.6, 7.8)
    sketch.label("metal1_label", "vss", 0.0, 7.65)
    return sketch


def load_cell():
    """NMOS-like load and dummies outside any nwell, in a p-tap ring labelled vss."""
    sketch = Sketch()
    for number, name in enumerate(("dummy_load_0", "m5", "m6", "dummy_load_1")):
        sketch.device(name, number * PITCH, "nmos")
    sketch.ring("ptap")
    sketch.label("metal1_label", "vss", 3.5, INNER[1] - WIDTH / 2)
    return sketch


def failures(sketch, tmp_path, ring=PAIR):
    [(checked, found, _)] = guard_ring.check(sketch.write(tmp_path / "standin.gds"), [ring])
    assert checked == ring
    return found


def nipsizer(*words):
    return subprocess.run([sys.executable, "-m", "nipsizer", *map(str, words)], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=300)


# names and ring specifications

@pytest.mark.parametrize("listed, instance, expected", [
    ("m3", "m3", True), ("m3", "m3+m4", True), ("m4", "m3+m4", True), ("dummy_pair", "dummy_pair_0", True),
    ("m1", "m12", False), ("m3", "m3x", False), ("m3+m4", "m3+m4", False), ("dummy", "dummy_pair_0", True),
    ("dummy_pair_0", "dummy_pair", False),
])
def test_matching(listed, instance, expected):
    assert guard_ring.matches(listed, instance) is expected


@pytest.mark.parametrize("text", ["ntap:vdd", "nwell:vdd:m3", "ntap::m3", "ntap:vdd:", "ntap:vdd:m3,,m4",
                                  "ntap:vdd:m3:m4"])
def test_refused_ring(text):
    with pytest.raises(NipsizerError, match="expected KIND:NET"):
        guard_ring.parse(text)


# n-tap ring around the pair

def test_good_ring(tmp_path):
    assert failures(pair_cell(), tmp_path) == []


def test_pair_in_one_instance(tmp_path):
    sketch = pair_cell(names=("dummy_pair_0", "m3+m4", "dummy_pair_1"))
    assert failures(sketch, tmp_path) == []


def test_gap(tmp_path):
    assert failures(pair_cell(gap=0.4), tmp_path) == ["not closed"]


def test_missing_ring(tmp_path):
    assert failures(pair_cell(ring=False), tmp_path) == ["no ring"]


# a stray tap strip right of the devices, this far from their active area
@pytest.mark.parametrize("distance, expected", [(4.9, "not closed"), (5.1, "no ring")])
def test_stray_tap(tmp_path, distance, expected):
    sketch = pair_cell(ring=False)
    sketch.box("activ", 7.0 + distance, 0.0, 7.6 + distance, 2.0)
    assert failures(sketch, tmp_path) == [expected]


def test_poly_across_ring(tmp_path):
    sketch = pair_cell()
    sketch.box("poly", INNER[2] - 0.1, 1.6, INNER[2] + WIDTH + 0.1, 1.8)
    assert failures(sketch, tmp_path) == ["not closed"]


def test_dummy_outside(tmp_path):
    inner = (INNER[0], INNER[1], 5.2, INNER[3])
    assert failures(pair_cell(inner=inner), tmp_path) == ["dummy_pair_1 lies outside the ring"]


def test_unknown_device(tmp_path):
    ring = guard_ring.parse("ntap:vdd:m3,m4,m9")
    assert failures(pair_cell(), tmp_path, ring) == ["no instance matches m9"]


def test_device_without_active(tmp_path):
    sketch = pair_cell()
    empty = sketch.layout.create_cell("empty")
    sketch.top.insert(db.DCellInstArray(empty.cell_index(), db.DTrans())).set_property(1, "m4_spare")
    assert failures(sketch, tmp_path) == ["instance m4_spare has no active area"]


def test_side_without_contacts(tmp_path):
    found = failures(pair_cell(right_gap=None), tmp_path)
    assert found == ["the ring lies farther than 1 um from a contact near (8.30, 1.00) um"]


def test_contact_without_metal(tmp_path):
    sketch = pair_cell()
    sketch.erase("metal1", db.DBox(INNER[2], INNER[1], INNER[2] + WIDTH, INNER[3]))
    [found] = failures(sketch, tmp_path)
    assert "farther than 1 um from a contact" in found


# the farthest point of the right side lies 0.22 um across and (gap / 2 - 0.08) um along from a contact edge,
# so 2.07 um puts it at 0.980 um and 2.15 um at 1.019 um
@pytest.mark.parametrize("gap, passes", [(2.07, True), (2.15, False)])
def test_contact_reach(tmp_path, gap, passes):
    found = failures(pair_cell(right_gap=gap), tmp_path)
    assert (found == []) is passes, found


def test_label_on_strap(tmp_path):
    sketch = pair_cell()
    sketch.unlabel("metal1_label", "vdd")
    sketch.box("via1", 0.405, -1.395, 0.595, -1.205)
    sketch.box("metal2", 0.0, -1.6, 2.0, -1.0)
    sketch.label("metal2_label", "vdd", 1.5, -1.3)
    assert failures(sketch, tmp_path) == []


def test_strap_without_via(tmp_path):
    sketch = pair_cell()
    sketch.unlabel("metal1_label", "vdd")
    sketch.box("metal2", 0.0, -1.6, 2.0, -1.0)
    sketch.label("metal2_label", "vdd", 1.5, -1.3)
    assert failures(sketch, tmp_path) == ["not tied to a vdd label"]


def test_wrong_net(tmp_path):
    sketch = pair_cell()
    sketch.unlabel("metal1_label", "vdd")
    sketch.label("metal1_label", "vss", 3.5, INNER[1] - WIDTH / 2)
    assert failures(sketch, tmp_path) == ["not tied to a vdd label", "tied to labels of other nets (vss)"]


def test_both_nets(tmp_path):
    sketch = pair_cell()
    sketch.box("via1", 0.405, -1.395, 0.595, -1.205)
    sketch.box("metal2", 0.0, -1.6, 2.0, -1.0)
    sketch.label("metal2_label", "vss", 1.5, -1.3)
    assert failures(sketch, tmp_path) == ["tied to labels of other nets (vss)"]


@pytest.mark.parametrize("cuts", [1, 3])
def test_metal_cut_into_pieces(tmp_path, cuts):
    # metal1 cut across on both sides leaves pieces with contacts that reach the vdd label through the diffusion
    # only; slivers without a whole contact are not counted
    sketch = pair_cell()
    left = INNER[0] - WIDTH
    for index in range(cuts):
        y = INNER[1] + 0.75 + 0.5 * index
        sketch.erase("metal1", db.DBox(left - 0.1, y, INNER[0] + 0.1, y + 0.2))
    sketch.erase("metal1", db.DBox(INNER[2] - 0.1, INNER[1] + 1.75, INNER[2] + WIDTH + 0.1, INNER[1] + 1.95))
    found = failures(sketch, tmp_path)
    assert len(found) == 1 and found[0].endswith("metal1 pieces on the ring reach vdd only through the tap"), found
    cut_off, pieces = (int(word) for word in found[0].split()[0:4:3])
    assert 1 <= cut_off < pieces


def test_metal_pieces_joined_on_metal2(tmp_path):
    # cuts between contacts on both sides leave an upper and a lower piece, and a metal2 strap on the left side
    # ties the upper one to the lower one, which holds the vdd label
    sketch = pair_cell()
    for left, right in ((INNER[0] - WIDTH - 0.1, INNER[0] + 0.1), (INNER[2] - 0.1, INNER[2] + WIDTH + 0.1)):
        sketch.erase("metal1", db.DBox(left, 0.4, right, 0.6))
    assert failures(sketch, tmp_path) == ["1 of the 2 metal1 pieces on the ring reach vdd only through the tap"]

    x = INNER[0] - WIDTH / 2
    for y in (0.0, 1.0):
        sketch.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    sketch.box("metal2", INNER[0] - WIDTH, -0.2, INNER[0], 1.2)
    assert failures(sketch, tmp_path) == []


def test_other_net_through_stack(tmp_path):
    sketch = pair_cell()
    for layer, box in (("via1", (0.4, -1.4, 0.6, -1.2)), ("metal2", (0.2, -1.6, 0.8, 5.0)), ("via2", (0.4, 4.6, 0.6, 4.8)),
                       ("metal3", (0.2, 4.4, 0.8, 8.0)), ("via2", (0.4, 7.55, 0.6, 7.75)),
                       ("metal2", (0.2, 7.3, 0.8, 8.0))):
        sketch.box(layer, *box)
    assert failures(sketch, tmp_path) == []
    sketch.box("via1", 0.4, 7.55, 0.6, 7.75)
    assert failures(sketch, tmp_path) == ["tied to labels of other nets (vss)"]


# nested rings are judged by the one nearest the devices, whichever is drawn first

def nested(inner_contacts, outer_contacts, inner_first):
    sketch = pair_cell(ring=False)
    outer = (-2.2, -2.2, 9.2, 4.2)
    rings = [(INNER, inner_contacts), (outer, outer_contacts)]
    for inner, contacts in rings if inner_first else rings[::-1]:
        sketch.ring("ntap", inner=inner, contacts=contacts)
    sketch.box("metal1", 0.0, outer[1], 0.6, INNER[1] - WIDTH)
    sketch.label("metal1_label", "vdd", 3.5, outer[1] - WIDTH / 2)
    return sketch


@pytest.mark.parametrize("inner_first", [True, False])
def test_nested_rings(tmp_path, inner_first):
    assert failures(nested(True, False, inner_first), tmp_path) == []
    found = failures(nested(False, True, inner_first), tmp_path)
    assert found == ["no contact covered by metal1 on the ring", "not tied to a vdd label"]


@pytest.mark.parametrize("small_first", [True, False])
def test_ring_around_most(tmp_path, small_first):
    sketch = pair_cell(ring=False)
    big = (-2.2, -2.2, 9.2, 4.2)
    small = (-0.4, -0.5, 1.4, 2.5)
    rings = [(small, 0.3), (big, WIDTH)]
    for inner, width in rings if small_first else rings[::-1]:
        sketch.ring("ntap", inner=inner, width=width)
    sketch.label("metal1_label", "vdd", 3.5, big[1] - WIDTH / 2)
    assert failures(sketch, tmp_path) == []


# p-tap ring around the load

def test_ptap_ring(tmp_path):
    assert failures(load_cell(), tmp_path, LOAD) == []


def test_ptap_ring_as_ntap(tmp_path):
    ring = guard_ring.parse("ntap:vss:m5,m6,dummy_load")
    assert failures(load_cell(), tmp_path, ring) == ["the ring around the devices is not ntap along its whole length"]


def test_ntap_ring_as_ptap(tmp_path):
    ring = guard_ring.parse("ptap:vdd:m3,m4,dummy_pair")
    found = failures(pair_cell(), tmp_path, ring)
    assert found == ["the ring around the devices is not ptap along its whole length"]


def in_well(sketch):
    sketch.box("nwell", -4.0, -4.0, 14.0, 7.0)
    return sketch


def under_psd(sketch):
    sketch.frame("psd", INNER, WIDTH, grow=0.1)
    return sketch


@pytest.mark.parametrize("sketch, ring, kind", [
    (lambda: under_psd(pair_cell()), PAIR, "ntap"),
    (lambda: under_psd(pair_cell()), guard_ring.parse("ptap:vdd:m3,m4,dummy_pair"), "ptap"),
    (lambda: in_well(load_cell()), LOAD, "ptap"),
])
def test_ring_off_its_layers(tmp_path, sketch, ring, kind):
    assert failures(sketch(), tmp_path, ring) == [f"the ring around the devices is not {kind} along its whole length"]


def test_device_across_ring(tmp_path):
    sketch = load_cell()
    sketch.device("dummy_load_2", INNER[2] - 0.5, "nmos")
    ring = guard_ring.parse("ptap:vss:m5,m6,dummy_load")
    assert failures(sketch, tmp_path, ring) == ["dummy_load_2 lies partly outside the ring"]


# the command

def test_command_passes(tmp_path):
    path = pair_cell().write(tmp_path / "standin.gds")
    done = nipsizer("guard-ring", path, "--ring", "ntap:vdd:m3,m4,dummy_pair")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "ntap:vdd:m3,m4,dummy_pair: pass, closed around 4 instances, 56 contacts, tied to vdd\n"


def test_command_fails(tmp_path):
    path = pair_cell(gap=0.4).write(tmp_path / "standin.gds")
    done = nipsizer("guard-ring", path, "--ring", "ntap:vdd:m3,m4,dummy_pair", "--ring", "ntap:vdd:m3,m9")
    assert done.returncode == 1
    assert done.stdout.splitlines() == ["ntap:vdd:m3,m4,dummy_pair: not closed", "ntap:vdd:m3,m9: no instance matches m9",
                                        "ntap:vdd:m3,m9: not closed"]
    assert done.stderr == f"nipsizer: 2 of 2 rings fail in {path}\n"


def test_command_one_ring_fails(tmp_path):
    path = pair_cell().write(tmp_path / "standin.gds")
    done = nipsizer("guard-ring", path, "--ring", "ntap:vdd:m3,m4", "--ring", "ptap:vss:m3,m4")
    assert done.returncode == 1
    assert done.stdout.splitlines()[1] == "ptap:vss:m3,m4: the ring around the devices is not ptap along its whole length"


def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream at all" * 4)


def truncated(path):
    pair_cell().write(path)
    path.write_bytes(path.read_bytes()[:600])


def no_cell(path):
    db.Layout().write(str(path))


def two_tops(path):
    sketch = pair_cell()
    sketch.layout.create_cell("stray")
    sketch.write(path)


@pytest.mark.parametrize("make, message", [(None, "no such file or directory"), (garbled, "not a readable layout"),
                                           (truncated, "not a readable layout"), (no_cell, "found 0"),
                                           (two_tops, "found 2")])
def test_command_refuses_input(tmp_path, make, message):
    path = tmp_path / "standin.gds"
    if make is not None:
        make(path)
    done = nipsizer("guard-ring", path, "--ring", "ntap:vdd:m3,m4,dummy_pair")
    assert done.returncode == 2
    assert done.stdout == ""
    [line] = done.stderr.splitlines()
    assert line.startswith(f"nipsizer: {path}: ") and message in line, line


def test_command_refuses_ring(tmp_path):
    path = pair_cell().write(tmp_path / "standin.gds")
    done = nipsizer("guard-ring", path, "--ring", "nwell:vdd:m3")
    assert done.returncode == 2
    assert done.stderr == "nipsizer: --ring nwell:vdd:m3: expected KIND:NET:DEV1,DEV2,... with KIND ntap or ptap\n"
