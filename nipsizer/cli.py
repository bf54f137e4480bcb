import argparse
import sys

from nipsizer import NipsizerError


class Parser(argparse.ArgumentParser):
    """Argument errors on one line, like every other refusal; the subcommands' parsers are of this class too."""

    def error(self, message):
        self.exit(2, f"nipsizer: {message} (see {self.prog} --help)\n")


def main(argv=None):
    parser = Parser(prog="nipsizer", description="size, lay out and sign off analog blocks on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the schematic netlist of a design point")
    netlist.add_argument("design")
    netlist.add_argument("-o", "--output", default="cells/tia.spice")
    netlist.add_argument("--bias", default="cells/tia_bias.spice")
    netlist.add_argument("--vgs", help="also write the gate-source bench here")
    netlist.add_argument("--command", dest="recorded", help="the command that the header lines record (default this command line)")

    layout = commands.add_parser("layout", help="draw the layout of a design point with KLayout")
    layout.add_argument("design")
    layout.add_argument("-o", "--output", default="build/gds/tia.gds")
    layout.add_argument("--limits", default="signoff/tia.limits.toml", help="the width row's limit is read from here")

    tile = commands.add_parser("tile", help="place two drawn cells at the row pitch, sharing vdd, vss and vref")
    tile.add_argument("cell", help="the drawn cell's layout")
    tile.add_argument("-o", "--output", default="build/gds/tia_tile2.gds")
    tile.add_argument("--limits", default="signoff/tia.limits.toml", help="the pitch is the width row's limit")

    rows = commands.add_parser("mismatch-rows", help="write the mismatch rows at the corners of a limits file")
    rows.add_argument("--limits", default="signoff/tia.limits.toml")
    rows.add_argument("-o", "--output", default="signoff/parts/tia_mismatch.toml")

    check = commands.add_parser("check", help="read a design point and report its area")
    check.add_argument("design")

    sim = commands.add_parser("sim", help="run one bench at one corner on the schematic netlist of a design point")
    sim.add_argument("bench", help="name of a deck in benches/, without .sp")
    sim.add_argument("--corner", required=True)
    sim.add_argument("--design", default="designs/tia.json")
    sim.add_argument("--limits", default="signoff/tia.limits.toml")
    sim.add_argument("--param", action="append", default=[], metavar="NAME=VALUE", help="a bench parameter, may be repeated")
    sim.add_argument("--folder", help="run folder (default build/sim/BENCH/CORNER)")

    vgs = commands.add_parser("vgs-check", help="compare gate-source voltages at tt between the schematic and the extracted netlist")
    vgs.add_argument("--config", default="signoff/tia.toml")
    vgs.add_argument("--design", default="designs/tia.json")
    vgs.add_argument("--folder", default="build/sim/vgs", help="parent of the schematic and extracted run folders")

    hand = commands.add_parser("hand", help="predict a design point with the thesis equations and set ngspice beside it")
    hand.add_argument("design")
    hand.add_argument("--tables", default="build/tables", help="folder of the gm/ID and resistor tables")
    hand.add_argument("--limits", default="signoff/tia.limits.toml")
    hand.add_argument("--corner", dest="corners", action="append", metavar="NAME",
                      help="a corner of the limits file, may be repeated (default tt)")
    hand.add_argument("--folder", default="build/sim/hand", help="parent of the run folders")
    hand.add_argument("-o", "--output", help="also write the table here")

    tables = commands.add_parser("tables", help="sweep the kit's transistors and resistors into gm/ID tables")
    tables.add_argument("--limits", default="signoff/tia.limits.toml", help="the corners are read from here")
    tables.add_argument("--corners", help="comma list of corners of the limits file (default every one)")
    tables.add_argument("--l", help="comma list of lengths in um")
    tables.add_argument("--wf", help="comma list of finger widths in um")
    tables.add_argument("--vsb", help="comma list of source-bulk reverse biases in V (default 0,0.2,0.4,0.6,0.8)")
    tables.add_argument("--vgs-step", type=float, default=0.01, help="VGS step in V (default 0.01)")
    tables.add_argument("--vds-step", type=float, default=0.05, help="VDS step in V (default 0.05)")
    tables.add_argument("--jobs", type=int, help="decks run at a time (default the number of cores)")
    tables.add_argument("-o", "--output", default="build/tables")
    tables.add_argument("--runs", help="parent of the run folders (default OUTPUT/run)")

    lookup = commands.add_parser("lookup", help="read one quantity of a transistor from the gm/ID tables")
    lookup.add_argument("device", help="nmos or pmos")
    lookup.add_argument("quantity", help="vgs or a stored array, such as gm_gds")
    lookup.add_argument("--corner", required=True)
    lookup.add_argument("--l", type=float, required=True, help="length in um")
    lookup.add_argument("--wf", type=float, required=True, help="finger width in um")
    lookup.add_argument("--vds", type=float, required=True, help="drain-source voltage in V, a magnitude for pmos")
    lookup.add_argument("--vsb", type=float, default=0.0, help="source-bulk reverse bias in V, a magnitude (default 0)")
    bias = lookup.add_mutually_exclusive_group(required=True)
    bias.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    bias.add_argument("--id-w", type=float, help="drain current per um of width in A/um")
    bias.add_argument("--vgs", type=float, help="gate-source voltage in V, a magnitude for pmos")
    lookup.add_argument("--tables", default="build/tables")
    lookup.add_argument("--limits", default="signoff/tia.limits.toml")

    size = commands.add_parser("size", help="search the least-area sizing that meets every binding row at every corner")
    size.add_argument("cell", choices=["tia"])
    size.add_argument("--trials", type=int, default=300,
                      help="trials added to the study (default 300); 0 picks the winner from the stored study")
    size.add_argument("--seed", type=int, default=7)
    size.add_argument("--jobs", type=int, default=1, help="worker processes (default 1)")
    size.add_argument("--batch", type=int, default=6,
                      help="trials proposed before any of them is told (default 6)")
    size.add_argument("--enqueue", action="append", default=[], metavar="DESIGN",
                      help="a design point mapped into the space and tried first in a new study, may be repeated")
    size.add_argument("--tables", default="build/tables", help="the gm/ID tables of every corner (make tables)")
    size.add_argument("--storage", help="an RDB URL instead of the journal file")
    size.add_argument("--study", help="name of the study (default tia and the digest of the search space)")
    size.add_argument("--sampler", choices=("tpe", "random"), default="tpe")
    size.add_argument("--hand", default="designs/tia_hand.json", help="the hand-sized point, reported beside the winner")
    size.add_argument("--limits", default="signoff/tia.limits.toml", help="the corners and rows of the search")
    size.add_argument("--config", default="signoff/tia.toml", help="the corners at which the finalists are run")
    size.add_argument("--folder", default="build/search", help="journal, tables and trial run folders")
    size.add_argument("-o", "--output", default="designs/tia.json")

    ring = commands.add_parser("guard-ring", help="check the guard rings of a layout")
    ring.add_argument("gds")
    ring.add_argument("--ring", dest="rings", action="append", required=True, metavar="KIND:NET:DEV1,DEV2,...",
                      help="a ring of kind ntap or ptap tied to NET around the named instances, may be repeated")

    antenna = commands.add_parser("antenna", help="run the kit's antenna deck on layouts")
    antenna.add_argument("gds", nargs="+")
    antenna.add_argument("--deck", help="the antenna deck (default the kit's)")
    antenna.add_argument("--folder", default="build/antenna", help="parent of the run folders")

    args = parser.parse_args(argv)

    def dispatch():
        if args.command == "netlist":
            from nipsizer import netlist as netlist_module
            command = f"nipsizer netlist {args.design} -o {args.output} --bias {args.bias}"
            if args.vgs:
                command += f" --vgs {args.vgs}"
            netlist_module.main(args.design, args.output, args.bias, args.recorded or command, args.vgs)
        elif args.command == "layout":
            from nipsizer import layout as layout_module
            layout_module.main(args.design, args.output, args.limits)
        elif args.command == "tile":
            from nipsizer import layout as layout_module
            layout_module.tile_main(args.cell, args.output, args.limits)
        elif args.command == "mismatch-rows":
            from nipsizer import files, spec
            command = f"nipsizer mismatch-rows --limits {args.limits} -o {args.output}"
            files.write_text(args.output, spec.mismatch_rows(spec.load(args.limits), command))
        elif args.command == "check":
            from nipsizer import design
            point = design.load(args.design)
            print(f"{point.cell}: gate area {point.gate_area_um2():.1f} um2, resistor area {point.resistor_area_um2():.1f} um2")
        elif args.command == "sim":
            for name, value in simulate(args).items():
                print(f"{args.bench}.{name} = {value:.6g}")
        elif args.command == "size":
            return size_cell(args)
        elif args.command == "hand":
            return hand_check(args)
        elif args.command == "guard-ring":
            return guard_rings(args)
        elif args.command == "antenna":
            return antennas(args)
        elif args.command == "vgs-check":
            from nipsizer import extracted
            extracted.check(args.config, args.design, args.folder)
        elif args.command == "tables":
            make_tables(args)
        elif args.command == "lookup":
            from nipsizer import gmid
            if args.device not in ("nmos", "pmos"):
                raise NipsizerError(f"device {args.device!r} is not nmos or pmos")
            tables = gmid.load(args.tables, args.corner, limits=args.limits)
            value = gmid.table_for(tables, args.device).lookup(args.quantity, args.l, args.vds, args.wf, vsb=args.vsb,
                                                               gm_id=args.gm_id, id_w=args.id_w, vgs=args.vgs)
            print(f"{args.device}.{args.quantity} = {value:.6g}")

    return guarded(dispatch)


def hand_check(args):
    from nipsizer import files, hand

    if args.output:
        files.check_target(args.output)
    corners = args.corners or ["tt"]
    command = (f"nipsizer hand {args.design} --tables {args.tables} --limits {args.limits} "
               + " ".join(f"--corner {name}" for name in corners))
    lines = [f"hand prediction of {args.design}, written by '{command}'"]
    outside = []
    for name in corners:
        prediction, found = hand.check(args.design, args.tables, args.limits, args.folder, name)
        lines += ["", f"at {name}", ""]
        if prediction.refusal:
            lines.append(f"no prediction: {prediction.refusal}")
        lines.append(hand.table(found))
        outside += [f"{row.name} at {name}" for row in found if not row.inside]
    lines += ["", "bound of DR-1 on the standing current through r, with out 0.1 V above in",
              *(f"{name:<16} {value * 1e6:12.4g} uA" for name, value in prediction.bounds.items())]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.output:
        files.write_text(args.output, text)
    if outside:
        total = len(found) * len(corners)
        print(f"nipsizer: {len(outside)} of {total} figures lie outside their band: {', '.join(outside)}",
              file=sys.stderr)
        return 1
    return 0


def guard_rings(args):
    from nipsizer.checks import guard_ring

    rings = [guard_ring.parse(text) for text in args.rings]
    results = guard_ring.check(args.gds, rings)
    failed = 0
    for ring, failures, summary in results:
        if failures:
            failed += 1
            for failure in failures:
                print(f"{ring}: {failure}")
        else:
            print(f"{ring}: pass, {summary}")
    if failed:
        print(f"nipsizer: {failed} of {len(results)} rings fail in {args.gds}", file=sys.stderr)
        return 1
    return 0


def antennas(args):
    from nipsizer.checks import antenna

    failed = 0
    for result in antenna.check(args.gds, args.folder, args.deck):
        for violation in result.violations:
            print(f"{result.layout}: {violation}")
        if result.violations:
            failed += 1
        else:
            print(f"{result.layout}: pass, {len(result.rules)} rules on {result.gates} gates")
    if failed:
        print(f"nipsizer: antenna violations in {failed} of {len(args.gds)} layouts", file=sys.stderr)
        return 1
    return 0


def size_cell(args):
    import json
    from pathlib import Path

    from nipsizer import design, files, optimise, spec
    from nipsizer.generators import tia_space

    command = (f"nipsizer size {args.cell} --trials {args.trials} --seed {args.seed} --jobs {args.jobs} "
               f"--batch {args.batch} " + (f"--study {args.study} " if args.study else "")
               + f"--sampler {args.sampler} --hand {args.hand} -o {args.output}"
               + "".join(f" --enqueue {path}" for path in args.enqueue))
    config = spec.load(args.config)
    files.check_target(args.output)
    hand = design.load(args.hand).data
    for path in args.enqueue:
        design.load(path)
    block = tia_space.Block(args.limits, args.tables, known=args.enqueue)
    study = optimise.search(block, args.trials, args.seed, args.jobs, args.batch, args.storage, args.study,
                            args.folder, args.sampler, command, enqueue=bool(args.enqueue))
    trial, refused = optimise.finalists(study, block, config, args.folder)
    for loser, missed in refused:
        print(f"trial {loser.number} ({loser.value:.1f} um2) misses {', '.join(missed)} at the corners of "
              f"{args.config}")
    if trial is None:
        least = min((trial for trial in study.trials if trial.constraints),
                    key=lambda trial: sum(max(value, 0) for value in trial.constraints.values()), default=None)
        detail = ""
        if least is not None:
            missed = ", ".join(name for name, value in least.constraints.items() if value > 0)
            detail = f"; trial {least.number} came closest and missed {missed}"
        print(f"nipsizer: no feasible trial in {len(study.trials)}{detail}", file=sys.stderr)
        return 1

    winner = optimise.winner_point(study, trial, command)
    text, _ = optimise.report(block, config, {"hand": hand, "winner": winner}, args.folder)
    print(text, end="")
    files.write_text(Path(args.folder, f"{study.study_name}_report.txt"), f"written by '{command}'\n\n" + text)
    files.write_text(args.output, json.dumps(winner, indent=2) + "\n")
    return 0


def guarded(action):
    """The exit status of action(): 0 when it returns nothing, 2 with one line when it refuses its input."""
    try:
        return action() or 0
    except NipsizerError as error:
        return refuse(error)
    except OSError as error:
        # one without a file name is not the user's input, so it keeps its traceback
        if error.filename is None:
            raise
        return refuse(NipsizerError(f"{error.filename}: {reason(error)}"))


def refuse(error):
    print(f"nipsizer: {error}", file=sys.stderr)
    return 2


def reason(error):
    text = error.strerror or str(error)
    return text[:1].lower() + text[1:]


def bench_params(limits, bench, given):
    """Parameters of the spec rows that read the bench, overridden by NAME=VALUE pairs."""
    from nipsizer import spec

    params = {}
    several = {}
    for row in limits.specs:
        if not row["figure"].startswith(f"{bench}."):
            continue
        for name, value in row.get("at", {}).items():
            if isinstance(value, list):
                several[name] = value
            else:
                params[name] = value
    for pair in given:
        name, equals, value = pair.partition("=")
        if not equals or not spec.parameter(name, value):
            raise NipsizerError(f"--param {pair}: expected NAME=VALUE, with one spice value without spaces or '='")
        params[name] = value
        several.pop(name, None)
    if several:
        name, values = next(iter(several.items()))
        raise NipsizerError(f"{bench}: {name} takes the values {', '.join(map(str, values))}; choose one with --param {name}=VALUE")
    return params


def make_tables(args):
    from nipsizer import gmid, kit

    command = f"nipsizer tables --limits {args.limits}"
    corners = None
    if args.corners is not None:
        corners = [name.strip() for name in args.corners.split(",")]
        command += f" --corners {args.corners}"
    lengths, fingers = gmid.LENGTHS_UM, gmid.FINGERS_UM
    if args.l is not None:
        lengths = gmid.values_list(args.l, "l", gmid.LENGTH_MIN_UM)
        command += f" --l {args.l}"
    if args.wf is not None:
        fingers = gmid.values_list(args.wf, "wf", kit.FINGER_MIN_UM, kit.FINGER_MAX_UM)
        command += f" --wf {args.wf}"
    vsb = gmid.VSB
    if args.vsb is not None:
        vsb = gmid.values_list(args.vsb, "vsb", 0, gmid.VSB_MAX, unit="V")
        command += f" --vsb {args.vsb}"
    if args.vgs_step != gmid.VGS_STEP:
        command += f" --vgs-step {args.vgs_step:g}"
    if args.vds_step != gmid.VDS_STEP:
        command += f" --vds-step {args.vds_step:g}"
    command += f" -o {args.output}"
    if args.runs is not None:
        command += f" --runs {args.runs}"
    if args.jobs is not None:
        command += f" --jobs {args.jobs}"
    for path in gmid.build(args.limits, corners, args.output, lengths, fingers, args.vgs_step, args.vds_step, args.jobs,
                           command, args.runs, vsb=vsb):
        print(path)


def simulate(args):
    from pathlib import Path

    from nipsizer import bench, design, netlist, spec

    limits = spec.load(args.limits)
    corner = spec.corner(limits, args.corner)
    wanted = limits.figures(args.bench)
    if not wanted:
        raise NipsizerError(f"{args.limits}: no spec row reads a figure of bench {args.bench}")
    params = bench_params(limits, args.bench, args.param)

    point = design.load(args.design)
    command = f"nipsizer sim {args.bench} --design {args.design}"
    netlists = {f"{point.cell}.spice": netlist.write(point, command),
                f"{point.cell}_bias.spice": netlist.write_bias(point, command)}
    folder = Path(args.folder or Path("build/sim", args.bench, args.corner))
    return bench.simulate(Path("benches", f"{args.bench}.sp"), corner, folder, point.cell, netlists, params, wanted)
