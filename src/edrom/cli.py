import argparse
import os
import sys
import time
from pathlib import Path

from . import config as configuration


class StageError(Exception):
    pass


def cell_list(config, names):
    if not names:
        return list(config.sample)
    if names == ["all"]:
        return list(config.cells)
    full = [name if name in config.cells else f"{config.kit.library}__{name}" for name in names]
    return config.check_cells(full)


def order_folder(order):
    return "fmax" if order is None else str(order)


def extract(config, args):
    from .extract import extract_cell

    for cell in cell_list(config, args.cells):
        summary = extract_cell(config, cell, args.build)
        print(f"{cell}: {summary['nodes']} nodes, {summary['resistors']} R, {summary['capacitors']} C, "
              f"{summary['zero_caps']} zero C dropped, Magic {summary['extract_seconds']:.2f} s, "
              f"Netgen {summary['lvs_seconds']:.2f} s")


def reduce(config, args):
    from .kitlib import fmax
    from .synth import reduce_file

    a = configuration.check_a(args.a if args.a is not None else config.a)
    corner = config.corner(args.corner)
    for cell in cell_list(config, args.cells):
        source = args.build / "extracted" / f"{cell}.spice"
        folder = args.build / "reduced" / order_folder(args.order)
        f_max = None
        if args.order is None:
            f_max = args.fmax if args.fmax is not None else fmax(corner.liberty, cell)
        start = time.perf_counter()
        report = reduce_file(source, folder / f"{cell}.spice", folder / f"{cell}.json",
                             a=a, f_max=f_max, order=args.order)
        seconds = time.perf_counter() - start
        before, after = report["totals"]["before"], report["totals"]["after"]
        negative = report["totals"]["negative"]
        print(f"{cell}: order {report['cell_order']}, {before['nodes']}/{before['resistors']}/"
              f"{before['capacitors']} -> {after['nodes']}/{after['resistors']}/{after['capacitors']} "
              f"nodes/R/C, {negative['resistors']}/{negative['capacitors']} negative R/C, "
              f"grew {' '.join(report['grew']) or 'none'}, {seconds:.2f} s")


def characterise(config, args):
    from .characterise import characterise as run

    refused = []
    for cell in cell_list(config, args.cells):
        if cell in config.left_out(args.corner):
            print(f"{cell}: left out at {args.corner}, not characterised")
            continue
        netlist = args.build / "reduced" / order_folder(args.order) / f"{cell}.spice"
        if not netlist.is_file():
            raise StageError(f"{netlist}: no reduced netlist, run edrom reduce first")
        result = run(config, args.corner, cell, netlist, args.build, workers=args.workers)
        print(f"{cell}: {result['transients']} transients, {result['seconds']:.1f} s")
        for miss in result.get("misses", []):
            slew, load = miss["point"]
            print(f"  {miss['arc']} {miss['table']} at slew {slew:g}, load {load:g}: "
                  f"{miss['error'] * 1e12:+.2f} ps, {miss['ratio']:.2f} of the bound ({miss['check']})")
        if result["over_bound"]:
            refused.append(result["over_bound"])
    if refused:
        raise StageError("no Liberty is written for a cell whose tables miss by more than the bound; "
                         "leave it out in config/cells.toml with its error: " + " | ".join(refused))


def write(config, args):
    from .liberty import write_library

    left = config.left_out(args.corner)
    cells = [cell for cell in cell_list(config, args.cells) if cell not in left]
    out = args.build / "lib" / args.corner / f"edrom_{args.corner}.lib"
    write_library(config, args.corner, cells, args.build, out)
    for cell, entry in left.items():
        print(f"{cell}: left out ({entry.error}, {entry.run})")
    print(f"{out}: {len(cells)} cells")


def median(config, args):
    from .pending import kit_median

    for cell, value in kit_median(args.report, args.corner).items():
        print(f"{cell} {args.corner} kit median {value:.2f}%")


def pending(config, args):
    from .pending import check

    text, errors = check(args.file)
    print(text, end="")
    for error in errors:
        print(error, file=sys.stderr)
    if errors:
        raise StageError(f"{args.file}: {len(errors)} rows stand under an accuracy check")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edrom")
    parser.add_argument("--config", type=Path, default=configuration.DEFAULT)
    parser.add_argument("--build", type=Path, default=Path("build"))
    stages = parser.add_subparsers(dest="stage", required=True)

    def stage(name, function, corner=True):
        sub = stages.add_parser(name)
        sub.add_argument("--cells", nargs="*", default=[])
        if corner:
            sub.add_argument("--corner", default="tt")
        sub.set_defaults(function=function)
        return sub

    stage("extract", extract, corner=False)
    sub = stage("reduce", reduce)
    sub.add_argument("--order", type=int)
    sub.add_argument("--a", type=float)
    sub.add_argument("--fmax", type=float)
    sub = stage("characterise", characterise)
    sub.add_argument("--order", type=int)
    sub.add_argument("--workers", type=int, default=os.cpu_count())
    stage("write", write)
    sub = stage("median", median)
    sub.add_argument("--report", type=Path, default=Path("build/signoff/edrom"))
    sub = stages.add_parser("pending")
    sub.add_argument("file", type=Path, nargs="?", default=Path("signoff/pending"))
    sub.set_defaults(function=pending)

    args = parser.parse_args(argv)
    try:
        config = configuration.load(args.config)
        args.function(config, args)
    except Exception as error:
        # every stage raises its own error class, and anything else is a crash to show in full
        if not type(error).__module__.startswith("edrom."):
            raise
        print(f"edrom {args.stage}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
