import csv
import importlib.util
import json
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nipsizer import NipsizerError, bench, design, netlist, spec

CONFIG = "signoff/tia.toml"
DESIGN = "designs/tia_hand.json"
SOURCES = ("1k", "100k", "10meg")
WORKERS = 2
OP_SHOW = "show n : vds vdss vgs"

_loaded = importlib.util.spec_from_file_location("sat_margin", Path("benches/sat_margin.py"))
sat_margin = importlib.util.module_from_spec(_loaded)
_loaded.loader.exec_module(sat_margin)


def limits():
    return spec.load(CONFIG)


def point_data(path=DESIGN):
    return json.loads(Path(path).read_text())


def cell_netlist(data, command):
    point = design.Design(data, "<study point>")
    return netlist.write(point, command), netlist.write_bias(point, command)


def fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def op_deck(folder):
    """benches/op.sp with the drain currents added to its table."""
    text = Path("benches/op.sp").read_text()
    if OP_SHOW not in text:
        raise NipsizerError(f"benches/op.sp: no line '{OP_SHOW}'")
    path = Path(folder, "op_ids.sp")
    path.write_text(text.replace(OP_SHOW, OP_SHOW + " ids"))
    return path


def device(instance):
    """m13 from n.xdut.xm13.nsg13_lv_ or n.xdut.xpair.xm6.nsg1."""
    parts = instance.split(".")
    if len(parts) < 3 or not parts[-2].startswith("x"):
        raise NipsizerError(f"cannot name the device of {instance}")
    return parts[-2][1:]


def currents(text):
    """{device: |ids| in A} from the PSP tables of a 'show' with an ids row."""
    found, names, kind = {}, None, ""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].endswith(":") and "OSDI" in line:
            kind = words[0]
        elif words[:1] == ["device"] and kind.upper().startswith("PSP"):
            names = words[1:]
        elif words[:1] == ["ids"] and names:
            if len(words) - 1 != len(names):
                raise NipsizerError("ids row and device row differ in length")
            for name, value in zip(names, words[1:]):
                found[device(name)] = abs(float(value))
            names = None
    return found


def operating_point(text):
    margins = {}
    for margin, name in sat_margin.margins(text):
        margins[device(name)] = margin * 1e3
    if not margins:
        raise NipsizerError("no saturation margin in the op log")
    return {"margin_mv": margins, "ids_a": currents(text)}


class Runner:
    """Benches of one netlist at every corner, at most WORKERS ngspice runs at a time."""

    def __init__(self, root, with_op=True):
        self.root = Path(root)
        self.limits = limits()
        self.with_op = with_op
        self.op_path = op_deck(self.root) if with_op else None

    def jobs(self, case, netlists):
        cell = "tia"
        for corner in self.limits.corners.values():
            where = self.root / case / corner.name
            if self.with_op:
                yield (case, corner.name, "op"), (self.op_path, corner, where / "op", cell, netlists, {}, ["idd_ua"])
            yield (case, corner.name, "ac"), (Path("benches/ac.sp"), corner, where / "ac", cell, netlists,
                                             {"cin": "0.2p"}, self.limits.figures("ac"))
            for source in SOURCES:
                yield (case, corner.name, f"stb_{source}"), (Path("benches/stb.sp"), corner, where / f"stb_{source}",
                                                            cell, netlists, {"rsrc": source, "cin": "0.2p"}, ["pm_deg"])

    def run(self, cases):
        """{case: {corner: figures}} for {case: netlists}."""
        jobs = [job for case, netlists in cases.items() for job in self.jobs(case, netlists)]
        with ThreadPoolExecutor(WORKERS) as pool:
            done = list(pool.map(lambda job: _one(*job), jobs))
        results = {case: {name: {} for name in self.limits.corners} for case in cases}
        for (case, corner, kind), figures in done:
            results[case][corner].update(figures)
        return results


def _one(key, arguments):
    case, corner, kind = key
    try:
        figures = bench.simulate(*arguments)
    except NipsizerError as error:
        # a point without a loop crossing is a result of the sweep, so it is kept and named
        return key, {f"error_{kind}": str(error).splitlines()[0]}
    folder = arguments[2]
    if kind == "op":
        found = operating_point((folder / "run.log").read_text())
        return key, {"idd_ua": figures["idd_ua"], **found}
    if kind.startswith("stb_"):
        return key, {f"pm_{kind[4:]}": figures["pm_deg"]}
    return key, figures


def errors(results):
    """(corner, message) of every run of one case that printed no figure."""
    return [(corner, value) for corner, figures in results.items()
            for name, value in figures.items() if name.startswith("error_")]


def worst(results, name, pick):
    """(value, corner) of the least (pick=min) or greatest (pick=max) figure over the corners."""
    found = []
    for corner, figures in results.items():
        if name not in figures:
            raise NipsizerError(f"{name} is missing at {corner}")
        value = figures[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NipsizerError(f"{name} at {corner} is not a finite number: {value!r}")
        found.append((value, corner))
    if not found:
        raise NipsizerError(f"no corner holds {name}")
    return pick(found)


def least_phase_margin(figures):
    names = [f"pm_{source}" for source in SOURCES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise NipsizerError(f"{missing[0]} is missing")
    return min((figures[name], source) for name, source in zip(names, SOURCES))


def stamp(command):
    return f"generated by '{command}'; do not edit"


def write_csv(path, command, columns, rows):
    """A results table with its stamp line, floats to four figures."""
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# {stamp(command)}\n")
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})


def run(main):
    """Exit with main's status, or with 2 and one line when a study input is refused or a run fails."""
    try:
        sys.exit(main())
    except NipsizerError as error:
        print(f"study: {error}", file=sys.stderr)
        sys.exit(2)
