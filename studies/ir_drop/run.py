import math
from dataclasses import dataclass
from pathlib import Path

from nipsizer import NipsizerError, bench, design, netlist
from studies import common

NAME = "ir_drop"
STUDY = common.ROOT / "studies" / NAME
LAYOUT = common.ROOT / "build/gds/tia.gds"
DESIGN = common.ROOT / "designs/tia.json"
SCHEMATIC = common.ROOT / "cells/tia.spice"
BIAS = common.ROOT / "cells/tia_bias.spice"
CELL = "tia"
CORNER = "ff_cold"
LIMIT_UV = 500.0
PROBES = "* probes"

# magic's typical extraction values, in ohm per square and ohm per cut
METAL1_OHM = 0.110
METAL3_OHM = 0.088
VIA_OHM = 9.0

LABEL_LAYERS = ("metal1_label", "metal2_label")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass(frozen=True)
class Group:
    name: str
    model: str
    gate: str
    supply: str
    rows: tuple


GROUPS = (Group("nmos", "sg13_lv_nmos", "nbias", "vss", ("m8+m1+m9",)),
          Group("pmos", "sg13_lv_pmos", "pbias", "vdd", ("m10+m7", "m12")))
DEVICES = tuple(device for group in GROUPS for row in group.rows for device in row.split("+"))


@dataclass
class Strip:
    x: float
    width: float
    length: float
    fingers: list


@dataclass
class Row:
    name: str
    rail_y: float
    rail_height: float
    strips: list
    via1: int
    via2: int


@dataclass
class Supply:
    rows: list
    trunk_x: float
    trunk_width: float
    taps: list
    entry_y: float


def main():
    folder = common.fresh_folder(NAME)
    point = design.load(DESIGN)
    counts = {name: point.transistors[name].ng for name in DEVICES}

    # layout and branch currents
    drawing = Drawing(LAYOUT)
    supplies = {group.name: drawing.supply(group, counts) for group in GROUPS}
    corner = common.corners()[CORNER]
    schematic = {f"{CELL}.spice": read(SCHEMATIC), f"{CELL}_bias.spice": read(BIAS)}
    wanted = [f"ids_{name}_ua" for name in DEVICES]
    printed = bench.simulate(STUDY / "currents.sp", corner, folder / "currents", CELL, schematic, {}, wanted)
    currents = {name: printed[f"ids_{name}_ua"] * 1e-6 for name in DEVICES}
    hands = {group.name: hand(supplies[group.name], currents, counts) for group in GROUPS}

    # extracted netlist
    text = common.magic_netlist(folder)
    elements = netlist.flat_elements(point)
    found = {}
    for group in GROUPS:
        fingers = label(sources(text, group), group, elements)
        check_counts(fingers, group, counts)
        found[group.name] = fingers
    deck = probe_deck(read(STUDY / "sources.sp"), found)
    netlists = {f"{CELL}.spice": text, f"{CELL}_bias.spice": schematic[f"{CELL}_bias.spice"]}
    names = [name for name, _ in deck.probes]
    path = folder / "sources.sp"
    path.write_text(deck.text)
    values = bench.simulate(path, corner, folder / "sources", CELL, netlists, {}, names)
    extracted = {group.name: {} for group in GROUPS}
    for name, (group, node) in deck.probes:
        extracted[group][node] = values[name]

    write(supplies, currents, counts, hands, found, extracted)
    for group in GROUPS:
        judge(f"{group.name} hand", spread(hands[group.name].drops))
        judge(f"{group.name} extracted", spread(extracted[group.name]))


def read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise NipsizerError(f"{path}: no such file") from None


class Drawing:
    """The layout's shapes that the hand calculation needs."""

    def __init__(self, path):
        try:
            import klayout.db as db
        except ImportError:
            raise NipsizerError("the klayout Python module is not installed") from None
        from nipsizer import kit

        if not Path(path).is_file():
            raise NipsizerError(f"{path}: no such layout")
        self.db = db
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise NipsizerError(f"{path}: cannot read ({error})") from None
        tops = list(self.layout.each_top_cell())
        if len(tops) != 1:
            raise NipsizerError(f"{path}: {len(tops)} top cells, not one")
        self.top = self.layout.cell(tops[0])
        self.path = path
        self.layers = {name: self.layout.layer(*number) for name, number in kit.LAYERS.items()}

    def region(self, layer, cell=None):
        cell = cell or self.top
        return self.db.Region(cell.begin_shapes_rec(self.layers[layer])).merged()

    def boxes(self, region, transform=None):
        found = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        if transform is not None:
            found = [box.transformed(transform) for box in found]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def own(self, layer):
        """Boxes drawn in the top cell itself, unmerged."""
        return [shape.dbbox() for shape in self.top.shapes(self.layers[layer]).each() if shape.is_box()]

    def instance(self, name):
        found = [instance for instance in self.top.each_inst() if instance.property(1) == name]
        if len(found) != 1:
            raise NipsizerError(f"{self.path}: {len(found)} instances named {name}, not one")
        return found[0]

    def row(self, name, counts):
        instance = self.instance(name)
        transform = instance.dcplx_trans
        strips = self.boxes(self.region("metal1", instance.cell), transform)
        gates = self.boxes(self.region("poly", instance.cell), transform)
        active = self.boxes(self.region("activ", instance.cell), transform)
        if len(active) != 1:
            raise NipsizerError(f"{name}: {len(active)} active areas, not one")
        active = active[0]
        fingers = [device for device in name.split("+") for _ in range(counts[device])]
        if len(gates) != len(fingers) or len(strips) != len(gates) + 1:
            raise NipsizerError(f"{name}: {len(gates)} gates and {len(strips)} strips for {len(fingers)} fingers")

        # the rail is the nearest metal1 bar under the row that spans it
        under = [box for box in self.own("metal1") if box.left <= active.left and box.right >= active.right
                 and box.top <= active.bottom]
        if not under:
            raise NipsizerError(f"{name}: no metal1 rail under the row")
        rail = max(under, key=lambda box: box.top)

        # source strips are joined to the rail in metal1
        unit = self.layout.dbu
        joined = self.region("metal1").interacting(self.db.Region(rail.to_itype(unit)))
        sources = [not self.db.Region(strip.to_itype(unit)).inside(joined).is_empty() for strip in strips]
        found = {}
        for index, device in enumerate(fingers):
            sides = [side for side in (index, index + 1) if sources[side]]
            if len(sides) != 1:
                raise NipsizerError(f"{name}: finger {index + 1} ({device}) has {len(sides)} source strips on the rail")
            found.setdefault(sides[0], []).append(device)
        placed = [Strip(strips[index].center().x, strips[index].width(), max(0.0, strips[index].bottom - rail.top),
                        devices) for index, devices in sorted(found.items())]

        cuts = {layer: [box for box in self.own(layer) if rail.bottom <= box.center().y <= rail.top
                        and rail.left <= box.center().x <= rail.right] for layer in ("via1", "via2")}
        if not cuts["via1"] or not cuts["via2"]:
            raise NipsizerError(f"{name}: {len(cuts['via1'])} via1 and {len(cuts['via2'])} via2 cuts on the rail")
        return Row(name, rail.center().y, rail.height(), placed, len(cuts["via1"]), len(cuts["via2"])), cuts["via2"]

    def supply(self, group, counts):
        rows, cuts = [], []
        for name in group.rows:
            row, via2 = self.row(name, counts)
            rows.append(row)
            cuts += via2

        # the trunk is the metal3 that every rail's via2 cuts land on
        unit = self.layout.dbu
        landing = self.db.Region()
        for box in cuts:
            landing.insert(box.to_itype(unit))
        trunks = self.region("metal3").interacting(landing)
        if trunks.count() != 1:
            raise NipsizerError(f"{group.supply}: the rails of {', '.join(group.rows)} land on {trunks.count()} "
                                "metal3 trunks, not one")
        polygon = next(trunks.each())
        trunk = polygon.bbox().to_dtype(unit)
        if polygon.area() != polygon.bbox().area():
            raise NipsizerError(f"{group.supply}: the trunk is not a plain rectangle")
        if trunk.height() < trunk.width():
            raise NipsizerError(f"{group.supply}: the trunk is not vertical")
        stray = [box for box in cuts if not trunk.contains(box.center())]
        if stray:
            raise NipsizerError(f"{group.supply}: a via2 cut at y={stray[0].center().y:.3f} is off the trunk")
        taps = sorted({round(box.center().y, 3) for box in self.own("via2") if trunk.contains(box.center())})

        labels = [shape.text for layer in LABEL_LAYERS for shape in self.top.shapes(self.layers[layer]).each()
                  if shape.is_text() and shape.text.string == group.supply]
        if len(labels) != 1:
            raise NipsizerError(f"{self.path}: {len(labels)} labels {group.supply}, not one")
        entry = labels[0].y * unit
        return Supply(rows, trunk.center().x, trunk.width(), taps, entry)


@dataclass
class Hand:
    terms: list
    drops: dict


def hand(supply, currents, counts):
    """Drop of every source strip from the trunk at the rail nearest the supply's entry, in uV."""
    rows = sorted(supply.rows, key=lambda row: abs(row.rail_y - supply.entry_y))
    rails = [round(row.rail_y, 3) for row in rows]
    low, high = min(rails), max(rails)
    if low <= supply.entry_y <= high and len(rails) > 1:
        raise NipsizerError(f"the supply enters the trunk at y={supply.entry_y:.3f}, between the group's rails")

    # a tap beyond the nearest rail would pass current of its own between the group's rails
    if len(rails) > 1:
        nearest = abs(rails[0] - supply.entry_y)
        beyond = [tap for tap in supply.taps if tap not in rails and abs(tap - supply.entry_y) > nearest]
        if beyond:
            raise NipsizerError(f"the trunk has a tap at y={beyond[0]:.3f} beyond the group's nearest rail, "
                                "whose current the hand calculation does not know")

    def strip_current(strip):
        return sum(currents[device] / counts[device] for device in strip.fingers)

    def row_current(row):
        return sum(strip_current(strip) for strip in row.strips)

    terms, drops = [], {}
    trunk = 0.0
    for index, row in enumerate(rows):
        if index:
            length = abs(row.rail_y - rows[index - 1].rail_y)
            squares = length / supply.trunk_width
            current = sum(row_current(other) for other in rows[index:])
            trunk += METAL3_OHM * squares * current
            terms.append((row.name, f"metal3 trunk, {length:.3f} um", f"{squares:.3f}", METAL3_OHM * squares, current))

        current = row_current(row)
        ohm = VIA_OHM / row.via1 + VIA_OHM / row.via2
        terms.append((row.name, f"{row.via1} via1 and {row.via2} via2 cuts", "", ohm, current))
        tap = trunk + ohm * current

        # the rail runs from each strip to the trunk's centre line
        ohm_per_um = METAL1_OHM / row.rail_height
        for side in (False, True):
            strips = sorted((strip for strip in row.strips if (strip.x >= supply.trunk_x) == side),
                            key=lambda strip: abs(strip.x - supply.trunk_x))
            rail, position = tap, supply.trunk_x
            for number, strip in enumerate(strips):
                length = abs(strip.x - position)
                current = sum(strip_current(other) for other in strips[number:])
                rail += ohm_per_um * length * current
                terms.append((row.name, f"metal1 rail to x={strip.x:.3f}, {length:.3f} um",
                              f"{length / row.rail_height:.3f}", ohm_per_um * length, current))
                squares = strip.length / strip.width
                own = strip_current(strip)
                terms.append((row.name, f"metal1 strip at x={strip.x:.3f}, {strip.length:.3f} um", f"{squares:.3f}",
                              METAL1_OHM * squares, own))
                drops[place(row, strip)] = (rail + METAL1_OHM * squares * own) * 1e6
                position = strip.x
    return Hand(terms, drops)


def place(row, strip):
    return f"{row.name} x={strip.x:.3f}"


def spread(values):
    """Names of the least and greatest of {name: value}, and their difference."""
    if not values:
        raise NipsizerError("no source voltage to compare")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NipsizerError(f"the source voltage of {name} is not a finite number: {value!r}")
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return least, greatest, values[greatest] - values[least]


def judge(what, found, limit=LIMIT_UV):
    least, greatest, difference = found
    if difference >= limit:
        raise NipsizerError(f"{what}: sources {least} and {greatest} are {difference:.1f} uV apart, "
                            f"at or over {limit:g} uV")


def net(node):
    """The net of a piece that Magic names like vss__label6xt21."""
    return node.split("__")[0]


def transistors(text, cell=CELL):
    """(instance, (drain, gate, source, bulk), model) of every transistor in the cell's subcircuit."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, seen, found = False, False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = seen = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) > 5 and words[5].lower() in MOS_MODELS:
            found.append((words[0], tuple(words[1:5]), words[5].lower()))
    if not seen:
        raise NipsizerError(f"the extracted netlist holds no .subckt {cell}")
    return found


def sources(text, group):
    """(instance, drain net, source node) of every transistor of the group's model with its gate on the group's net."""
    found = []
    for instance, (drain, gate, source, _), model in transistors(text):
        if model != group.model or net(gate) != group.gate:
            continue
        supply = [node for node in (drain, source) if net(node) == group.supply]
        if len(supply) != 1:
            raise NipsizerError(f"{instance}: {len(supply)} of drain and source on {group.supply}, not one")
        other = source if supply[0] == drain else drain
        found.append((instance, net(other), supply[0]))
    if not found:
        raise NipsizerError(f"no {group.model} with its gate on {group.gate} in the extracted netlist")
    return found


def label(found, group, elements):
    """(instance, device, source node), each device told by its drain net."""
    devices = {element.nets[0]: element.name for element in elements
               if element.kind == "mos" and element.nets[1] == group.gate and element.nets[2] == group.supply}
    named = []
    for instance, drain, node in found:
        if drain not in devices:
            raise NipsizerError(f"{instance}: no device of the design point has its drain on {drain}")
        named.append((instance, devices[drain], node))
    return named


def check_counts(fingers, group, counts):
    found = {}
    for _, device, _ in fingers:
        found[device] = found.get(device, 0) + 1
    expected = {device: counts[device] for row in group.rows for device in row.split("+")}
    if found != expected:
        raise NipsizerError(f"{group.name}: fingers {found} in the extracted netlist, {expected} in the design point")


@dataclass
class Deck:
    text: str
    probes: list


def probe_deck(text, found):
    """The committed deck with one probe for every source node, as the drop from the supply port in uV."""
    if PROBES not in text.splitlines():
        raise NipsizerError(f"studies/{NAME}/sources.sp: no line '{PROBES}'")
    lines, probes = [], []
    for group in GROUPS:
        for node in dict.fromkeys(node for _, _, node in found[group.name]):
            name = f"uv_{len(probes) + 1}"
            voltage = "v(xdut.{})".format(node.lower())
            if node == group.supply:
                lines.append(f"let {name} = 0")
            elif group.supply == "vss":
                lines.append(f"let {name} = {voltage} * 1e6")
            else:
                lines.append(f"let {name} = (v(vdd) - {voltage}) * 1e6")
            probes.append((name, (group.name, node)))
    lines.append("print " + " ".join(name for name, _ in probes))
    return Deck(text.replace(PROBES, "\n".join(lines), 1), probes)


def write(supplies, currents, counts, hands, found, extracted):
    tables = [[("device", "ids_ua", "fingers", "per_finger_ua")]]
    for name in DEVICES:
        per_finger = currents[name] * 1e6 / counts[name]
        tables[0].append((name, f"{currents[name] * 1e6:.3f}", counts[name], f"{per_finger:.3f}"))

    lines, spreads = [], []
    summary = [("group", "hand_spread_uv", "hand_between", "extracted_spread_uv", "extracted_between", "limit_uv")]
    for group in GROUPS:
        supply, result = supplies[group.name], hands[group.name]
        rails = ", ".join(f"{row.name} at y={row.rail_y:.3f} um ({row.rail_height:.3f} um tall)" for row in supply.rows)
        lines.append(f"{group.name}: {group.supply} trunk at x={supply.trunk_x:.3f} um, {supply.trunk_width:.3f} um "
                     f"wide, entered at y={supply.entry_y:.3f} um; rails {rails}")

        terms = [("group", "row", "element", "squares", "ohm", "current_ua", "drop_uv")]
        for row, element, squares, ohm, current in result.terms:
            terms.append((group.name, row, element, squares, f"{ohm:.4f}", f"{current * 1e6:.3f}",
                          f"{ohm * current * 1e6:.2f}"))
        tables.append(terms)

        by_strip = [("group", "row", "strip_x_um", "fingers", "hand_drop_uv")]
        for row in supply.rows:
            for strip in row.strips:
                by_strip.append((group.name, row.name, f"{strip.x:.3f}", "+".join(strip.fingers),
                                 f"{result.drops[place(row, strip)]:.2f}"))
        tables.append(by_strip)

        by_node = [("group", "source_node", "fingers", "extracted_drop_uv")]
        for node, value in extracted[group.name].items():
            fingers = [f"{device} ({instance})" for instance, device, other in found[group.name] if other == node]
            by_node.append((group.name, node, " ".join(fingers), f"{value:.2f}"))
        tables.append(by_node)

        by_hand, by_extraction = spread(result.drops), spread(extracted[group.name])
        spreads += [by_hand[2], by_extraction[2]]
        summary.append((group.name, f"{by_hand[2]:.2f}", f"{by_hand[1]} and {by_hand[0]}", f"{by_extraction[2]:.2f}",
                        f"{by_extraction[1]} and {by_extraction[0]}", f"{LIMIT_UV:g}"))
    tables.append(summary)

    lines += [
        f"branch currents from op of cells/tia.spice at {CORNER}; source voltages from op of Magic's netlist "
        f"(signoff extract {common.CONFIG}) at {CORNER}",
        "hand drops are taken from the trunk at the rail nearest the supply's entry, extracted drops from the port",
        "sheet resistance 0.110 ohm (metal1) and 0.088 ohm (metal3) per square, 9 ohm per via1 or via2 cut",
        f"spread under {LIMIT_UV:g} uV in every group, hand and extracted: "
        f"{'yes' if all(value < LIMIT_UV for value in spreads) else 'no'}",
    ]
    common.write_results(NAME, tables, lines)


if __name__ == "__main__":
    common.run(NAME, main)
