import sys
from pathlib import Path

import pya

# klayout ignores PYTHONPATH, so the repository is put on the path from this file's place
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nipsizer import files, kit, netlist, spec  # noqa: E402

LAYERS = kit.LAYERS
LABEL_LAYERS = ("metal1_label", "metal2_label")
SHARED = ("vref", "vdd", "vss")
CHANNELS = 2

# every channel is one cell pitch from the last, the width row of the limits file, and a cell tiles only when it
# leaves the n-well space of the pitch free
PITCH = spec.load(globals().get("limits", "signoff/tia.limits.toml")).bound("width", "max")
WIDTH_MAX = kit.tiled_width(PITCH)

CUT = 0.19
PAD = 0.4
STRAP = 1.0
CUT_OFFSET = 0.25
TRUNK_MIN = 0.9
CLEARANCE = 0.21
# the supply straps run this far above the bottom of their trunk
STRAP_RISE = 1.5


def snap(value):
    return round(value / 0.005) * 0.005


class Tile:
    def __init__(self, source):
        self.layout = pya.Layout()
        self.layout.read(str(source))
        tops = list(self.layout.each_top_cell())
        if len(tops) != 1:
            raise RuntimeError(f"{source}: expected one top cell, found {len(tops)}")
        self.cell = self.layout.cell(tops[0])
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def region(self, layer):
        return pya.Region(self.cell.begin_shapes_rec(self.index[layer])).merged()

    def ports(self):
        """{port: (label layer, position in um)} of the cell's own labels, which are then taken off the cell."""
        found = {}
        for layer in LABEL_LAYERS:
            shapes = self.cell.shapes(self.index[layer])
            for shape in shapes.each(pya.Shapes.STexts):
                name = shape.text.string
                if name in found:
                    raise RuntimeError(f"the port {name} is labelled twice")
                found[name] = (layer, shape.text.position().to_dtype(self.layout.dbu))
            shapes.clear()
        missing = [port for port in netlist.PORTS if port not in found]
        if missing:
            raise RuntimeError(f"the cell has no label for {', '.join(missing)}")
        return found

    def bar(self, position):
        """The metal2 piece under a label, in um."""
        point = pya.DPoint(position.x, position.y).to_itype(self.layout.dbu)
        for polygon in self.region("metal2").each():
            if polygon.inside(point):
                return polygon.bbox().to_dtype(self.layout.dbu)
        raise RuntimeError(f"no metal2 under the label at ({position.x:.3f}, {position.y:.3f})")

    def trunk(self, net, position):
        """The wide metal3 trunk that the net's labelled bar reaches through via2."""
        bar = pya.Region(self.bar(position).to_itype(self.layout.dbu))
        vias = self.region("via2").interacting(bar)
        trunks = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in self.region("metal3").interacting(vias).each()]
        trunks = [box for box in trunks if box.width() >= TRUNK_MIN]
        if len(trunks) != 1:
            raise RuntimeError(f"{net}: expected one supply trunk on its labelled bar, found {len(trunks)}")
        return trunks[0]

    def landing(self, net, position):
        """A place on the net's labelled bar where a via stack to metal4 keeps clear of the cell's metal3."""
        bar = self.bar(position)
        metal3 = self.region("metal3")
        x = bar.left + PAD / 2
        while x <= bar.right - PAD / 2:
            keep = pya.DBox(x - PAD / 2 - CLEARANCE, bar.center().y - PAD / 2 - CLEARANCE,
                            x + PAD / 2 + CLEARANCE, bar.center().y + PAD / 2 + CLEARANCE)
            if (metal3 & pya.Region(keep.to_itype(self.layout.dbu))).is_empty():
                return pya.DPoint(snap(x), snap(bar.center().y))
            x += 0.05
        raise RuntimeError(f"{net}: no room on its bar for a via stack clear of metal3")


def clear(tile, straps, last):
    """Refuses straps that come within the metal4 space of one another or of the channels' own metal4."""
    dbu = tile.layout.dbu
    space = round(CLEARANCE / dbu)
    metal4 = pya.Region()
    for channel in range(CHANNELS):
        metal4 += tile.region("metal4").moved(round(channel * PITCH / dbu), 0)
    for net, box in straps.items():
        strap = pya.Region(box.to_itype(dbu))
        if not (strap.sized(space) & metal4).is_empty():
            raise RuntimeError(f"the {net} strap comes within {CLEARANCE:g} um of the cell's own metal4")
        for other, other_box in straps.items():
            if other < net and not (strap.sized(space) & pya.Region(other_box.to_itype(dbu))).is_empty():
                raise RuntimeError(f"the {net} and {other} straps come within {CLEARANCE:g} um of each other")


def rect(cell, index, left, bottom, right, top):
    cell.shapes(index).insert(pya.DBox(snap(left), snap(bottom), snap(right), snap(top)))


def square(cell, index, x, y, size):
    rect(cell, index, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def build(source, output, name):
    tile = Tile(source)
    ports = tile.ports()
    trunks = {net: tile.trunk(net, ports[net][1]) for net in ("vdd", "vss")}
    vref = tile.landing("vref", ports["vref"][1])
    width = tile.cell.dbbox().right
    if width > WIDTH_MAX:
        raise RuntimeError(f"the cell is {width:.2f} um wide, more than {WIDTH_MAX:g} um, the widest that tiles at "
                           f"the {PITCH:g} um pitch")

    layout, index = tile.layout, tile.index
    last = (CHANNELS - 1) * PITCH
    straps = {net: pya.DBox(trunk.center().x - STRAP / 2, trunk.bottom + STRAP_RISE - STRAP / 2,
                            trunk.center().x + last + STRAP / 2, trunk.bottom + STRAP_RISE + STRAP / 2)
              for net, trunk in trunks.items()}
    straps["vref"] = pya.DBox(vref.x - PAD / 2, vref.y - PAD / 2, vref.x + last + PAD / 2, vref.y + PAD / 2)
    clear(tile, straps, last)

    top = layout.create_cell(name)
    for channel in range(CHANNELS):
        top.insert(pya.DCellInstArray(tile.cell.cell_index(), pya.DTrans(channel * PITCH, 0.0)))

    # supply straps on metal4, two by two cuts on each channel's trunk
    for net, trunk in trunks.items():
        x, y = trunk.center().x, trunk.bottom + STRAP_RISE
        rect(top, index["metal4"], straps[net].left, straps[net].bottom, straps[net].right, straps[net].top)
        for channel in range(CHANNELS):
            for dx in (-CUT_OFFSET, CUT_OFFSET):
                for dy in (-CUT_OFFSET, CUT_OFFSET):
                    square(top, index["via3"], x + channel * PITCH + dx, y + dy, CUT)

    # vref from its bar up to a metal4 strap
    box = straps["vref"]
    rect(top, index["metal4"], box.left, box.bottom, box.right, box.top)
    for channel in range(CHANNELS):
        x = vref.x + channel * PITCH
        square(top, index["via2"], x, vref.y, CUT)
        square(top, index["metal3"], x, vref.y, PAD)
        square(top, index["via3"], x, vref.y, CUT)

    # one label for each shared port, and one for each channel's own
    for port, (layer, position) in ports.items():
        channels = [None] if port in SHARED else range(CHANNELS)
        for channel in channels:
            text = port if channel is None else f"{port}_{channel}"
            place = pya.DTrans((channel or 0) * PITCH + position.x, position.y)
            top.shapes(index[layer]).insert(pya.DText(text, place))

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.set_format_from_filename(str(output))
    files.write_bytes(output, layout.write_bytes(options))
    box = top.dbbox()
    print(f"{name}: {CHANNELS} channels at {PITCH:g} um pitch, {box.width():.2f} um by {box.height():.2f} um, "
          f"written to {output}")


build(globals().get("cell", "build/gds/tia.gds"), globals().get("output", "build/gds/tia_tile2.gds"),
      globals().get("name", "tia_tile2"))
