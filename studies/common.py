import csv
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from nipsizer import NipsizerError, bench, design, netlist, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tia.toml"
SIGNOFF_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# two ngspice processes at a time, each on one thread
WORKERS = 2

SIZE = re.compile(r"\b(w|l|ng)=([0-9.]+)u?\b")


def corners():
    """The five sign-off corners and the five crossings, as the sign-off configuration gives them."""
    return spec.load(ROOT / CONFIG).corners


def fresh_folder(name):
    folder = ROOT / "build/studies" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def point_netlists(design_path, command):
    """Cell and bias netlists of a point that the current writer can read."""
    point = design.load(design_path)
    return point_from(point, command)


def point_from(point, command):
    return {f"{point.cell}.spice": netlist.write(point, command),
            f"{point.cell}_bias.spice": netlist.write_bias(point, command)}


def earlier_netlists(design_path, cell_path, command):
    """Netlists of a point from before the cascode of RV-1, with the cell netlist committed at that time."""
    # the current writer has the cascode's nets, so the old cell netlist is read and checked against the
    # point's sizes. the bias file is the current writer's, so the copy of R holds mm_ok=0.
    design_path, cell_path = Path(design_path), Path(cell_path)
    try:
        data = json.loads(design_path.read_text())
        text = cell_path.read_text()
    except FileNotFoundError as error:
        raise NipsizerError(f"{error.filename}: no such file") from None
    except json.JSONDecodeError as error:
        raise NipsizerError(f"{design_path}: not valid JSON ({error})") from None
    check_sizes(data, text, str(cell_path))

    try:
        resistor = design.Resistor("r", data["resistors"]["r"], str(design_path))
        point = SimpleNamespace(cell=data["cell"], vref=float(data["vref"]), ibias_ua=float(data["ibias_ua"]),
                                resistors={"r": resistor})
    except (KeyError, TypeError, ValueError) as error:
        raise NipsizerError(f"{design_path}: no usable cell, vref, ibias_ua or resistor r ({error!r})") from None
    return {f"{point.cell}.spice": text, f"{point.cell}_bias.spice": netlist.write_bias(point, command)}


def check_sizes(data, text, source):
    """Fails unless every device of the point has its sizes in the netlist, and no other device is there."""
    try:
        expected = _sizes(data)
    except (AttributeError, KeyError, TypeError) as error:
        raise NipsizerError(f"{source}: the design point has an unreadable device entry ({error!r})") from None

    lines = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[0].lower() != "xpair":
            lines[words[0][1:].lower()] = dict(SIZE.findall(line))

    if not expected:
        raise NipsizerError(f"{source}: the design point holds no device")
    for name, sizes in expected.items():
        if name not in lines:
            raise NipsizerError(f"{source}: device {name} of the design point is not in the netlist")
        for key, value in sizes.items():
            if key not in lines[name] or not math.isclose(float(lines[name][key]), value, rel_tol=1e-9):
                raise NipsizerError(f"{source}: {name} has {key}={lines[name].get(key)} against {value} in the design point")
    extra = sorted(set(lines) - set(expected))
    if extra:
        raise NipsizerError(f"{source}: device {extra[0]} is not in the design point")


def _sizes(data):
    expected = {}
    for name, entry in data.get("transistors", {}).items():
        expected[name] = {"w": entry["w"], "l": entry["l"], "ng": entry["ng"]}
    for name, entry in data.get("resistors", {}).items():
        for index in range(entry["segments"]):
            expected[f"{name}_{index}"] = {"w": entry["w"], "l": entry["l"]}
    for name, entry in data.get("capacitors", {}).items():
        expected[name] = {"w": entry["w"], "l": entry["l"]}
    return expected


def nominal(jobs, deck=None):
    """Figures of each (bench, corner, folder, netlists, params, wanted) job, two runs at a time."""
    def one(job):
        name, corner, folder, netlists, params, wanted = job
        path = Path(deck or ROOT / "benches" / f"{name}.sp")
        return bench.simulate(path, corner, folder, "tia", netlists, params, wanted)

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, jobs))


def mismatch(config, root, benches, corner, out):
    """Runs signoff's mismatch samples of the benches at one corner, from the given project root."""
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--samples", "40",
               "--corner", corner, "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (Path(out).parent / f"{Path(out).name}.log").write_text(done.stdout)
    # signoff sim exits 1 on a missed row, which an earlier point may have; a failed run leaves its sample out
    if done.returncode not in (0, 1):
        raise NipsizerError(f"signoff sim at {corner} exited with {done.returncode}: {done.stdout.strip().splitlines()[-1:]}")
    return read_values(Path(out) / "spec/values.csv")


def read_values(path):
    """Rows of signoff's values.csv as (row, where, value)."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NipsizerError(f"{path}: no such file") from None
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise NipsizerError(f"{path}: no row, where and value columns")
    found = []
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise NipsizerError(f"{path}: value {row['value']!r} of {row['row']} at {row['where']} is not a number") from None
        if not math.isfinite(value):
            raise NipsizerError(f"{path}: value of {row['row']} at {row['where']} is {value}")
        found.append((row["row"], row["where"], value))
    return found


def samples(values, row, count=40):
    """{sample number: value} of one row, which must hold exactly count samples."""
    found = {}
    for name, where, value in values:
        match = re.search(r"\bsample (\d+)\b", where)
        if name == row and match:
            found[int(match.group(1))] = value
    if sorted(found) != list(range(1, count + 1)):
        raise NipsizerError(f"row {row} holds samples {sorted(found)[:3]}... ({len(found)}), not 1 to {count}")
    return found


def printed(log_path, names):
    """Figures that a run printed, read back from its log."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except FileNotFoundError:
        raise NipsizerError(f"{log_path}: no such log") from None
    return ngspice.figures(text, names)


def crossing(xs, ys, level):
    """First x at which y falls below level, interpolated between the two points around it."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise NipsizerError("a crossing needs two or more points, as many x as y")
    if not all(math.isfinite(value) for value in (*xs, *ys)):
        raise NipsizerError("a crossing needs finite values")
    if ys[0] < level:
        raise NipsizerError(f"already below {level:g} at the first point")
    for index in range(1, len(xs)):
        if ys[index] < level:
            share = (ys[index - 1] - level) / (ys[index - 1] - ys[index])
            return xs[index - 1] + share * (xs[index] - xs[index - 1])
    raise NipsizerError(f"never below {level:g}")


def rising(xs, ys, level):
    """First x at which y rises past level, interpolated."""
    return crossing(xs, [-value for value in ys], -level)


def write_results(name, tables, lines=(), command=None):
    """The study's results file, its first line naming what made it."""
    path = ROOT / "studies" / name / "results.txt"
    text = [f"generated by '{command or f'make study-{name}'}' (studies/{name}/run.py); do not edit"]
    for table in tables:
        widths = [max(len(str(row[column])) for row in table) for column in range(len(table[0]))]
        text += ["", *("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in table)]
    if lines:
        text += ["", *lines]
    path.write_text("\n".join(text) + "\n")
    print(path.read_text(), end="")


def run(name, main):
    """Run a study's main, with a refused input or a failed run as one line and exit 1."""
    try:
        main()
    except NipsizerError as error:
        print(f"study-{name}: {error}", file=sys.stderr)
        sys.exit(1)


# magic's netlist of the drawn cell, as signoff extract writes it
EXTRACTED = ROOT / "build/extracted/tia.spice"


def magic_netlist(folder):
    """Magic's netlist of build/gds/tia.gds, made afresh so that an older one is never read."""
    EXTRACTED.unlink(missing_ok=True)
    command = ["signoff", "extract", CONFIG]
    try:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=600)
    except FileNotFoundError:
        raise NipsizerError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NipsizerError("signoff extract did not finish within 600 s") from None
    (Path(folder) / "extract.log").write_text(done.stdout)
    if done.returncode != 0:
        raise NipsizerError(f"signoff extract exited with {done.returncode}: {done.stdout.strip().splitlines()[-1:]}")
    try:
        return EXTRACTED.read_text()
    except FileNotFoundError:
        raise NipsizerError(f"{EXTRACTED}: no such file") from None
