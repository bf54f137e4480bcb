import io
import itertools
import math
import os
import re
import zipfile
import zlib
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from nipsizer import NipsizerError
from nipsizer import files, kit, ngspice, spec

LIMITS = "signoff/tia.limits.toml"
FOLDER = "build/tables"

LENGTHS_UM = (0.13, 0.18, 0.25, 0.3, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8)
# down to the kit's narrowest legal finger, because the second stage of the cell uses 0.5 um
FINGERS_UM = (0.3, 0.5, 1, 2, 3, 5, 7.5, 10)
LENGTH_MIN_UM = 0.13
VGS_MAX = 1.32
VGS_STEP = 0.01
VDS_MIN, VDS_MAX, VDS_STEP = 0.05, 1.3, 0.05

PARTS = ("nmos", "pmos", "res")
RESISTOR_LENGTHS_UM = (2, 5, 10, 20, 40)
RESISTOR_WIDTHS_UM = (0.5, 0.6, 0.75, 1, 1.25, 1.5, 2)
# bias of each resistor segment
RESISTOR_VOLTS = 0.1

OPERATING = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")
AXES = ("l_um", "wf_um", "vds", "vgs")
ARRAYS = ("id_w", "gm_id", "gds_id", "gm_gds", "cgg_w", "ft", "vth")
RESISTOR_AXES = ("l_um", "w_um")
RESISTOR_KINDS = ("rppd", "rhigh")
FIELDS = ("corner", "device", "kit", "made_by", "process", "temp", "res")

RAW = "sweep.raw"
# grid voltages are compared at this precision, far below the sweep step
VOLTS_TOLERANCE = 1e-6


# sweep grids

def values_list(text, name, low, high=math.inf):
    """A comma list of lengths or widths in um, checked against the kit's range."""
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise NipsizerError(f"--{name} {text}: expected a comma list of numbers in um") from None
    for value in values:
        if not math.isfinite(value) or not low <= value <= high:
            bounds = f"outside {low:g} to {high:g} um" if math.isfinite(high) else f"below {low:g} um"
            raise NipsizerError(f"--{name} {text}: {value:g} um lies {bounds}")
    if len(set(values)) != len(values):
        raise NipsizerError(f"--{name} {text}: a value is given twice")
    return tuple(sorted(values))


def steps(start, stop, step, name):
    """Points of start to stop in steps, refused unless step divides the span."""
    if not math.isfinite(step) or step <= 0:
        raise NipsizerError(f"{name} step {step:g} V must be a positive number")
    count = (stop - start) / step
    if abs(count - round(count)) > 1e-6:
        raise NipsizerError(f"{name} step {step:g} V does not divide {start:g} to {stop:g} V into whole steps")
    return np.round(start + step * np.arange(round(count) + 1), 9)


def sweep_deck(corner, device, lengths, fingers, vgs_step=VGS_STEP, vds_step=VDS_STEP):
    """One deck with every length and finger width on shared gate and drain sources."""
    model = kit.DEVICES[device]
    sign = -1 if device == "pmos" else 1
    lines = [f"* {model} gm/id sweep at {corner.name}", spec.header(corner).rstrip("\n"),
             "vg g 0 0", f"vd d 0 {sign * VDS_MIN:g}"]
    for index, (length, finger) in enumerate(_instances(lengths, fingers), start=1):
        lines.append(f"xm{index} d g 0 0 {model} w={finger:g}u l={length:g}u ng=1")
        lines.append(".save " + " ".join(f"@n.xm{index}.n{model}[{name}]" for name in OPERATING))
    lines += [
        ".save v(g) v(d)",
        ".control",
        f"dc vg 0 {sign * VGS_MAX:g} {sign * vgs_step:g} vd {sign * VDS_MIN:g} {sign * VDS_MAX:g} {sign * vds_step:g}",
        f"write {RAW}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _instances(lengths, fingers):
    return [(length, finger) for length in lengths for finger in fingers]


def resistor_deck(corner):
    lines = [f"* rppd and rhigh at {corner.name}", spec.header(corner).rstrip("\n")]
    names = []
    for kind in RESISTOR_KINDS:
        for length in RESISTOR_LENGTHS_UM:
            for width in RESISTOR_WIDTHS_UM:
                index = len(names) + 1
                lines.append(f"vr{index} a{index} 0 {RESISTOR_VOLTS:g}")
                lines.append(f"xr{index} a{index} 0 0 {kind} w={width:g}u l={length:g}u")
                names.append(f"i_{index}")
    lines += [".control", "op"]
    lines += [f"let i_{index} = -i(vr{index})" for index in range(1, len(names) + 1)]
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# runs

def build(limits_path=LIMITS, corners=None, output=FOLDER, lengths=LENGTHS_UM, fingers=FINGERS_UM,
          vgs_step=VGS_STEP, vds_step=VDS_STEP, jobs=None, command="nipsizer tables", runs=None, parts=PARTS):
    """Sweep both transistors and both resistors at the chosen corners into tables in output.

    Each deck runs in its own folder under runs (default output/run), and jobs decks run at a time.
    parts narrows the tables to some of nmos, pmos and res.
    """
    limits = spec.load(limits_path)
    names = list(limits.corners) if corners is None else list(corners)
    if not names:
        raise NipsizerError("--corners names no corner")
    if len(set(names)) != len(names):
        raise NipsizerError(f"--corners {','.join(names)}: a corner is given twice")
    chosen = [spec.corner(limits, name) for name in names]
    steps(0, VGS_MAX, vgs_step, "VGS")
    steps(VDS_MIN, VDS_MAX, vds_step, "VDS")
    output = Path(output)

    unknown = set(parts) - set(PARTS)
    if unknown or not parts:
        raise NipsizerError(f"parts {', '.join(parts)}: choose among {', '.join(PARTS)}")

    work = []
    for corner in chosen:
        for device in kit.DEVICES:
            if device in parts:
                work.append(("mos", corner, device, tuple(lengths), tuple(fingers), vgs_step, vds_step))
        if "res" in parts:
            work.append(("res", corner))
    if jobs is None:
        jobs = min(os.cpu_count() or 1, len(work))
    if jobs < 1:
        raise NipsizerError(f"--jobs {jobs}: must be 1 or more")

    context = dict(output=output, runs=output / "run" if runs is None else Path(runs), kit=limits.kit, command=command)
    if jobs == 1:
        return [_make(job, **context) for job in work]
    with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
        futures = [pool.submit(_make, job, **context) for job in work]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in done:
            if future.exception() is not None:
                pool.shutdown(cancel_futures=True)
                raise future.exception()
        return [future.result() for future in futures]


def _make(job, output, runs, kit, command):
    if job[0] == "mos":
        _, corner, device, lengths, fingers, vgs_step, vds_step = job
        folder = runs / f"{corner.name}_{device}"
        arrays = sweep(corner, device, lengths, fingers, folder, vgs_step, vds_step)
        path = output / f"{corner.name}_{device}.npz"
    else:
        corner = job[1]
        arrays = resistors(corner, runs / f"{corner.name}_res")
        path = output / f"{corner.name}_res.npz"
        device = "res"
    fields = dict(corner=corner.name, device=device, kit=kit, made_by=command, process=corner.process,
                  temp=corner.temp, res=corner.res)
    _save(path, {**arrays, **{name: np.array(value) for name, value in fields.items()}})
    return path


def _save(path, arrays):
    path.parent.mkdir(parents=True, exist_ok=True)
    stream = io.BytesIO()
    np.savez_compressed(stream, **arrays)
    files.write_bytes(path, stream.getvalue())


def sweep(corner, device, lengths, fingers, folder, vgs_step=VGS_STEP, vds_step=VDS_STEP):
    """Stored arrays of one device at one corner, from one nested dc sweep."""
    folder = Path(folder)
    vgs = steps(0, VGS_MAX, vgs_step, "VGS")
    vds = steps(VDS_MIN, VDS_MAX, vds_step, "VDS")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RAW).unlink(missing_ok=True)
    output = ngspice.run(sweep_deck(corner, device, lengths, fingers, vgs_step, vds_step), folder)
    found = ngspice.errors(output)
    if found:
        raise NipsizerError(f"{folder / ngspice.DECK}: ngspice reported {found[0]} (log {folder / ngspice.LOG})")

    waves = _read_raw(folder / RAW)
    sign = -1 if device == "pmos" else 1
    shape = (len(vds), len(vgs))
    grid = {"g": sign * np.broadcast_to(vgs, shape), "d": sign * np.broadcast_to(vds[:, None], shape)}
    for node, expected in grid.items():
        wave = _wave(waves, node, shape, folder)
        if not np.allclose(wave, expected, rtol=0, atol=VOLTS_TOLERANCE):
            raise NipsizerError(f"{folder / RAW}: v({node}) does not follow the sweep grid")

    model = kit.DEVICES[device]
    instances = _instances(lengths, fingers)
    read = {name: np.empty((len(instances), *shape)) for name in OPERATING}
    for index in range(len(instances)):
        for name in OPERATING:
            read[name][index] = _wave(waves, f"@n.xm{index + 1}.n{model}[{name}]", shape, folder)
    read = {name: values.reshape(len(lengths), len(fingers), *shape) for name, values in read.items()}

    # psp gives ids of either polarity as a positive number. gm can turn negative at VGS near 0, where gate
    # leakage outweighs the channel current of a cold pmos, so only the gm/id branch above the peak is used.
    cgg = read["cgg"] + read["cgsol"] + read["cgdol"]
    for name, values in (("ids", read["ids"]), ("total cgg", cgg), ("gds", read["gds"])):
        if not np.all(values > 0):
            raise NipsizerError(f"{folder / RAW}: {name} is not positive at every point")
    finger = np.asarray(fingers)[None, :, None, None]
    return {
        "l_um": np.asarray(lengths, dtype=float),
        "wf_um": np.asarray(fingers, dtype=float),
        "vds": vds,
        "vgs": vgs,
        "id_w": read["ids"] / finger,
        "gm_id": read["gm"] / read["ids"],
        "gds_id": read["gds"] / read["ids"],
        "gm_gds": read["gm"] / read["gds"],
        "cgg_w": cgg / finger,
        "ft": read["gm"] / (2 * math.pi * cgg),
        "vth": np.abs(read["vth"]),
    }


def _read_raw(path):
    from spicelib import RawRead

    try:
        # every trace in one pass, because spicelib otherwise seeks through the file point by point
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    except FileNotFoundError:
        raise NipsizerError(f"{path}: ngspice wrote no raw file") from None
    except Exception as error:
        raise NipsizerError(f"{path}: not a readable raw file ({error})") from None

    # spicelib wraps some names in v() or i() by the vector's unit, so the bare name is the key
    waves = {}
    for name in raw.get_trace_names():
        bare = re.sub(r"^[vi]\((.*)\)$", r"\1", name).lower()
        waves[bare] = np.asarray(raw.get_trace(name).get_wave(), dtype=float)
    return waves


def _wave(waves, name, shape, folder):
    if name not in waves:
        raise NipsizerError(f"{folder / RAW}: vector {name} is missing")
    wave = waves[name]
    if wave.size != shape[0] * shape[1]:
        raise NipsizerError(f"{folder / RAW}: vector {name} holds {wave.size} points, not {shape[0] * shape[1]}")
    if not np.all(np.isfinite(wave)):
        raise NipsizerError(f"{folder / RAW}: vector {name} is not finite at every point")
    return wave.reshape(shape)


def resistors(corner, folder):
    text, names = resistor_deck(corner)
    output = ngspice.run(text, folder)
    currents = ngspice.figures(output, names)
    shape = (len(RESISTOR_KINDS), len(RESISTOR_LENGTHS_UM), len(RESISTOR_WIDTHS_UM))
    current = np.array([currents[name] for name in names]).reshape(shape)
    if not np.all(current > 0):
        raise NipsizerError(f"{folder / ngspice.DECK}: a resistor carries no current")
    ohms = RESISTOR_VOLTS / current
    return {"l_um": np.asarray(RESISTOR_LENGTHS_UM, dtype=float), "w_um": np.asarray(RESISTOR_WIDTHS_UM, dtype=float),
            **{kind: ohms[index] for index, kind in enumerate(RESISTOR_KINDS)}}


# lookup

def table_for(tables, kind):
    return tables[kind]


def load(folder, corner, kit="ihp-sg13g2", limits=None):
    """{"nmos": Table, "pmos": Table, "res": ResistorTable} of one corner of the limits file.

    limits is a path or a spec.Limits, and by default the TIA's limits file relative to the working folder.
    """
    from nipsizer import kit as kits

    kits.check_kit(kit)
    if not isinstance(limits, spec.Limits):
        limits = spec.load(LIMITS if limits is None else limits)
    wanted = spec.corner(limits, corner)
    tables = {device: Table.load(folder, corner, device) for device in ("nmos", "pmos")}
    tables["res"] = ResistorTable.load(folder, corner)
    for table in tables.values():
        table.check(wanted, kit)
    return tables


def _read_npz(path, corner, axes, arrays):
    path = Path(path)
    if not path.is_file():
        raise NipsizerError(f"{path}: no such table; nipsizer tables --corners {corner} -o {path.parent} makes it")
    unreadable = (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error)
    try:
        data = np.load(path, allow_pickle=False)
    except unreadable as error:
        raise NipsizerError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None
    if not isinstance(data, np.lib.npyio.NpzFile):
        raise NipsizerError(f"{path}: not a readable table (a single array, not an npz archive)")
    with data:
        missing = [name for name in (*axes, *arrays, *FIELDS) if name not in data.files]
        if missing:
            raise NipsizerError(f"{path}: array {missing[0]} is missing")
        try:
            values = {name: data[name] for name in (*axes, *arrays)}
            fields = {name: data[name] for name in FIELDS}
        except unreadable as error:
            raise NipsizerError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None

    for name, value in fields.items():
        if value.ndim != 0:
            raise NipsizerError(f"{path}: field {name} is not a single value")
    fields = {name: value.item() for name, value in fields.items()}
    for name in ("corner", "device", "kit", "made_by", "process", "res"):
        if not isinstance(fields[name], str):
            raise NipsizerError(f"{path}: field {name} is not a string")
    if isinstance(fields["temp"], bool) or not isinstance(fields["temp"], (int, float)) \
            or not math.isfinite(fields["temp"]):
        raise NipsizerError(f"{path}: field temp is not a number")

    shape = []
    for name in axes:
        axis = values[name]
        if axis.ndim != 1 or axis.size == 0 or not np.issubdtype(axis.dtype, np.floating) \
                or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise NipsizerError(f"{path}: axis {name} is not a rising list of numbers")
        shape.append(axis.size)
    for name in arrays:
        if values[name].shape != tuple(shape):
            raise NipsizerError(f"{path}: array {name} has shape {values[name].shape}, not {tuple(shape)}")
        if not np.issubdtype(values[name].dtype, np.floating) or not np.all(np.isfinite(values[name])):
            raise NipsizerError(f"{path}: array {name} is not finite at every point")
    if fields["corner"] != corner:
        raise NipsizerError(f"{path}: holds corner {fields['corner']}, not {corner}")
    return values, fields


class _Stored:
    """A table read from its file, with the fields that name its corner, kit and maker."""

    axis_names = ()
    array_names = ()

    def __init__(self, path, values, fields):
        self.path = Path(path)
        self.corner = fields["corner"]
        self.kit = fields["kit"]
        self.made_by = fields["made_by"]
        self.fields = fields
        self.axes = {name: values[name] for name in self.axis_names}
        self.arrays = {name: values[name] for name in self.array_names}


class Table(_Stored):
    """gm/ID table of one device at one corner."""

    axis_names = AXES
    array_names = ARRAYS

    def __init__(self, path, values, fields):
        super().__init__(path, values, fields)
        self.device = fields["device"]

    @classmethod
    def load(cls, folder, corner, device):
        if device not in kit.DEVICES:
            raise NipsizerError(f"device {device!r} is not one of {', '.join(kit.DEVICES)}")
        path = Path(folder) / f"{corner}_{device}.npz"
        values, fields = _read_npz(path, corner, AXES, ARRAYS)
        if fields["device"] != device:
            raise NipsizerError(f"{path}: holds device {fields['device']}, not {device}")
        if not np.all(values["id_w"] > 0):
            raise NipsizerError(f"{path}: array id_w is not positive at every point")
        if values["vgs"].size < 2:
            raise NipsizerError(f"{path}: axis vgs holds fewer than two points")
        return cls(path, values, fields)

    def check(self, corner, kit_name):
        """Fails unless the table was swept with the kit and the corner's process and temperature."""
        if self.kit != kit_name:
            raise NipsizerError(f"{self.path}: made with kit {self.kit}, not {kit_name}")
        if self.fields["process"] != corner.process or not math.isclose(self.fields["temp"], corner.temp):
            raise NipsizerError(f"{self.path}: swept at {self.fields['process']} and {self.fields['temp']:g} C, "
                                f"but corner {corner.name} is {corner.process} at {corner.temp:g} C")

    def lookup(self, quantity, l, vds, wf, gm_id=None, id_w=None, vgs=None):
        """quantity at the bias given by exactly one of gm_id, id_w or vgs, for length l and finger width wf in um."""
        if quantity != "vgs" and quantity not in self.arrays:
            raise NipsizerError(f"{self.path}: no quantity {quantity!r}; it holds vgs, {', '.join(ARRAYS)}")
        given = [(name, value) for name, value in (("gm_id", gm_id), ("id_w", id_w), ("vgs", vgs)) if value is not None]
        if len(given) != 1:
            raise NipsizerError(f"{self.path}: give exactly one of gm_id, id_w and vgs, not {len(given)}")
        (name, value), = given
        for key, number in (("l", l), ("vds", vds), ("wf", wf), (name, value)):
            _number(self.path, key, number)
        cell = _cell(self.path, [("l", self.axes["l_um"], l, math.log), ("wf", self.axes["wf_um"], wf, None),
                                 ("vds", self.axes["vds"], vds, None)])

        vgs_axis = self.axes["vgs"]
        if name == "vgs" and not vgs_axis[0] <= value <= vgs_axis[-1]:
            raise NipsizerError(f"{self.path}: vgs {value:g} lies outside the table's {vgs_axis[0]:g} to {vgs_axis[-1]:g}")

        def at_grid(index):
            at = value if name == "vgs" else self._bias(index, name, value)
            if quantity == "vgs":
                return at
            return _along(vgs_axis, self.arrays[quantity][index], at, quantity in LOGARITHMIC)

        return _interpolate(cell, at_grid, quantity in LOGARITHMIC)

    def _bias(self, index, name, value):
        """VGS at one grid point where gm_id or id_w takes the value, on the branch from the gm/id peak upwards."""
        gm_id = self.arrays["gm_id"][index]
        peak = int(np.argmax(gm_id))
        curve = self.arrays[name][index][peak:]
        # gm/id falls and id/w rises along the branch, which ends where the model stops doing so
        key, target = (curve, value) if name == "id_w" else (-curve, -value)
        turns = np.flatnonzero(np.diff(key) <= 0)
        count = int(turns[0]) + 1 if turns.size else key.size
        key, volts, curve = key[:count], self.axes["vgs"][peak:peak + count], curve[:count]
        if count < 2 or not key[0] <= target <= key[-1]:
            where = ", ".join(f"{axis} {self.axes[axis][position]:g}"
                              for axis, position in zip(("l_um", "wf_um", "vds"), index))
            raise NipsizerError(f"{self.path}: {name} {value:g} lies outside {min(curve[0], curve[-1]):g} to "
                                f"{max(curve[0], curve[-1]):g} on the branch above the gm/id peak at {where}")
        # vgs is close to linear in the logarithm of id/w in weak inversion
        return _along(key, volts, target, across_logarithm=name == "id_w")


# quantities that grow exponentially in weak inversion are interpolated in their logarithm where positive
LOGARITHMIC = {"id_w", "ft"}


def _number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
        raise NipsizerError(f"{path}: {name} must be a finite number, not {value!r}")


def _cell(path, axes):
    """The grid cell around a point: per axis its indices and their coordinates, one index on a grid line."""
    found = []
    for name, axis, value, transform in axes:
        if not axis[0] <= value <= axis[-1]:
            raise NipsizerError(f"{path}: {name} {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
        exact = np.flatnonzero(axis == value)
        coordinate = transform or (lambda x: x)
        if exact.size:
            found.append(([int(exact[0])], None, None))
            continue
        index = int(np.searchsorted(axis, value, side="right")) - 1
        found.append(([index, index + 1], [coordinate(axis[index]), coordinate(axis[index + 1])], coordinate(value)))
    return found


def _interpolate(cell, at_grid, logarithmic):
    """Multilinear interpolation by scipy of at_grid(index) over a grid cell, in the logarithm where asked and positive."""
    values = np.array([at_grid(index) for index in itertools.product(*(indices for indices, _, _ in cell))], dtype=float)

    # axes on which the point sits on a grid line take that line alone
    spanned = [axis for axis, (indices, _, _) in enumerate(cell) if len(indices) == 2]
    if not spanned:
        return float(values[0])
    values = values.reshape([2] * len(spanned))
    logarithmic = logarithmic and bool(np.all(values > 0))
    if logarithmic:
        values = np.log(values)
    interpolator = RegularGridInterpolator([cell[axis][1] for axis in spanned], values, method="linear")
    result = float(interpolator([[cell[axis][2] for axis in spanned]])[0])
    return math.exp(result) if logarithmic else result


def _along(xs, ys, x, logarithmic=False, across_logarithm=False):
    """ys at x on a rising xs, exact on a point; geometric in ys or in xs between neighbours where asked."""
    index = int(np.clip(np.searchsorted(xs, x, side="right") - 1, 0, len(xs) - 2))
    if x == xs[index]:
        return ys[index]
    if x == xs[index + 1]:
        return ys[index + 1]
    if across_logarithm:
        fraction = math.log(x / xs[index]) / math.log(xs[index + 1] / xs[index])
    else:
        fraction = (x - xs[index]) / (xs[index + 1] - xs[index])
    if logarithmic and ys[index] > 0 and ys[index + 1] > 0:
        return ys[index] * (ys[index + 1] / ys[index]) ** fraction
    return ys[index] + fraction * (ys[index + 1] - ys[index])


class ResistorTable(_Stored):
    """Resistance of rppd and rhigh against length and width at one corner."""

    axis_names = RESISTOR_AXES
    array_names = RESISTOR_KINDS

    @classmethod
    def load(cls, folder, corner):
        path = Path(folder) / f"{corner}_res.npz"
        values, fields = _read_npz(path, corner, RESISTOR_AXES, RESISTOR_KINDS)
        if fields["device"] != "res":
            raise NipsizerError(f"{path}: holds device {fields['device']}, not res")
        for kind in RESISTOR_KINDS:
            if not np.all(values[kind] > 0):
                raise NipsizerError(f"{path}: array {kind} is not positive at every point")
        return cls(path, values, fields)

    def check(self, corner, kit_name):
        if self.kit != kit_name:
            raise NipsizerError(f"{self.path}: made with kit {self.kit}, not {kit_name}")
        if self.fields["res"] != corner.res or not math.isclose(self.fields["temp"], corner.temp):
            raise NipsizerError(f"{self.path}: swept at res_{self.fields['res']} and {self.fields['temp']:g} C, "
                                f"but corner {corner.name} is res_{corner.res} at {corner.temp:g} C")

    def resistance(self, kind, l_um, w_um):
        """Resistance in Ohm of one segment, linear in length and in 1/width between grid points."""
        if kind not in self.arrays:
            raise NipsizerError(f"{self.path}: no resistor {kind!r}; it holds {', '.join(RESISTOR_KINDS)}")
        _number(self.path, "l_um", l_um)
        _number(self.path, "w_um", w_um)
        # -1/w rises with w, and R is close to linear in it
        cell = _cell(self.path, [("l_um", self.axes["l_um"], l_um, None),
                                 ("w_um", self.axes["w_um"], w_um, lambda width: -1 / width)])
        return _interpolate(cell, lambda index: self.arrays[kind][index], False)
