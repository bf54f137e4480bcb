import copy
import json
from dataclasses import replace

from nipsizer import NipsizerError, design
from studies import common

NAME = "supply_and_reference"
FIGURES = ["idd_ua", "out_v", "m8_ua", "m9_ua", "bleed_ua", "r_ua", "r_copy_ua", "m9_below_m8_mv"]
SUPPLIES = (1.08, 1.32)
SCALES = (1.0, 1.05, 1.1)
LIMIT_UA = 60


def points(here):
    """Netlists and reference current of each point, oldest first."""
    command = f"make study-{NAME}"
    before = json.loads((here / "before_cascode.json").read_text())
    cascode = json.loads((here / "cascode.json").read_text())

    # the cascode alone: m12 and cc as before it, so the second stage still carries 12 uA
    alone = copy.deepcopy(cascode)
    alone["transistors"]["m12"] = before["transistors"]["m12"]
    alone["capacitors"]["cc"] = before["capacitors"]["cc"]

    return {
        "before_cascode": (common.earlier_netlists(here / "before_cascode.json", here / "before_cascode.spice", command),
                           before["ibias_ua"]),
        "cascode_alone": (common.point_from(design.Design(alone, "cascode_alone"), command), alone["ibias_ua"]),
        "cascode": (common.point_netlists(here / "cascode.json", command), cascode["ibias_ua"]),
        "current": (common.point_netlists(common.ROOT / "designs/tia_hand.json", command),
                    design.load(common.ROOT / "designs/tia_hand.json").ibias_ua),
    }


def main():
    folder = common.fresh_folder(NAME)
    here = common.ROOT / "studies" / NAME
    deck = here / "branches.sp"
    corners = common.corners()
    chosen = points(here)

    jobs, keys = [], []
    for point, (netlists, ibias_ua) in chosen.items():
        for name in common.SIGNOFF_CORNERS:
            for scale in SCALES:
                params = {"ibias_a": f"{ibias_ua * scale:g}u"}
                jobs.append(("branches", corners[name], folder / point / f"{name}_ref_{scale:g}", netlists, params, FIGURES))
                keys.append((point, name, scale))
        for vdd in SUPPLIES:
            jobs.append(("branches", replace(corners["tt"], vdd=vdd), folder / point / f"tt_vdd_{vdd:g}", netlists, {}, FIGURES))
            keys.append((point, "tt", vdd))
    found = dict(zip(keys, common.nominal(jobs, deck)))
    for key, run in found.items():
        check_resistor(run, key)

    branches = [("point", "corner", "idd_ua", "m8_ua", "m9_ua", "m9_over_m8_pct", "bleed_ua", "r_ua", "m9_below_m8_mv")]
    for point in chosen:
        for name in common.SIGNOFF_CORNERS:
            run = found[(point, name, 1.0)]
            branches.append((point, name, f"{run['idd_ua']:.1f}", f"{run['m8_ua']:.2f}", f"{run['m9_ua']:.2f}",
                             f"{(run['m9_ua'] / run['m8_ua'] - 1) * 100:+.1f}", f"{run['bleed_ua']:.1f}", f"{run['r_ua']:.1f}",
                             f"{run['m9_below_m8_mv']:.0f}"))

    supply = [("point", "out_1.08_v", "out_1.32_v", "out_over_vdd", "idd_worst_ua", "at", "idd_ref_1.05_ua",
               "reference_room_pct")]
    for point in chosen:
        low, high = (found[(point, "tt", vdd)]["out_v"] for vdd in SUPPLIES)
        slope = (high - low) / (SUPPLIES[1] - SUPPLIES[0])
        worst = max(common.SIGNOFF_CORNERS, key=lambda name: found[(point, name, 1.0)]["idd_ua"])
        rooms = [reference_room(found, point, name) for name in common.SIGNOFF_CORNERS]
        supply.append((point, f"{low:.4f}", f"{high:.4f}", f"{slope:.3f}", f"{found[(point, worst, 1.0)]['idd_ua']:.1f}",
                       worst, f"{max(found[(point, name, 1.05)]['idd_ua'] for name in common.SIGNOFF_CORNERS):.1f}",
                       room_text(rooms)))

    common.write_results(NAME, [branches, supply], [
        "out_over_vdd: change of the output level over the change of vdd at tt, from op at 1.08 V and 1.32 V",
        f"reference_room_pct: extra reference current at which the supply current reaches {LIMIT_UA} uA at the first corner,",
        f"interpolated over reference scales {', '.join(f'{scale:g}' for scale in SCALES)}",
    ])


def check_resistor(run, where):
    """The current in R from the branch currents must match the copy of R across the same voltage."""
    if not abs(run["r_ua"] - run["r_copy_ua"]) <= 0.005 * abs(run["r_copy_ua"]):
        raise NipsizerError(f"{where}: R carries {run['r_ua']:.3f} uA from the branches but {run['r_copy_ua']:.3f} uA in its copy")


def reference_room(found, point, name):
    """Reference scale at which the supply current reaches the limit, 1 if it is already there, None past the sweep."""
    currents = [found[(point, name, scale)]["idd_ua"] for scale in SCALES]
    if currents[0] >= LIMIT_UA:
        return 1.0
    if max(currents) < LIMIT_UA:
        return None
    return common.rising(SCALES, currents, LIMIT_UA)


def room_text(rooms):
    reached = [room for room in rooms if room is not None]
    if not reached:
        return f"more than {(SCALES[-1] - 1) * 100:g}"
    return f"{(min(reached) - 1) * 100:.1f}"


if __name__ == "__main__":
    common.run(NAME, main)
