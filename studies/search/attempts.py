import argparse
from pathlib import Path

from nipsizer import NipsizerError, files, optimise
from studies import common


def summary(path, study_name=None):
    """(commit, trials, feasible, first feasible trial, least area and its trial) of one stored study.

    The study is named after its journal unless given, and the commit is that of its first run.
    """
    import optuna
    from optuna.storages.journal import JournalFileBackend

    if not Path(path).is_file():
        raise NipsizerError(f"{path}: no such journal")
    study_name = study_name or Path(path).stem
    optuna.logging.set_verbosity(optuna.logging.ERROR)
    try:
        study = optuna.load_study(study_name=study_name,
                                  storage=optuna.storages.JournalStorage(JournalFileBackend(str(path))))
    except KeyError:
        raise NipsizerError(f"{path}: no study {study_name}") from None
    feasible = optimise.feasible_trials(study)
    least = optimise.best(study)
    runs = study.user_attrs.get("runs")
    commit = runs[0]["commit"] if runs else study.user_attrs.get("commit", "unrecorded")
    return {"commit": commit, "trials": len(study.trials),
            "feasible": len(feasible), "first": feasible[0].number if feasible else None,
            "least_um2": round(least.value, 1) if least else None, "least_trial": least.number if least else None}


def table(rows):
    lines = [f"{'journal':<40} {'commit':<16} {'trials':>6} {'feasible':>8} {'first':>6} {'least um2':>10} {'trial':>6}"]
    for path, row in rows:
        lines.append(f"{path:<40} {row['commit']:<16} {row['trials']:>6} {row['feasible']:>8} {str(row['first']):>6} "
                     f"{str(row['least_um2']):>10} {str(row['least_trial']):>6}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="trials, feasible points and least area of stored search studies")
    parser.add_argument("journals", nargs="+")
    parser.add_argument("-o", "--output", default="studies/search/attempts.txt")
    args = parser.parse_args(argv)
    rows = [(path, summary(path)) for path in args.journals]
    files.write_text(args.output, f"written by 'python -m studies.search.attempts {' '.join(args.journals)}'\n\n"
                     + table(rows))


if __name__ == "__main__":
    common.run("search", main)
