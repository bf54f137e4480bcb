import argparse
from pathlib import Path

import numpy

from studies import runs

ROOT = Path("build/studies/compensation/schematic")
FOLDER = Path("studies/compensation")
TARGET = "make study-compensation-schematic"
GRID_UM = 0.05

# seed and count of each sweep
SWEEPS = {"sizes": (6, 32), "cc_rz": (7, 48)}
RIN_MAX_OHM = 100.0
PM_MIN_DEG = 60.0
IDD_MAX_UA = 60.0
COLUMNS = ("sweep", "point", "cc_um", "rz_segment_um", "pair_finger_um", "m2_finger_um", "m7_fingers",
           "m11_fingers", "m12_fingers", "rin_ohm", "rin_corner", "pm_deg", "pm_corner", "pm_rsrc",
           "margin_mv", "margin_device", "margin_corner", "idd_ua", "meets", "problem")


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


def sizes(data):
    transistors = data["transistors"]
    return {
        "cc_um": data["capacitors"]["cc"]["w"],
        "rz_segment_um": data["resistors"]["rz"]["l"],
        "pair_finger_um": transistors["m3"]["w"] / transistors["m3"]["ng"],
        "m2_finger_um": transistors["m2"]["w"] / transistors["m2"]["ng"],
        "m7_fingers": transistors["m7"]["ng"],
        "m11_fingers": transistors["m11"]["ng"],
        "m12_fingers": transistors["m12"]["ng"],
    }


def apply(data, chosen):
    transistors = data["transistors"]
    data["capacitors"]["cc"]["w"] = data["capacitors"]["cc"]["l"] = chosen["cc_um"]
    data["resistors"]["rz"]["l"] = chosen["rz_segment_um"]
    for name in ("m3", "m4"):
        transistors[name]["w"] = snap(chosen["pair_finger_um"] * transistors[name]["ng"])
    transistors["m2"]["w"] = snap(chosen["m2_finger_um"] * transistors["m2"]["ng"])

    # whole fingers of the bias finger, so each count sets a current
    for name in ("m7", "m11", "m12"):
        finger = transistors[name]["w"] / transistors[name]["ng"]
        transistors[name]["ng"] = chosen[f"{name}_fingers"]
        transistors[name]["w"] = snap(finger * chosen[f"{name}_fingers"])
    return data


def draw(sweep, base):
    seed, count = SWEEPS[sweep]
    generator = numpy.random.default_rng(seed)
    points = []
    for _ in range(count):
        chosen = dict(base)
        chosen["cc_um"] = snap(generator.uniform(7.5, 11.5))
        chosen["rz_segment_um"] = snap(generator.uniform(6.0, 14.0))
        if sweep == "sizes":
            chosen["pair_finger_um"] = snap(generator.uniform(3.0, 7.0))
            chosen["m2_finger_um"] = snap(generator.uniform(3.0, 7.0))
            chosen["m7_fingers"] = int(generator.integers(2, 4))
            chosen["m11_fingers"] = int(generator.integers(6, 13))
            chosen["m12_fingers"] = int(generator.integers(3, 6))
        points.append(chosen)
    return points


def summary(sweep, name, chosen, results):
    row = {"sweep": sweep, "point": name, **chosen}
    failed = runs.errors(results)
    if failed:
        corner, message = failed[0]
        return {**row, "meets": "no", "problem": f"{corner}: {message}"}

    row["rin_ohm"], row["rin_corner"] = runs.worst(results, "rin_max_ohm", max)
    least = min((*runs.least_phase_margin(figures), corner) for corner, figures in results.items())
    row["pm_deg"], row["pm_rsrc"], row["pm_corner"] = least
    meets = row["rin_ohm"] <= RIN_MAX_OHM and row["pm_deg"] >= PM_MIN_DEG
    if all("margin_mv" in figures for figures in results.values()):
        margin = min((value, device, corner) for corner, figures in results.items()
                     for device, value in figures["margin_mv"].items())
        row["margin_mv"], row["margin_device"], row["margin_corner"] = margin
        row["idd_ua"], _ = runs.worst(results, "idd_ua", max)
        meets = meets and row["margin_mv"] >= 0 and row["idd_ua"] <= IDD_MAX_UA
    row["meets"] = "yes" if meets else "no"
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description="random sweeps of the compensation on the schematic")
    parser.add_argument("--sweep", choices=sorted(SWEEPS), required=True)
    sweep = parser.parse_args(argv).sweep
    command = f"python -m studies.compensation.schematic --sweep {sweep}"

    base = sizes(runs.point_data())
    runner = runs.Runner(runs.fresh(ROOT / sweep), with_op=(sweep == "sizes"))
    points = {"committed": base, **{f"p{index:02d}": chosen for index, chosen in enumerate(draw(sweep, base))}}
    cases = {}
    for name, chosen in points.items():
        cell, bias = runs.cell_netlist(apply(runs.point_data(), chosen), f"{command} ({name})")
        cases[name] = {"tia.spice": cell, "tia_bias.spice": bias}
    results = runner.run(cases)
    rows = [summary(sweep, name, points[name], results[name]) for name in points]

    runs.write_csv(FOLDER / f"schematic_{sweep}.csv", f"{command}, in {TARGET}", COLUMNS, rows)
    return 0


if __name__ == "__main__":
    runs.run(main)
