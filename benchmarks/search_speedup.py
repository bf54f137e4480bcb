import argparse
import os
import shutil
import time
from pathlib import Path

from nipsizer import optimise
from nipsizer.generators import tia_space

ROOT = Path(__file__).resolve().parents[1]


def first_feasible(study):
    """Number of trials up to and including the first feasible one, or None."""
    found = optimise.feasible_trials(study)
    return found[0].number + 1 if found else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="wall time of the search over worker counts, and trials to the "
                                                 "first feasible point for TPE and random sampling")
    parser.add_argument("--trials", type=int, default=40, help="trials of each speedup run")
    parser.add_argument("--jobs", default="1,2,4")
    parser.add_argument("--budget", type=int, default=0, help="trials of each sampler run (0 leaves them out)")
    parser.add_argument("--samplers", default="tpe,random", help="samplers of the budget runs")
    parser.add_argument("--budget-jobs", type=int, default=4, help="workers of each sampler run")
    parser.add_argument("--seed", type=int, default=optimise.SEED)
    parser.add_argument("--batch", type=int, default=6, help="trials proposed before any of them is told")
    args = parser.parse_args(argv)

    folder = ROOT / "build/benchmarks/speedup"
    shutil.rmtree(folder, ignore_errors=True)
    block = tia_space.Block(ROOT / optimise.LIMITS, ROOT / "build/tables")
    print(f"cores: {os.cpu_count()}")
    times = {}
    for jobs in [int(value) for value in args.jobs.split(",")]:
        start = time.monotonic()
        optimise.search(block, args.trials, args.seed, jobs, args.batch, folder=folder / f"jobs_{jobs}")
        times[jobs] = time.monotonic() - start
        print(f"jobs {jobs}: {args.trials} trials in {times[jobs]:.1f} s, "
              f"speedup {times[min(times)] / times[jobs]:.2f} over {min(times)} job(s)")

    if args.budget:
        for kind in args.samplers.split(","):
            study = optimise.search(block, args.budget, args.seed, args.budget_jobs, args.batch, folder=folder / kind,
                                    kind=kind)
            found = first_feasible(study)
            text = f"after {found} trials" if found else f"none in {args.budget} trials"
            print(f"{kind}: first feasible point {text}")


if __name__ == "__main__":
    main()
