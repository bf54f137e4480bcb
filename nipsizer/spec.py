import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from nipsizer import NipsizerError
from nipsizer import files, kit


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


@dataclass
class Limits:
    source: str
    kind: str
    kit: str
    corners: dict
    specs: list

    def bound(self, name, side):
        """The min or max of the row of that name."""
        rows = [row for row in self.specs if row["name"] == name]
        if len(rows) != 1 or not isinstance(rows[0].get(side), (int, float)):
            raise NipsizerError(f"{self.source}: no single row {name} with a {side}")
        return float(rows[0][side])

    def figures(self, bench):
        """Names that the bench must print, from the rows that read it."""
        prefix = f"{bench}."
        return sorted({row["figure"][len(prefix):] for row in self.specs if row["figure"].startswith(prefix)})


def load(path):
    """Corners and rows of a limits file, or of a configuration with those of the limits file it includes."""
    data = _read(Path(path))
    included = data.pop("include", [])
    merged = {"corner": [], "spec": []}
    for other in [included] if isinstance(included, str) else included:
        if not isinstance(other, str):
            raise NipsizerError(f"{path}: include takes file names, not {other!r}")
        base = _read(Path(other))
        for key in merged:
            merged[key] += base.get(key, [])
        for key in ("kind", "kit"):
            if key in base:
                data.setdefault(key, base[key])
    for key in merged:
        data[key] = merged[key] + data.get(key, [])
    return parse(data, str(path))


def _read(path):
    try:
        return tomllib.loads(files.read_text(path))
    except FileNotFoundError:
        raise NipsizerError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise NipsizerError(f"{path}: not valid TOML ({error})") from None


def parse(data, source="<limits>"):
    if "kit" not in data:
        raise NipsizerError(f"{source}: field kit is missing")
    try:
        kit_name = kit.check_kit(data["kit"])
    except NipsizerError as error:
        raise NipsizerError(f"{source}: {error}") from None

    corners = {}
    for index, entry in enumerate(data.get("corner", []), start=1):
        corner = _corner(entry, index, source)
        if corner.name in corners:
            raise NipsizerError(f"{source}: corner {corner.name} is given twice")
        corners[corner.name] = corner
    if not corners:
        raise NipsizerError(f"{source}: holds no [[corner]]")

    specs = []
    for index, entry in enumerate(data.get("spec", []), start=1):
        where = f"{source}: spec row {index}"
        if not isinstance(entry, dict):
            raise NipsizerError(f"{where} is not a table")
        for name in ("name", "figure"):
            if not isinstance(entry.get(name), str):
                raise NipsizerError(f"{where}: field {name} is missing or not a string")
        _row(entry, f"{source}: spec {entry['name']}", corners)
        specs.append(dict(entry))

    return Limits(source, data.get("kind", ""), kit_name, corners, specs)


def _row(entry, where, corners):
    at = entry.get("at", {})
    if not isinstance(at, dict):
        raise NipsizerError(f"{where}: at must be a table of parameters, not {at!r}")
    for name, value in at.items():
        values = value if isinstance(value, list) else [value]
        if not values or not all(parameter(name, item) for item in values):
            raise NipsizerError(f"{where}: at.{name} must be a string, a number or a list of them, "
                                f"each one spice value without spaces or '=', not {value!r}")

    if "corners" in entry:
        names = entry["corners"]
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise NipsizerError(f"{where}: corners must be a list of corner names, not {names!r}")
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise NipsizerError(f"{where}: corners names {unknown[0]}, which is not a corner of the file")

    if "samples" in entry:
        samples = entry["samples"]
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
            raise NipsizerError(f"{where}: samples must be a whole number of 2 or more, not {samples!r}")


PARAMETER_NAME = re.compile(r"[A-Za-z_]\w*")
# one spice token: a '=' or a space would let ngspice read the value as another parameter
PARAMETER_TEXT = re.compile(r"[^\s=]+")


def _parameter(value):
    if isinstance(value, str):
        return PARAMETER_TEXT.fullmatch(value) is not None
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def parameter(name, value):
    """True for a bench parameter that ngspice reads as one .param, as named."""
    return isinstance(name, str) and PARAMETER_NAME.fullmatch(name) is not None and _parameter(value)


def _corner(entry, index, source):
    if not isinstance(entry, dict):
        raise NipsizerError(f"{source}: corner {index} is not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise NipsizerError(f"{source}: corner {index} has no name")
    where = f"{source}: corner {name}"

    process = entry.get("process")
    if process not in kit.PROCESSES:
        raise NipsizerError(f"{where}: process {process!r} is not one of {', '.join(kit.PROCESSES)}")

    values = {}
    for key in ("vdd", "temp"):
        if key not in entry:
            raise NipsizerError(f"{where}: field {key} is missing")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NipsizerError(f"{where}: field {key} must be a number, not {value!r}")
        values[key] = float(value)
    if values["vdd"] <= 0:
        raise NipsizerError(f"{where}: vdd must be positive")

    for key in ("res", "cap"):
        value = entry.get(key, "typ")
        if value not in kit.PASSIVE_CORNERS:
            raise NipsizerError(f"{where}: {key} {value!r} is not one of {', '.join(kit.PASSIVE_CORNERS)}")
        values[key] = value

    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise NipsizerError(f"{where}: params must be a table")
    return Corner(name, process, params=dict(params), **values)


def corner(limits, name):
    if name not in limits.corners:
        raise NipsizerError(f"{limits.source}: no corner {name}; it holds {', '.join(limits.corners)}")
    return limits.corners[name]


def header(corner):
    models = kit.models_folder()
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.params.items()]
    return "\n".join(lines) + "\n"


# rows of the project's own that run mismatch samples at every corner of the limits file;
# one that is "like" a row of the limits takes its figure, bounds, unit and conditions
MISMATCH_SAMPLES = 40
MISMATCH_ROWS = (
    {"name": "rin_mismatch", "like": "rin", "about": "rin in each of {samples} fixed-seed mismatch samples"},
    {"name": "saturation_mismatch", "figure": "op.sat_margin_mv", "min": 0, "unit": "mV",
     "about": "smallest VDS - VDsat over every transistor, in each of {samples} fixed-seed mismatch samples"},
    {"name": "zt_match", "figure": "ac.zt_error_pct", "min": -3, "max": 3, "unit": "%",
     "about": "transimpedance at 1 kHz against the load resistor's value at that corner, "
              "in each of {samples} fixed-seed mismatch samples"},
)


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml(entry) for entry in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_toml(entry)}" for key, entry in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def mismatch_rows(limits, command):
    """The mismatch rows as TOML, at the corners of the limits file and only there."""
    corners = list(limits.corners)
    lines = [f"# generated by '{command}' from the corners of {limits.source}; do not edit"]
    for row in MISMATCH_ROWS:
        row = dict(row)
        like = row.pop("like", None)
        if like is not None:
            found = [other for other in limits.specs if other["name"] == like]
            if len(found) != 1:
                raise NipsizerError(f"{limits.source}: no single row {like} for {row['name']}")
            copied = {key: found[0][key] for key in ("figure", "min", "max", "unit", "at") if key in found[0]}
            row = {"name": row["name"], **copied, **{key: value for key, value in row.items() if key != "name"}}
        entry = dict(row, about=row["about"].format(samples=MISMATCH_SAMPLES), samples=MISMATCH_SAMPLES, corners=corners,
                     reason="mismatch samples at the sign-off corners; the crossings run nominal devices")
        lines += ["", "[[spec]]", *(f"{key} = {_toml(value)}" for key, value in entry.items())]
    return "\n".join(lines) + "\n"
