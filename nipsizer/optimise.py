import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from nipsizer import NipsizerError, bench, design, files, gmid, kit, netlist, spec

ROOT = Path(__file__).resolve().parents[1]
LIMITS = "signoff/tia.limits.toml"

# the finalists are run at every corner of the configuration, the crossings included
CONFIG = "signoff/tia.toml"
FINALISTS = 20
HAND = "designs/tia_hand.json"
WINNER = "designs/tia.json"
FOLDER = "build/search"
SEED = 7

# the project's own constraints of DR-3, at every corner
ZT_ERROR_PCT = 3.0
SAT_MARGIN_MV = 50.0


WIDTH_PATTERN = re.compile(r"(\d+(?:\.\d+)?) um (?:by|wide)")
TRUNKS_PATTERN = re.compile(r"no room for a trunk of .* \((\d+) of \d+ nets\)")
# the width row of the limits file, the channel pitch, and the room that one more trunk would take beside the rows
WIDTH_ROW_UM = 20.0
TRUNK_COLUMN_UM = 1.0


@dataclass
class Bound:
    """One constraint: a figure of one bench, its side and its bound, with the scale of a violation."""
    name: str
    bench: str
    figure: str
    low: float = -math.inf
    high: float = math.inf
    scale: float = 1.0
    params: dict = field(default_factory=dict)

    def violation(self, value):
        """Zero or less when met, scaled so that one unit is one scale past the bound; no figure is an endless miss."""
        if value is None or not math.isfinite(value):
            return math.inf
        return max(self.low - value, value - self.high) / self.scale


def bounds(limits, allowances=None):
    """Binding rows of the limits file as constraints, tightened by a block's allowances, and the constraints of
    DR-3."""
    allowances = allowances or {}
    found = []
    for row in limits.specs:
        if row.get("stretch") or "samples" in row:
            continue
        bench_name, figure = row["figure"].split(".", 1)
        low = row.get("min", -math.inf)
        high = row.get("max", math.inf)
        allowance = allowances.get(row["name"], 0.0)
        # the layout script draws only cells that tile at the pitch, which leave the n-well space free
        if row["name"] == "width":
            allowance = kit.NWELL_SPACE_UM
        low = low + allowance if math.isfinite(low) else low
        high = high - allowance if math.isfinite(high) else high
        scale = max(abs(value) for value in (low, high) if math.isfinite(value)) or 1.0
        at = row.get("at", {})
        several = {name: value for name, value in at.items() if isinstance(value, list)}
        single = {name: value for name, value in at.items() if not isinstance(value, list)}
        if len(several) > 1:
            raise NipsizerError(f"{limits.source}: row {row['name']} sweeps more than one condition")
        if several:
            (name, values), = several.items()
            for value in values:
                found.append(Bound(f"{row['name']}@{name}={value}", bench_name, figure, low, high, scale,
                                   {**single, name: value}))
        else:
            found.append(Bound(row["name"], bench_name, figure, low, high, scale, single))
    if not found:
        raise NipsizerError(f"{limits.source}: no binding row")
    # the constraints of DR-3 share the runs of the binding rows on their benches
    shared = {bound.bench: bound.params for bound in reversed(found)}
    limit = ZT_ERROR_PCT
    found.append(Bound("zt_error", "ac", "zt_error_pct", -limit, limit, ZT_ERROR_PCT, dict(shared.get("ac", {}))))
    found.append(Bound("sat_margin", "op", "sat_margin_mv", SAT_MARGIN_MV, math.inf, SAT_MARGIN_MV,
                       dict(shared.get("op", {}))))
    return found


def worst(values_by_corner, bound):
    """(corner, value, violation) of the corner that violates most; a missing figure violates."""
    if not values_by_corner:
        raise NipsizerError(f"no figure of {bound.name} at any corner")
    scored = [(bound.violation(value), corner, value) for corner, value in values_by_corner.items()]
    violation, corner, value = max(scored, key=lambda item: (item[0], item[1]))
    return corner, value, violation


# design point of a trial





@dataclass
class Size:
    length: float
    finger: float
    count: int
    step: int = 1





def segment_length(resistance, kind, width, target_ohm):
    """Length on the 10 nm grid that gives one segment its share of R at tt, from the resistor table."""
    lengths = resistance.axes["l_um"]
    low, high = float(lengths[0]), float(lengths[-1])
    at_low, at_high = resistance.resistance(kind, low, width), resistance.resistance(kind, high, width)
    if not at_low <= target_ohm <= at_high:
        raise NipsizerError(f"{kind} {width:g} um wide cannot give {target_ohm:.0f} Ohm between {low:g} and {high:g} um")
    for _ in range(60):
        middle = (low + high) / 2
        if resistance.resistance(kind, middle, width) < target_ohm:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 2)



# evaluation

def layout_width(point_path, folder):
    """Width in um that the layout script draws, or its refusal's width; None when it fails otherwise."""
    from nipsizer import layout

    done = layout.draw(point_path, Path(folder, "cell.gds"))
    match = WIDTH_PATTERN.search(done.stdout)
    if match and (done.returncode == 0 or "wide, more than" in done.stdout):
        return float(match.group(1))

    # a trunk that finds no room would need a column of its own beside the rows, so such a point counts as that
    # much wider than the cell, and the sampler can tell a point short of one trunk from one short of several
    trunks = TRUNKS_PATTERN.search(done.stdout)
    if done.returncode != 0 and trunks:
        return kit.tiled_width(WIDTH_ROW_UM) + int(trunks.group(1)) * TRUNK_COLUMN_UM
    return None


@dataclass
class Result:
    area: float
    figures: dict
    violations: dict
    complete: bool

    @property
    def feasible(self):
        return self.complete and all(value <= 0 for value in self.violations.values())


# the layout script runs after op, so that a point that cannot be drawn costs no ac or stb runs
ORDER = ("op", "tia", "ac", "stb", "startup")

# a finger on shared diffusion is about L + 0.7 um wide, a tap ring adds a 0.6 um gap and 0.6 um of tap on either
# side of its row, and the cell adds 0.44 um to its widest row
FINGER_EXTRA_UM = 0.7
RING_UM = 2.4
ROW_EXTRA_UM = 0.44
DEVICE_GAP_UM = 0.6
ESTIMATE_SLACK_UM = 0.5

# a sampled finger count is cut so that its row stays within the width row; the sampler keeps its own value
WIDTH_ROOM_UM = kit.tiled_width(WIDTH_ROW_UM) - ROW_EXTRA_UM


@dataclass(frozen=True)
class Row:
    """Transistors drawn in one row, as one block of shared diffusion or as blocks a gap apart."""
    devices: tuple
    dummies: int = 0
    ring: bool = False
    separate: bool = False


# rows of the matched layout; the pair's dummies are fingers of m3's size at the row's ends
ROWS = (Row(("m8", "m1", "m9"), ring=True), Row(("m10", "m7", "m13")), Row(("m12",)),
        Row(("m3", "m4"), dummies=2, ring=True), Row(("m5", "m6"), ring=True), Row(("m2",), ring=True))

# rows of two blocks, drawn only when both devices have one model and one finger width
SHARED_ROWS = (("m16", "m15"),)


def row_width(row, sizes):
    """Width in um of one row from {name: (length, count)}, leaving out devices that are not there."""
    present = [sizes[name] for name in row.devices if name in sizes]
    if not present:
        return 0.0
    width = sum(count * (length + FINGER_EXTRA_UM) for length, count in present)
    width += row.dummies * (present[0][0] + FINGER_EXTRA_UM)
    if row.separate:
        width += DEVICE_GAP_UM * (len(present) - 1)
    return width + (RING_UM if row.ring else 0.0)


def layout_rows(devices, shared=()):
    """The rows of ROWS that hold any of the devices, the shared rows, and one row for each device that none holds."""
    rows = [row for row in ROWS if any(name in devices for name in row.devices)] + list(shared)
    placed = {name for row in rows for name in row.devices}
    return rows + [Row((name,)) for name in devices if name not in placed]


def cut(row, sizes):
    """Cuts the finger counts of a row until it fits the cell or every count is at its least.

    The largest count goes first, and of two equal counts the later in the row, so a copy before its reference.
    Members of a group share one Size, which is cut once.
    """
    owners = []
    for name in row.devices:
        if name in sizes and all(sizes[name] is not owner for owner in owners):
            owners.append(sizes[name])
    while row_width(row, {name: (sizes[name].length, sizes[name].count) for name in row.devices
                          if name in sizes}) > WIDTH_ROOM_UM:
        movable = [size for size in owners if size.count > size.step]
        if not movable:
            return
        largest = max(reversed(movable), key=lambda size: size.count)
        largest.count -= largest.step


def estimated_width(point):
    """Width of the widest transistor row as the layout script draws it, each device at its own size."""
    devices = point.transistors
    sizes = {name: (device.l, device.ng) for name, device in devices.items()}
    shared = [Row(pair, separate=True) for pair in SHARED_ROWS
              if all(name in devices for name in pair) and len({devices[name].type for name in pair}) == 1
              and len({round(devices[name].finger, 4) for name in pair}) == 1]
    return max(row_width(row, sizes) for row in layout_rows(devices, shared)) + ROW_EXTRA_UM


def runs(constraints):
    """{(bench, conditions): bounds} with one entry per bench run, in the order of ORDER."""
    found = {}
    for bound in constraints:
        if bound.bench not in ORDER:
            raise NipsizerError(f"the search cannot run bench {bound.bench} of row {bound.name}")
        found.setdefault((bound.bench, tuple(sorted(bound.params.items()))), []).append(bound)
    return dict(sorted(found.items(), key=lambda item: ORDER.index(item[0][0])))


def evaluate(data, limits, folder, stop_early=True, keep=False, constraints=None, adjust=None):
    """Figures and violations of a design point at every corner, bench by bench, cheapest first.

    constraints replaces the bounds of the limits file, and adjust maps a bound's name to a function of the point
    and a simulated figure that gives the figure the bound judges.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    point = design.Design(data, "<trial>")
    netlists = {f"{point.cell}.spice": netlist.write(point, "nipsizer size"),
                f"{point.cell}_bias.spice": netlist.write_bias(point, "nipsizer size")}
    constraints = bounds(limits) if constraints is None else constraints
    adjust = adjust or {}
    figures, violations = {}, {}

    # a row of fingers that cannot fit is refused before any run
    estimate = estimated_width(point)
    for bound in constraints:
        if bound.bench == "tia" and bound.violation(estimate - ESTIMATE_SLACK_UM) > 0:
            figures[bound.name] = {"estimate": estimate}
            violations[bound.name] = bound.violation(estimate)
    if stop_early and violations:
        shutil.rmtree(folder, ignore_errors=True)
        return Result(point.area_um2(), figures,
                      {bound.name: violations.get(bound.name, math.inf) for bound in constraints}, False)

    try:
        for bench_name in ORDER:
            for (name, conditions), members in runs(constraints).items():
                if name != bench_name:
                    continue
                if name == "tia":
                    point_path = folder / "point.json"
                    files.write_text(point_path, json.dumps(data, indent=2) + "\n")
                    width = layout_width(point_path, folder)
                    for bound in members:
                        figures[bound.name] = {"layout": width}
                    continue
                for corner_name, corner in limits.corners.items():
                    label = "_".join([corner_name, name, *(str(value) for _, value in conditions)])
                    values = _run(name, dict(conditions), corner, folder / label, point, netlists,
                                  [bound.figure for bound in members])
                    for bound in members:
                        value = values.get(bound.figure)
                        if bound.name in adjust and value is not None:
                            value = adjust[bound.name](point, value)
                        figures.setdefault(bound.name, {})[corner_name] = value
            for bound in constraints:
                if bound.bench == bench_name:
                    violations[bound.name] = worst(figures[bound.name], bound)[2]
            if stop_early and any(value > 0 for value in violations.values()):
                break
    finally:
        if not keep:
            shutil.rmtree(folder, ignore_errors=True)
    complete = all(bound.name in violations for bound in constraints)
    for bound in constraints:
        violations.setdefault(bound.name, math.inf)
    return Result(point.area_um2(), figures, violations, complete)


def _run(bench_name, params, corner, folder, point, netlists, wanted):
    """Figures of one bench run; a failed run or an unread figure gives an empty result, which violates."""
    try:
        if bench_name == "op":
            values = bench.simulate(ROOT / "benches/op.sp", corner, folder, point.cell, netlists, params, ["idd_ua"])
            found = bench.sat_margins()((folder / "run.log").read_text(errors="replace"))
            if not found or not all(math.isfinite(margin) for margin, _ in found):
                return {}
            values["sat_margin_mv"] = min(margin for margin, _ in found) * 1e3
            return values
        return bench.simulate(ROOT / f"benches/{bench_name}.sp", corner, folder, point.cell, netlists, params,
                              [figure for figure in wanted])
    except (NipsizerError, ValueError, OSError):
        return {}



# study

def squash(violation):
    """A violation mapped into (0, 1), a bound not reached to 1, and a bound met left as it is."""
    if violation == math.inf:
        return 1.0
    return violation / (1 + violation) if violation > 0 else violation


def journal_path(folder, study):
    return Path(folder, f"{study}.journal")


def storage_for(storage, folder, study):
    """An RDB URL as given, or the journal file of the study under the folder."""
    import optuna
    from optuna.storages.journal import JournalFileBackend

    if storage:
        return storage
    path = journal_path(folder, study)
    path.parent.mkdir(parents=True, exist_ok=True)
    return optuna.storages.JournalStorage(JournalFileBackend(str(path)))


def check_journal(path):
    """Refuses a journal that optuna could not replay whole; a missing one passes.

    optuna skips a last line without its newline and then appends its next record onto it, which spoils the
    journal for good, so a cut line is refused before optuna opens the file.
    """
    try:
        lines = Path(path).read_bytes().split(b"\n")
    except FileNotFoundError:
        return
    for number, line in enumerate(lines[:-1], start=1):
        try:
            record = json.loads(line)
        except ValueError:
            record = None
        if not isinstance(record, dict) or "op_code" not in record:
            raise NipsizerError(f"{path}: line {number} is not a record of an optuna journal")
    if lines[-1]:
        raise NipsizerError(f"{path}: line {len(lines)} is cut short, as a killed run leaves it")


# optuna breaks a journal's lock after 30 s by force, with a warning every 10 s before
LOCK_GRACE_S = 30.0


def release_stale_lock(path):
    """Removes the journal's lock once it is LOCK_GRACE_S old, with one line.

    A younger lock is waited for, because a live run holds it only while it appends.
    """
    lock = Path(f"{path}.lock")
    while True:
        try:
            age = time.time() - os.lstat(lock).st_mtime
        except FileNotFoundError:
            return
        if age >= LOCK_GRACE_S:
            try:
                os.unlink(lock)
            except FileNotFoundError:
                return
            print(f"nipsizer: {lock}: removed the lock that a run left {age:.0f} s ago", file=sys.stderr)
            return
        time.sleep(min(1.0, LOCK_GRACE_S - age))


def space_digest(block):
    """First 12 hex digits of the sha256 of the block's description."""
    text = json.dumps(block.description(), sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def default_study(block):
    return f"{block.name}-{space_digest(block)}"


def check_space(study, where, digest):
    """Refuses a study whose trials were drawn from another search space, or from one it did not record."""
    stored = study.user_attrs.get("digest")
    if stored is None:
        raise NipsizerError(f"{where}: study {study.study_name} records no search space, so its trials cannot be "
                            f"taken for search space {digest}")
    if stored != digest:
        raise NipsizerError(f"{where}: study {study.study_name} holds trials of search space {stored}, not of "
                            f"this search's {digest}")


def stored_study(storage, folder, study_name, digest):
    """The stored study that --trials 0 picks from, read without writing to its storage."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    where = storage
    if not storage:
        where = journal_path(folder, study_name)
        if not where.is_file():
            raise NipsizerError(f"{where}: no such journal; --trials 0 picks from a stored study")
        check_journal(where)
    storage = storage_for(storage, folder, study_name)
    if study_name not in optuna.get_all_study_names(storage):
        raise NipsizerError(f"{where}: holds no study {study_name}")
    study = optuna.load_study(study_name=study_name, storage=storage)
    check_space(study, where, digest)
    if not study.trials:
        raise NipsizerError(f"{where}: study {study_name} holds no trials")
    return study


def existing_study(storage, folder, study_name):
    """The stored study of that name, read without writing to its storage, or None."""
    import optuna

    if not storage and not journal_path(folder, study_name).is_file():
        return None
    storage = storage_for(storage, folder, study_name)
    if study_name not in optuna.get_all_study_names(storage):
        return None
    return optuna.load_study(study_name=study_name, storage=storage)


def sampler(seed, kind="tpe"):
    import optuna

    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    return optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=True)


SAMPLERS = {"tpe": "optuna TPE", "random": "optuna random sampling"}


def search(block, trials, seed, jobs, batch, storage=None, study_name=None, folder=FOLDER, kind="tpe", command=None,
           enqueue=True):
    """Adds trials to the block's study in fixed batches of proposals, evaluated on jobs workers, and returns it.

    The block is any object with these members:

    - name, a short name such as "tia".
    - description(), a dict of its space, groups, options, bounds and allowances that json can write. Its digest
      (space_digest) is stored in the study, and the default study name is the block's name and the digest
      joined by a hyphen (default_study).
    - propose(trial), the design point of a trial from its trial.suggest_* calls, run in the main process. A
      NipsizerError refuses the point, and the trial is pruned with every constraint at 1.0 and the reason in user
      attr "refused".
    - screen(data), None or {constraint name: violation} of the misses it predicts, run in the main process. A
      screened point is not evaluated. It is pruned with every constraint at 1.0 (not reached), plus the squashed
      violation of each predicted miss, so that it ranks behind every evaluated point, and with the dict in user
      attr "screened". An empty dict screens nothing.
    - evaluate(data, folder), the Result of a design point, run in a worker process with folder as its run folder.
      The block is pickled with every call.
    - constraint_names(), the names of the constraints in a fixed order.
    - known_points(), parameter dicts that are enqueued first when enqueue is set and the study has no trials.
    - prepare(), which may be left out. It readies what propose needs, such as tables, after the journal has been
      checked and before the study is opened. A NipsizerError from it refuses the run.

    Each batch of `batch` trials is asked and proposed one after another in the main process, so that TPE's constant
    liar sees the earlier trials of the batch as running. The trials are told in their order once all of the batch's
    evaluations are back, so a seed, batch size and trial count give the same trials on any number of workers.
    With no new trials the stored study is returned as it is, and nothing is written to its storage.
    """
    import optuna
    from concurrent.futures import ProcessPoolExecutor

    if trials < 0 or jobs < 1 or batch < 1:
        raise NipsizerError(f"--trials {trials} must be 0 or more, and --jobs {jobs} and --batch {batch} 1 or more")
    digest = space_digest(block)
    study_name = study_name or default_study(block)
    folder = Path(folder)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if trials == 0:
        return stored_study(storage, folder, study_name, digest)

    # checks that write nothing
    where = storage or journal_path(folder, study_name)
    if not storage:
        check_journal(where)
    stored = existing_study(storage, folder, study_name)
    if stored is not None:
        check_space(stored, where, digest)
    known = block.known_points() if enqueue else []
    if not storage:
        release_stale_lock(where)
    if hasattr(block, "prepare"):
        block.prepare()

    # a later run on a study would draw the random start-up points of the first run again, so its seed is offset
    # by the number of trials already there
    start = len(stored.trials) if stored is not None else 0
    study = optuna.create_study(study_name=study_name, storage=storage_for(storage, folder, study_name),
                                sampler=sampler(seed + start, kind), direction="minimize", load_if_exists=True)
    if stored is None:
        study.set_user_attr("digest", digest)
    runs = study.user_attrs.get("runs", [])
    study.set_user_attr("runs", [*runs, {
        "seed": seed, "sampler": kind, "trials": trials, "batch": batch, "jobs": jobs, "start": start,
        "command": command or f"optimise.search({block.name}, {trials}, {seed}, {jobs}, {batch})",
        "commit": commit()}])
    if start == 0:
        for params in known[:trials]:
            study.enqueue_trial(params)

    names = block.constraint_names()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for first in range(0, trials, batch):
            run_batch(study, block, pool, min(batch, trials - first), names, folder / "trials", len(runs))
    return study


def run_batch(study, block, pool, count, names, folder, run):
    """Asks, proposes and screens count trials, evaluates the others on the pool and tells all in trial order.

    An error other than a refusal fails every trial of the batch that is not told yet and is raised again.
    """
    from concurrent.futures import Future

    import optuna

    pruned = optuna.trial.TrialState.PRUNED
    asked = []
    try:
        for _ in range(count):
            trial = study.ask()
            trial.set_user_attr("run", run)
            try:
                data = block.propose(trial)
            except NipsizerError as error:
                asked.append((trial, None, str(error)))
                continue
            misses = block.screen(data)
            if misses:
                asked.append((trial, data, dict(misses)))
            else:
                asked.append((trial, data, pool.submit(block.evaluate, data, folder / f"trial_{trial.number:05d}")))

        # a violation is squashed below one unit and a bound that was not reached counts as one unit,
        # so that a trial ranks by how far through the benches it got before by how far it missed
        for trial, data, outcome in asked:
            if isinstance(outcome, Future):
                try:
                    outcome = outcome.result()
                except NipsizerError as error:
                    outcome = str(error)
            if isinstance(outcome, Result):
                for name in names:
                    trial.set_constraint(name, squash(outcome.violations[name]))
                trial.set_user_attr("figures", outcome.figures)
                trial.set_user_attr("design", data)
                trial.set_user_attr("feasible", outcome.feasible)
                study.tell(trial, outcome.area)
            elif isinstance(outcome, str):
                for name in names:
                    trial.set_constraint(name, 1.0)
                trial.set_user_attr("refused", outcome)
                study.tell(trial, state=pruned)
            else:
                # a screened trial reached no bench, so it ranks behind every simulated one, and among the
                # screened by what the model predicted it misses
                for name in names:
                    trial.set_constraint(name, 1.0 + max(squash(outcome.get(name, 0.0)), 0.0))
                trial.set_user_attr("screened", outcome)
                trial.set_user_attr("design", data)
                study.tell(trial, state=pruned)
    except BaseException:
        for trial, _, outcome in asked:
            if isinstance(outcome, Future):
                outcome.cancel()
            study.tell(trial, state=optuna.trial.TrialState.FAIL, skip_if_finished=True)
        raise


def feasible_trials(study):
    """The completed trials that met every bound, in the order they were made."""
    import optuna

    return sorted((trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE
                   and trial.user_attrs.get("feasible") and trial.constraints
                   and all(value <= 0 for value in trial.constraints.values())), key=lambda trial: trial.number)


def best(study):
    """The feasible trial of least area; ties go to the earlier trial."""
    return min(feasible_trials(study), key=lambda trial: (trial.value, trial.number), default=None)


def finalists(study, block, config, folder, count=FINALISTS):
    """The least-area feasible trial that also meets every bound of the block at the corners of the configuration.

    Returns the trial, or None, and the trials turned down with the bounds they missed.
    """
    feasible = sorted(feasible_trials(study), key=lambda trial: (trial.value, trial.number))
    refused = []
    for trial in feasible[:count]:
        result = block.evaluate(trial.user_attrs["design"], Path(folder, "finalists", f"trial_{trial.number:05d}"),
                                limits=config)
        if result.feasible:
            return trial, refused
        refused.append((trial, [name for name, value in result.violations.items() if value > 0]))
    return None, refused


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise NipsizerError("the commit of the search cannot be read from git")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return done.stdout.strip() + ("+changes" if dirty else "")


def winner_point(study, trial, command):
    """The winning design point, with the run that made it, its seed, command and commit, and the picking command."""
    runs = study.user_attrs.get("runs", [])
    index = trial.user_attrs.get("run")
    made = "an unrecorded run"
    run = {}
    if isinstance(index, int) and 0 <= index < len(runs):
        run = runs[index]
        workers = f"{run['jobs']} worker" + ("s" if run["jobs"] != 1 else "")
        made = (f"run {index + 1} of {len(runs)}, {run['trials']} trials from trial {run['start']} of "
                f"{SAMPLERS.get(run['sampler'], run['sampler'])} with seed {run['seed']} in batches of {run['batch']} "
                f"on {workers}")
    data = dict(trial.user_attrs["design"])
    data["made_by"] = (f"trial {trial.number} of study {study.study_name} ({len(study.trials)} trials), made by "
                       f"{made}, run by '{run.get('command', 'unrecorded')}' from commit {run.get('commit', 'unrecorded')} "
                       f"and picked by '{command}'. It has the least gate and resistor area that met every binding "
                       f"row and the constraints of DR-3 at the five corners of the limits file and then at the "
                       f"crossings, on the schematic netlist, with the allowances of the search")
    return data


def report(block, config, points, folder):
    """Area and, for every constraint of the block, the worst corner and figure of each named point, fully
    evaluated at the corners of the configuration."""
    results = {name: block.evaluate(data, Path(folder, "report", name), stop_early=False, limits=config)
               for name, data in points.items()}
    names = list(points)
    lines = [f"{'':<24}" + "".join(f"{name:>30}" for name in names)]
    lines.append(f"{'area (um2)':<24}" + "".join(f"{results[name].area:>30.1f}" for name in names))
    for bound in block.bounds():
        cells = []
        for name in names:
            corner, value, violation = worst(results[name].figures.get(bound.name, {}), bound)
            mark = "" if violation <= 0 else " !"
            text = "missing" if value is None else f"{value:.4g}"
            cells.append(f"{text} at {corner}{mark}")
        lines.append(f"{bound.name:<24}" + "".join(f"{cell:>30}" for cell in cells))
    lines.append("")
    lines.append("! marks a figure past its bound; bounds are the limits tightened by the allowances of the search")
    return "\n".join(lines) + "\n", results
