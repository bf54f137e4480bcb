import json
import math
from pathlib import Path

from nipsizer import NipsizerError
from nipsizer import files, kit

OPTIONS = {
    "amplifier": ("one_stage", "two_stage"),
    "bleed": ("off", "on"),
    "cascode": ("off", "on"),
}
VREF_RANGE = (0.3, 0.5)
R_NOMINAL_KOHM = 32.0

# an M8 finger nears weak inversion under 1 uA, and at 8.6 uA M1's six-fold
# copy and the reference alone take the whole 60 uA supply budget
IBIAS_RANGE_UA = (1.0, 8.0)

# transistors that each option needs, beside the common ones
COMMON = ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "m16")
BY_OPTION = {
    ("amplifier", "two_stage"): ("m9", "m10", "m11", "m12", "m15"),
    ("bleed", "on"): ("m9", "m10", "m13", "m15"),
    ("cascode", "on"): ("m14",),
}


class Design:
    def __init__(self, data, source="<design>"):
        self.source = source
        self.data = data
        self.cell = _field(data, "cell", str, source)
        name = _field(data, "kit", str, source)
        try:
            self.kit = kit.check_kit(name)
        except NipsizerError as error:
            raise NipsizerError(f"{source}: {error}") from None
        self.options = self._options()
        self.vref = _number(data, "vref", source)
        if not VREF_RANGE[0] <= self.vref <= VREF_RANGE[1]:
            raise NipsizerError(f"{source}: vref {self.vref} V lies outside {VREF_RANGE[0]} to {VREF_RANGE[1]} V")
        self.ibias_ua = _number(data, "ibias_ua", source)
        if not IBIAS_RANGE_UA[0] <= self.ibias_ua <= IBIAS_RANGE_UA[1]:
            raise NipsizerError(f"{source}: ibias_ua {self.ibias_ua:g} uA lies outside "
                                f"{IBIAS_RANGE_UA[0]:g} to {IBIAS_RANGE_UA[1]:g} uA")
        self.transistors = self._transistors()
        self.resistors = self._resistors()
        self.capacitors = self._capacitors()

    def _options(self):
        table = _field(self.data, "options", dict, self.source)
        for name, allowed in OPTIONS.items():
            value = table.get(name)
            if value not in allowed:
                raise NipsizerError(f"{self.source}: option {name} is {value!r}, not one of {', '.join(allowed)}")
        unknown = set(table) - set(OPTIONS)
        if unknown:
            raise NipsizerError(f"{self.source}: unknown option {sorted(unknown)[0]}")
        if table["cascode"] == "on":
            raise NipsizerError(f"{self.source}: the cascode option is not built yet")
        if table["amplifier"] == "one_stage":
            raise NipsizerError(f"{self.source}: the one_stage amplifier is not built yet")
        return dict(table)

    def needed(self):
        return self.needed_for(self.options)

    @staticmethod
    def needed_for(options):
        names = list(COMMON)
        for (option, value), extra in BY_OPTION.items():
            if options[option] == value:
                names += [name for name in extra if name not in names]
        return names

    def _transistors(self):
        table = _field(self.data, "transistors", dict, self.source)
        found = {}
        for name in self.needed():
            if name not in table:
                raise NipsizerError(f"{self.source}: transistor {name} is missing")
            found[name] = Transistor(name, table[name], self.source)
        extra = set(table) - set(found)
        if extra:
            raise NipsizerError(f"{self.source}: transistor {sorted(extra)[0]} is not used with these options")
        return found

    def _resistors(self):
        table = _field(self.data, "resistors", dict, self.source)
        names = ["r"] + (["rz"] if self.options["amplifier"] == "two_stage" else [])
        found = {}
        for name in names:
            if name not in table:
                raise NipsizerError(f"{self.source}: resistor {name} is missing")
            found[name] = Resistor(name, table[name], self.source)
        return found

    def _capacitors(self):
        table = _field(self.data, "capacitors", dict, self.source)
        if "cc" not in table:
            raise NipsizerError(f"{self.source}: capacitor cc is missing")
        return {"cc": Capacitor("cc", table["cc"], self.source)}

    def gate_area_um2(self):
        return sum(device.w * device.l for device in self.transistors.values())

    def resistor_area_um2(self):
        return sum(device.w * device.l * device.segments for device in self.resistors.values())

    def area_um2(self):
        return self.gate_area_um2() + self.resistor_area_um2()


def _device(device, kind, name, entry, source, types, wording):
    """Name, type, w and l of one device entry, each checked."""
    where = f"{source}: {kind} {name}"
    if not isinstance(entry, dict):
        raise NipsizerError(f"{where} is not a table")
    device.name = name
    device.type = _field(entry, "type", str, where)
    if device.type not in types:
        raise NipsizerError(f"{where}: type {device.type!r} is {wording}")
    device.w = _number(entry, "w", where)
    device.l = _number(entry, "l", where)
    return where


class Transistor:
    def __init__(self, name, entry, source):
        where = _device(self, "transistor", name, entry, source, kit.DEVICES, "neither nmos nor pmos")
        self.ng = _field(entry, "ng", int, where)
        if self.ng < 1:
            raise NipsizerError(f"{where}: ng must be 1 or more")
        if not 0.13 <= self.l <= 10:
            raise NipsizerError(f"{where}: l of {self.l} um lies outside 0.13 to 10 um")
        check_finger(self.w / self.ng, where)

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def model(self):
        return kit.DEVICES[self.type]


class Resistor:
    def __init__(self, name, entry, source):
        where = _device(self, "resistor", name, entry, source, kit.RESISTORS, "neither rppd nor rhigh")
        self.segments = _field(entry, "segments", int, where)
        if self.segments < 1:
            raise NipsizerError(f"{where}: segments must be 1 or more")
        for side in ("w", "l"):
            if getattr(self, side) < 0.5:
                raise NipsizerError(f"{where}: {side} of {getattr(self, side):g} um is under 0.5 um")


class Capacitor:
    def __init__(self, name, entry, source):
        where = _device(self, "capacitor", name, entry, source, kit.CAPACITORS, "not cmim")
        for side in ("w", "l"):
            if getattr(self, side) < 7:
                raise NipsizerError(f"{where}: {side} of {getattr(self, side):g} um is under 7 um, "
                                    "where the cmim model starts")


def check_finger(width, where):
    steps = width / kit.FINGER_STEP_UM
    if not kit.FINGER_MIN_UM - 1e-9 <= width <= kit.FINGER_MAX_UM + 1e-9:
        raise NipsizerError(f"{where}: finger width {width:g} um lies outside {kit.FINGER_MIN_UM} to {kit.FINGER_MAX_UM} um")
    if abs(steps - round(steps)) > 1e-6:
        raise NipsizerError(f"{where}: finger width {width:g} um is not a multiple of 10 nm")


def _field(table, name, kind, where):
    if name not in table:
        raise NipsizerError(f"{where}: field {name} is missing")
    value = table[name]
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise NipsizerError(f"{where}: field {name} must be a whole number, not {value!r}")
    if kind is not int and not isinstance(value, kind):
        raise NipsizerError(f"{where}: field {name} must be a {kind.__name__}, not {value!r}")
    return value


def _number(table, name, where):
    if name not in table:
        raise NipsizerError(f"{where}: field {name} is missing")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NipsizerError(f"{where}: field {name} must be a number, not {value!r}")
    return float(value)


def load(path):
    path = Path(path)
    try:
        data = json.loads(files.read_text(path))
    except FileNotFoundError:
        raise NipsizerError(f"{path}: no such design point") from None
    except json.JSONDecodeError as error:
        raise NipsizerError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise NipsizerError(f"{path}: a design point is a JSON object")
    return Design(data, str(path))
