import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="wall time of nipsizer tables over every corner, once per job count")
    parser.add_argument("--jobs", default="1,default",
                        help="comma list of job counts, where default leaves the count to nipsizer (one per core)")
    parser.add_argument("--limits", default="signoff/tia.limits.toml")
    args = parser.parse_args(argv)

    print(f"cores: {os.cpu_count()}")
    for jobs in args.jobs.split(","):
        output = ROOT / "build/benchmarks/tables" / f"jobs_{jobs}"
        shutil.rmtree(output, ignore_errors=True)
        command = [sys.executable, "-m", "nipsizer", "tables", "--limits", args.limits, "-o", str(output)]
        if jobs != "default":
            command += ["--jobs", jobs]

        start = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                              stderr=subprocess.PIPE, text=True)
        seconds = time.monotonic() - start
        if done.returncode != 0:
            sys.exit(f"tables_time: --jobs {jobs} failed: {done.stderr.strip()}")
        decks = len(list((output / "run").iterdir()))
        tables = sorted(output.glob("*.npz"))
        size = sum(path.stat().st_size for path in tables)
        print(f"jobs {jobs}: {decks} decks in {seconds:.1f} s, {len(tables)} tables of {size / 1e6:.1f} MB")


if __name__ == "__main__":
    main()
