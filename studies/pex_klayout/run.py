import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nipsizer import NipsizerError, bench, design, netlist, ngspice
from studies import common

NAME = "pex_klayout"
COMMAND = "make pex-compare"
LAYOUT = common.ROOT / "build/gds/tia.gds"
DESIGN = common.ROOT / "designs/tia.json"
BIAS = common.ROOT / "cells/tia_bias.spice"
KPEX = common.ROOT / ".venv-kpex/bin/kpex"
AC = common.ROOT / "benches/ac.sp"
STB = common.ROOT / "benches/stb.sp"
CELL = "tia"
PORTS = netlist.PORTS
CORNERS = ("ss_hot", "ff_hot")
SOURCES = ("1k", "100k", "10meg")
CIN = "0.2p"
KPEX_TIMEOUT_S = 1800

# magic, kpex as written, and kpex with the kit's post-layout switches that signoff extract sets on magic's
EXTRACTIONS = {"magic": "Magic", "kpex": "kpex", "kpex_post": "kpex, post-layout"}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rhigh", "rppd")
SWITCHES = {MOS_MODELS: "pre_layout=0", RESISTOR_MODELS: "postsim=1"}
NETS = ("in", "sense", "vref", "out", "ibias", "g2", "x", "cz", "tail", "pbias", "nbias", "ncas", "vdd", "vss")
FIGURES = {"ac": ("rin_max_ohm", "zt_flat_db"), "stb": ("pm_deg",)}

# a resistor this large to node 0 only keeps a floating node out of a singular matrix
FLOATING_OHM = 1e9

NOTES = ("Magic: signoff extract signoff/tia.toml (rc). kpex: klayout-pex 2.5D engine, --mode RC, "
         "the MIM capacitor kept as a device.",
         "kpex, post-layout: kpex's netlist with pre_layout=0 on every transistor and postsim=1 on every resistor, "
         "as signoff extract writes Magic's.",
         "ac and stb at cin = 0.2p with nominal devices. A capacitor between two listed nets counts on both, "
         "and one to a floating node on no net.")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def main():
    folder = common.fresh_folder(NAME)
    limits = common.corners()
    point = design.load(DESIGN)
    if not LAYOUT.is_file():
        raise NipsizerError(f"{LAYOUT}: no such layout (make layout)")

    # both extractions
    schematic = folder / "lvs_schematic.spice"
    schematic.write_text(lvs_schematic(point))
    kpex_path, lvsdb = run_kpex(folder, schematic)
    names = layout_names(lvsdb)
    cells = {"magic": read_cell(common.magic_netlist(folder), "Magic's netlist"),
             "kpex": read_cell(read(kpex_path), str(kpex_path))}
    cells["kpex_post"] = post_layout(cells["kpex"])
    texts = {name: render(cell) for name, cell in cells.items()}
    for name, text in texts.items():
        (folder / f"{name}.spice").write_text(text)

    # capacitance by net
    capacitances = {"magic": capacitance(cells["magic"], magic_net),
                    "kpex": capacitance(cells["kpex"], lambda node: kpex_net(node, names))}

    # benches
    bias = read(BIAS)
    jobs = []
    for name, text in texts.items():
        netlists = {f"{CELL}.spice": text, f"{CELL}_bias.spice": bias}
        for corner in CORNERS:
            jobs.append((name, corner, "ac", AC, {"cin": CIN}, netlists))
        for corner in limits:
            for source in SOURCES:
                jobs.append((name, corner, f"stb_{source}", STB, {"rsrc": source, "cin": CIN}, netlists))

    def one(job):
        name, corner, kind, deck, params, netlists = job
        where = folder / name / corner / kind
        bench.simulate(deck, limits[corner], where, CELL, netlists, params, [])
        return job[:3], read_figures(where / ngspice.LOG, kind.split("_")[0])

    with ThreadPoolExecutor(common.WORKERS) as pool:
        done = list(pool.map(one, jobs))
    figures = {name: {corner: {} for corner in limits} for name in EXTRACTIONS}
    for (name, corner, kind), found in done:
        if kind.startswith("stb_"):
            found = {f"{key}_{kind[4:]}": figure for key, figure in found.items()}
        figures[name][corner].update(found)

    common.write_results(NAME, [comparison(figures), phase_margins(figures, list(limits)),
                                capacitance_table(capacitances)], NOTES, command=COMMAND)


def read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise NipsizerError(f"{path}: no such netlist") from None


def spice_number(text):
    """A SPICE number such as 0.28f, 3.4e-16 or 10meg."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def micro(text):
    match = re.fullmatch(r"([0-9.]+)u", str(text))
    if not match:
        raise NipsizerError(f"size {text!r} is not a plain number of um")
    return float(match.group(1))


def lvs_schematic(point):
    """The design point flat, one transistor line a finger, as KLayout's LVS of the kit reads it."""
    lines = [f"* {point.cell} for klayout-pex's LVS, one line a finger", f".subckt {point.cell} {' '.join(PORTS)}"]
    for element in netlist.flat_elements(point):
        nets = " ".join(element.nets)
        width, length = element.params["w"], element.params["l"]
        if element.model in MOS_MODELS:
            fingers = int(element.params["ng"])
            finger = micro(width) / fingers
            lines += [f"M{element.name}_{index} {nets} {element.model} W={finger:g}u L={length}"
                      for index in range(fingers)]
        elif element.model in RESISTOR_MODELS:
            lines.append(f"R{element.name} {nets} {element.model} w={width} l={length}")
        elif element.model == "cap_cmim":
            lines.append(f"C{element.name} {nets} {element.model} w={width} l={length}")
        else:
            raise NipsizerError(f"{element.name}: no LVS line for model {element.model}")
    lines += [f".ends {point.cell}", ""]
    return "\n".join(lines)


def run_kpex(folder, schematic):
    """klayout-pex's 2.5D RC netlist of the layout and the LVS database that names its nets."""
    if not KPEX.is_file():
        raise NipsizerError(f"{KPEX}: no such command (make venv-kpex)")
    out = folder / "kpex"
    path = folder / "kpex_extracted.spice"
    # the mim capacitor stays a device (blackbox), so that its model and corners apply as in magic's netlist
    command = [str(KPEX), "extract", "--pdk", "ihp-sg13g2", "--gds", str(LAYOUT), "--schematic", str(schematic),
               "--cell", CELL, "--2.5D", "--mode", "RC", "--blackbox", "True", "--threads", "1",
               "--out-dir", str(out), "--out-netlist", str(path)]
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=KPEX_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise NipsizerError(f"kpex did not finish within {KPEX_TIMEOUT_S} s") from None
    log = folder / "kpex.log"
    log.write_text(done.stdout)
    if done.returncode != 0:
        last = [line.strip() for line in done.stdout.splitlines() if line.strip()][-1:]
        raise NipsizerError(f"kpex exited with {done.returncode}: {last} (log {log})")
    databases = sorted(out.glob(f"*/{CELL}.lvsdb.gz"))
    if len(databases) != 1:
        raise NipsizerError(f"{out}: {len(databases)} LVS databases of {CELL}, not one (log {log})")
    return path, databases[0]


def layout_names(lvsdb):
    """{layout net: schematic net} from KLayout's LVS, which must match."""
    try:
        import klayout.db as db
    except ImportError:
        raise NipsizerError("the klayout Python module is not installed") from None
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise NipsizerError(f"{lvsdb}: cannot read ({error})") from None
    reference = lvs.xref()
    if reference is None:
        raise NipsizerError(f"{lvsdb}: holds no LVS cross-reference")
    names = {}
    for pair in reference.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        if layout is None or schematic is None or layout.name.lower() != CELL:
            continue
        if pair.status() != db.NetlistCrossReference.Match:
            raise NipsizerError(f"{lvsdb}: KLayout's LVS does not match the layout of {CELL} with the design point")
        for nets in reference.each_net_pair(pair):
            if nets.first() is not None and nets.second() is not None:
                names[nets.first().expanded_name().lower()] = nets.second().name.lower()
    if not names:
        raise NipsizerError(f"{lvsdb}: no circuit {CELL} in both layout and schematic")
    return names


@dataclass
class Cell:
    source: str
    ports: list
    elements: list


def read_cell(text, source, cell=CELL):
    """The cell's subcircuit, its continuation lines joined, every element line checked."""
    lines = []
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((index, line))

    ports, elements, inside, ended = None, [], False, False
    for index, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and ports is None and len(words) > 1 and words[1].lower() == cell:
            ports, inside = [word.lower() for word in words[2:]], True
        elif head == ".ends" and inside:
            inside, ended = False, True
        elif inside and element(words):
            elements.append(words)
        elif not inside and head == ".end":
            continue
        else:
            raise NipsizerError(f"{source} line {index}: cannot read '{line.strip()[:60]}'")
    if ports is None:
        raise NipsizerError(f"{source}: no subcircuit {cell}")
    if not ended:
        raise NipsizerError(f"{source}: subcircuit {cell} has no .ends")

    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise NipsizerError(f"{source}: port {repeated[0]} of {cell} is repeated")
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise NipsizerError(f"{source}: subcircuit {cell} has no port {', '.join(missing)}")
    extra = [port for port in ports if port not in PORTS]
    if extra:
        raise NipsizerError(f"{source}: subcircuit {cell} has port {', '.join(extra)}, which the cell does not have")
    return Cell(source, ports, elements)


def element(words):
    """A capacitor or resistor with a value, or a subcircuit call with two or more nodes, a model and parameters."""
    kind = words[0][0].lower()
    if kind in "cr":
        if len(words) != 4:
            return False
        try:
            spice_number(words[3])
        except ValueError:
            return False
        return True
    if kind == "x":
        first = parameters(words)
        return first >= 4 and all("=" in word for word in words[first:])
    return False


def parameters(words):
    """Index of the first name=value word."""
    return next((index for index, word in enumerate(words) if "=" in word), len(words))


def nodes(words):
    if words[0][0].lower() == "x":
        return words[1:parameters(words) - 1]
    return words[1:3]


def magic_net(node):
    """g2 from g2__a_800_21077t3."""
    return node.split("__")[0].lower()


def kpex_net(node, names):
    """The schematic's name of the net of a node such as \\$12.P0.Metal5 or vdd.$175.Metal2."""
    layout = node.split(".")[0].lstrip("\\").lower()
    return names.get(layout, layout)


def render(cell):
    """The cell with its ports in the schematic's order, found by name."""
    return "\n".join([f"* {cell.source}, ports in the schematic's order", f".subckt {CELL} {' '.join(PORTS)}",
                      *(" ".join(words) for words in cell.elements), f".ends {CELL}", ""])


def post_layout(cell):
    """The cell with the kit's switches for an extracted netlist, as signoff extract sets them on magic's."""
    # pre_layout=0 drops the transistor model's own estimate of the overlap and fringe capacitance, and postsim=1
    # the resistor model's contacts, because the extraction holds both
    elements = []
    for words in cell.elements:
        if words[0][0].lower() == "x":
            model = words[parameters(words) - 1].lower()
            for models, switch in SWITCHES.items():
                name = switch.split("=")[0] + "="
                if model in models and not any(word.lower().startswith(name) for word in words):
                    words = [*words, switch]
        elements.append(words)
    return Cell(cell.source + " with the post-layout switches", cell.ports, elements)


@dataclass
class Capacitance:
    total: float
    nets: dict
    floating: float
    capacitors: int
    resistors: int


def capacitance(cell, net_of):
    """Every parasitic capacitor in fF, by net for the listed nets, a capacitor between two nets counted on both.

    A capacitor to a floating node counts in its own sum and on no net.
    """
    floating = {words[1 if words[2] == "0" else 2] for words in cell.elements
                if words[0][0].lower() == "r" and "0" in words[1:3] and spice_number(words[3]) >= FLOATING_OHM}
    seen = {net_of(node) for words in cell.elements for node in nodes(words)}
    missing = [net for net in NETS if net not in seen]
    if missing:
        raise NipsizerError(f"{cell.source}: no net {', '.join(missing)}")

    total, on_floating, capacitors, resistors = 0.0, 0.0, 0, 0
    nets = dict.fromkeys(NETS, 0.0)
    for words in cell.elements:
        kind = words[0][0].lower()
        if kind == "r":
            resistors += 1
        if kind != "c":
            continue
        value = spice_number(words[3]) * 1e15
        total += value
        capacitors += 1
        if words[1] in floating or words[2] in floating:
            on_floating += value
            continue
        for net in {net_of(words[1]), net_of(words[2])}:
            if net in nets:
                nets[net] += value
    return Capacitance(total, nets, on_floating, capacitors, resistors)


def read_figures(log_path, kind):
    """The figures that one ac or stb run printed, read back from its log."""
    if kind not in FIGURES:
        raise NipsizerError(f"no figures for bench {kind}")
    try:
        text = Path(log_path).read_text(errors="replace")
    except FileNotFoundError:
        raise NipsizerError(f"{log_path}: no such log") from None
    try:
        return ngspice.figures(text, FIGURES[kind])
    except NipsizerError as error:
        raise NipsizerError(f"{log_path}: {error}") from None


def value(figures, name, corner, figure):
    try:
        found = figures[name][corner][figure]
    except KeyError:
        raise NipsizerError(f"{figure} of {EXTRACTIONS.get(name, name)} at {corner} is missing") from None
    if not isinstance(found, (int, float)) or not math.isfinite(found):
        raise NipsizerError(f"{figure} of {EXTRACTIONS.get(name, name)} at {corner} is not a finite number: {found!r}")
    return found


ROWS = (("rin_max_ohm", "rin (Ohm)", 2), ("zt_flat_db", "flatness (dB)", 5),
        *((f"pm_deg_{source}", f"phase margin, {source} (deg)", 2) for source in SOURCES))


def comparison(figures, corners=CORNERS):
    """Each figure of Magic's and kpex's netlists side by side, with kpex less Magic."""
    kpex = [name for name in EXTRACTIONS if name != "magic"]
    table = [("corner", "figure", "Magic", *(EXTRACTIONS[name] for name in kpex),
              *(f"{EXTRACTIONS[name]} - Magic" for name in kpex))]
    for corner in corners:
        for figure, label, digits in ROWS:
            magic = value(figures, "magic", corner, figure)
            others = [value(figures, name, corner, figure) for name in kpex]
            table.append((corner, label, f"{magic:.{digits}f}", *(f"{other:.{digits}f}" for other in others),
                          *(f"{other - magic:+.{digits}f}" for other in others)))
    return table


def least_margin(figures, name, corner):
    """(phase margin, source) of the least phase margin over the source resistances."""
    return min((value(figures, name, corner, f"pm_deg_{source}"), source) for source in SOURCES)


def phase_margins(figures, corners):
    """The least phase margin over the sources at every corner, and the least of all."""
    table = [("corner", *(f"{label} (deg)" for label in EXTRACTIONS.values()))]
    least = {}
    for corner in corners:
        row = [corner]
        for name in EXTRACTIONS:
            margin, source = least_margin(figures, name, corner)
            row.append(f"{margin:.2f} at {source}")
            if name not in least or margin < least[name][0]:
                least[name] = (margin, corner)
        table.append(tuple(row))
    table.append(("least", *(f"{least[name][0]:.2f} at {least[name][1]}" for name in EXTRACTIONS)))
    return table


def capacitance_table(capacitances):
    magic, kpex = capacitances["magic"], capacitances["kpex"]
    table = [("net", "Magic (fF)", "kpex (fF)", "kpex - Magic (fF)")]
    for net in NETS:
        table.append((net, f"{magic.nets[net]:.2f}", f"{kpex.nets[net]:.2f}", f"{kpex.nets[net] - magic.nets[net]:+.2f}"))
    table.append(("on floating nodes", f"{magic.floating:.2f}", f"{kpex.floating:.2f}",
                  f"{kpex.floating - magic.floating:+.2f}"))
    table.append(("all capacitors", f"{magic.total:.2f}", f"{kpex.total:.2f}", f"{kpex.total - magic.total:+.2f}"))
    table.append(("capacitors", str(magic.capacitors), str(kpex.capacitors), f"{kpex.capacitors - magic.capacitors:+d}"))
    table.append(("resistors", str(magic.resistors), str(kpex.resistors), f"{kpex.resistors - magic.resistors:+d}"))
    return table


if __name__ == "__main__":
    common.run(NAME, main)
