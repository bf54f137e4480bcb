import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import optuna

from nipsizer import NipsizerError, optimise, spec
from nipsizer.generators import tia_space
from studies import common

NAME = "search_screen"
LIMITS = common.ROOT / "signoff/tia.limits.toml"
COUNT = 20
SEED = 20261222
WORKERS = 6


def simulate(item):
    number, data, folder = item
    return number, optimise.evaluate(data, spec.load(LIMITS), folder, stop_early=False)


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
    common.write_results(NAME, [rows], lines)


if __name__ == "__main__":
    common.run(NAME, main)
