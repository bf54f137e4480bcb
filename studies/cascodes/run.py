import argparse
import math
from pathlib import Path

from nipsizer import NipsizerError, kit
from studies import runs

ROOT = Path("build/studies/cascodes")
RESULTS = Path("studies/cascodes/results.txt")
COMMAND = "make study-cascodes"

# the unit PMOS finger of the bias mirrors (m10) and the segment of R
PMOS_FINGER = "w=6.6u l=2u ng=1"
SEGMENT = "w=0.5u l=15.48u"
BIAS_SEGMENTS = (1, 2, 3, 4, 5, 6)
BLEED_W_OVER_L = 9.9
CASCODE_LENGTH_UM = 1.0


def edit(text, changes=(), added=(), removed=()):
    """The cell netlist with some devices given new nets, some removed and some added."""
    lines, found = [], set()
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "tia"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            lines += added
            inside = False
        elif inside and words and words[0][1:] in removed:
            found.add(words[0][1:])
            continue
        elif inside and words and words[0][1:] in dict(changes):
            found.add(words[0][1:])
            nets = dict(changes)[words[0][1:]]
            line = " ".join([words[0], *nets, *words[1 + len(nets):]])
        lines.append(line)
    wanted = set(dict(changes)) | set(removed)
    if wanted - found:
        raise NipsizerError(f"the cell has no {sorted(wanted - found)[0]}")
    return "\n".join(lines) + "\n"


def bleed(data, current_ua, length_um):
    """m13 sized for a current at the W/L of three m10 fingers per 12 uA, in four or more fingers."""
    width = BLEED_W_OVER_L * length_um * current_ua / 12.0
    fingers = max(4, math.ceil(width / kit.FINGER_MAX_UM))
    finger = round(width / fingers, 2)
    data["transistors"]["m13"].update(w=round(fingers * finger, 2), l=length_um, ng=fingers)
    return data


def variants():
    """{case: (cell netlist, bias netlist, what was changed)}."""
    found = {}

    data = runs.point_data()
    found["design"] = (*runs.cell_netlist(data, f"{COMMAND} (design)"), "the design point")

    # cascode on the bleed, gate from a resistor under the pmos bias diode, at several lengths of it
    for segments in BIAS_SEGMENTS:
        case = f"bleed_cascode_rb{segments}"
        data = bleed(runs.point_data(), 10.0, 4.0)
        cell, bias = runs.cell_netlist(data, f"{COMMAND} ({case})")
        m13 = data["transistors"]["m13"]
        nodes = ["pbias", *(f"rb_{index}" for index in range(1, segments)), "pcas"]
        chain = [f"xrb_{index} {nodes[index]} {nodes[index + 1]} vss rppd {SEGMENT}" for index in range(segments)]
        cascode = f"xm17 out pcas bleed vdd sg13_lv_pmos w={m13['w']:g}u l={CASCODE_LENGTH_UM:g}u ng={m13['ng']}"
        cell = edit(cell, changes=[("m13", ("bleed", "pbias", "vdd", "vdd")), ("m15", ("pcas", "ibias", "ncas", "vss"))],
                    added=[cascode, *chain])
        found[case] = (cell, bias, f"bleed at 10 uA with cascode m17, gate at the foot of {segments} segments of rb under m10")

    # cascode on m2, gate from a pmos follower of vref
    for case, current in (("m2_cascode", 12.0), ("m2_cascode_8ua", 8.0)):
        data = bleed(runs.point_data(), 24.0 - current, 4.0)
        cell, bias = runs.cell_netlist(data, f"{COMMAND} ({case})")
        m2 = data["transistors"]["m2"]
        cell = edit(cell, changes=[("m2", ("d2", "g2", "in", "vss"))], added=[
            f"xm14 out vcas d2 vss sg13_lv_nmos w={m2['w']:g}u l={m2['l']:g}u ng={m2['ng']}",
            f"xm18 vss vref vcas vdd sg13_lv_pmos {PMOS_FINGER}",
            f"xm19 vcas pbias vdd vdd sg13_lv_pmos {PMOS_FINGER}",
        ])
        found[case] = (cell, bias, f"cascode m14 on m2, gate from follower m18 of vref, {current:g} uA in R")

    # longer bleed, m9 without its cascode
    data = bleed(runs.point_data(), 12.0, 6.0)
    cell, bias = runs.cell_netlist(data, f"{COMMAND} (bleed_long)")
    cell = edit(cell, changes=[("m9", ("pbias", "ibias", "vss", "vss")), ("m8", ("ibias", "ibias", "vss", "vss")),
                               ("m1", ("in", "ibias", "vss", "vss"))],
                removed=["m15", "m16"])
    found["bleed_long"] = (cell, bias, "bleed at L = 6 um, m9 without m15, m8 alone on ibias")
    return found


DEVICES = ("m2", "m13", "m9", "m15", "m17", "m14", "m18", "m19")


def corner_row(figures):
    margins, ids = figures["margin_mv"], figures["ids_a"]
    pm, source = runs.least_phase_margin(figures)
    least, device = min((value, name) for name, value in margins.items())
    for name in ("m2", "m8", "m9", "m13"):
        if name not in ids:
            raise NipsizerError(f"no drain current of {name}")
    return {
        "rin_ohm": f"{figures['rin_max_ohm']:.1f}",
        "zt_error_pct": f"{figures['zt_error_pct']:+.2f}",
        "pm_deg": f"{pm:.1f}/{source}",
        "i_r_ua": f"{(ids['m2'] - ids['m13']) * 1e6:.2f}",
        "m9_to_m8": f"{ids['m9'] / ids['m8']:.3f}",
        "least_margin_mv": f"{least:+.1f} {device}",
        **{f"{name}_mv": f"{margins[name]:+.1f}" for name in DEVICES if name in margins},
    }


def least(results, device):
    """(margin, corner) of the device's least saturation margin over the corners."""
    found = [(figures["margin_mv"][device], corner) for corner, figures in results.items()
             if device in figures["margin_mv"]]
    if not found:
        raise NipsizerError(f"no saturation margin of {device}")
    return min(found)


def overview(cases, results):
    rows = []
    for case in cases:
        by_corner = results[case]
        rin, rin_corner = runs.worst(by_corner, "rin_max_ohm", max)
        error = max((abs(figures["zt_error_pct"]), figures["zt_error_pct"], corner) for corner, figures in by_corner.items())
        pm = min((*runs.least_phase_margin(figures), corner) for corner, figures in by_corner.items())
        row = {"rin_ss_hot_ohm": f"{by_corner['ss_hot']['rin_max_ohm']:.1f}",
               "rin_ohm": f"{rin:.1f} {rin_corner}",
               "zt_error_pct": f"{error[1]:+.2f} {error[2]}",
               "pm_deg": f"{pm[0]:.1f} {pm[2]}",
               "m9_to_m8": "{:.3f} {}".format(*max((figures["ids_a"]["m9"] / figures["ids_a"]["m8"], corner)
                                                   for corner, figures in by_corner.items()))}
        for device in DEVICES:
            if any(device in figures["margin_mv"] for figures in by_corner.values()):
                margin, corner = least(by_corner, device)
                row[f"{device}_mv"] = f"{margin:+.1f} {corner}"
        rows.append((case, row))
    return rows


def table(rows, first="corner"):
    keys = list(rows[0][1])
    for _, row in rows:
        keys += [key for key in row if key not in keys]
    header = [first, *keys]
    body = [[corner, *(row.get(key, "-") for key in keys)] for corner, row in rows]
    widths = [max(len(str(line[index])) for line in [header, *body]) for index in range(len(header))]
    return "\n".join("  ".join(f"{str(value):>{width}}" for value, width in zip(line, widths)) for line in [header, *body])


def main(argv=None):
    argparse.ArgumentParser(description="tried cascodes and the longer bleed on the schematic").parse_args(argv)
    cases = variants()
    root = runs.fresh(ROOT)
    for case, (cell, bias, _) in cases.items():
        Path(root, f"{case}.spice").write_text(cell)
    runner = runs.Runner(root)
    results = runner.run({case: {"tia.spice": cell, "tia_bias.spice": bias} for case, (cell, bias, _) in cases.items()})

    for case in cases:
        failed = runs.errors(results[case])
        if failed:
            corner, message = failed[0]
            raise NipsizerError(f"{case} at {corner}: {message}")

    # zt error by its size, each margin at its least
    lines = [f"# {runs.stamp(COMMAND)}", "", "worst over the ten corners", table(overview(cases, results), "case"), ""]
    for case, (_, _, about) in cases.items():
        rows = [(corner, corner_row(figures)) for corner, figures in results[case].items()]
        lines += [f"{case}: {about}", table(rows), ""]
    RESULTS.write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    runs.run(main)
