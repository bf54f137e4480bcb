import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nipsizer import NipsizerError, bench, design, netlist, ngspice, spec  # noqa: E402

HERE = ROOT / "studies/noise"
LIMITS = "signoff/tia.limits.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
POINTS = {
    "baseline": "studies/noise/baseline.json",
    "long_nmos": "studies/noise/long_nmos.json",
    "long_pmos": "studies/noise/long_pmos.json",
    "narrow_nmos": "studies/noise/narrow_nmos.json",
    "wide_pmos": "studies/noise/wide_pmos.json",
    "adopted": "designs/tia_hand.json",
}
BENCHES = ("op", "ac", "stb", "startup")
BAND_HZ = (1e3, 1e6)
SPOTS_HZ = (1e3, 1e5, 1e6)
FLICKER = ("flicker", "1/f", "1overf")
SOURCE_OHM = 100e3
GAMMA = 2 / 3
BOLTZMANN = 1.380649e-23

# the sum of the sources may differ from ngspice's own total by this share of the power
SUM_TOLERANCE = 0.01


def read_raw(text):
    """Names and values of an ngspice ASCII raw file."""
    lines = text.splitlines()
    head = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("No. Variables", "No. Points", "Flags"):
            head[key] = value.strip()
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise NipsizerError("not an ngspice ASCII raw file") from None
    if head.get("Flags") != "real":
        raise NipsizerError(f"raw file is {head.get('Flags')!r}, not real")

    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 3:
            raise NipsizerError(f"unreadable variable line {line!r}")
        names.append(fields[2])

    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if words:
            try:
                numbers.append(float(words[-1]))
            except ValueError:
                raise NipsizerError(f"unreadable value line {line!r}") from None
    if len(names) != count or len(numbers) != count * points:
        raise NipsizerError(f"raw file holds {len(numbers)} values, not {count} by {points}")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise NipsizerError("raw file holds a value that is not finite")
    return names, data


def device_of(name):
    """Device that a noise vector belongs to (m1, r, rsource)."""
    path = name.removeprefix("onoise_").split(".")
    inner = [part for part in path[1:] if part.startswith("x") and part != "xdut"]
    if not inner:
        return path[0]
    return re.sub(r"_\d+$", "", inner[-1][1:])


def sources(names):
    """(column, device, kind) of every single noise source; a device's own sum is left out."""
    noises = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    found = []
    for column, name in enumerate(names):
        if name not in noises or not any(name.startswith(other + "_") for other in noises):
            continue
        owner = next(other for other in noises if name.startswith(other + "_"))
        kind = "flicker" if any(word in name[len(owner) + 1:] for word in FLICKER) else "thermal"
        found.append((column, device_of(owner), kind))
    if not found:
        raise NipsizerError("no noise source in the raw file; was the noise run given points per summary?")
    return found


def breakdown(names, data):
    """Frequency, input-referred total and {device: {kind: spectrum}}, all in A2/Hz."""
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in names:
            raise NipsizerError(f"raw file has no {needed}")
    frequency = data[:, names.index("frequency")]
    inoise = data[:, names.index("inoise_spectrum")]
    onoise = data[:, names.index("onoise_spectrum")]
    if np.any(inoise <= 0):
        raise NipsizerError("input-referred spectrum is not positive")
    gain = onoise / inoise

    devices = {}
    for column, device, kind in sources(names):
        parts = devices.setdefault(device, {"flicker": np.zeros_like(frequency), "thermal": np.zeros_like(frequency)})
        parts[kind] = parts[kind] + (data[:, column] / gain) ** 2

    summed = sum(parts["flicker"] + parts["thermal"] for parts in devices.values())
    worst = np.max(np.abs(summed / inoise ** 2 - 1))
    if worst > SUM_TOLERANCE:
        raise NipsizerError(f"the sources add up to the total only within {worst:.1%}")
    return frequency, inoise ** 2, devices


def integrate(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Power of a density over low to high, taken as a power law between points, as ngspice does."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NipsizerError(f"spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if f2 <= low * (1 - 1e-9) or f1 >= high * (1 + 1e-9):
            continue
        if p1 <= 0 or p2 <= 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-6:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def spot(frequency, density, at):
    """Density at a frequency of the grid."""
    index = int(np.argmin(np.abs(np.log(np.asarray(frequency) / at))))
    if abs(frequency[index] / at - 1) > 1e-6:
        raise NipsizerError(f"{at:g} Hz is not a point of the noise run")
    return float(density[index])


def binding_rows(limits):
    """Rows that must hold at every sign-off corner and that a schematic bench or the layout gives."""
    return [row for row in limits.specs
            if not row.get("stretch") and "samples" not in row
            and row["figure"].split(".")[0] in BENCHES + ("tia",)]


def settings(row):
    """Every combination of a row's bench parameters."""
    given = row.get("at", {})
    names = sorted(given)
    choices = [value if isinstance(value, list) else [value] for value in (given[name] for name in names)]
    return [dict(zip(names, combination)) for combination in itertools.product(*choices)]


def judge(row, values):
    """Worst value of a row and whether every value meets it."""
    if not values:
        raise NipsizerError(f"row {row['name']} has no value")
    if any(not math.isfinite(value) for value in values):
        raise NipsizerError(f"row {row['name']} has a value that is not finite")
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise NipsizerError(f"row {row['name']} has no limit")

    def distance(value):
        gaps = []
        if low is not None:
            gaps.append(value - low)
        if high is not None:
            gaps.append(high - value)
        return min(gaps)

    worst = min(values, key=distance)
    return worst, distance(worst) >= 0


class Point:
    def __init__(self, name, path, folder):
        self.name = name
        self.path = path
        self.point = design.load(ROOT / path)
        self.folder = Path(folder, name)
        command = f"studies/noise/study.py ({name})"
        self.netlists = {"tia.spice": netlist.write(self.point, command),
                         "tia_bias.spice": netlist.write_bias(self.point, command)}

    def run(self, deck, corner, label, params=None, wanted=()):
        folder = self.folder / label / corner.name
        figures = bench.simulate(deck, corner, folder, "tia", self.netlists, params or {}, wanted)
        return folder, figures


def noise(point, limits):
    folder, figures = point.run(HERE / "breakdown.sp", limits.corners["tt"], "breakdown", wanted=["in_rms_na"])
    names, data = read_raw((folder / "spectra.raw").read_text())
    frequency, total, devices = breakdown(names, data)
    summed = math.sqrt(integrate(frequency, total)) * 1e9
    if abs(summed / figures["in_rms_na"] - 1) > SUM_TOLERANCE:
        raise NipsizerError(f"{point.name}: integrated {summed:.4g} nA against ngspice's {figures['in_rms_na']:.4g} nA")
    table = {}
    for device, parts in devices.items():
        row = {kind: math.sqrt(integrate(frequency, density)) * 1e9 for kind, density in parts.items()}
        row["total"] = math.sqrt(row["flicker"] ** 2 + row["thermal"] ** 2)
        row["spots"] = [(math.sqrt(spot(frequency, parts["flicker"], at)) * 1e12,
                         math.sqrt(spot(frequency, parts["thermal"], at)) * 1e12) for at in SPOTS_HZ]
        table[device] = row
    spots = [math.sqrt(spot(frequency, total, at)) * 1e12 for at in SPOTS_HZ]
    return {"in_rms_na": figures["in_rms_na"], "summed_na": summed, "devices": table, "spots": spots}


def saturation(folder):
    """Smallest VDS - VDsat and its device, from the op run's log."""
    done = subprocess.run([sys.executable, str(ROOT / "benches/sat_margin.py")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        raise NipsizerError(f"sat_margin.py failed on {folder}: {done.stderr.strip()}")
    margin = ngspice.figures(done.stdout, ["sat_margin_mv"])["sat_margin_mv"]
    return margin, done.stderr.split()[-1]


def corner_rows(point, limits, corner):
    """Figures of every binding row and the saturation margin at one corner."""
    values = {}
    for row in binding_rows(limits):
        bench_name, figure = row["figure"].split(".")
        if bench_name == "tia":
            continue
        for index, params in enumerate(settings(row)):
            label = f"{bench_name}_{index}" if len(settings(row)) > 1 else bench_name
            folder, figures = point.run(ROOT / "benches" / f"{bench_name}.sp", corner, label, params, [figure])
            values.setdefault(row["name"], []).append((figures[figure], params))
            if bench_name == "op":
                values["sat_margin"] = saturation(folder)
    _, devices = point.run(HERE / "devices.sp", corner, "devices",
                           wanted=["m1_gm_us", "m1_id_ua", "m1_margin_mv", "m13_gm_us", "m13_id_ua", "m13_margin_mv"])
    values["devices"] = devices
    return values


def width(point):
    """Cell width from the layout script, which refuses a point wider than 20 um."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise NipsizerError("klayout is not on PATH")
    output = point.folder / "layout" / "tia.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "ihp-sg13g2/libs.tech/klayout")), PYTHONPATH=str(ROOT))
    try:
        done = subprocess.run([klayout, "-zz", "-r", "nipsizer/layout/tia.py", "-rd", f"design={ROOT / point.path}",
                               "-rd", f"output={output}"], cwd=ROOT, env=environment, capture_output=True, text=True,
                              timeout=600)
    except subprocess.TimeoutExpired:
        raise NipsizerError(f"{point.name}: the layout script did not finish within 600 s") from None
    match = re.search(r"^tia: ([\d.]+) um by ([\d.]+) um", done.stdout, re.MULTILINE)
    if done.returncode == 0 and match:
        return float(match.group(1)), None

    # a refused width is a result of the point, any other failure stops the study
    refusal = re.search(r"the cell is [\d.]+ um wide, more than [\d.]+ um", done.stdout + done.stderr)
    if refusal is None:
        raise NipsizerError(f"{point.name}: the layout script failed ({done.returncode}): {done.stderr.strip()[-300:]}")
    return None, refusal.group(0)


def floor(devices, resistance_ohm, temperature_c=27.0):
    """Thermal floor of R, the source, m1 and m13 in nA over the band, with a textbook gamma."""
    kt4 = 4 * BOLTZMANN * (temperature_c + 273.15)
    band = BAND_HZ[1] - BAND_HZ[0]
    terms = {"r": kt4 / resistance_ohm, "rsource": kt4 / SOURCE_OHM,
             "m1": kt4 * GAMMA * devices["m1_gm_us"] * 1e-6, "m13": kt4 * GAMMA * devices["m13_gm_us"] * 1e-6}
    return {name: math.sqrt(density * band) * 1e9 for name, density in terms.items()}


def study(names, folder, workers):
    limits = spec.load(ROOT / LIMITS)
    points = [Point(name, POINTS[name], folder) if name in POINTS else Point(Path(name).stem, name, folder)
              for name in names]
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {point.name: {"noise": pool.submit(noise, point, limits),
                             "corners": {name: pool.submit(corner_rows, point, limits, limits.corners[name])
                                         for name in CORNERS}}
                for point in points}
        for point in points:
            job = jobs[point.name]
            results[point.name] = {"noise": job["noise"].result(),
                                   "corners": {name: future.result() for name, future in job["corners"].items()},
                                   "width": width(point)}
    return limits, points, results


def short(device):
    match = re.search(r"\.x(m\d+)\.", device)
    return match.group(1) if match else device


def verdicts(limits, result):
    """(label, limit, values by corner or None, worst, met) of every binding row of one point."""
    found = []
    for row in binding_rows(limits):
        limit = " to ".join(f"{row[key]:g}" for key in ("min", "max") if key in row)
        if row["figure"] == "tia.width_um":
            value, refusal = result["width"]
            met = value is not None and judge(row, [value])[1]
            found.append((row["name"], limit, None, value, met, refusal))
            continue
        combinations = settings(row)
        for index, params in enumerate(combinations):
            label = row["name"] + (f" {params['rsrc']}" if "rsrc" in params and len(combinations) > 1 else "")
            values = [result["corners"][name][row["name"]][index][0] for name in CORNERS]
            worst, met = judge(row, values)
            found.append((label, limit, values, worst, met, None))
    return found


def lowest_margin(result):
    margins = [(result["corners"][name]["sat_margin"][0], short(result["corners"][name]["sat_margin"][1]), name)
               for name in CORNERS]
    return min(margins)


def floor_choice(points, results, device):
    """Point whose device has the least gm at tt while it stays saturated at ss_hot and ff_hot."""
    usable = [point for point in points
              if all(results[point.name]["corners"][name]["devices"][f"{device}_margin_mv"] >= 0
                     for name in ("ss_hot", "ff_hot"))]
    if not usable:
        raise NipsizerError(f"no point keeps {device} saturated at ss_hot and ff_hot")
    return min(usable, key=lambda point: results[point.name]["corners"]["tt"]["devices"][f"{device}_gm_us"])


def report(limits, points, results, command):
    lines = [f"generated by '{command}' (studies/noise/study.py); do not edit", ""]

    lines += ["summary, noise at tt and binding rows at the five corners on the schematic", ""]
    lines.append(f"{'point':<14}{'noise nA':>10}{'rows met':>10}{'width um':>10}  least saturation margin")
    for point in points:
        result = results[point.name]
        met = all(item[4] for item in verdicts(limits, result))
        margin, device, corner = lowest_margin(result)
        shown = f"{result['width'][0]:.2f}" if result["width"][0] is not None else "refused"
        lines.append(f"{point.name:<14}{result['noise']['in_rms_na']:>10.3f}{'yes' if met else 'no':>10}{shown:>10}"
                     f"  {margin:.1f} mV ({device} at {corner})")
    lines.append("")

    for point in points:
        result = results[point.name]
        noise_result = result["noise"]
        lines += [f"point {point.name} ({point.path})", ""]
        lines += [f"noise at tt: {noise_result['in_rms_na']:.3f} nA from ngspice, {noise_result['summed_na']:.3f} nA "
                  f"from the sum of the sources",
                  "total density at 1 kHz, 100 kHz, 1 MHz: "
                  + ", ".join(f"{value:.3f}" for value in noise_result["spots"]) + " pA/rtHz", ""]
        lines.append(f"{'device':<10}{'total nA':>10}{'flicker nA':>12}{'thermal nA':>12}"
                     f"{'1k f/t pA/rtHz':>18}{'100k f/t pA/rtHz':>20}{'1M f/t pA/rtHz':>18}")
        ranked = sorted(noise_result["devices"].items(), key=lambda item: -item[1]["total"])
        for device, row in ranked:
            if row["total"] < 0.01:
                continue
            spots = "".join(f"{f'{flicker:.3f} / {thermal:.3f}':>{width}}"
                            for (flicker, thermal), width in zip(row["spots"], (18, 20, 18)))
            lines.append(f"{device:<10}{row['total']:>10.3f}{row['flicker']:>12.3f}{row['thermal']:>12.3f}{spots}")
        lines.append("")

        lines.append(f"{'row':<20}{'limit':>10}" + "".join(f"{name:>10}" for name in CORNERS) + f"{'worst':>10}  met")
        for label, limit, values, worst, met, refusal in verdicts(limits, result):
            shown = f"{worst:>10.4g}" if worst is not None else f"{'refused':>10}"
            cells = "".join(f"{value:>10.4g}" for value in values) if values else " " * 10 * len(CORNERS)
            lines.append(f"{label:<20}{limit:>10}{cells}{shown}  {'yes' if met else 'no'}")
            if refusal:
                lines.append(f"    {refusal}")
        margins = [result["corners"][name]["sat_margin"] for name in CORNERS]
        lines.append(f"{'saturation mV':<20}{'nominal':>10}" + "".join(f"{value:>10.1f}" for value, _ in margins)
                     + "  " + " ".join(short(device) for _, device in margins))
        lines.append("")

        lines.append(f"{'corner':<10}{'gm1 uS':>9}{'id1 uA':>9}{'gm/id1':>8}{'margin1 mV':>12}"
                     f"{'gm13 uS':>9}{'id13 uA':>9}{'gm/id13':>9}{'margin13 mV':>13}")
        for name in CORNERS:
            devices = result["corners"][name]["devices"]
            lines.append(f"{name:<10}{devices['m1_gm_us']:>9.1f}{devices['m1_id_ua']:>9.2f}"
                         f"{devices['m1_gm_us'] / devices['m1_id_ua']:>8.2f}{devices['m1_margin_mv']:>12.1f}"
                         f"{devices['m13_gm_us']:>9.1f}{devices['m13_id_ua']:>9.2f}"
                         f"{devices['m13_gm_us'] / devices['m13_id_ua']:>9.2f}{devices['m13_margin_mv']:>13.1f}")
        lines.append("")

    lines += ["thermal floor at tt, R and the source with m1 and m13 at the least gm that keeps them saturated "
              "at ss_hot and ff_hot among the points above; hand terms take gamma = 2/3", ""]
    lines.append(f"{'term':<10}{'point':<14}{'gm uS':>8}{'gm/id':>8}{'hand nA':>10}{'simulated nA':>14}{'gamma':>8}")
    reference = results[points[0].name]
    hand_floor = floor(reference["corners"]["tt"]["devices"], design.R_NOMINAL_KOHM * 1e3)
    total_hand, total_simulated = 0.0, 0.0
    for name in ("r", "rsource", "m1", "m13"):
        if name in ("m1", "m13"):
            chosen = floor_choice(points, results, name)
            devices = results[chosen.name]["corners"]["tt"]["devices"]
            hand = floor(devices, design.R_NOMINAL_KOHM * 1e3)[name]
            simulated = results[chosen.name]["noise"]["devices"][name]["thermal"]
            gm = devices[f"{name}_gm_us"]
            extra = f"{chosen.name:<14}{gm:>8.1f}{gm / devices[f'{name}_id_ua']:>8.2f}"
            gamma = f"{GAMMA * (simulated / hand) ** 2:>8.2f}"
        else:
            hand = hand_floor[name]
            simulated = reference["noise"]["devices"][name]["thermal"]
            extra, gamma = f"{points[0].name:<14}{'':>8}{'':>8}", ""
        total_hand += hand ** 2
        total_simulated += simulated ** 2
        lines.append(f"{name:<10}{extra}{hand:>10.3f}{simulated:>14.3f}{gamma}")
    lines.append(f"{'floor':<10}{'':<14}{'':>8}{'':>8}{math.sqrt(total_hand):>10.3f}{math.sqrt(total_simulated):>14.3f}")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise by device, thermal floor and the recorded attempts")
    parser.add_argument("--points", nargs="+", default=list(POINTS), help="names of the study or paths of other design points")
    parser.add_argument("--folder", default="build/studies/noise")
    parser.add_argument("--output", default="studies/noise/results.txt")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    command = "make study-noise"
    try:
        limits, points, results = study(args.points, ROOT / args.folder, args.jobs)
        text = report(limits, points, results, command)
    except NipsizerError as error:
        print(f"study-noise: {error}", file=sys.stderr)
        return 2
    Path(ROOT / args.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
