import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build/benchmarks/search"

# the search as it stood at commit e22cf97 always enqueued the hand-sized point; the benchmark measures every
# search from scratch, so enqueue_trial is made a no-op in that run alone
OLD_RUN = """
import sys
import optuna
optuna.study.Study.enqueue_trial = lambda self, *args, **kwargs: None
from nipsizer import optimise
trials, seed, jobs, folder, study = int(sys.argv[1]), int(sys.argv[2]), int(sys.argv[3]), sys.argv[4], sys.argv[5]
optimise.search(trials=trials, seed=seed, jobs=jobs, study_name=study, folder=folder, kind="tpe",
                command=f"benchmarks/search_efficiency.py, old search, seed {seed}")
"""


def run_new(kind, seed, trials, jobs, batch, folder):
    from nipsizer import optimise
    from nipsizer.generators import tia_space

    block = tia_space.Block(ROOT / "signoff/tia.limits.toml", ROOT / "build/tables")
    command = f"benchmarks/search_efficiency.py, {kind} in the space of design terms, seed {seed}"
    study = optimise.search(block, trials, seed, jobs, batch, study_name=f"{kind}_{seed}", folder=folder, kind=kind,
                            command=command, enqueue=False)
    return study


def run_old(tree, seed, trials, jobs, folder):
    import optuna

    environment = dict(os.environ, PYTHONPATH=str(tree))
    done = subprocess.run([sys.executable, "-c", OLD_RUN, str(trials), str(seed), str(jobs), str(folder),
                           f"old_{seed}"], cwd=tree, env=environment, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        sys.exit(f"search_efficiency: the old search of seed {seed} exited with {done.returncode}")
    storage = optuna.storages.JournalStorage(optuna.storages.journal.JournalFileBackend(
        str(Path(folder, f"old_{seed}.journal"))))
    return optuna.load_study(study_name=f"old_{seed}", storage=storage)


def simulated(trial):
    """True when the trial ran ngspice: neither refused, screened nor stopped by the width estimate."""
    attributes = trial.user_attrs
    if attributes.get("refused") or attributes.get("screened"):
        return False
    figures = attributes.get("figures") or {}
    return any(corner != "estimate" for values in figures.values() for corner in values)


def feasible(trial):
    import optuna

    return (trial.state == optuna.trial.TrialState.COMPLETE and trial.user_attrs.get("feasible")
            and bool(trial.constraints) and all(value <= 0 for value in trial.constraints.values()))


def summary(study):
    """Trials to the first feasible point, as trials and as simulated trials, the feasible count and least area."""
    trials = sorted(study.trials, key=lambda trial: trial.number)
    first, first_simulated, count = None, None, 0
    for trial in trials:
        count += simulated(trial)
        if feasible(trial) and first is None:
            first, first_simulated = trial.number + 1, count
    found = [trial for trial in trials if feasible(trial)]
    least = min((trial.value for trial in found), default=None)
    return {"trials": len(trials), "simulated": count, "first": first, "first_simulated": first_simulated,
            "feasible": len(found), "least_area_um2": least}


def render(lines, commits):
    """A table of the runs' JSON lines, with the commit of each search."""
    header = ("search", "seed", "commit", "trials", "simulated", "first feasible", "simulated to it", "feasible",
              "least area (um2)", "seconds")
    rows = [header]
    for line in lines:
        def shown(value, form="{}"):
            return "none" if value is None else form.format(value)
        rows.append((line["search"], str(line["seed"]), commits[line["search"]], str(line["trials"]),
                     str(line["simulated"]), shown(line["first"]), shown(line["first_simulated"]),
                     str(line["feasible"]), shown(line["least_area_um2"], "{:.1f}"), str(line["seconds"])))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trials to the first feasible point of the least-area search")
    parser.add_argument("--searches", default="tpe,random,old")
    parser.add_argument("--seeds", default="1,2,3")
    parser.add_argument("--trials", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--batch", type=int, default=6)
    parser.add_argument("--old-tree", help="a worktree of commit e22cf97, for the old search")
    parser.add_argument("--output", help="also append each run's line here, as JSON")
    parser.add_argument("--render", nargs="+", metavar="JSONL", help="print the table of earlier runs' lines and stop")
    parser.add_argument("--commits", default="", help="search=commit pairs that the rendered table names")
    args = parser.parse_args(argv)

    if args.render:
        lines = [json.loads(text) for path in args.render for text in Path(path).read_text().splitlines() if text]
        commits = dict(pair.split("=", 1) for pair in args.commits.split(",") if pair)
        missing = sorted({line["search"] for line in lines} - set(commits))
        if missing:
            sys.exit(f"search_efficiency: --commits names no commit for {', '.join(missing)}")
        print(render(lines, commits))
        return

    for search in args.searches.split(","):
        for seed in (int(word) for word in args.seeds.split(",")):
            folder = FOLDER / f"{search}_{seed}"
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            start = time.monotonic()
            if search == "old":
                if not args.old_tree:
                    sys.exit("search_efficiency: the old search needs --old-tree")
                study = run_old(Path(args.old_tree).resolve(), seed, args.trials, args.jobs, folder)
            else:
                study = run_new(search, seed, args.trials, args.jobs, args.batch, folder)
            line = {"search": search, "seed": seed, **summary(study), "seconds": round(time.monotonic() - start)}
            print(json.dumps(line), flush=True)
            if args.output:
                with open(args.output, "a") as stream:
                    stream.write(json.dumps(line) + "\n")


if __name__ == "__main__":
    main()
