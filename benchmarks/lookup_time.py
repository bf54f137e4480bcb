import argparse
import math
import random
import time

from nipsizer import NipsizerError, gmid

QUANTITIES = ("vgs", "id_w", "gm_id", "gds_id", "cgg_w", "vdss")


def points(table, count, rng):
    """Lengths and finger widths between grid points, each with lookups at random VSB, VDS and VGS."""
    lengths, fingers = table.axes["l_um"], table.axes["wf_um"]
    vsb, vds = table.axes["vsb"], table.axes["vds"]
    found = []
    while len(found) < count:
        l = math.exp(rng.uniform(math.log(lengths[0]), math.log(lengths[-1])))
        wf = rng.uniform(fingers[0], fingers[-1])
        curves = table.curves(l, wf)
        calls = []
        for _ in range(50):
            point = dict(vds=rng.uniform(max(0.1, vds[0]), vds[-1]), vsb=rng.uniform(vsb[0], vsb[-1]))
            volts = rng.uniform(0.3, 1.0)
            try:
                bias = {name: curves.lookup(name, vgs=volts, **point) for name in ("gm_id", "id_w")}
                for name, value in bias.items():
                    curves.lookup("vgs", **point, **{name: value})
            except NipsizerError:
                continue
            calls.append({**point, **bias, "vgs": volts})
        found.append((l, wf, calls))
    return found


def timed(function, calls):
    start = time.perf_counter()
    for call in calls:
        function(call)
    return (time.perf_counter() - start) / len(calls) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description="mean time of one gm/ID table lookup")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", default="signoff/tia.limits.toml")
    parser.add_argument("--curves", type=int, default=20, help="lengths and finger widths per device")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    rng = random.Random(args.seed)
    tables = gmid.load(args.tables, args.corner, limits=args.limits)
    print(f"tables {args.tables} at {args.corner}")
    for device in ("nmos", "pmos"):
        table = tables[device]
        found = points(table, args.curves, rng)
        calls = [(table.curves(l, wf), quantity, bias) for l, wf, biases in found for bias in biases
                 for quantity in QUANTITIES]
        print(f"{device}: {len(calls)} lookups of each kind on {len(found)} lengths and finger widths")

        # the first pass makes the rows that the lookups need, so the second one shows the steady state
        for name in ("gm_id", "id_w", "vgs"):
            def look(call):
                curves, quantity, bias = call
                curves.lookup(quantity, bias["vds"], bias["vsb"], **{name: bias[name]})

            first = timed(look, calls)
            print(f"  curves.lookup by {name}: {timed(look, calls):.1f} us, {first:.1f} us on first use")

        def through_table(call):
            curves, quantity, bias = call
            table.lookup(quantity, curves.l, bias["vds"], curves.wf, vsb=bias["vsb"], gm_id=bias["gm_id"])

        print(f"  Table.lookup by gm_id: {timed(through_table, calls):.1f} us")

        # a new length and finger width costs the rows of four quantities at one VSB
        fresh = [gmid.Curves(table, curves.l, curves.wf) for curves in {call[0] for call in calls}]
        start = time.perf_counter()
        for curves in fresh:
            for quantity in ("id_w", "gm_id", "gds_id", "cgg_w"):
                curves.lookup(quantity, 0.55, 0.3, gm_id=12)
        print(f"  new length and finger width, four quantities: {(time.perf_counter() - start) / len(fresh) * 1e3:.2f} ms")


if __name__ == "__main__":
    main()
