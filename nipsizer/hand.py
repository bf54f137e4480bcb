import math
import re
from dataclasses import dataclass, field

from nipsizer import NipsizerError

# thesis equations, "CMOS Electrochemical Camera for Biological Cell Impedance Imaging", section 2.2


def parallel(*resistances):
    return 1.0 / sum(1.0 / value for value in resistances)


def rin_eq_2_1(gm2, ro2, r_tia, a_diff):
    """Input resistance of the regulated common-gate stage (equation 2.1)."""
    return (1.0 / gm2 + r_tia / (gm2 * ro2)) / abs(a_diff)


def pair_gain_eq_2_2(gm3, ro3, ro5):
    """Gain of the pair with its active load (equation 2.2)."""
    return gm3 * parallel(ro3, ro5)


def pair_gain_eq_2_2_lambda(id3, vov3, l3, lambda_n, id5, l5, lambda_p):
    """Equation 2.2 in its second form, from the overdrive and the channel-length modulation."""
    return 2.0 * id3 / vov3 * parallel(l3 / (lambda_n * id3), l5 / (abs(lambda_p) * id5))


def pole_eq_2_3(ro3, ro5, cc, cgs2, cgd3, cgd5):
    """Dominant loop pole in rad/s with an infinite source (equation 2.3)."""
    return 1.0 / (parallel(ro3, ro5) * (cc + cgs2 + cgd3 + cgd5))


# design review DR-8: with cc from the m2 gate to the input node, the input node follows the gate

def rin_common_gate(gm2, ro2, r_load):
    """The bracket of equation 2.1, the input resistance of m2 alone."""
    return 1.0 / gm2 + r_load / (gm2 * ro2)


def source_impedance(r_node, c_line, frequency):
    """The resistance at the input node in parallel with the line capacitance, at one frequency in Hz."""
    if frequency <= 0:
        return complex(r_node)
    return 1.0 / (1.0 / r_node + 2j * math.pi * frequency * c_line)


def follower_gain(z, rin_cg):
    """Gain from the m2 gate to the input node, with z the impedance that loads the input node."""
    return z / (z + rin_cg)


def pole_bootstrapped(ro3, ro5, cc, cgs2, cgd3, cgd5, r_node, c_line, rin_cg, c_other=0.0, iterations=60):
    """Equation 2.3 with cc and cgs2 scaled by (1 - G), G taken at the pole itself; rad/s.

    Once cc and cgs2 are bootstrapped, what equation 2.3 leaves out at the pair output (the drain
    junctions and the gate-drain capacitance of m2) is no longer small beside them, so it can be
    given as c_other.
    """
    omega = pole_eq_2_3(ro3, ro5, cc, cgs2, cgd3, cgd5)
    for _ in range(iterations):
        gain = follower_gain(source_impedance(r_node, c_line, omega / (2 * math.pi)), rin_cg)
        scaled = abs(1 - gain)
        updated = 1.0 / (parallel(ro3, ro5) * ((cc + cgs2) * scaled + cgd3 + cgd5 + c_other))
        # a geometric mean damps the swing between a bootstrapped and a loaded guess
        updated = math.sqrt(omega * updated)
        if abs(updated / omega - 1) < 1e-9:
            return updated
        omega = updated
    raise NipsizerError("the bootstrapped pole did not settle")


# loop gain and poles of the two amplifier options

def loop_gain_one_stage(a_pair, gain):
    return a_pair * gain


def loop_gain_two_stage(a_pair, a_second, gain):
    return a_pair * a_second * gain


def pole_two_stage(r1, c1, r2, c2, cc, gm_second):
    """Dominant pole in rad/s of a Miller-compensated pair of stages, from the pole-splitting sum."""
    return 1.0 / (r1 * c1 + r2 * c2 + (r1 + r2) * cc + gm_second * r1 * r2 * cc)


def at_frequency(dc, pole, frequency):
    """A one-pole response at a frequency in Hz, from its dc value and its pole in rad/s."""
    return dc / (1 + 2j * math.pi * frequency / pole)


# supply and the standing current through r (design review DR-1)

def supply_current(branches):
    return sum(branches.values())


HEADROOM_V = 0.1


def r_current_bound(vdd, v_in, r_ohm, headroom=HEADROOM_V):
    """Largest standing current through r that keeps the output headroom above the input node."""
    if r_ohm <= 0:
        raise NipsizerError(f"load resistance of {r_ohm} Ohm is not positive")
    return (vdd - v_in - headroom) / r_ohm


# operating point as ngspice's 'show n : ...' prints it

SHOWN = ("gm", "gds", "ids", "vds", "vgs", "cgs", "cgd", "cgsol", "cgdol", "cgg", "cjd")


def operating_point(text, instance="xdut"):
    """{device: {quantity: value}} of the transistors of one instance, from the show tables of a log."""
    own = re.compile(rf"^n\.{re.escape(instance)}\.(?:xpair\.)?x(m\d+)\.")
    found = {}
    columns = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            columns = [own.match(name) for name in words[1:]]
            continue
        if words[0] not in SHOWN or not columns:
            continue
        if len(words) - 1 != len(columns):
            raise NipsizerError(f"show row {words[0]} has {len(words) - 1} values for {len(columns)} devices")
        for match, value in zip(columns, words[1:]):
            if not match:
                continue
            try:
                number = float(value)
            except ValueError:
                raise NipsizerError(f"{words[0]} of {match.group(1)} reads {value}, not a number") from None
            if not math.isfinite(number):
                raise NipsizerError(f"{words[0]} of {match.group(1)} reads {value}")
            found.setdefault(match.group(1), {})[words[0]] = number
    if not found:
        raise NipsizerError(f"no transistor of {instance} in the show tables")
    for device, values in found.items():
        missing = [name for name in SHOWN if name not in values]
        if missing:
            raise NipsizerError(f"{device}: the show tables give no {missing[0]}")
    return found


# prediction of a sized two-stage instance from the gm/ID tables

CMIM_AREA_F_UM2 = 1.5e-15
CMIM_PERIMETER_F_UM = 40e-18
SOURCES_OHM = {"1k": 1e3, "10meg": 10e6}
RIN_FREQUENCY_HZ = 1e3
SETTLE = 40


def cmim(w_um, l_um):
    """Capacitance of the kit's cmim at its typical corner."""
    return CMIM_AREA_F_UM2 * w_um * l_um + CMIM_PERIMETER_F_UM * 2 * (w_um + l_um)


@dataclass
class Device:
    ids: float
    vds: float
    vgs: float
    gm: float = 0.0
    gds: float = 0.0
    cgg: float = 0.0


@dataclass
class Prediction:
    corner: str
    devices: dict
    nodes: dict
    figures: dict
    bounds: dict = field(default_factory=dict)


class Model:
    """Currents, node voltages and small-signal figures of a design point, looked up in the tables."""

    def __init__(self, point, tables, vdd):
        from nipsizer import gmid

        if point.options["amplifier"] != "two_stage" or point.options["bleed"] != "on":
            raise NipsizerError(f"{point.source}: the hand model covers the two_stage amplifier with the bleed on")
        self.point = point
        self.tables = tables
        self.vdd = vdd
        self.pick = gmid.table_for

    def _table(self, name):
        return self.pick(self.tables, self.point.transistors[name].type)

    def _look(self, name, quantity, vds, **given):
        device = self.point.transistors[name]
        return self._table(name).lookup(quantity, device.l, vds, device.finger, **given)

    def current(self, name, vgs, vds):
        return self._look(name, "id_w", vds, vgs=vgs) * self.point.transistors[name].w

    def vgs(self, name, ids, vds):
        return self._look(name, "vgs", vds, id_w=ids / self.point.transistors[name].w)

    def diode(self, name, ids):
        vgs = 0.5
        for _ in range(SETTLE):
            vgs = self.vgs(name, ids, vgs)
        return vgs

    def resistance(self, resistor):
        return resistor.segments * self.tables["res"].resistance(resistor.type, resistor.l, resistor.w)

    def bias(self):
        """Branch currents and node voltages, each device at the vds its neighbours give it."""
        point, vdd, vref = self.point, self.vdd, self.point.vref
        ibias = point.ibias_ua * 1e-6
        r_load = self.resistance(point.resistors["r"])

        # reference branch
        v_nbias = self.diode("m8", ibias)
        v_ibias = v_nbias + self.diode("m16", ibias)

        # cascoded copy into the pmos diode
        v_ncas = v_nbias
        for _ in range(SETTLE):
            i9 = self.current("m9", v_nbias, v_ncas)
            v_ncas = v_ibias - self.vgs("m15", i9, 0.3)
        vsg10 = self.diode("m10", i9)
        v_pbias = vdd - vsg10

        # sink, bleed and load
        i1 = self.current("m1", v_nbias, vref)
        v_out = vdd - 0.5 * i1 * r_load
        for _ in range(SETTLE):
            i13 = self.current("m13", vsg10, vdd - v_out)
            v_out = vdd - (i1 - i13) * r_load
        v_g2 = vref + self.vgs("m2", i1, v_out - vref)

        # pair and tail
        v_tail = vref + 0.45
        for _ in range(SETTLE):
            i7 = self.current("m7", vsg10, vdd - v_tail)
            v_mirror = self.diode("m5", i7 / 2)
            v_tail = vref + self.vgs("m3", i7 / 2, v_tail - v_mirror)

        # second stage
        i12 = self.current("m12", vsg10, vdd - v_g2)
        v_x = self.vgs("m11", i12, v_g2)

        nodes = {"in": vref, "nbias": v_nbias, "ibias": v_ibias, "ncas": v_ncas, "pbias": v_pbias, "out": v_out,
                 "g2": v_g2, "tail": v_tail, "mirror": v_mirror, "x": v_x}
        devices = {
            "m8": Device(ibias, v_nbias, v_nbias),
            "m16": Device(ibias, v_ibias - v_nbias, v_ibias - v_nbias),
            "m9": Device(i9, v_ncas, v_nbias),
            "m15": Device(i9, v_pbias - v_ncas, v_ibias - v_ncas),
            "m10": Device(i9, vsg10, vsg10),
            "m1": Device(i1, vref, v_nbias),
            "m13": Device(i13, vdd - v_out, vsg10),
            "m2": Device(i1, v_out - vref, v_g2 - vref),
            "m7": Device(i7, vdd - v_tail, vsg10),
            "m3": Device(i7 / 2, v_tail - v_mirror, v_tail - vref),
            "m4": Device(i7 / 2, v_tail - v_x, v_tail - vref),
            "m5": Device(i7 / 2, v_mirror, v_mirror),
            "m6": Device(i7 / 2, v_x, v_mirror),
            "m11": Device(i12, v_g2, v_x),
            "m12": Device(i12, vdd - v_g2, vsg10),
        }
        for name, device in devices.items():
            width = self.point.transistors[name].w
            device.gm = self._look(name, "gm_id", device.vds, id_w=device.ids / width) * device.ids
            device.gds = self._look(name, "gds_id", device.vds, id_w=device.ids / width) * device.ids
            device.cgg = self._look(name, "cgg_w", device.vds, id_w=device.ids / width) * width
        branches = {"ibias": ibias, "m10": i9, "m7": i7, "m12": i12, "r": i1 - i13, "m13": i13}
        return devices, nodes, branches, r_load

    def predict(self, corner_name):
        devices, nodes, branches, r_load = self.bias()
        d = devices
        ro = {name: 1.0 / device.gds for name, device in d.items()}
        cc = cmim(self.point.capacitors["cc"].w, self.point.capacitors["cc"].l)

        a_pair = pair_gain_eq_2_2(d["m4"].gm, ro["m4"], ro["m6"])
        a_second = d["m11"].gm * parallel(ro["m11"], ro["m12"])
        rin_cg = rin_common_gate(d["m2"].gm, ro["m2"], parallel(r_load, ro["m13"]))
        r1 = parallel(ro["m4"], ro["m6"])
        r2 = parallel(ro["m11"], ro["m12"])

        figures = {"pair_gain": a_pair, "second_gain": a_second, "rin_cg_ohm": rin_cg,
                   "idd_ua": supply_current(branches) * 1e6}
        for label, rsrc in SOURCES_OHM.items():
            gain = abs(follower_gain(parallel(rsrc, ro["m1"]), rin_cg))
            # the m2 gate is bootstrapped by the input node, as in DR-8
            pole = pole_two_stage(r1, d["m11"].cgg, r2, d["m2"].cgg * (1 - gain), cc, d["m11"].gm)
            figures[f"loop_gain_{label}"] = loop_gain_two_stage(a_pair, a_second, gain)
            figures[f"pole_{label}_hz"] = pole / (2 * math.pi)

        # equation 2.1 with the amplifier's gain at 1 khz
        amplifier = at_frequency(a_pair * a_second, 2 * math.pi * figures["pole_10meg_hz"], RIN_FREQUENCY_HZ)
        figures["rin_1k_ohm"] = rin_eq_2_1(d["m2"].gm, ro["m2"], parallel(r_load, ro["m13"]), amplifier)
        return Prediction(corner_name, devices, nodes, figures)


# prediction beside ngspice

# a ratio band of 1.5 either way catches a factor of 2 in any figure
BAND = 1.5
BOUND_BAND = 1.02
BOUND_CORNER = "ss_hot"
HAND_BENCH = "benches/hand.sp"
BOUND_BENCH = "benches/r_bound.sp"
OP_TABLE = "op_table.txt"
DEVICE_FIGURES = ("ids", "gm", "gds")
AC_FIGURES = ("pair_gain", "second_gain", "rin_1k_ohm", "pole_hz", "loop_gain", "idd_ua")


@dataclass
class Row:
    name: str
    predicted: float
    simulated: float
    unit: str
    band: float = BAND

    @property
    def ratio(self):
        return self.predicted / self.simulated if self.simulated else math.inf

    @property
    def inside(self):
        return within(self.predicted, self.simulated, self.band)


def within(predicted, simulated, band=BAND):
    """True when the two figures have one sign and differ by less than the band's factor."""
    for value in (predicted, simulated):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NipsizerError(f"figure {value!r} is not a finite number")
    if predicted == 0 or simulated == 0 or (predicted > 0) != (simulated > 0):
        return False
    return 1.0 / band <= predicted / simulated <= band


def rows(prediction, simulated, bound=None):
    """Rows of each device figure and each ac figure, predicted beside simulated."""
    units = {"ids": "uA", "gm": "uS", "gds": "uS"}
    found = []
    for name, device in prediction.devices.items():
        if name not in simulated["devices"]:
            raise NipsizerError(f"the operating point has no transistor {name}")
        measured = simulated["devices"][name]
        for quantity in DEVICE_FIGURES:
            found.append(Row(f"{name}.{quantity}", abs(getattr(device, quantity)) * 1e6,
                             abs(measured[quantity]) * 1e6, units[quantity]))
    figures = prediction.figures
    found.append(Row("pair_gain", figures["pair_gain"], simulated["1k"]["pair_gain"], "V/V"))
    found.append(Row("second_gain", figures["second_gain"], simulated["1k"]["second_gain"], "V/V"))
    found.append(Row("rin_1k", figures["rin_1k_ohm"], simulated["1k"]["rin_1k_ohm"], "Ohm"))
    found.append(Row("idd", figures["idd_ua"], simulated["1k"]["idd_ua"], "uA"))
    for label in SOURCES_OHM:
        found.append(Row(f"loop_gain_{label}", figures[f"loop_gain_{label}"], simulated[label]["loop_gain"], "V/V"))
        found.append(Row(f"pole_{label}", figures[f"pole_{label}_hz"] / 1e3, simulated[label]["pole_hz"] / 1e3, "kHz"))
    if bound is not None:
        found.append(Row(f"r_bound_{BOUND_CORNER}", bound[0] * 1e6, bound[1], "uA", BOUND_BAND))
    return found


def table(found):
    lines = [f"{'figure':<16} {'hand':>12} {'ngspice':>12} {'ratio':>7}  unit"]
    for row in found:
        mark = "" if row.inside else f"  outside the band of {row.band:g}"
        lines.append(f"{row.name:<16} {row.predicted:12.4g} {row.simulated:12.4g} {row.ratio:7.3f}  {row.unit}{mark}")
    return "\n".join(lines)


def simulate(point, corner, folder):
    """Operating point and ac figures of the hand bench at both sources, on the point's schematic netlist."""
    from pathlib import Path

    from nipsizer import bench, netlist

    command = f"nipsizer hand {point.source}"
    netlists = {f"{point.cell}.spice": netlist.write(point, command),
                f"{point.cell}_bias.spice": netlist.write_bias(point, command)}
    found = {}
    for label in SOURCES_OHM:
        run_folder = Path(folder, f"{corner.name}_{label}")
        (run_folder / OP_TABLE).unlink(missing_ok=True)
        found[label] = bench.simulate(Path(HAND_BENCH), corner, run_folder, point.cell, netlists, {"rsrc": label},
                                      list(AC_FIGURES))
        if label == "1k":
            try:
                text = (run_folder / OP_TABLE).read_text()
            except FileNotFoundError:
                raise NipsizerError(f"{run_folder / OP_TABLE}: ngspice wrote no operating point") from None
            found["devices"] = operating_point(text)
    return found


def simulated_bound(point, corner, folder):
    from pathlib import Path

    from nipsizer import bench, netlist

    command = f"nipsizer hand {point.source}"
    netlists = {f"{point.cell}.spice": netlist.write(point, command),
                f"{point.cell}_bias.spice": netlist.write_bias(point, command)}
    run_folder = Path(folder, f"r_bound_{corner.name}")
    return bench.simulate(Path(BOUND_BENCH), corner, run_folder, point.cell, netlists, {}, ["i_bound_ua"])["i_bound_ua"]


def bounds(point, tables_folder, limits):
    """DR-1's bound on the standing current through r at every corner, from each corner's resistor table."""
    from nipsizer import gmid

    found = {}
    resistor = point.resistors["r"]
    for name, corner in limits.corners.items():
        table = gmid.ResistorTable.load(tables_folder, name)
        table.check(corner, point.kit)
        r_ohm = resistor.segments * table.resistance(resistor.type, resistor.l, resistor.w)
        found[name] = r_current_bound(corner.vdd, point.vref, r_ohm)
    return found


def check(design_path, tables_folder, limits_path, folder, corner_name="tt"):
    """Rows of the hand prediction beside ngspice at one corner, with DR-1's bound at ss_hot."""
    from nipsizer import design, gmid, spec

    point = design.load(design_path)
    limits = spec.load(limits_path)
    corner = spec.corner(limits, corner_name)
    tables = gmid.load(tables_folder, corner_name, kit=point.kit, limits=limits)
    prediction = Model(point, tables, corner.vdd).predict(corner_name)
    prediction.bounds = bounds(point, tables_folder, limits)
    simulated = simulate(point, corner, folder)
    bound = (prediction.bounds[BOUND_CORNER], simulated_bound(point, spec.corner(limits, BOUND_CORNER), folder))
    return prediction, rows(prediction, simulated, bound)
