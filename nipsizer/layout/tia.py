import sys
from dataclasses import dataclass
from pathlib import Path

import pya

# klayout ignores PYTHONPATH, so the repository is put on the path from this file's place
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nipsizer import design as design_module  # noqa: E402
from nipsizer import files, kit, netlist, spec  # noqa: E402

LAYERS = kit.LAYERS
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh", "cap_cmim": "cmim"}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")
VIAS = ("via1", "via2", "via3", "via4")

# rows from the bottom up; devices that are not named here get a row of their own at the top.
# The loop nodes x, g2 and cz stay short, and only pbias runs the height of the cell.
ORDER = (("r",), ("m16", "m15"), ("m8", "m1", "m9"), ("m2",), ("cc",), ("rz",), ("m11",), ("m5", "m6"), ("m3", "m4"),
         ("m10", "m7", "m13"), ("m12",))

# guard rings of tap around these rows
RINGS = {("m8", "m1", "m9"): "ptap", ("m2",): "ptap", ("m5", "m6"): "ptap", ("m3", "m4"): "ntap"}

# trunks of these nets keep a free track on either side
QUIET = ("x", "g2", "cz", "pair_mirror", "tail", "in")
# cells sit side by side at the row pitch, the width row's limit, with the n-well out to both edges, so a cell
# tiles only when it leaves the n-well space of the pitch free
PITCH = spec.load(globals().get("limits", "signoff/tia.limits.toml")).bound("width", "max")
WIDTH_MAX = kit.tiled_width(PITCH)

MARGIN = 0.4
CUT = 0.19
PAD = 0.29
BAR = 0.28
BAR_MIN = 0.6
BAR_SPACE = 0.3
TRACK = 0.5
TRUNK = 0.22
TRUNK_PITCH = 0.5
QUIET_PITCH = 1.0
SUPPLY = ("vdd", "vss")
SUPPLY_TRUNK = 1.0
SUPPLY_CUT = 0.25
TRUNK_SPACE = 0.28
TRUNK_STEP = 0.05
DEVICE_GAP = 0.6
REGION_GAP = 1.0
# space between neighbouring resistor segments, which clears their salicide and implant blocks
RESISTOR_GAP = 0.7
TAB_REACH = 2.6

# rail and gate strap, in um from the bottom and the top of a device's active area
RAIL = -0.9
RAIL_HALF = 0.17
TAP = (-1.2, -0.6)
STRAP_POLY = (0.14, 0.52)
STRAP_CONT = (0.26, 0.42)
STRAP_METAL = (0.21, 0.47)
GATE_TRACK = 0.34
ROW_GAP = 0.35
WELL_MARGIN = (0.31, 0.3)
PASSIVE_TO_ROW = 1.5
TAP_HALF = 0.3
RING_GAP = 0.6
# active-to-active space between a dummy finger and its array, which keeps the dummy's gate near the array's pitch
DUMMY_SPACE = 0.3
RING_CLEAR = 0.45
# the tap over a ring keeps clear of the tap rail of the row above, psd included
RING_TO_ROW = 0.2


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}

    def rect(self, layer, left, bottom, right, top):
        box = pya.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("via1", x, y, CUT)
        self.square("metal1", x, y, PAD)

    def stack(self, x, y, bottom, top):
        """Vias from metal number bottom to metal number top, with pads large enough for the area rules."""
        for level in range(bottom, top):
            self.square(VIAS[level - 1], x, y, CUT)
        for level in range(bottom, top + 1):
            self.square(METALS[level - 1], x, y, 0.4)

    def shapes(self, cell, layer):
        """Merged boxes of one layer of a cell, in um and in the cell's own coordinates."""
        region = pya.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda box: (box.left, box.bottom))

    def create(self, key, model, params, name):
        """The kit's PCell of a model, made once for each key."""
        if key not in self.cells:
            params = {name: str(value) for name, value in params.items()}
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                params["model"] = model
            cell = self.layout.create_cell(PCELLS[model], "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit's PCell library gave no {PCELLS[model]} for {name}")
            self.cells[key] = cell
        return self.cells[key]

    def pcell(self, element):
        return self.create(element.name, element.model, element.params, element.name)

    def block_cell(self, item):
        # blocks of one name can differ, so they are cached by identity
        return self.create(id(item), item.fingers[0].model, item.params, item.name)

    def place(self, cell, transform, name):
        instance = self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        instance.set_property(1, name)


class Router:
    """Metal2 tracks, one net each, joined by vertical metal3 trunks placed near their pins."""

    def __init__(self):
        self.bars = []
        self.rails = []
        self.fixed = {}
        self.keepouts = []
        self.columns = []

    def add(self, net, x, y):
        for bar in self.bars:
            if bar["net"] == net and abs(bar["y"] - y) < 1e-6:
                bar["xs"].append(x)
                return
        self.bars.append({"net": net, "y": y, "xs": [x]})

    def rail(self, net, y, kind):
        self.rails.append({"net": net, "y": y, "kind": kind})
        self.bars.append({"net": net, "y": y, "xs": [], "rail": True})

    def keepout(self, box, owner=None):
        self.keepouts.append((owner, box))

    @staticmethod
    def width(net):
        return SUPPLY_TRUNK if net in SUPPLY else TRUNK

    @staticmethod
    def cuts(net, x):
        """Via positions where a track meets its trunk; a supply trunk takes two, side by side."""
        return [x - SUPPLY_CUT, x + SUPPLY_CUT] if net in SUPPLY else [x]

    @staticmethod
    def span(xs):
        left, right = min(xs) - PAD / 2, max(xs) + PAD / 2
        if right - left < BAR_MIN:
            middle = (left + right) / 2
            left, right = middle - BAR_MIN / 2, middle + BAR_MIN / 2
        return left, right

    def clashes(self, bar, xs, spans):
        """True if the bar, drawn over xs, comes too close to a track of another net."""
        left, right = self.span(xs)
        for other, (other_left, other_right) in spans:
            if other["net"] == bar["net"] or abs(other["y"] - bar["y"]) >= TRACK - 1e-6:
                continue
            if left < other_right + BAR_SPACE and other_left < right + BAR_SPACE:
                return True
        return False

    def trunks(self, right_limit, content_right):
        """One trunk per net that has tracks at more than one height, placed where its tracks grow least."""
        by_net = {}
        for bar in self.bars:
            by_net.setdefault(bar["net"], []).append(bar)
        nets = [net for net, bars in by_net.items() if len({round(bar["y"], 4) for bar in bars}) > 1]
        nets.sort(key=lambda net: (net not in self.fixed, net not in QUIET,
                                   -(max(bar["y"] for bar in by_net[net]) - min(bar["y"] for bar in by_net[net]))))
        spans = {id(bar): self.span(bar["xs"]) for bar in self.bars if bar["xs"]}
        places, unplaced = {}, []
        steps = int((right_limit - MARGIN - TRUNK) / TRUNK_STEP)
        grid = [snap(MARGIN + TRUNK / 2 + index * TRUNK_STEP) for index in range(steps + 1)]
        for net in nets:
            half = self.width(net) / 2
            bars = by_net[net]
            low, high = min(bar["y"] for bar in bars), max(bar["y"] for bar in bars)
            pins = [x for bar in bars for x in bar["xs"]]
            others = [(bar, spans[id(bar)]) for bar in self.bars if id(bar) in spans]
            preferred = [self.fixed[net]] if net in self.fixed else []
            best = None
            for candidates in (preferred, sorted(set(grid + [snap(x) for x in pins]))):
                for x in candidates:
                    if x - half < MARGIN - 1e-6 or x + half > right_limit + 1e-6:
                        continue
                    if not self.free(net, x, low, high, places):
                        continue
                    if any(self.clashes(bar, bar["xs"] + self.cuts(net, x), others) for bar in bars):
                        continue
                    cost = sum(max(0.0, min(bar["xs"]) - x, x - max(bar["xs"])) for bar in bars if bar["xs"])
                    cost += 10 * max(0.0, x + half - content_right)
                    cost += 0.01 * abs(x - (sum(pins) / len(pins) if pins else MARGIN))
                    if best is None or cost < best[0] - 1e-9:
                        best = (cost, x)
                if best:
                    break
            if best is None:
                # the other nets are still placed, so that the refusal says how many found no room
                unplaced.append(net)
                continue
            x = best[1]
            places[net] = (x, low, high)
            for bar in bars:
                spans[id(bar)] = self.span(bar["xs"] + self.cuts(net, x))
        if unplaced:
            raise RuntimeError(f"no room for a trunk of {', '.join(unplaced)} ({len(unplaced)} of {len(nets)} nets)")
        return places

    def free(self, net, x, low, high, places):
        bottom, top = low - PAD / 2, high + PAD / 2
        for other, (other_x, other_low, other_high) in places.items():
            pitch = QUIET_PITCH if net in QUIET or other in QUIET else TRUNK_PITCH
            pitch = max(pitch, (self.width(net) + self.width(other)) / 2 + TRUNK_SPACE)
            if abs(other_x - x) < pitch - 1e-6 and bottom < other_high + PAD / 2 + TRACK and other_low - PAD / 2 - TRACK < top:
                return False
        for owner, box in self.keepouts:
            # the own net passes a stack only through its middle, so that the pads line up
            if owner == net and abs(x - snap(box.center().x)) < 1e-6:
                continue
            half = self.width(net) / 2
            if x + half > box.left and x - half < box.right and bottom < box.top and top > box.bottom:
                return False
        return True

    def draw(self, canvas, places):
        for bar in self.bars:
            xs = list(bar["xs"])
            trunk = places.get(bar["net"])
            if trunk:
                for x in self.cuts(bar["net"], trunk[0]):
                    xs.append(x)
                    canvas.square("via2", x, bar["y"], CUT)
                    if bar.get("rail"):
                        canvas.via1(x, bar["y"])
            if not xs:
                continue
            left, right = self.span(xs)
            canvas.rect("metal2", left, bar["y"] - BAR / 2, right, bar["y"] + BAR / 2)
            bar["span"] = (left, right)
        for net, (x, low, high) in places.items():
            half = self.width(net) / 2
            canvas.rect("metal3", x - half, low - PAD / 2, x + half, high + PAD / 2)

    def check(self):
        drawn = [bar for bar in self.bars if "span" in bar]
        for index, bar in enumerate(drawn):
            for other in drawn[index + 1:]:
                if other["net"] == bar["net"] or abs(other["y"] - bar["y"]) >= TRACK - 1e-6:
                    continue
                if bar["span"][0] < other["span"][1] + BAR_SPACE - 1e-6 and other["span"][0] < bar["span"][1] + BAR_SPACE - 1e-6:
                    raise RuntimeError(f"tracks of {bar['net']} and {other['net']} at {bar['y']:.3f} and {other['y']:.3f} are too close")


def finger_width(element):
    return float(element.params["w"].rstrip("u")) / int(element.params["ng"])


def unit(element):
    return (element.model, round(finger_width(element), 4), element.params["l"])


@dataclass
class Block:
    """One PCell: a row of fingers on shared diffusion, each finger a device's or a dummy's."""
    name: str
    fingers: list
    strips: list

    @property
    def dummy(self):
        return all(element.kind == "dummy" for element in self.fingers)

    @property
    def params(self):
        first = self.fingers[0]
        return {"w": f"{netlist.micrometres(finger_width(first) * len(self.fingers))}u", "l": first.params["l"],
                "ng": len(self.fingers)}


def strips_of(fingers):
    """Nets of the diffusion strips under a row of fingers, each finger turned so that neighbours share a strip."""
    for first in (fingers[0].nets[2], fingers[0].nets[0]):
        strips = [first]
        for element in fingers:
            drain, _, source, _ = element.nets
            if strips[-1] == source:
                strips.append(drain)
            elif strips[-1] == drain:
                strips.append(source)
            else:
                break
        else:
            return strips
    raise RuntimeError(f"{'+'.join(dict.fromkeys(element.name for element in fingers))} cannot share diffusion in "
                       "the order drawn")


def block(fingers, name=None):
    units = {unit(element) for element in fingers}
    if len(units) != 1:
        names = ", ".join(dict.fromkeys(element.name for element in fingers))
        raise RuntimeError(f"{names} do not share one unit finger: {sorted(units)}")
    return Block(name or "+".join(dict.fromkeys(element.name for element in fingers)), fingers, strips_of(fingers))


def fingers_of(element):
    return [element] * int(element.params["ng"])


def shares(fingers):
    try:
        strips_of(fingers)
    except RuntimeError:
        return False
    return True


def blocks_of(fingers):
    """Fingers in order on shared diffusion, with a new block wherever the next finger cannot share a strip."""
    found, current = [], []
    for element in fingers:
        if current and not shares(current + [element]):
            found.append(block(current))
            current = []
        current.append(element)
    return found + [block(current)]


def centroid(first, second):
    """ABBA repeated: every finger of one device has a partner of the other at the same distance from the centre."""
    count = int(first.params["ng"])
    if count != int(second.params["ng"]) or count % 2:
        raise RuntimeError(f"{first.name} and {second.name} need one even finger count for a common centroid")
    return block([first, second, second, first] * (count // 2))


def plan_rows(elements):
    """(kind, blocks, ring) rows in the order of ORDER."""
    by_name, dummies = {}, {}
    for element in elements:
        if element.kind == "dummy":
            dummies.setdefault(element.model, []).append(element)
            continue
        key = element.name.rsplit("_", 1)[0] if element.kind == "res" else element.name
        by_name.setdefault(key, []).append(element)
    for group in netlist.MIRRORS:
        present = [by_name[name][0] for name in group if name in by_name]
        if len({unit(element) for element in present}) > 1:
            raise RuntimeError(f"the mirror {', '.join(element.name for element in present)} is not drawn from one "
                               "unit finger, so its lengths and finger widths must agree")

    named = [name for names in ORDER for name in names]
    rows = []
    for names in ORDER + tuple((name,) for name in by_name if name not in named):
        present = [name for name in names if name in by_name]
        if not present:
            continue
        kind = by_name[present[0]][0].kind
        if kind == "res":
            for name in present:
                chain = by_name[name]
                bars = [element for element in dummies.get(chain[0].model, []) if element.name.startswith(f"dummy_{name}_")]
                rows.append(("chain", chain, bars))
        elif kind == "cap":
            rows += [("cap", by_name[name], None) for name in present]
        elif tuple(present) in netlist.CENTROID:
            first, second = (by_name[name][0] for name in present)
            blocks = [centroid(first, second)]
            if tuple(present) == ("m3", "m4"):
                ends = [element for element in elements if element.name in netlist.PAIR_DUMMIES]
                if len(ends) != 2:
                    raise RuntimeError("the pair needs its two dummy fingers in the netlist")
                blocks = [block([ends[0]], ends[0].name), *blocks, block([ends[1]], ends[1].name)]
            rows.append(("mos", blocks, RINGS.get(tuple(present))))
        elif any(set(present) <= set(group) for group in netlist.MIRRORS):
            fingers = [finger for name in present for finger in fingers_of(by_name[name][0])]
            rows.append(("mos", blocks_of(fingers), RINGS.get(tuple(names))))
        else:
            group = [by_name[name][0] for name in present]
            if len({unit(element)[:2] for element in group}) == 1:
                rows.append(("mos", [block(fingers_of(element)) for element in group], RINGS.get(tuple(present))))
            else:
                rows += [("mos", [block(fingers_of(element))], RINGS.get((element.name,))) for element in group]
    return rows


def row_width(canvas, kind, blocks, ring=None):
    if kind == "cap":
        return canvas.pcell(blocks[0]).dbbox().width() + TAB_REACH
    if kind == "chain":
        return canvas.pcell(blocks[0]).dbbox().height()
    width = sum(canvas.block_cell(item).dbbox().width() for item in blocks)
    width += sum(gap(canvas, left, right) for left, right in zip(blocks, blocks[1:]))
    return width + (2 * (RING_GAP + 2 * TAP_HALF) if ring else 0.0)


def gap(canvas, left, right):
    """Space between the outlines of two neighbouring blocks."""
    if not (left.dummy or right.dummy):
        return DEVICE_GAP
    first, second = canvas.block_cell(left), canvas.block_cell(right)
    edge = max(box.right for box in canvas.shapes(first, "activ"))
    start = min(box.left for box in canvas.shapes(second, "activ"))
    return DUMMY_SPACE - (first.dbbox().right - edge) - (start - second.dbbox().left)


def draw_transistors(canvas, router, blocks, y0, left):
    """One row of blocks above its tap rail. Returns the row's ceiling and its left and right edges."""
    rail = blocks[0].fingers[0].nets[3]
    kind = "ntap" if blocks[0].fingers[0].model == "sg13_lv_pmos" else "ptap"
    cells = [canvas.block_cell(item) for item in blocks]
    active = [canvas.shapes(cell, "activ") for cell in cells]
    height = max(box.top for boxes in active for box in boxes)

    # one track per net over the channel, one gate track per gate net above it
    working = [item for item in blocks if not item.dummy]
    channel = list(dict.fromkeys(net for item in working for net in item.strips if net != rail))
    gates = list(dict.fromkeys(element.nets[1] for item in working for element in item.fingers))
    if len(channel) > 1 and height / len(channel) < TRACK:
        raise RuntimeError(f"{working[0].name} is too narrow for {len(channel)} tracks over its channel")
    over = {net: snap(y0 + (index + 0.5) * height / len(channel)) for index, net in enumerate(channel)}
    gate_level = {net: index for index, net in enumerate(gates)}
    router.rail(rail, y0 + RAIL, kind)

    x = left
    for index, (item, cell, boxes) in enumerate(zip(blocks, cells, active)):
        box = cell.dbbox()
        origin = x - box.left
        canvas.place(cell, pya.DTrans(origin, y0), item.name)
        x += box.width()
        if index + 1 < len(blocks):
            x += gap(canvas, item, blocks[index + 1])
        strips = [strip.moved(origin, 0) for strip in canvas.shapes(cell, "metal1")]
        fingers = [finger.moved(origin, 0) for finger in canvas.shapes(cell, "poly")]
        if len(fingers) != len(item.fingers) or len(strips) != len(fingers) + 1:
            raise RuntimeError(f"the PCell of {item.name} has {len(fingers)} gates and {len(strips)} strips")

        for strip, net in zip(strips, item.strips):
            if net == rail:
                canvas.rect("metal1", strip.left, y0 + RAIL, strip.right, y0 + strip.bottom)
            else:
                canvas.via1(strip.center().x, over[net])
                router.add(net, strip.center().x, over[net])

        # gate straps, one over each run of fingers with one gate net
        top = y0 + max(box.top for box in boxes)
        start = 0
        while start < len(fingers):
            net = item.fingers[start].nets[1]
            end = start
            while end + 1 < len(fingers) and item.fingers[end + 1].nets[1] == net:
                end += 1
            run = fingers[start:end + 1]
            low = min(run[0].left, run[0].center().x - 0.15)
            high = max(run[-1].right, run[-1].center().x + 0.15)
            canvas.rect("poly", low, top + STRAP_POLY[0], high, top + STRAP_POLY[1])
            for finger in run:
                middle = finger.center().x
                canvas.rect("cont", middle - 0.08, top + STRAP_CONT[0], middle + 0.08, top + STRAP_CONT[1])
            middle = (low + high) / 2
            reach = max((high - low) / 2, 0.2)
            canvas.rect("metal1", middle - reach, top + STRAP_METAL[0], middle + reach, top + STRAP_METAL[1])

            if item.dummy:
                # a dummy's gate goes to its own source strip, which the rail holds
                strip = strips[start]
                canvas.rect("metal1", strip.left, top - 0.3, max(strip.right, middle), top + STRAP_METAL[1])
            else:
                track = gate_level[net]
                gate_x = snap(run[len(run) // 2].center().x)
                gate_y = top + GATE_TRACK + track * TRACK
                if track:
                    canvas.rect("metal1", gate_x - PAD / 2, top + STRAP_METAL[0], gate_x + PAD / 2, gate_y + PAD / 2)
                canvas.via1(gate_x, gate_y)
                router.add(net, gate_x, gate_y)
            start = end + 1

    ceiling = y0 + height + GATE_TRACK + (len(gates) - 1) * TRACK + BAR / 2
    return max(ceiling, y0 + height + 0.31), (left, x)


def draw_ring(router, net, kind, bottom, ceiling, left, right):
    """Tap columns beside a row and a tap rail over it, which close a ring with the row's own rail.

    Returns the top of the ring's tap."""
    top = snap(ceiling + RING_CLEAR)
    router.rail(net, top, kind)
    for x in (left - RING_GAP - TAP_HALF, right + RING_GAP + TAP_HALF):
        router.columns.append({"net": net, "x": snap(x), "bottom": bottom, "top": top, "kind": kind})
    return top + TAP_HALF


def draw_chain(canvas, router, chain, dummies, y0, left, below):
    """rppd or rhigh bars stacked in y at one pitch and joined at alternate ends in metal1, with a tied-off
    dummy bar below and above. The end that connects to the row below is drawn first, on the right.
    Returns the next free y."""
    count = {}
    for element in chain:
        for net in element.nets[:2]:
            count[net] = count.get(net, 0) + 1
    reverse = chain[-1].nets[1] in below and chain[0].nets[0] not in below
    linked = reverse or chain[0].nets[0] in below
    side = 1 if linked else 0
    pads = {}
    y = y0
    bars = [(dummies[0], None)] if dummies else []
    bars += [(element, element) for element in (reversed(chain) if reverse else chain)]
    bars += [(dummies[1], None)] if len(dummies) > 1 else []
    for element, segment in bars:
        cell = canvas.pcell(element)
        turn = pya.DTrans(pya.DTrans.R90)
        box = turn * cell.dbbox()
        origin = pya.DVector(left - box.left, y - box.bottom)
        canvas.place(cell, pya.DTrans(pya.DTrans.R90, origin.x, origin.y), element.name)
        ends = sorted(((turn * pad).moved(origin) for pad in canvas.shapes(cell, "metal1")), key=lambda pad: pad.left)
        if len(ends) != 2:
            raise RuntimeError(f"the PCell of {element.name} has {len(ends)} contacts")
        if segment is None:
            for pad in ends:
                canvas.via1(pad.center().x, pad.center().y)
                router.add(element.nets[0], pad.center().x, pad.center().y)
        else:
            start, end = (element.nets[1], element.nets[0]) if reverse else element.nets[:2]
            sides = (start, end) if side == 0 else (end, start)
            for net, pad in zip(sides, ends):
                if count[net] == 2 and net not in netlist.PORTS:
                    pads.setdefault(net, []).append(pad)
                else:
                    canvas.via1(pad.center().x, pad.center().y)
                    router.add(net, pad.center().x, pad.center().y)
            side = 1 - side
        top = y + box.height()
        y = top + RESISTOR_GAP

    # jumpers between neighbouring bars
    for net, found in pads.items():
        if len(found) != 2 or abs(found[0].left - found[1].left) > 1e-6:
            raise RuntimeError(f"the resistor node {net} is not at two ends on one side")
        low, high = sorted(found, key=lambda pad: pad.bottom)
        canvas.rect("metal1", low.left, low.bottom, low.right, high.top)
    return top + REGION_GAP


def draw_capacitor(canvas, router, element, y0, left):
    """The MIM capacitor with its bottom plate and its top plate brought down to metal2. Returns the next free y."""
    cell = canvas.pcell(element)
    box = cell.dbbox()
    origin = pya.DVector(left - box.left, y0 - box.bottom)
    canvas.place(cell, pya.DTrans(origin.x, origin.y), element.name)
    plate = canvas.shapes(cell, "metal5")[0].moved(origin)
    mim = canvas.shapes(cell, "topmetal1")[0].moved(origin)
    top, bottom = element.nets

    # bottom plate tab on metal5
    tab_x, tab_y = plate.right + 0.6, plate.bottom + 1.0
    canvas.rect("metal5", plate.right - 0.1, tab_y - 0.4, plate.right + 1.0, tab_y + 0.4)
    canvas.stack(tab_x, tab_y, 2, 5)
    router.add(bottom, tab_x, tab_y)

    # top plate tab on topmetal1, down to a metal5 island clear of the plate
    via_x, via_y = plate.right + 1.9, plate.top - 2.0
    canvas.rect("topmetal1", mim.right - 0.8, via_y - 1.0, via_x + 0.7, via_y + 1.0)
    canvas.square("topvia1", via_x, via_y, 0.42)
    canvas.square("metal5", via_x, via_y, 0.8)
    canvas.stack(via_x, via_y, 2, 5)
    router.add(top, via_x, via_y)

    # no trunk under the plate, and none but the own net through a stack
    router.keepout(plate.enlarged(0.3, 0.3))
    router.keepout(pya.DBox(tab_x - 0.5, tab_y - 0.5, tab_x + 0.5, tab_y + 0.5), bottom)
    router.keepout(pya.DBox(via_x - 0.5, via_y - 0.5, via_x + 0.5, via_y + 0.5), top)
    return plate.top + REGION_GAP


def draw_rails(canvas, router, width):
    pitch = 0.36
    count = int((width - 2 * MARGIN - 0.4) / pitch)
    start = (width - (count - 1) * pitch) / 2
    for rail in router.rails:
        y = rail["y"]
        canvas.rect("activ", MARGIN, y - TAP_HALF, width - MARGIN, y + TAP_HALF)
        canvas.rect("metal1", MARGIN, y - RAIL_HALF, width - MARGIN, y + RAIL_HALF)
        for index in range(count):
            canvas.square("cont", start + index * pitch, y, 0.16)
        if rail["kind"] == "ptap":
            canvas.rect("psd", MARGIN - 0.03, y - TAP_HALF - 0.03, width - MARGIN + 0.03, y + TAP_HALF + 0.03)

    # ring columns between two rails, with contacts at the rails' pitch
    for column in router.columns:
        x, bottom, top = column["x"], column["bottom"], column["top"]
        canvas.rect("activ", x - TAP_HALF, bottom - TAP_HALF, x + TAP_HALF, top + TAP_HALF)
        canvas.rect("metal1", x - RAIL_HALF, bottom - RAIL_HALF, x + RAIL_HALF, top + RAIL_HALF)
        for index in range(1, int((top - bottom) / pitch)):
            canvas.square("cont", x, bottom + index * pitch, 0.16)
        if column["kind"] == "ptap":
            canvas.rect("psd", x - TAP_HALF - 0.03, bottom - TAP_HALF - 0.03, x + TAP_HALF + 0.03, top + TAP_HALF + 0.03)


def row_model(kind, group):
    return group[0].fingers[0].model if kind == "mos" else None


def build(point, output):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(point.cell)
    canvas = Canvas(layout, top)
    router = Router()

    # every row is centred on one axis, so matched rows line up
    rows = plan_rows(netlist.flat_elements(point))
    widths = [row_width(canvas, kind, group, ring) for kind, group, ring in rows]
    axis = MARGIN + max(widths) / 2

    free, ceiling, well, wells = MARGIN, None, None, []
    below, passive = set(), False
    for (kind, group, extra), width in zip(rows, widths):
        left = snap(max(MARGIN, axis - width / 2))
        pmos = row_model(kind, group) == "sg13_lv_pmos"
        if well is not None and not pmos:
            wells.append((well, ceiling + WELL_MARGIN[1]))
            free, well = ceiling + WELL_MARGIN[1] + REGION_GAP, None
        if kind == "mos":
            y0 = free + (PASSIVE_TO_ROW if passive else -RAIL + PAD / 2)
            if pmos and well is None:
                y0 += REGION_GAP
                well = y0 + TAP[0] - WELL_MARGIN[0]
            y0 = snap(y0)
            if extra:
                left += RING_GAP + 2 * TAP_HALF
            ceiling, (row_left, row_right) = draw_transistors(canvas, router, group, y0, left)
            if extra:
                rail = group[0].fingers[0].nets[3]
                ceiling = draw_ring(router, rail, extra, y0 + RAIL, ceiling, row_left, row_right) + RING_TO_ROW
            free = ceiling + ROW_GAP
            below = {net for item in group for element in item.fingers for net in element.nets}
        else:
            if not passive and ceiling is not None:
                free += REGION_GAP - ROW_GAP
            if kind == "chain":
                free = draw_chain(canvas, router, group, extra, free, left, below)
            else:
                free = draw_capacitor(canvas, router, group[0], free, left)
            below = {net for element in group for net in element.nets}
        passive = kind != "mos"
    if well is not None:
        wells.append((well, ceiling + WELL_MARGIN[1]))

    content = top.dbbox()
    places = router.trunks(WIDTH_MAX - MARGIN, content.right)
    right = max([content.right] + [x + router.width(net) / 2 for net, (x, _, _) in places.items()])
    width = snap(right + MARGIN)
    draw_rails(canvas, router, width)
    router.draw(canvas, places)
    router.check()
    for bottom, ceiling in wells:
        canvas.rect("nwell", 0.0, bottom, width, ceiling)

    # port labels, on metal2 where the net has a track
    for port in netlist.PORTS:
        bars = [bar for bar in router.bars if bar["net"] == port and "span" in bar]
        rails = [rail for rail in router.rails if rail["net"] == port]
        if bars:
            bar = max(bars, key=lambda bar: bar["span"][1])
            place, layer = pya.DTrans(snap(bar["span"][1] - PAD / 2), bar["y"]), "metal2_label"
        elif rails:
            place, layer = pya.DTrans(snap(width / 2), rails[0]["y"]), "metal1_label"
        else:
            raise RuntimeError(f"the port {port} has no metal to label")
        top.shapes(canvas.index[layer]).insert(pya.DText(port, place))

    # checked before writing, so that make finds no layout from a refused point
    box = top.dbbox()
    if box.width() > WIDTH_MAX:
        raise RuntimeError(f"the cell is {box.width():.2f} um wide, more than {WIDTH_MAX:g} um, the widest that tiles "
                           f"at the {PITCH:g} um pitch")
    if len(list(layout.each_top_cell())) != 1:
        raise RuntimeError("the layout has more than one top cell")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    # klayout's own file writer can report success when its last write fails, so the bytes are written here
    options = pya.SaveLayoutOptions()
    options.set_format_from_filename(str(output))
    files.write_bytes(output, layout.write_bytes(options))
    print(f"{point.cell}: {box.width():.2f} um by {box.height():.2f} um, {len(places)} trunks, written to {output}")


build(design_module.load(globals().get("design", "designs/tia.json")), globals().get("output", "build/gds/tia.gds"))
