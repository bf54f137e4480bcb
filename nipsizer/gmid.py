import bisect
import io
import math
import os
import re
import zipfile
import zlib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from nipsizer import NipsizerError
from nipsizer import files, kit, ngspice, spec

LIMITS = "signoff/tia.limits.toml"
FOLDER = "build/tables"

LENGTHS_UM = (0.13, 0.18, 0.25, 0.3, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8)
# down to the kit's narrowest legal finger, because the second stage of the cell uses 0.5 um
FINGERS_UM = (0.3, 0.5, 1, 2, 3, 5, 7.5, 10)
VSB = (0, 0.2, 0.4, 0.6, 0.8)
LENGTH_MIN_UM = 0.13
VGS_MAX = 1.32
VGS_STEP = 0.01
VDS_MIN, VDS_MAX, VDS_STEP = 0.05, 1.3, 0.05
# no node of the cell lies farther from its bulk than the highest supply
VSB_MAX = 1.32

PARTS = ("nmos", "pmos", "res")
RESISTOR_LENGTHS_UM = (2, 5, 10, 20, 40)
RESISTOR_WIDTHS_UM = (0.5, 0.6, 0.75, 1, 1.25, 1.5, 2)
# bias of each resistor segment
RESISTOR_VOLTS = 0.1

OPERATING = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")
AXES = ("l_um", "wf_um", "vsb", "vds", "vgs")
STORED = ("id_w", "gm_id", "gds_id", "cgg_w", "vth", "vdss")
ARRAYS = ("id_w", "gm_id", "gds_id", "gm_gds", "cgg_w", "ft", "vth", "vdss")
RESISTOR_AXES = ("l_um", "w_um")
RESISTOR_KINDS = ("rppd", "rhigh")
FIELDS = ("corner", "device", "kit", "kit_models", "made_by", "process", "temp", "res")

RAW = "sweep.raw"
# grid voltages are compared at this precision, far below the sweep step
VOLTS_TOLERANCE = 1e-6


# sweep grids

def values_list(text, name, low, high=math.inf, unit="um"):
    """A comma list of lengths, widths or voltages, checked against the allowed range."""
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise NipsizerError(f"--{name} {text}: expected a comma list of numbers in {unit}") from None
    for value in values:
        if not math.isfinite(value) or not low <= value <= high:
            bounds = f"outside {low:g} to {high:g} {unit}" if math.isfinite(high) else f"below {low:g} {unit}"
            raise NipsizerError(f"--{name} {text}: {value:g} {unit} lies {bounds}")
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


def sweep_deck(corner, device, lengths, fingers, vgs_step=VGS_STEP, vds_step=VDS_STEP, vsb=0.0):
    """One deck with every length and finger width on shared gate, drain and bulk sources."""
    model = kit.DEVICES[device]
    sign = -1 if device == "pmos" else 1
    bulk = -sign * vsb or 0.0
    lines = [f"* {model} gm/id sweep at {corner.name}, vsb {vsb:g} V", spec.header(corner).rstrip("\n"),
             "vg g 0 0", f"vd d 0 {sign * VDS_MIN:g}", f"vb b 0 {bulk:g}"]
    for index, (length, finger) in enumerate(_instances(lengths, fingers), start=1):
        lines.append(f"xm{index} d g 0 b {model} w={finger:g}u l={length:g}u ng=1")
        lines.append(".save " + " ".join(f"@n.xm{index}.n{model}[{name}]" for name in OPERATING))
    lines += [
        ".save v(g) v(d) v(b)",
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
          vgs_step=VGS_STEP, vds_step=VDS_STEP, jobs=None, command="nipsizer tables", runs=None, parts=PARTS,
          vsb=VSB):
    """Sweep both transistors and both resistors at the chosen corners into tables in output.

    Each transistor table is swept in one deck per VSB, each deck runs in its own folder under runs
    (default output/run), and jobs decks run at a time. parts narrows the tables to some of nmos, pmos and res.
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
    vsb = tuple(float(volts) for volts in vsb)
    if not vsb or list(vsb) != sorted(set(vsb)) or not 0 <= vsb[0] <= vsb[-1] <= VSB_MAX:
        raise NipsizerError(f"vsb {', '.join(f'{volts:g}' for volts in vsb)}: expected rising values "
                            f"from 0 to {VSB_MAX:g} V")
    output = Path(output)

    unknown = set(parts) - set(PARTS)
    if unknown or not parts:
        raise NipsizerError(f"parts {', '.join(parts)}: choose among {', '.join(PARTS)}")

    tables, work = [], []
    for corner in chosen:
        for device in kit.DEVICES:
            if device in parts:
                tables.append((corner, device))
                work += [("mos", corner, device, tuple(lengths), tuple(fingers), volts, vgs_step, vds_step)
                         for volts in vsb]
        if "res" in parts:
            tables.append((corner, "res"))
            work.append(("res", corner))
    if jobs is None:
        jobs = min(os.cpu_count() or 1, len(work))
    if jobs < 1:
        raise NipsizerError(f"--jobs {jobs}: must be 1 or more")

    runs = output / "run" if runs is None else Path(runs)
    swept = {}

    # a transistor table is written once the decks of all its VSB are in, so few are held at a time
    def collect(job, arrays):
        corner, device = job[1], "res" if job[0] == "res" else job[2]
        if device != "res":
            decks = swept.setdefault((corner.name, device), {})
            decks[job[5]] = arrays
            if len(decks) < len(vsb):
                return
            del swept[(corner.name, device)]
            arrays = {name: decks[vsb[0]][name] for name in ("l_um", "wf_um", "vds", "vgs")}
            arrays["vsb"] = np.asarray(vsb)
            arrays.update({name: np.stack([decks[volts][name] for volts in vsb], axis=2) for name in STORED})
        table = dict(corner=corner.name, device=device, kit=limits.kit, kit_models=kit.models_digest(),
                     made_by=command, process=corner.process, temp=corner.temp, res=corner.res)
        _save(output / f"{corner.name}_{device}.npz", {**arrays, **{name: np.array(value)
                                                                    for name, value in table.items()}})

    if jobs == 1:
        for job in work:
            collect(job, _run(job, runs))
    else:
        with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
            futures = {pool.submit(_run, job, runs): job for job in work}
            try:
                for future in as_completed(futures):
                    collect(futures[future], future.result())
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
    return [output / f"{corner.name}_{device}.npz" for corner, device in tables]


def _run(job, runs):
    if job[0] == "res":
        corner = job[1]
        return resistors(corner, runs / f"{corner.name}_res")
    _, corner, device, lengths, fingers, volts, vgs_step, vds_step = job
    folder = runs / f"{corner.name}_{device}_vsb{volts:g}"
    return sweep(corner, device, lengths, fingers, folder, vgs_step, vds_step, volts)


def _save(path, arrays):
    path.parent.mkdir(parents=True, exist_ok=True)
    stream = io.BytesIO()
    np.savez_compressed(stream, **arrays)
    files.write_bytes(path, stream.getvalue())


def sweep(corner, device, lengths, fingers, folder, vgs_step=VGS_STEP, vds_step=VDS_STEP, vsb=0.0):
    """Stored arrays of one device at one corner and VSB, in float32, from one nested dc sweep."""
    folder = Path(folder)
    vgs = steps(0, VGS_MAX, vgs_step, "VGS")
    vds = steps(VDS_MIN, VDS_MAX, vds_step, "VDS")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RAW).unlink(missing_ok=True)
    output = ngspice.run(sweep_deck(corner, device, lengths, fingers, vgs_step, vds_step, vsb), folder)
    found = ngspice.errors(output)
    if found:
        raise NipsizerError(f"{folder / ngspice.DECK}: ngspice reported {found[0]} (log {folder / ngspice.LOG})")

    waves = _read_raw(folder / RAW)
    sign = -1 if device == "pmos" else 1
    shape = (len(vds), len(vgs))
    grid = {"g": sign * np.broadcast_to(vgs, shape), "d": sign * np.broadcast_to(vds[:, None], shape),
            "b": np.full(shape, -sign * vsb)}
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
    arrays = {
        "id_w": read["ids"] / finger,
        "gm_id": read["gm"] / read["ids"],
        "gds_id": read["gds"] / read["ids"],
        "cgg_w": cgg / finger,
        "vth": np.abs(read["vth"]),
        "vdss": read["vdss"],
    }

    # a deck's raw file holds some 25 MB that the table keeps in full, so it goes once it is read; a failed
    # deck keeps its raw file for a look
    (folder / RAW).unlink()
    return {"l_um": np.asarray(lengths, dtype=float), "wf_um": np.asarray(fingers, dtype=float), "vds": vds,
            "vgs": vgs, **{name: values.astype(np.float32) for name, values in arrays.items()}}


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
        try:
            if missing:
                rebuild = ""
                if "made_by" in data.files and data["made_by"].ndim == 0:
                    rebuild = f"; rebuild it with '{data['made_by'].item()}'"
                raise NipsizerError(f"{path}: array {missing[0]} is missing{rebuild}")
            values = {name: data[name] for name in (*axes, *arrays)}
            fields = {name: data[name] for name in FIELDS}
        except unreadable as error:
            raise NipsizerError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None

    for name, value in fields.items():
        if value.ndim != 0:
            raise NipsizerError(f"{path}: field {name} is not a single value")
    fields = {name: value.item() for name, value in fields.items()}
    for name in ("corner", "device", "kit", "kit_models", "made_by", "process", "res"):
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
    if fields["kit_models"] != kit.models_digest():
        raise NipsizerError(f"{path}: made with other model files than those of the kit under {kit.root()}; "
                            f"rebuild it with '{fields['made_by']}'")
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


# quantities that grow exponentially in weak inversion are interpolated in their logarithm where positive
LOGARITHMIC = {"id_w", "ft"}
# quantities that carry gm, which is not served where gm/id is not positive
CARRYING_GM = {"gm_id", "gm_gds", "ft"}
CURVES_KEPT = 64
# the body effect shifts the curves along VGS, and curves interpolated at fixed VGS across a 0.2 V step miss id/w
# and gm/gds at a given gm/id by up to 2 and 4 %, so rows aligned on the threshold are made at this step in
# between, which keeps the miss under 0.5 %
VSB_ROW_STEP = 0.05


class Table(_Stored):
    """gm/ID table of one device at one corner."""

    axis_names = AXES
    array_names = STORED

    def __init__(self, path, values, fields):
        super().__init__(path, values, fields)
        self.device = fields["device"]
        stored = {name: np.asarray(array, dtype=np.float32) for name, array in self.arrays.items()}
        gm_id, id_w = stored["gm_id"].astype(float), stored["id_w"].astype(float)
        derived = {"gm_gds": gm_id / stored["gds_id"], "ft": gm_id * id_w / (2 * math.pi * stored["cgg_w"])}
        stored.update({name: array.astype(np.float32) for name, array in derived.items()})
        self.arrays = {name: stored[name] for name in ARRAYS}
        vgs = self.axes["vgs"]
        self.vgs_step = float(vgs[-1] - vgs[0]) / (vgs.size - 1)
        self.vsb_rows = _vsb_rows(self.axes["vsb"])
        self._curves = {}

    @classmethod
    def load(cls, folder, corner, device):
        if device not in kit.DEVICES:
            raise NipsizerError(f"device {device!r} is not one of {', '.join(kit.DEVICES)}")
        path = Path(folder) / f"{corner}_{device}.npz"
        values, fields = _read_npz(path, corner, AXES, STORED)
        if fields["device"] != device:
            raise NipsizerError(f"{path}: holds device {fields['device']}, not {device}")
        if not np.all(values["id_w"] > 0):
            raise NipsizerError(f"{path}: array id_w is not positive at every point")
        vgs = values["vgs"]
        if vgs.size < 2:
            raise NipsizerError(f"{path}: axis vgs holds fewer than two points")
        if not np.allclose(np.diff(vgs), (vgs[-1] - vgs[0]) / (vgs.size - 1), rtol=0, atol=VOLTS_TOLERANCE):
            raise NipsizerError(f"{path}: axis vgs is not evenly spaced")
        if values["vsb"][0] < 0:
            raise NipsizerError(f"{path}: axis vsb starts below 0")
        return cls(path, values, fields)

    def check(self, corner, kit_name):
        """Fails unless the table was swept with the kit and the corner's process and temperature."""
        if self.kit != kit_name:
            raise NipsizerError(f"{self.path}: made with kit {self.kit}, not {kit_name}")
        if self.fields["process"] != corner.process or not math.isclose(self.fields["temp"], corner.temp):
            raise NipsizerError(f"{self.path}: swept at {self.fields['process']} and {self.fields['temp']:g} C, "
                                f"but corner {corner.name} is {corner.process} at {corner.temp:g} C")

    def forget_curves(self):
        """Drops the kept curves, as a run of new sizes would find them."""
        self._curves.clear()

    def curves(self, l, wf):
        """The curves at length l and finger width wf in um, kept for the next lookups of that device."""
        found = self._curves.get((l, wf))
        if found is None:
            found = Curves(self, l, wf)
            if len(self._curves) >= CURVES_KEPT:
                del self._curves[next(iter(self._curves))]
            self._curves[(l, wf)] = found
        return found

    def lookup(self, quantity, l, vds, wf, vsb=0.0, gm_id=None, id_w=None, vgs=None):
        """quantity at the bias given by exactly one of gm_id, id_w or vgs, for length l and finger width wf in um."""
        _bias_given(self, quantity, gm_id, id_w, vgs)
        return self.curves(l, wf).lookup(quantity, vds, vsb, gm_id=gm_id, id_w=id_w, vgs=vgs)


def _bias_given(table, quantity, gm_id, id_w, vgs):
    if quantity != "vgs" and quantity not in table.arrays:
        raise NipsizerError(f"{table.path}: no quantity {quantity!r}; it holds vgs, {', '.join(ARRAYS)}")
    given = [(name, value) for name, value in (("gm_id", gm_id), ("id_w", id_w), ("vgs", vgs)) if value is not None]
    if len(given) != 1:
        raise NipsizerError(f"{table.path}: give exactly one of gm_id, id_w and vgs, not {len(given)}")
    return given[0]


class Curves:
    """The VGS curves of a table at one length and finger width, over its VSB and VDS.

    Curves between grid lengths and widths are interpolated at fixed VGS, linear in the logarithm of L and in the
    finger width. Between grid VSB values, rows of curves are made every VSB_ROW_STEP from the two grid curves
    shifted along VGS onto the interpolated threshold. A lookup interpolates the curves it needs across its VSB
    rows and VDS at fixed VGS, finds the bias on that one curve, on the branch from its gm/id peak upwards, and
    reads the quantity there. Each curve is made when a lookup first needs it and then kept.
    """

    def __init__(self, table, l, wf):
        self.table = table
        self.path = table.path
        _number(self.path, "l", l)
        _number(self.path, "wf", wf)
        self.l, self.wf = l, wf
        lengths = _span(self.path, "l", table.axes["l_um"], l, math.log)
        fingers = _span(self.path, "wf", table.axes["wf_um"], wf)
        self._lengths = [length for length, _ in lengths for _ in fingers]
        self._fingers = [finger for _ in lengths for finger, _ in fingers]
        self._weights = np.array([weight * other for _, weight in lengths for _, other in fingers])
        self._vsb = [volts for volts, _, _ in table.vsb_rows]
        self._grid_rows = [row for row, (_, _, fraction) in enumerate(table.vsb_rows) if fraction == 0]
        self._vds = table.axes["vds"].tolist()
        self._vgs = table.axes["vgs"].tolist()
        self._values = {}
        self._made = {}

    def lookup(self, quantity, vds, vsb=0.0, gm_id=None, id_w=None, vgs=None):
        """quantity at the bias given by exactly one of gm_id, id_w or vgs, at vds and vsb in V."""
        name, value = _bias_given(self.table, quantity, gm_id, id_w, vgs)
        for key, number in (("vds", vds), ("vsb", vsb), (name, value)):
            _number(self.path, key, number)
        curves, weights = [], []
        for row, weight in _span(self.path, "vsb", self._vsb, vsb):
            for column, other in _span(self.path, "vds", self._vds, vds):
                curves.append(row * len(self._vds) + column)
                weights.append(weight * other)
        cell = (curves, np.array(curves), np.array(weights))

        axis = self._vgs
        if name == "vgs":
            if not axis[0] <= value <= axis[-1]:
                raise NipsizerError(f"{self.path}: vgs {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
            index = bisect.bisect_right(axis, value) - 1
            fraction = 0 if axis[index] == value else (value - axis[index]) / (axis[index + 1] - axis[index])
            if quantity in CARRYING_GM:
                slope = self._read("gm_id", cell, index, fraction)
                if slope <= 0:
                    raise NipsizerError(f"{self.path}: gm/id is {slope:.3g} at vgs {value:g} and "
                                        f"{self._where(vsb, vds)}, not positive, so {quantity} is not served there")
        else:
            index, fraction = self._bias(name, value, cell, vsb, vds)

        if quantity == "vgs":
            if name == "vgs":
                return value
            return axis[index] if fraction == 0 else axis[index] + fraction * (axis[index + 1] - axis[index])
        return self._read(quantity, cell, index, fraction)

    def _where(self, vsb, vds):
        return f"l {self.l:g}, wf {self.wf:g}, vsb {vsb:g}, vds {vds:g}"

    def _bias(self, name, value, cell, vsb, vds):
        """VGS point and fraction where gm_id or id_w takes the value, on the branch from the gm/id peak upwards."""
        curves, indices, weights = cell
        single = len(curves) == 1
        gm_id = self._ready("gm_id", curves)
        gm_id = gm_id[curves[0]] if single else weights.dot(gm_id.take(indices, axis=0))
        peak = int(gm_id.argmax())

        # id/w is searched in its logarithm, or as it is on a single grid curve so that a grid value is found exactly
        if name == "gm_id":
            key, target = -gm_id[peak:], -value
        elif single:
            key, target = self._ready("id_w", curves)[curves[0], peak:], value
        else:
            key, target = weights.dot(self._ready("log_id_w", curves).take(indices, axis=0))[peak:], math.log(value)

        # gm/id falls and id/w rises along the branch, which ends where the model stops doing so
        turns = (key[1:] <= key[:-1]).nonzero()[0]
        count = int(turns[0]) + 1 if turns.size else key.size
        if count < 2 or not key[0] <= target <= key[count - 1]:
            ends = [float(key[0]), float(key[count - 1])]
            if name == "gm_id":
                ends = [-end for end in ends]
            elif not single:
                ends = [math.exp(end) for end in ends]
            raise NipsizerError(f"{self.path}: {name} {value:g} lies outside {min(ends):g} to {max(ends):g} on the "
                                f"branch above the gm/id peak at {self._where(vsb, vds)}")
        index = min(int(key[:count].searchsorted(target, side="right")) - 1, count - 2)
        low, high = key[index], key[index + 1]
        if target == low:
            return peak + index, 0
        if target == high:
            return peak + index + 1, 0
        # vgs is close to linear in the logarithm of id/w in weak inversion
        if name == "id_w" and single:
            return peak + index, math.log(target / low) / math.log(high / low)
        return peak + index, float((target - low) / (high - low))

    def _read(self, quantity, cell, index, fraction):
        """quantity on the interpolated curve, a fraction of the way from VGS point index to the next."""
        curves, indices, weights = cell
        values = self._ready(quantity, curves)
        logarithmic = quantity in LOGARITHMIC
        if len(curves) == 1:
            low = float(values[curves[0], index])
            if fraction == 0:
                return low
            high = float(values[curves[0], index + 1])
        else:
            span = values.take(indices, axis=0)[:, index:index + (1 if fraction == 0 else 2)]
            samples = _blend(span, weights, logarithmic).tolist()
            low = samples[0]
            if fraction == 0:
                return low
            high = samples[1]
        if logarithmic and low > 0 and high > 0:
            return low * (high / low) ** fraction
        return low + fraction * (high - low)

    def _ready(self, quantity, curves):
        """(vsb row and vds, vgs) array of a quantity with the given curves made."""
        values = self._values.get(quantity)
        if values is None:
            values = self._values[quantity] = np.empty((len(self._vsb) * len(self._vds), len(self._vgs)))
            self._made[quantity] = set()
        made = self._made[quantity]
        for curve in curves:
            if curve not in made:
                values[curve] = self._make(quantity, *divmod(curve, len(self._vds)))
                made.add(curve)
        return values

    def _make(self, quantity, row, column):
        """One VGS curve at this length and finger width, at one VSB row and one grid VDS."""
        if quantity == "log_id_w":
            return np.log(self._ready("id_w", [row * len(self._vds) + column])[row * len(self._vds) + column])
        logarithmic = quantity in LOGARITHMIC
        _, index, fraction = self.table.vsb_rows[row]
        if fraction == 0:
            samples = self.table.arrays[quantity][self._lengths, self._fingers, index, column]
            return _blend(samples.astype(float), self._weights, logarithmic)

        # both grid curves are shifted along VGS onto the threshold interpolated between them
        ends = [self._grid_rows[index] * len(self._vds) + column, self._grid_rows[index + 1] * len(self._vds) + column]
        low, high = self._ready(quantity, ends)[ends]
        thresholds = self._ready("vth", ends)[ends].mean(axis=1)
        steps = (thresholds[1] - thresholds[0]) / self.table.vgs_step
        shifts = (fraction * steps, (fraction - 1) * steps)
        linear = (1 - fraction) * _shifted(low, shifts[0]) + fraction * _shifted(high, shifts[1])
        if not logarithmic:
            return linear
        with np.errstate(divide="ignore", invalid="ignore"):
            logs = (1 - fraction) * _shifted(np.log(low), shifts[0]) + fraction * _shifted(np.log(high), shifts[1])
        return np.where(np.isfinite(logs), np.exp(logs), linear)


def _shifted(curve, steps):
    """A curve read the given number of VGS points earlier, linear between points and beyond the ends."""
    position = np.arange(curve.size) - steps
    index = np.clip(np.floor(position).astype(int), 0, curve.size - 2)
    return curve[index] + (position - index) * (curve[index + 1] - curve[index])


def _vsb_rows(axis):
    """(vsb, grid index, fraction to the next) of the grid points and of the aligned rows between them."""
    rows = []
    for index, (low, high) in enumerate(zip(axis[:-1], axis[1:])):
        count = max(1, math.ceil((high - low) / VSB_ROW_STEP - 1e-9))
        rows += [(round(low + (high - low) * step / count, 9) if step else low, index, step / count)
                 for step in range(count)]
    rows.append((axis[-1], len(axis) - 1, 0))
    return [(float(volts), index, fraction) for volts, index, fraction in rows]


def _blend(samples, weights, logarithmic):
    """Weighted sum of the rows of samples, in the logarithm where asked and every row is positive."""
    if len(weights) == 1:
        return samples[0]
    if not logarithmic:
        return weights.dot(samples)
    positive = samples > 0
    if positive.all():
        return np.exp(weights.dot(np.log(samples)))
    with np.errstate(divide="ignore", invalid="ignore"):
        geometric = np.exp(weights.dot(np.log(np.where(positive, samples, 1))))
    return np.where(positive.all(axis=0), geometric, weights.dot(samples))


def _number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
        raise NipsizerError(f"{path}: {name} must be a finite number, not {value!r}")


def _span(path, name, axis, value, transform=None):
    """Grid indices around value on a rising axis with their weights, one index alone on a grid line."""
    if not axis[0] <= value <= axis[-1]:
        raise NipsizerError(f"{path}: {name} {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    index = int(np.searchsorted(axis, value, side="right")) - 1 if isinstance(axis, np.ndarray) \
        else bisect.bisect_right(axis, value) - 1
    if axis[index] == value:
        return ((index, 1.0),)
    low, high, at = float(axis[index]), float(axis[index + 1]), value
    if transform is not None:
        low, high, at = transform(low), transform(high), transform(at)
    fraction = (at - low) / (high - low)
    return ((index, 1 - fraction), (index + 1, fraction))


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
        lengths = _span(self.path, "l_um", self.axes["l_um"], l_um)
        widths = _span(self.path, "w_um", self.axes["w_um"], w_um, lambda width: -1 / width)
        ohms = self.arrays[kind]
        if len(lengths) == 1 and len(widths) == 1:
            return float(ohms[lengths[0][0], widths[0][0]])
        return float(sum(weight * other * ohms[row, column] for row, weight in lengths for column, other in widths))
