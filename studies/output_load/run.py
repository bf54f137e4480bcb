import re
import subprocess

from nipsizer import NipsizerError
from studies import common

NAME = "output_load"
LOADS = ("0", "0.025p", "0.05p", "0.075p", "0.1p")
LIMIT_DEG = 60.0
SOURCES = ("1k", "100k", "10meg")
WHERE = re.compile(r"^(\S+) cin=\S+ cload=(\S+) rsrc=(\S+)$")


def main():
    folder = common.fresh_folder(NAME)
    out = folder / "run"
    command = ["signoff", "sim", common.CONFIG, "stb", "--samples", "0", "--at", "cload=" + ",".join(LOADS),
               "-j", str(common.WORKERS), "--out", str(out)]
    done = subprocess.run(command, cwd=common.ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    # signoff sim exits with 1 when a row is missed, which a light load is expected to do
    if done.returncode not in (0, 1):
        raise NipsizerError(f"signoff sim stb exited with {done.returncode}: {done.stdout.strip().splitlines()[-1:]}")

    margins = margins_by_load(common.read_values(out / "spec/values.csv"), list(common.corners()))
    table = [("cload", "least_pm_deg", "where")]
    least = []
    for load in LOADS:
        value, corner, source = margins[load]
        least.append(value)
        table.append((load, f"{value:.2f}", f"{corner} rsrc={source}"))
    loads_pf = [to_pf(load) for load in LOADS]
    below = [load for load, value in zip(LOADS, least) if value < LIMIT_DEG]
    lines = [f"loads with less than {LIMIT_DEG:g} deg: {', '.join(below) if below else 'none'}"]
    if below:
        lines.append(f"least phase margin reaches {LIMIT_DEG:g} deg at cload = {common.rising(loads_pf, least, LIMIT_DEG):.3f} pF")
    common.write_results(NAME, [table], lines)


def to_pf(text):
    scale = {"p": 1.0, "f": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e12


def margins_by_load(values, corners):
    """{load: (least phase margin, corner, source)} over every corner and source."""
    found = {}
    for row, where, value in values:
        if row != "phase_margin":
            continue
        match = WHERE.match(where)
        if not match:
            raise NipsizerError(f"cannot read the conditions '{where}' of a phase_margin value")
        corner, load, source = match.groups()
        found[(to_pf(load), corner, source)] = value
    least = {}
    for load in LOADS:
        points = [(corner, source) for corner in corners for source in SOURCES]
        missing = [point for point in points if (to_pf(load), *point) not in found]
        if missing:
            raise NipsizerError(f"no phase margin at cload={load}, {missing[0][0]} rsrc={missing[0][1]}")
        least[load] = min((found[(to_pf(load), corner, source)], corner, source) for corner, source in points)
    return least


if __name__ == "__main__":
    common.run(NAME, main)
