import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from nipsizer import NipsizerError, design, netlist, spec
from studies import runs

CONFIG = "studies/compensation/extracted.toml"
ROOT = Path("build/studies/compensation/extracted")
RESULTS = Path("studies/compensation/extracted.csv")
COMMAND = "make study-compensation-extracted"
TIMEOUT_S = 1800

# cc side and rz segment length of each point, the committed one first; the last two were the
# points of the cc_rz sweep that met both rows with the least rin on the schematic of the point
# before the noise study (commit 91ff3d6)
POINTS = {
    "committed": (9.25, 10.0),
    "cc8.75_rz8": (8.75, 8.0),
    "cc8.75_rz10": (8.75, 10.0),
    "cc8.75_rz12": (8.75, 12.0),
    "cc9.25_rz8": (9.25, 8.0),
    "cc9.25_rz12": (9.25, 12.0),
    "cc9.75_rz8": (9.75, 8.0),
    "cc9.75_rz10": (9.75, 10.0),
    "cc9.75_rz12": (9.75, 12.0),
    "cc8.5_rz9.55": (8.5, 9.55),
    "cc8.95_rz10.8": (8.95, 10.8),
}
LINE = re.compile(r"^(ac|stb) (\S+)((?: \w+=\S+)*): (.*)$")
FINISHED = "Not a sign-off."
SIDES = ("extracted", "schematic")
COLUMNS = ("point", "cc_um", "rz_segment_um", "rin_ohm", "rin_corner", "pm_deg", "pm_corner", "pm_rsrc", "meets",
           "schematic_rin_ohm", "schematic_pm_deg", "schematic_meets")


def check_corners():
    """The study's configuration must hold exactly the corners of the sign-off configuration."""
    own, signoff = spec.load(CONFIG).corners, spec.load(runs.CONFIG).corners
    if own != signoff:
        differing = sorted(set(own.items()) ^ set(signoff.items()), key=lambda item: item[0])
        raise NipsizerError(f"{CONFIG}: corners differ from {runs.CONFIG} at {differing[0][0]}")


def prepare(name, cc_um, rz_um):
    folder = ROOT / name
    folder.mkdir(parents=True)
    data = runs.point_data()
    data["capacitors"]["cc"]["w"] = data["capacitors"]["cc"]["l"] = cc_um
    data["resistors"]["rz"]["l"] = rz_um
    (folder / "tia.json").write_text(json.dumps(data, indent=2))
    point = design.Design(data, str(folder / "tia.json"))
    (folder / "tia.spice").write_text(netlist.write(point, f"{COMMAND} ({name})"))

    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    environment = dict(os.environ, KLAYOUT_PATH=str(kit_root / "ihp-sg13g2/libs.tech/klayout"), PYTHONPATH=os.getcwd())
    drawn = subprocess.run(["klayout", "-zz", "-r", "nipsizer/layout/tia.py", "-rd", f"design={folder / 'tia.json'}",
                            "-rd", f"output={folder / 'tia.gds'}"], env=environment, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
    if drawn.returncode != 0 or not (folder / "tia.gds").exists():
        raise NipsizerError(f"{name}: klayout failed:\n{drawn.stdout.rstrip()}")
    return folder


def parse(text):
    """{corner: figures} from the lines that signoff sim prints for ac and stb."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        bench, corner, conditions, items = match.groups()
        figures = found.setdefault(corner, {})
        conditions = dict(pair.split("=", 1) for pair in conditions.split())
        for item in items.split(", "):
            name, _, value = item.partition("=")
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise NipsizerError(f"cannot read '{item}' in: {line}")
            if bench == "stb" and name == "pm_deg":
                if "rsrc" not in conditions:
                    raise NipsizerError(f"no rsrc in: {line}")
                figures[f"pm_{conditions['rsrc']}"] = number
            elif bench == "ac":
                figures[name] = number
    if not found:
        raise NipsizerError("signoff printed no ac or stb line")
    return found


def simulate(name, folder, side):
    command = ["signoff", "sim", CONFIG, "ac", "stb", "-D", f"point={name}", "-j", str(runs.WORKERS),
               "--samples", "0", "--out", str(folder / side)]
    if side == "schematic":
        command.append("--schematic")
    done = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=TIMEOUT_S)
    (folder / f"{side}.log").write_text(done.stdout)
    # signoff sim exits with 1 when a row misses, which is a result here
    if done.returncode not in (0, 1) or FINISHED not in done.stdout:
        raise NipsizerError(f"{name}, {side}: signoff sim exited with {done.returncode}:\n{done.stdout.rstrip()[-2000:]}")
    return parse(done.stdout)


def summary(name, cc_um, rz_um, results, corners):
    missing = sorted(set(corners) - set(results))
    if missing:
        raise NipsizerError(f"{name}: no figures at {missing[0]}")
    row = {"point": name, "cc_um": cc_um, "rz_segment_um": rz_um}
    row["rin_ohm"], row["rin_corner"] = runs.worst(results, "rin_max_ohm", max)
    row["pm_deg"], row["pm_rsrc"], row["pm_corner"] = min((*runs.least_phase_margin(figures), corner)
                                                          for corner, figures in results.items())
    row["meets"] = "yes" if row["rin_ohm"] <= 100 and row["pm_deg"] >= 60 else "no"
    return row


def main(argv=None):
    argparse.ArgumentParser(description="cc and rz on extracted layouts").parse_args(argv)
    if shutil.which("signoff") is None or shutil.which("klayout") is None:
        raise NipsizerError("signoff and klayout must be on PATH")
    check_corners()
    corners = runs.limits().corners
    runs.fresh(ROOT)
    rows = []
    for name, (cc_um, rz_um) in POINTS.items():
        folder = prepare(name, cc_um, rz_um)
        row = summary(name, cc_um, rz_um, simulate(name, folder, "extracted"), corners)
        drawn = summary(name, cc_um, rz_um, simulate(name, folder, "schematic"), corners)
        row.update(schematic_rin_ohm=drawn["rin_ohm"], schematic_pm_deg=drawn["pm_deg"], schematic_meets=drawn["meets"])
        rows.append(row)
        print(f"{name}: rin {row['rin_ohm']:.1f} Ohm, pm {row['pm_deg']:.1f} deg", file=sys.stderr)

    runs.write_csv(RESULTS, COMMAND, COLUMNS, rows)
    return 0


if __name__ == "__main__":
    runs.run(main)
