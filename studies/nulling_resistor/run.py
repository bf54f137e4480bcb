
from studies import common

NAME = "nulling_resistor"
SOURCES = ("1k", "100k", "10meg")


def main():
    folder = common.fresh_folder(NAME)
    here = common.ROOT / "studies" / NAME
    netlists = common.earlier_netlists(here / "design.json", here / "tia.spice", f"make study-{NAME}")
    corners = common.corners()

    jobs, keys = [], []
    for corner in corners.values():
        for source in SOURCES:
            jobs.append(("stb", corner, folder / corner.name / f"rsrc_{source}", netlists, {"rsrc": source}, ["pm_deg", "ugf_mhz"]))
            keys.append((corner.name, source))
    results = dict(zip(keys, common.nominal(jobs)))

    table = [("corner", "process", "vdd", "temp", "passives", *(f"pm_{source}_deg" for source in SOURCES), "least_pm_deg")]
    least = {}
    for corner in corners.values():
        margins = [results[(corner.name, source)]["pm_deg"] for source in SOURCES]
        least[corner.name] = min(margins)
        table.append((corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.res,
                      *(f"{margin:.1f}" for margin in margins), f"{least[corner.name]:.1f}"))

    worst = min(least, key=least.get)
    signoff_worst = min(common.SIGNOFF_CORNERS, key=least.get)
    common.write_results(NAME, [table], [
        f"least phase margin {least[worst]:.1f} deg at {worst}",
        f"least phase margin at the sign-off corners {least[signoff_worst]:.1f} deg at {signoff_worst}",
    ])


if __name__ == "__main__":
    common.run(NAME, main)
