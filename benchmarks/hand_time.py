import argparse
import os
import statistics
import time
from pathlib import Path

from nipsizer import design, gmid, hand, spec

ROOT = Path(__file__).resolve().parents[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="time of the hand prediction of a design point at every corner")
    parser.add_argument("designs", nargs="*", default=["designs/tia.json", "designs/tia_hand.json"])
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--limits", default="signoff/tia.limits.toml")
    parser.add_argument("--repeats", type=int, default=20)
    args = parser.parse_args(argv)

    # one core, as each of the search's workers has
    os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})

    limits = spec.load(ROOT / args.limits)
    tables = {name: gmid.load(ROOT / args.tables, name, limits=limits) for name in limits.corners}
    print(f"corners: {', '.join(limits.corners)}; tables loaded before the clock starts")
    for path in args.designs:
        point = design.load(ROOT / path)
        times = []
        for _ in range(args.repeats):
            # each search trial brings new sizes, so no curves are kept from the last repeat
            for corner_tables in tables.values():
                for table in (corner_tables["nmos"], corner_tables["pmos"]):
                    table.forget_curves()
            start = time.perf_counter()
            for name, corner in limits.corners.items():
                hand.Model(point, tables[name], corner.vdd).predict(name)
            times.append(time.perf_counter() - start)
        print(f"{path}: {statistics.median(times) * 1e3:.1f} ms for {len(limits.corners)} corners, median of "
              f"{args.repeats} (least {min(times) * 1e3:.1f} ms)")


if __name__ == "__main__":
    main()
