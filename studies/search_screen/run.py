import collections
import json
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import optuna

from nipsizer import NipsizerError, layout, optimise, spec
from nipsizer.generators import tia_space
from studies import common

NAME = "search_screen"
LIMITS = common.ROOT / "signoff/tia.limits.toml"
COUNT = 20
SEED = 20261222
# proposals drawn by the layout script, from a sampler of their own
DRAWN = 24
DRAWN_SEED = 21
WORKERS = 6


def simulate(item):
    number, data, folder = item
    return number, optimise.evaluate(data, spec.load(LIMITS), folder, stop_early=False)


def draw(item):
    number, data, folder = item
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "point.json"
    path.write_text(json.dumps(data, indent=2) + "\n")
    done = layout.draw(path, folder / "cell.gds")
    errors = [line for line in done.stdout.splitlines() if line.startswith("ERROR")]
    if done.returncode == 0:
        return number, "drawn"
    reason = errors[-1] if errors else f"exit {done.returncode}"
    # the net of a trunk that found no room is kept, the rest of the message is the same for every net
    return number, re.sub(r"^ERROR: \w+: ", "", reason)


def drawn(block, folder):
    """{outcome: count} of the layout script on random proposals."""
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=DRAWN_SEED))
    work = []
    while len(work) < DRAWN:
        trial = study.ask()
        try:
            work.append((trial.number, block.propose(trial), folder / f"drawn_{trial.number:05d}"))
        except NipsizerError:
            pass
        study.tell(trial, 0.0)
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        return collections.Counter(reason for _, reason in pool.map(draw, work))


def main():
    folder = common.fresh_folder("search_screen")
    block = tia_space.Block(LIMITS, common.ROOT / "build/tables")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=SEED))

    # random proposals until COUNT of them are screened
    screened, asked, refused, simulated = [], 0, 0, 0
    while len(screened) < COUNT:
        trial = study.ask()
        asked += 1
        try:
            data = block.propose(trial)
        except NipsizerError:
            refused += 1
            study.tell(trial, state=optuna.trial.TrialState.PRUNED)
            continue
        violations, beyond = block.screened(data)
        study.tell(trial, 0.0)
        if beyond:
            screened.append((trial.number, data, beyond))
        else:
            simulated += 1

    # every screened point simulated in full
    work = [(number, data, folder / f"trial_{number:05d}") for number, data, _ in screened]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(simulate, work))

    rows = [("trial", "bound", "corner", "predicted", "simulated worst", "simulated at", "refusal")]
    wrong = 0
    for number, data, beyond in screened:
        result = results[number]
        confirmed = False
        for name, (corner, value) in beyond.items():
            bound = next(item for item in block.bounds() if item.name == name)
            figures = result.figures.get(name, {})
            at, worst, violation = optimise.worst(figures, bound) if figures else ("none", None, float("inf"))
            confirmed = confirmed or violation > 0
            text = "missing" if worst is None else f"{worst:.4g}"
            rows.append((str(number), name, corner, f"{value:.4g}", text, at, ""))
        rows[-1] = (*rows[-1][:6], "right" if confirmed else "wrong")
        wrong += not confirmed

    lines = [f"random proposals of seed {SEED}: {asked} asked, {refused} refused by the space, {simulated} left to "
             f"simulate, {len(screened)} screened", "",
             f"wrong refusals: {wrong} of {len(screened)}; a refusal is right when the simulation misses at least one "
             "of the bounds that the screen refused"]
    outcomes = drawn(block, folder)
    lines += ["", f"layout script on {DRAWN} random proposals of seed {DRAWN_SEED}, screened or not:",
              *(f"  {count:3d}  {reason}" for reason, count in outcomes.most_common())]
    common.write_results(NAME, [rows], lines)


if __name__ == "__main__":
    common.run(NAME, main)
