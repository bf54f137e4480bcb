
from studies import common

NAME = "line_capacitance"
DESIGN = "designs/tia_hand.json"
LINES_PF = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6)
SOURCES = ("1k", "100k", "10meg")
LIMIT_DEG = 60


def main():
    folder = common.fresh_folder(NAME)
    netlists = common.point_netlists(common.ROOT / DESIGN, f"make study-{NAME}")
    corners = common.corners()

    jobs, keys = [], []
    for line in LINES_PF:
        for corner in corners.values():
            for source in SOURCES:
                run = folder / f"cin_{line:g}p" / corner.name / f"rsrc_{source}"
                jobs.append(("stb", corner, run, netlists, {"rsrc": source, "cin": f"{line:g}p"}, ["pm_deg"]))
                keys.append((line, corner.name, source))
    margins = {key: figures["pm_deg"] for key, figures in zip(keys, common.nominal(jobs))}

    table = [("cin_pf", "least_pm_deg", "where", "pm_ff_hot_10meg_deg")]
    least = []
    for line in LINES_PF:
        value, corner, source = min((margins[(line, corner, source)], corner, source)
                                    for corner in corners for source in SOURCES)
        least.append(value)
        table.append((f"{line:g}", f"{value:.1f}", f"{corner} rsrc={source}", f"{margins[(line, 'ff_hot', '10meg')]:.1f}"))

    edge = common.crossing(LINES_PF, least, LIMIT_DEG)
    edge_ff_hot = common.crossing(LINES_PF, [margins[(line, "ff_hot", "10meg")] for line in LINES_PF], LIMIT_DEG)
    common.write_results(NAME, [table], [
        f"least phase margin below {LIMIT_DEG} deg from cin = {edge:.2f} pF",
        f"ff_hot rsrc=10meg below {LIMIT_DEG} deg from cin = {edge_ff_hot:.2f} pF",
    ])


if __name__ == "__main__":
    common.run(NAME, main)
