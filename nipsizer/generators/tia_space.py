import math
from dataclasses import dataclass
from pathlib import Path

from nipsizer import NipsizerError, design, gmid, hand, kit, mismatch, optimise, spec

NAME = "tia"

# devices that share one size: the matched pair, its load, and a mirror and its copy at equal current
GROUPS = {"m3": ("m3", "m4"), "m5": ("m5", "m6"), "m8": ("m8", "m9")}

# mirror copies, drawn as whole fingers of their reference's unit finger
COPIES = {"m1": "m8", "m7": "m10", "m12": "m10", "m13": "m10"}

# leaders of the common-centroid rows, which take even finger counts
CENTROIDS = ("m3", "m5")

# the rows of the pair, its load and the mirrors carry a track over their channel for every drain and for the
# tail, 0.5 um each, so their fingers are at least that wide; m2 carries its drain and source, and m15 and m16
# share one block of four tracks when their fingers are equal
TRACKED_FINGER_UM = {"m2": 1.0, "m3": 1.5, "m5": 1.0, "m8": 1.5, "m10": 1.5, "m15": 2.0, "m16": 2.0}

# built values of each option; the others are not in the generator yet
OPTIONS = {"amplifier": ("two_stage",), "bleed": ("on", "off"), "cascode": ("off",)}

# schematic bounds tighter than the limits by the shift that extraction and mismatch gave the hand-sized point
# in its sign-off run (rin 84.1 to 92.2 Ohm, phase margin 66.3 to 62.5 degrees)
ALLOWANCE = {"rin": 10.0, "phase_margin": 4.0}

# global ranges over the table grid
LENGTHS_UM = (0.13, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
GM_ID = (4.0, 28.0)
COUNTS = (1, 18)
VREF_V = (design.VREF_RANGE[0], design.VREF_RANGE[1], 0.01)
IBIAS_UA = (design.IBIAS_RANGE_UA[0], design.IBIAS_RANGE_UA[1], 0.25)
R_WIDTH_UM = (0.5, 2.0, 0.05)
R_SEGMENTS = (1, 16)
RZ_LENGTH_UM = (2.0, 17.0, 0.5)
RZ_SEGMENTS = (1, 4)
CC_SIDE_UM = (7.0, 16.0, 0.25)
# a resistor bar is drawn across the cell with a contact head of about 1 um at each end (a 20 um rz bar drew a
# 22.02 um cell), so no segment is longer than this
SEGMENT_MAX_UM = 17.0

# the widest ratio of hand to ngspice for each figure that the screen reads: studies/hand_prediction measured it on
# both design points at the five corners, and the review's 90 points around the signed-off one (RS-4) widened the
# phase margin's, which was 0.59 at worst, and the supply current's, which was 1.0107
SCREEN_BANDS = {"rin": 1.15, "phase_margin": 1.7, "supply_current": 1.02, "sat_margin": 1.03}

# widths follow from the tables at tt with every device at this drain-source voltage, where all are saturated
SIZING_CORNER = "tt"
SIZING_VDS = 0.3
FINGER_STEP_UM = kit.FINGER_STEP_UM

TYPES = {"m1": "nmos", "m2": "nmos", "m3": "pmos", "m4": "pmos", "m5": "nmos", "m6": "nmos", "m7": "pmos",
         "m8": "nmos", "m9": "nmos", "m10": "pmos", "m11": "nmos", "m12": "pmos", "m13": "pmos", "m15": "nmos",
         "m16": "nmos"}


@dataclass
class Group:
    """A searched size: its leader, its devices and the copies drawn from its unit finger."""
    leader: str
    members: tuple
    copies: tuple


def groups(options):
    """The searched groups of the transistors that the options need, references before their copies."""
    needed = design.Design.needed_for(options)
    found = []
    for name in needed:
        if name in COPIES or any(name in members and name != leader for leader, members in GROUPS.items()):
            continue
        members = GROUPS.get(name, (name,))
        copies = tuple(copy for copy, reference in COPIES.items() if reference == name and copy in needed)
        found.append(Group(name, members, copies))
    return found


def currents(options, ibias, counts):
    """Drain current in A of every group leader and copy, from ibias and the mirror finger counts."""
    found = {"m8": ibias, "m16": ibias, "m15": ibias, "m10": ibias}
    found["m1"] = ibias * counts["m1"] / counts["m8"]
    for copy in ("m7", "m12", "m13"):
        if copy in counts:
            found[copy] = ibias * counts[copy] / counts["m10"]
    found["m3"] = found["m5"] = found["m7"] / 2
    found["m11"] = found["m12"]
    found["m2"] = found["m1"]
    return found


def longest(options):
    """{leader: index of the longest length in LENGTHS_UM at which its row fits the cell with the least counts}."""
    least = {}
    for group in groups(options):
        count = 2 if group.leader in CENTROIDS else 1
        least.update({name: count for name in (*group.members, *group.copies)})
    shared = [optimise.Row(pair, separate=True) for pair in optimise.SHARED_ROWS]
    found = {}
    for group in groups(options):
        names = set(group.members) | set(group.copies)
        rows = [row for row in optimise.layout_rows(least, shared) if names & set(row.devices)]
        fits = [index for index, length in enumerate(LENGTHS_UM)
                if all(optimise.row_width(row, {name: (length if name in names else LENGTHS_UM[0], least[name])
                                                for name in row.devices if name in least}) <= optimise.WIDTH_ROOM_UM
                       for row in rows)]
        if not fits:
            raise NipsizerError(f"the row of {group.leader} does not fit the cell at any length")
        found[group.leader] = fits[-1]
    return found


def segment_range(resistance, kind, width):
    """The least and most segments of R in which each segment's length lies inside the resistor table."""
    lengths = resistance.axes["l_um"]
    total = design.R_NOMINAL_KOHM * 1e3
    longest_um = min(float(lengths[-1]), SEGMENT_MAX_UM)
    fits = [count for count in range(R_SEGMENTS[0], R_SEGMENTS[1] + 1)
            if resistance.resistance(kind, float(lengths[0]), width) <= total / count
            <= resistance.resistance(kind, longest_um, width)]
    if not fits:
        raise NipsizerError(f"{kind} {width:g} um wide cannot give R in {R_SEGMENTS[1]} segments or fewer")
    return fits[0], fits[-1]


def snap(value, step):
    return round(round(value / step) * step, 4)


class Space:
    """The TIA's search space in the designer's terms, with the tables that turn it into sizes."""

    def __init__(self, tables):
        """tables: the gm/ID and resistor tables of the sizing corner, as gmid.load gives them."""
        self.tables = tables
        self.resistance = tables["res"]

    def finger(self, device_type, length, gm_id, count, current, floor):
        """Finger width on the grid that carries the current at that gm/ID, at least floor and at most 10 um.

        The kit model does not scale with finger width, so the current that count fingers carry at the gm/ID is
        looked up at each trial width, and the width is found by bisection, because that current rises with it.
        """
        table = gmid.table_for(self.tables, device_type)

        def carried(finger):
            return count * finger * table.lookup("id_w", length, SIZING_VDS, finger, gm_id=gm_id)

        # near the top of its branch a gm/ID is reached only at some finger widths, so the bracket is narrowed to the
        # widths of the table's grid at which it is
        reached = []
        for width in sorted({kit.FINGER_MIN_UM, *map(float, table.axes["wf_um"]), kit.FINGER_MAX_UM}):
            try:
                carried(width)
            except NipsizerError:
                continue
            reached.append(width)
        if not reached:
            raise NipsizerError(f"gm/ID {gm_id:g} is reached at no finger width of a {device_type} {length:g} um long")
        low, high = reached[0], reached[-1]
        if carried(low) >= current:
            found = low
        elif carried(high) <= current:
            found = high
        else:
            while high - low > FINGER_STEP_UM / 20:
                middle = (low + high) / 2
                low, high = (middle, high) if carried(middle) < current else (low, middle)
            found = (low + high) / 2
        return min(max(snap(found, FINGER_STEP_UM), floor, kit.FINGER_MIN_UM), kit.FINGER_MAX_UM)

    def gm_id(self, device_type, length, finger, count, current):
        """The gm/ID at which a drawn device carries the current, the inverse of finger()."""
        table = gmid.table_for(self.tables, device_type)
        return table.lookup("gm_id", length, SIZING_VDS, finger, id_w=current / (count * finger))

    def propose(self, trial, resistance):
        """A design point from the trial's choices; R is held at its nominal value by the segment length."""
        data = {"cell": "tia", "kit": kit.KITS[0]}
        data["options"] = {name: trial.suggest_categorical(name, list(values)) for name, values in OPTIONS.items()}
        data["vref"] = round(trial.suggest_float("vref", *VREF_V[:2], step=VREF_V[2]), 4)
        data["ibias_ua"] = round(trial.suggest_float("ibias_ua", *IBIAS_UA[:2], step=IBIAS_UA[2]), 4)

        # lengths and counts first, so that the rows can be cut to the cell before any width is known
        chosen = groups(data["options"])
        reach = REACH
        sizes, gm_ids = {}, {}
        for group in chosen:
            step = 2 if group.leader in CENTROIDS else 1
            low = max(COUNTS[0], step)
            length = LENGTHS_UM[trial.suggest_int(f"{group.leader}_l", 0, reach[group.leader])]
            gm_ids[group.leader] = trial.suggest_float(f"{group.leader}_gm_id", *GM_ID)
            count = trial.suggest_int(f"{group.leader}_ng", low, COUNTS[1] - COUNTS[1] % step, step=step)
            size = optimise.Size(length, 0.0, count, step)
            for name in group.members:
                sizes[name] = size
            for copy in group.copies:
                sizes[copy] = optimise.Size(length, 0.0, trial.suggest_int(f"{copy}_ng", *COUNTS))
        # m15 and m16 are cut as if they shared a row, because their widths are not known yet
        shared = [optimise.Row(pair, separate=True) for pair in optimise.SHARED_ROWS]
        for row in optimise.layout_rows(sizes, shared):
            optimise.cut(row, sizes)

        # widths from the tables at the currents that the cut counts give
        counts = {name: size.count for name, size in sizes.items()}
        flowing = currents(data["options"], data["ibias_ua"] * 1e-6, counts)
        transistors = {}
        for group in chosen:
            size = sizes[group.leader]
            floor = TRACKED_FINGER_UM.get(group.leader, kit.FINGER_MIN_UM)
            finger = self.finger(TYPES[group.leader], size.length, gm_ids[group.leader], size.count,
                                 flowing[group.leader], floor)
            for name in (*group.members, *group.copies):
                count = sizes[name].count
                transistors[name] = {"type": TYPES[name], "w": round(finger * count, 4), "l": size.length,
                                     "ng": count}
        data["transistors"] = {name: transistors[name] for name in design.Design.needed_for(data["options"])}

        kind = trial.suggest_categorical("r_type", ["rppd", "rhigh"])
        width = round(trial.suggest_float("r_w", *R_WIDTH_UM[:2], step=R_WIDTH_UM[2]), 4)
        least, most = segment_range(resistance, kind, width)
        segments = least + round(trial.suggest_float("r_segments_share", 0.0, 1.0) * (most - least))
        length = optimise.segment_length(resistance, kind, width, design.R_NOMINAL_KOHM * 1e3 / segments)
        data["resistors"] = {"r": {"type": kind, "w": width, "l": length, "segments": segments}}
        data["resistors"]["rz"] = {"type": "rppd", "w": 0.5,
                                   "l": round(trial.suggest_float("rz_l", *RZ_LENGTH_UM[:2], step=RZ_LENGTH_UM[2]), 4),
                                   "segments": trial.suggest_int("rz_segments", *RZ_SEGMENTS)}
        side = round(trial.suggest_float("cc_side", *CC_SIDE_UM[:2], step=CC_SIDE_UM[2]), 4)
        data["capacitors"] = {"cc": {"type": "cmim", "w": side, "l": side}}
        return data

    def params(self, data):
        """The parameters that propose() turns back into the point, with the differences that drawing forces.

        A copy takes the count of its reference's unit finger nearest its own width, a common-centroid count is
        rounded up to even, and every length must be one of the space's. Returns (params, differences).
        """
        point = design.Design(data, "<point>")
        differences = []
        params = {name: point.options[name] for name in OPTIONS}
        params.update(vref=point.vref, ibias_ua=point.ibias_ua)
        counts = {}
        chosen = groups(point.options)
        for group in chosen:
            device = point.transistors[group.leader]
            count = device.ng + device.ng % 2 if group.leader in CENTROIDS else device.ng
            if count != device.ng:
                differences.append(f"{group.leader} takes {count} fingers for {device.ng}")
            counts.update({name: count for name in group.members})
            for copy in group.copies:
                own = point.transistors[copy]
                counts[copy] = max(1, round(own.w / device.finger))
                if own.l != device.l or abs(own.finger - device.finger) > 1e-6:
                    differences.append(f"{copy} becomes {counts[copy]} fingers of {group.leader}'s "
                                       f"{device.finger:g}/{device.l:g} um for {own.ng} of {own.finger:g}/{own.l:g} um")
        flowing = currents(point.options, point.ibias_ua * 1e-6, counts)
        for group in chosen:
            device = point.transistors[group.leader]
            if device.l not in LENGTHS_UM:
                raise NipsizerError(f"{point.source}: length {device.l:g} um of {group.leader} is not among the "
                                    "search's lengths")
            params[f"{group.leader}_l"] = LENGTHS_UM.index(device.l)
            params[f"{group.leader}_ng"] = counts[group.leader]
            params[f"{group.leader}_gm_id"] = self.gm_id(TYPES[group.leader], device.l, device.finger,
                                                         counts[group.leader], flowing[group.leader])
            for copy in group.copies:
                params[f"{copy}_ng"] = counts[copy]
        r = point.resistors["r"]
        least, most = segment_range(self.resistance, r.type, r.w)
        if not least <= r.segments <= most:
            raise NipsizerError(f"{point.source}: r of {r.segments} segments lies outside the {least} to {most} that "
                                f"{r.type} {r.w:g} um wide can give")
        share = (r.segments - least) / (most - least) if most > least else 0.0
        params.update(r_type=r.type, r_w=r.w, r_segments_share=share)
        rz = point.resistors["rz"]
        params.update(rz_l=rz.l, rz_segments=rz.segments)
        params["cc_side"] = point.capacitors["cc"].w
        return params, differences


# the least-area search pushes R narrow, and R's mismatch then decides the zt_match row
ZT_MATCH = next(row for row in spec.MISMATCH_ROWS if row["name"] == "zt_match")


def zt_with_mismatch(point, zt_error_pct):
    """The nominal Zt error with three standard deviations of R's mismatch, which zt_match holds within its max."""
    r = point.resistors["r"]
    return mismatch.zt_bound_pct(zt_error_pct, mismatch.resistor_sigma_pct(r.type, r.w, r.l, r.segments))


def screened_figure(bound, figures):
    """The predicted figure of one corner that a bound reads, or None where the model predicts none."""
    family = bound.name.split("@")[0]
    if family == "rin":
        return figures["rin_1m_ohm"]
    if family == "phase_margin":
        return figures[f"pm_{bound.params['rsrc']}_deg"]
    if family == "supply_current":
        return figures["idd_ua"]
    if family == "sat_margin":
        return figures["sat_margin_mv"]
    return None


def beyond_band(bound, value):
    """True when a predicted figure misses its bound even if the truth lies at the far edge of the model's band."""
    band = SCREEN_BANDS[bound.name.split("@")[0]]
    if not math.isfinite(value):
        return True
    best = [value * band, value / band]
    return all(bound.violation(candidate) > 0 for candidate in best)


class Block:
    """The TIA as the search sees it: its space, its bounds, its screen and its benches."""

    name = NAME

    def __init__(self, limits_path="signoff/tia.limits.toml", tables_folder="build/tables", known=()):
        self.limits_path = str(limits_path)
        self.tables_folder = str(tables_folder)
        self.known = tuple(str(path) for path in known)
        self._loaded = None

    def __getstate__(self):
        # the workers only simulate, so the tables stay in the main process
        return {**self.__dict__, "_loaded": None}

    def loaded(self):
        if self._loaded is None:
            limits = spec.load(self.limits_path)
            corners = {name: gmid.load(self.tables_folder, name, limits=limits) for name in limits.corners}
            # the sizing corner's tables serve the space and the screen alike
            sizing = corners[SIZING_CORNER]
            self._loaded = {"limits": limits, "space": Space(sizing), "corners": corners,
                            "resistance": sizing["res"]}
        return self._loaded

    def bounds(self):
        """The bounds of the limits file with the allowances, and Zt held with R's mismatch (zt_with_mismatch)."""
        found = optimise.bounds(spec.load(self.limits_path), ALLOWANCE)
        limit = ZT_MATCH["max"]
        return [optimise.Bound(bound.name, bound.bench, bound.figure, -math.inf, limit, limit, bound.params)
                if bound.name == "zt_error" else bound for bound in found]

    def constraint_names(self):
        return [bound.name for bound in self.bounds()]

    def description(self):
        def finite(value):
            return value if math.isfinite(value) else None

        bounds = [{"name": bound.name, "bench": bound.bench, "figure": bound.figure, "low": finite(bound.low),
                   "high": finite(bound.high), "scale": bound.scale, "params": bound.params}
                  for bound in self.bounds()]
        return {"block": NAME, "groups": GROUPS, "copies": COPIES, "centroids": CENTROIDS,
                "tracked_finger_um": TRACKED_FINGER_UM, "options": OPTIONS, "allowance": ALLOWANCE,
                "lengths_um": LENGTHS_UM, "gm_id": GM_ID, "counts": COUNTS, "vref_v": VREF_V, "ibias_ua": IBIAS_UA,
                "r_width_um": R_WIDTH_UM, "r_segments": R_SEGMENTS, "rz_length_um": RZ_LENGTH_UM,
                "rz_segments": RZ_SEGMENTS, "cc_side_um": CC_SIDE_UM, "sizing": [SIZING_CORNER, SIZING_VDS],
                "screen_bands": SCREEN_BANDS, "bounds": bounds, "reach": REACH,
                "rows": {"finger_extra_um": optimise.FINGER_EXTRA_UM, "ring_um": optimise.RING_UM,
                         "row_extra_um": optimise.ROW_EXTRA_UM, "device_gap_um": optimise.DEVICE_GAP_UM,
                         "room_um": optimise.WIDTH_ROOM_UM, "segment_max_um": SEGMENT_MAX_UM},
                "pelgrom_pct_um": mismatch.PELGROM_PCT_UM, "kit_models": kit.models_digest()}

    def propose(self, trial):
        loaded = self.loaded()
        return loaded["space"].propose(trial, loaded["resistance"])

    def known_points(self):
        import json

        space = self.loaded()["space"]
        return [space.params(json.loads(Path(path).read_text()))[0] for path in self.known]

    def predictions(self, data):
        """The hand prediction at every corner, or None where the model refuses the point at any of them."""
        loaded = self.loaded()
        point = design.Design(data, "<trial>")
        found = {}
        for name, corner in loaded["limits"].corners.items():
            try:
                found[name] = hand.Model(point, loaded["corners"][name], corner.vdd).predict(name).figures
            except NipsizerError:
                return None
        return found

    def screen(self, data):
        """{bound: predicted violation} of every bound the model predicts, when one lies past it by more than the
        model's band at some corner; None when the point must be simulated."""
        violations, beyond = self.screened(data)
        return violations if beyond else None

    def screened(self, data):
        """The predicted violation of every bound that the model predicts, and {bound: (corner, figure)} of those
        that lie past their bound by more than the model's band."""
        predicted = self.predictions(data)
        if predicted is None:
            return {}, {}
        violations, beyond = {}, {}
        for bound in self.bounds():
            values = {corner: screened_figure(bound, figures) for corner, figures in predicted.items()}
            if any(value is None for value in values.values()):
                continue
            corner, value, violation = optimise.worst(values, bound)
            violations[bound.name] = violation
            if beyond_band(bound, value):
                beyond[bound.name] = (corner, value)
        return violations, beyond

    def prepare(self):
        """Loads the tables before the study opens, so that a missing table refuses the run."""
        self.loaded()

    def evaluate(self, data, folder, stop_early=True, limits=None):
        """The point simulated at the corners of the limits file, or of the configuration given as limits."""
        limits = spec.load(self.limits_path if limits is None else limits) if not isinstance(limits, spec.Limits) \
            else limits
        return optimise.evaluate(data, limits, folder, stop_early=stop_early, constraints=self.bounds(),
                                 adjust={"zt_error": zt_with_mismatch})


# one length range for each group whatever the options, so that the sampler sees one distribution
REACH = {leader: min(longest(dict(OPTIONS, amplifier="two_stage", cascode="off", bleed=bleed)).get(leader, 99)
                     for bleed in OPTIONS["bleed"])
         for leader in sorted(set(TYPES) - set(COPIES) - {name for members in GROUPS.values() for name in members[1:]})}
