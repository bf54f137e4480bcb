import cmath
import math
import re
from collections import defaultdict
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
# cin of every bench, the line capacitance of the input node
LINE_F = 0.2e-12
SOURCES_OHM = {"1k": 1e3, "10meg": 10e6}
# the sources of the phase margin row
MARGIN_SOURCES_OHM = {"1k": 1e3, "100k": 100e3, "10meg": 10e6}
RIN_FREQUENCIES_HZ = {"1k": 1e3, "1m": 1e6}
# every node voltage of the bias settles to this, which is far below what a figure can show
SETTLE_V = 1e-5
SETTLE_STEPS = 90
# the share of each step's change that a node takes, lowered every RELAXATION_STEPS steps
RELAXATION = (1.0, 0.5, 0.25)
RELAXATION_STEPS = 15
# diodes cannot leave saturation, so the saturation margin skips them as benches/sat_margin.py does
DIODE_V = 1e-3
# a source-bulk voltage this far past the tables' last is not held to it (RS-6)
VSB_OVER_V = 0.01
# the body effect of m2 by a central difference in vsb
BODY_STEP_V = 0.02


def cmim(w_um, l_um):
    """Capacitance of the kit's cmim at its typical corner."""
    return CMIM_AREA_F_UM2 * w_um * l_um + CMIM_PERIMETER_F_UM * 2 * (w_um + l_um)


@dataclass
class Device:
    ids: float
    vds: float
    vgs: float
    vsb: float = 0.0
    gm: float = 0.0
    gds: float = 0.0
    cgg: float = 0.0
    vdss: float = 0.0

    @property
    def margin(self):
        return self.vds - self.vdss


@dataclass
class Prediction:
    corner: str
    devices: dict
    nodes: dict
    figures: dict
    bounds: dict = field(default_factory=dict)
    refusal: str = ""


def refused(point, corner_name, reason):
    """A prediction that the model could not make, whose every figure is missing and so lies outside its band."""
    missing = math.nan
    devices = {name: Device(missing, missing, missing, missing, missing, missing, missing, missing)
               for name in point.needed()}
    return Prediction(corner_name, devices, {}, defaultdict(lambda: missing), refusal=reason)


@dataclass
class Loop:
    """Small-signal model of the loop: the amplifier from in to g2, and m2 between g2, in and out."""

    a0: float
    poles: tuple
    zero: float
    gm2: float
    gmb2: float
    go1: float
    go2: float
    r_load: float
    c_in: float

    def amplifier(self, omega):
        """Gain from in to the m2 gate, inverting, as a positive number at dc; zero in rad/s, negative in the lhp."""
        value = complex(self.a0) * (1 - 1j * omega / self.zero)
        for pole in self.poles:
            value /= 1 + 1j * omega / pole
        return value

    def follower(self, omega, r_source):
        """Gain from the m2 gate to in, with the source and the line on in."""
        admittance = 1 / r_source + self.go1 + 1j * omega * self.c_in
        return self.gm2 / ((1 + self.r_load * self.go2) * admittance + self.gm2 + self.gmb2 + self.go2)

    def loop_gain(self, omega, r_source):
        return self.amplifier(omega) * self.follower(omega, r_source)

    def phase(self, omega, r_source):
        """Phase of the loop gain in degrees, from each factor's own angle so that it does not wrap."""
        angles = [-math.atan(omega / pole) for pole in self.poles]
        angles.append(-math.atan(omega / self.zero))
        # the follower is one real pole, so its own angle lies between -90 and 0 degrees
        angles.append(cmath.phase(self.follower(omega, r_source)))
        return math.degrees(sum(angles))

    def rin(self, frequency):
        """Magnitude of the input impedance with the source open; equation 2.1 where the gain is large."""
        omega = 2 * math.pi * frequency
        gain = self.amplifier(omega)
        admittance = self.go1 + 1j * omega * self.c_in \
            + (self.gm2 * (1 + gain) + self.gmb2 + self.go2) / (1 + self.r_load * self.go2)
        return abs(1 / admittance)

    def crossing(self, level, r_source, low=1.0, high=1e11):
        """Lowest frequency in Hz, by bisection in log frequency, at which the loop gain falls to level."""
        if abs(self.loop_gain(2 * math.pi * low, r_source)) <= level:
            return None
        if abs(self.loop_gain(2 * math.pi * high, r_source)) > level:
            return None
        for _ in range(80):
            middle = math.sqrt(low * high)
            if abs(self.loop_gain(2 * math.pi * middle, r_source)) > level:
                low = middle
            else:
                high = middle
            if high / low < 1 + 1e-6:
                break
        return math.sqrt(low * high)

    def phase_margin(self, r_source):
        crossover = self.crossing(1.0, r_source)
        if crossover is None:
            return None
        return 180 + self.phase(2 * math.pi * crossover, r_source)


class Model:
    """Currents, node voltages and small-signal figures of a design point, looked up in the tables."""

    def __init__(self, point, tables, vdd):
        from nipsizer import gmid

        if point.options["amplifier"] != "two_stage":
            raise NipsizerError(f"{point.source}: the hand model covers the two_stage amplifier")
        self.point = point
        self.vdd = vdd
        self.bleed = point.options["bleed"] == "on"
        self.curves = {name: gmid.table_for(tables, device.type).curves(device.l, device.finger)
                       for name, device in point.transistors.items()}
        self.resistor_table = tables["res"]

    def look(self, name, quantity, vds, vsb, **bias):
        """A quantity of one device, with vds and vsb held to the tables' grid.

        A device in deep triode, or one whose nodes have crossed, has a vds below the grid. It is looked up at the
        grid's edge and keeps its own vds, so that its saturation margin shows the miss instead of a refusal.
        """
        curves = self.curves[name]
        vds_axis, vsb_axis = curves.table.axes["vds"], curves.table.axes["vsb"]
        vds = min(max(vds, float(vds_axis[0])), float(vds_axis[-1]))
        # a source far above its bulk has no curve to stand for it, so such a point is left to the simulator
        if vsb > float(vsb_axis[-1]) + VSB_OVER_V:
            raise NipsizerError(f"{self.point.source}: {name} has {vsb:.3f} V from source to bulk, past the tables' "
                                f"{float(vsb_axis[-1]):g} V")
        vsb = min(max(vsb, float(vsb_axis[0])), float(vsb_axis[-1]))
        return curves.lookup(quantity, vds, vsb, **bias)

    def current(self, name, vgs, vds, vsb=0.0):
        return self.look(name, "id_w", vds, vsb, vgs=vgs) * self.point.transistors[name].w

    def vgs(self, name, ids, vds, vsb=0.0):
        return self.look(name, "vgs", vds, vsb, id_w=ids / self.point.transistors[name].w)

    def resistance(self, resistor):
        return resistor.segments * self.resistor_table.resistance(resistor.type, resistor.l, resistor.w)

    def bias(self):
        """Branch currents and node voltages, each device at the vds and vsb that its neighbours give it.

        Every node is updated once a step from the others, and the steps go on until no node moves by SETTLE_V.
        """
        point, vdd, vref = self.point, self.vdd, self.point.vref
        ibias = point.ibias_ua * 1e-6
        r_load = self.resistance(point.resistors["r"])

        v = {"nbias": 0.5, "ibias": 1.0, "ncas": 0.3, "pbias": vdd - 0.5, "out": vdd - 0.4, "g2": vref + 0.4,
             "tail": vref + 0.4, "mirror": 0.4, "x": 0.4}
        for count in range(SETTLE_STEPS):
            old = dict(v)
            # a device near triode can make a node swing from step to step, so later steps go only part of the way
            weight = RELAXATION[min(count // RELAXATION_STEPS, len(RELAXATION) - 1)]

            def settle(node, value):
                v[node] = old[node] + weight * (value - old[node])

            settle("nbias", self.vgs("m8", ibias, v["nbias"]))
            settle("ibias", v["nbias"] + self.vgs("m16", ibias, v["ibias"] - v["nbias"], v["nbias"]))
            i9 = self.current("m9", v["nbias"], v["ncas"])
            settle("ncas", v["ibias"] - self.vgs("m15", i9, v["pbias"] - v["ncas"], v["ncas"]))
            settle("pbias", vdd - self.vgs("m10", i9, vdd - v["pbias"]))
            vsg10 = vdd - v["pbias"]

            i1 = self.current("m1", v["nbias"], vref)
            i13 = self.current("m13", vsg10, vdd - v["out"]) if self.bleed else 0.0
            settle("out", vdd - (i1 - i13) * r_load)
            settle("g2", vref + self.vgs("m2", i1, v["out"] - vref, vref))

            i7 = self.current("m7", vsg10, vdd - v["tail"])
            settle("mirror", self.vgs("m5", i7 / 2, v["mirror"]))
            settle("tail", vref + self.vgs("m3", i7 / 2, v["tail"] - v["mirror"], vdd - v["tail"]))

            i12 = self.current("m12", vsg10, vdd - v["g2"])
            settle("x", self.vgs("m11", i12, v["g2"]))
            if max(abs(v[node] - old[node]) for node in v) < SETTLE_V * weight:
                break
        else:
            raise NipsizerError(f"{point.source}: the bias did not settle to {SETTLE_V * 1e3:g} mV "
                                f"in {SETTLE_STEPS} steps")

        # the currents at the settled nodes
        vsg10 = vdd - v["pbias"]
        i9 = self.current("m9", v["nbias"], v["ncas"])
        i1 = self.current("m1", v["nbias"], vref)
        i13 = self.current("m13", vsg10, vdd - v["out"]) if self.bleed else 0.0
        i7 = self.current("m7", vsg10, vdd - v["tail"])
        i12 = self.current("m12", vsg10, vdd - v["g2"])
        v["in"] = vref

        devices = {
            "m8": Device(ibias, v["nbias"], v["nbias"]),
            "m16": Device(ibias, v["ibias"] - v["nbias"], v["ibias"] - v["nbias"], v["nbias"]),
            "m9": Device(i9, v["ncas"], v["nbias"]),
            "m15": Device(i9, v["pbias"] - v["ncas"], v["ibias"] - v["ncas"], v["ncas"]),
            "m10": Device(i9, vsg10, vsg10),
            "m1": Device(i1, vref, v["nbias"]),
            "m2": Device(i1, v["out"] - vref, v["g2"] - vref, vref),
            "m7": Device(i7, vdd - v["tail"], vsg10),
            "m3": Device(i7 / 2, v["tail"] - v["mirror"], v["tail"] - vref, vdd - v["tail"]),
            "m4": Device(i7 / 2, v["tail"] - v["x"], v["tail"] - vref, vdd - v["tail"]),
            "m5": Device(i7 / 2, v["mirror"], v["mirror"]),
            "m6": Device(i7 / 2, v["x"], v["mirror"]),
            "m11": Device(i12, v["g2"], v["x"]),
            "m12": Device(i12, vdd - v["g2"], vsg10),
        }
        if self.bleed:
            devices["m13"] = Device(i13, vdd - v["out"], vsg10)
        for name, device in devices.items():
            width = self.point.transistors[name].w
            device.gm = self.look(name, "gm_id", device.vds, device.vsb, vgs=device.vgs) * device.ids
            device.gds = self.look(name, "gds_id", device.vds, device.vsb, vgs=device.vgs) * device.ids
            device.cgg = self.look(name, "cgg_w", device.vds, device.vsb, vgs=device.vgs) * width
            device.vdss = self.look(name, "vdss", device.vds, device.vsb, vgs=device.vgs)
        branches = {"ibias": ibias, "m10": i9, "m7": i7, "m12": i12, "r": i1 - i13, "m13": i13}
        return devices, v, branches, r_load

    def body(self, name, device):
        """gmb of a device from the slope of its current against vsb, at its own gate and drain voltages."""
        low = max(device.vsb - BODY_STEP_V, 0.0)
        high = device.vsb + BODY_STEP_V
        falling = self.current(name, device.vgs, device.vds, low) - self.current(name, device.vgs, device.vds, high)
        return falling / (high - low)

    def loop(self, devices, r_load, r_source, gmb2):
        """The loop's gains, poles and zero at one source on in, with gmb2 the body effect of m2."""
        d = devices
        ro = {name: 1.0 / device.gds for name, device in d.items()}
        cc = cmim(self.point.capacitors["cc"].w, self.point.capacitors["cc"].l)
        rz = self.resistance(self.point.resistors["rz"])
        load = parallel(r_load, ro["m13"]) if self.bleed else r_load

        a_pair = pair_gain_eq_2_2(d["m4"].gm, ro["m4"], ro["m6"])
        a_second = d["m11"].gm * parallel(ro["m11"], ro["m12"])
        r1 = parallel(ro["m4"], ro["m6"])
        r2 = parallel(ro["m11"], ro["m12"])

        # the m2 gate is bootstrapped by the input node, as in DR-8
        partial = Loop(a_pair * a_second, (), math.inf, d["m2"].gm, gmb2, d["m1"].gds, d["m2"].gds, load, LINE_F)
        gain = abs(partial.follower(0.0, r_source))
        c1, c2 = d["m11"].cgg, d["m2"].cgg * (1 - gain)
        dominant = pole_two_stage(r1, c1, r2, c2, cc, d["m11"].gm)
        second = d["m11"].gm * cc / (c1 * c2 + cc * (c1 + c2))
        # the nulling resistor sets the zero and adds a pole of its own at the pair output
        zero = 1.0 / (cc * (1.0 / d["m11"].gm - rz))
        third = 1.0 / (rz * c1)
        return Loop(a_pair * a_second, (dominant, second, third), zero, d["m2"].gm, gmb2, d["m1"].gds,
                    d["m2"].gds, load, LINE_F)

    def predict(self, corner_name):
        devices, nodes, branches, r_load = self.bias()
        d = devices
        ro = {name: 1.0 / device.gds for name, device in d.items()}
        load = parallel(r_load, ro["m13"]) if self.bleed else r_load

        figures = {"pair_gain": pair_gain_eq_2_2(d["m4"].gm, ro["m4"], ro["m6"]),
                   "second_gain": d["m11"].gm * parallel(ro["m11"], ro["m12"]),
                   "rin_cg_ohm": rin_common_gate(d["m2"].gm, ro["m2"], load),
                   "idd_ua": supply_current(branches) * 1e6}

        # one loop for each source, the open one for the input resistance
        gmb2 = self.body("m2", d["m2"])
        sources = {math.inf, *SOURCES_OHM.values(), *MARGIN_SOURCES_OHM.values()}
        loops = {r_source: self.loop(devices, r_load, r_source, gmb2) for r_source in sources}
        for label, frequency in RIN_FREQUENCIES_HZ.items():
            figures[f"rin_{label}_ohm"] = loops[math.inf].rin(frequency)

        for label, r_source in SOURCES_OHM.items():
            loop = loops[r_source]
            dc = abs(loop.loop_gain(0.0, r_source))
            figures[f"loop_gain_{label}"] = dc
            corner = loop.crossing(dc / math.sqrt(2), r_source)
            figures[f"pole_{label}_hz"] = math.nan if corner is None else corner
        for label, r_source in MARGIN_SOURCES_OHM.items():
            margin = loops[r_source].phase_margin(r_source)
            figures[f"pm_{label}_deg"] = math.nan if margin is None else margin

        working = {name: device for name, device in d.items() if abs(device.vds - device.vgs) > DIODE_V}
        least = min(working, key=lambda name: working[name].margin)
        figures["sat_margin_mv"] = working[least].margin * 1e3
        figures["sat_margin_device"] = least
        return Prediction(corner_name, devices, nodes, figures)


# prediction beside ngspice

# a ratio band of 1.5 either way catches a factor of 2 in any figure
BAND = 1.5
BOUND_BAND = 1.02
BOUND_CORNER = "ss_hot"
HAND_BENCH = "benches/hand.sp"
BOUND_BENCH = "benches/r_bound.sp"
MARGIN_BENCH = "benches/stb.sp"
OP_BENCH = "benches/op.sp"
OP_TABLE = "op_table.txt"
DEVICE_FIGURES = ("ids", "gm", "gds")
AC_FIGURES = ("pair_gain", "second_gain", "rin_1k_ohm", "rin_1m_ohm", "pole_hz", "loop_gain", "idd_ua")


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
        # a figure that the model cannot give, such as a phase margin without a crossing, is outside
        if not math.isfinite(self.predicted):
            return False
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
    """Rows of each device figure and each small-signal figure, predicted beside simulated."""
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
    for label in RIN_FREQUENCIES_HZ:
        found.append(Row(f"rin_{label}", figures[f"rin_{label}_ohm"], simulated["1k"][f"rin_{label}_ohm"], "Ohm"))
    found.append(Row("idd", figures["idd_ua"], simulated["idd_ua"], "uA"))
    for label in SOURCES_OHM:
        found.append(Row(f"loop_gain_{label}", figures[f"loop_gain_{label}"], simulated[label]["loop_gain"], "V/V"))
        found.append(Row(f"pole_{label}", figures[f"pole_{label}_hz"] / 1e3, simulated[label]["pole_hz"] / 1e3, "kHz"))
    for label in MARGIN_SOURCES_OHM:
        found.append(Row(f"pm_{label}", figures[f"pm_{label}_deg"], simulated["pm"][label], "deg"))
    found.append(Row("sat_margin", figures["sat_margin_mv"], simulated["sat_margin_mv"], "mV"))
    if bound is not None:
        found.append(Row(f"r_bound_{BOUND_CORNER}", bound[0] * 1e6, bound[1], "uA", BOUND_BAND))
    return found


def table(found):
    lines = [f"{'figure':<16} {'hand':>12} {'ngspice':>12} {'ratio':>7}  unit"]
    for row in found:
        mark = "" if row.inside else f"  outside the band of {row.band:g}"
        lines.append(f"{row.name:<16} {row.predicted:12.4g} {row.simulated:12.4g} {row.ratio:7.3f}  {row.unit}{mark}")
    return "\n".join(lines)


def netlists_of(point):
    from nipsizer import netlist

    command = f"nipsizer hand {point.source}"
    return {f"{point.cell}.spice": netlist.write(point, command),
            f"{point.cell}_bias.spice": netlist.write_bias(point, command)}


def sat_margin_mv(log_text):
    """The least VDS - VDsat of the op bench's log in mV, read as the sign-off's post script reads it."""
    from nipsizer import bench

    try:
        found = bench.sat_margins()(log_text)
    except ValueError as error:
        raise NipsizerError(f"{OP_BENCH}: {error}") from None
    if not found:
        raise NipsizerError(f"{OP_BENCH}: no saturation margin in the log")
    return min(margin for margin, _ in found) * 1e3


def simulate(point, corner, folder):
    """Operating point, ac figures, phase margins and the saturation margin on the point's schematic netlist."""
    from pathlib import Path

    from nipsizer import bench, ngspice

    netlists = netlists_of(point)
    found = {}
    for label in SOURCES_OHM:
        run_folder = Path(folder, f"{corner.name}_{label}")
        (run_folder / OP_TABLE).unlink(missing_ok=True)
        found[label] = bench.simulate(Path(HAND_BENCH), corner, run_folder, point.cell, netlists, {"rsrc": label},
                                      list(AC_FIGURES))
        # the 1 kOhm source is held at vref and feeds m2 with the input offset over it, so the devices are read
        # where the source is all but open, as in the op bench
        if label == "10meg":
            try:
                text = (run_folder / OP_TABLE).read_text()
            except FileNotFoundError:
                raise NipsizerError(f"{run_folder / OP_TABLE}: ngspice wrote no operating point") from None
            found["devices"] = operating_point(text)

    found["pm"] = {}
    for label in MARGIN_SOURCES_OHM:
        run_folder = Path(folder, f"{corner.name}_stb_{label}")
        found["pm"][label] = bench.simulate(Path(MARGIN_BENCH), corner, run_folder, point.cell, netlists,
                                            {"rsrc": label}, ["pm_deg"])["pm_deg"]

    run_folder = Path(folder, f"{corner.name}_op")
    found["idd_ua"] = bench.simulate(Path(OP_BENCH), corner, run_folder, point.cell, netlists, {},
                                     ["idd_ua"])["idd_ua"]
    found["sat_margin_mv"] = sat_margin_mv((run_folder / ngspice.LOG).read_text(errors="replace"))
    return found


def simulated_bound(point, corner, folder):
    from pathlib import Path

    from nipsizer import bench

    run_folder = Path(folder, f"r_bound_{corner.name}")
    return bench.simulate(Path(BOUND_BENCH), corner, run_folder, point.cell, netlists_of(point), {},
                          ["i_bound_ua"])["i_bound_ua"]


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


def predict(point, tables_folder, limits, corner_name):
    """The hand prediction of a design point at one corner of the limits file."""
    from nipsizer import gmid, spec

    corner = spec.corner(limits, corner_name)
    tables = gmid.load(tables_folder, corner_name, kit=point.kit, limits=limits)
    return Model(point, tables, corner.vdd).predict(corner_name)


def predict_or_refuse(point, tables_folder, limits, corner_name):
    """The prediction, or one whose figures are all missing where the model refuses the point at that corner.

    The tables must load, and only the model's own refusal (a bias off the tables or one that does not settle)
    is kept as a failed prediction.
    """
    from nipsizer import gmid, spec

    corner = spec.corner(limits, corner_name)
    tables = gmid.load(tables_folder, corner_name, kit=point.kit, limits=limits)
    try:
        return Model(point, tables, corner.vdd).predict(corner_name)
    except NipsizerError as error:
        return refused(point, corner_name, str(error))


def check(design_path, tables_folder, limits_path, folder, corner_name="tt"):
    """Rows of the hand prediction beside ngspice at one corner, with DR-1's bound at ss_hot."""
    from nipsizer import design, spec

    point = design.load(design_path)
    limits = spec.load(limits_path)
    corner = spec.corner(limits, corner_name)
    prediction = predict_or_refuse(point, tables_folder, limits, corner_name)
    prediction.bounds = bounds(point, tables_folder, limits)
    simulated = simulate(point, corner, folder)
    bound = (prediction.bounds[BOUND_CORNER], simulated_bound(point, spec.corner(limits, BOUND_CORNER), folder))
    return prediction, rows(prediction, simulated, bound)
