import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

from . import config as configuration


class StageError(Exception):
    pass


def cell_list(config, names, corner="tt"):
    if not names:
        return list(config.sample)
    if names == ["all"]:
        return list(config.cells)
    if names == ["sample"]:
        return list(config.sample)
    if names == ["written"]:
        decisions = {cell: config.decision(cell, corner) for cell in config.cells}
        return [cell for cell, decision in decisions.items() if decision and decision.written]
    if names == ["covered"]:
        from .release import covered

        taken, reasons = covered(config, corner)
        for cell, reason in reasons.items():
            print(f"{cell}: not covered by the method yet ({reason})")
        return taken
    full = [name if name in config.cells else f"{config.kit.library}__{name}" for name in names]
    return config.check_cells(full)


def order_folder(order):
    return "fmax" if order is None else str(order)


def extract(config, args):
    from .extract import extract_cell

    for cell in cell_list(config, args.cells):
        summary = extract_cell(config, cell, args.build, args.variant, args.tolerance, args.placement)
        print(f"{cell}: {summary['nodes']} nodes, {summary['resistors']} R, {summary['capacitors']} C, "
              f"{summary['zero_caps']} zero C dropped, Magic {summary['extract_seconds']:.2f} s, "
              f"Netgen {summary['lvs_seconds']:.2f} s")


def reduce(config, args):
    from .kitlib import fmax
    from .synth import reduce_file

    a = configuration.check_a(args.a if args.a is not None else config.a)
    corner = config.corner(args.corner)
    for cell in cell_list(config, args.cells, args.corner):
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
    from .characterise import count

    cells = cell_list(config, args.cells, args.corner)
    netlists = {}
    for cell in cells:
        if cell in config.left_out(args.corner):
            print(f"{cell}: left out at {args.corner}, not characterised")
            continue
        netlists[cell] = args.build / "reduced" / order_folder(args.order) / f"{cell}.spice"
        if not netlists[cell].is_file():
            raise StageError(f"{netlists[cell]}: no reduced netlist, run edrom reduce first")

    # the sample has one limit on its sum, checked before any cell runs
    if cells == list(config.sample):
        total = sum(count(config, args.corner, cell, path) for cell, path in netlists.items())
        limit = config.sample_limit("characterise")
        if total > limit:
            raise StageError(f"the sample counts {total} transients for characterise, over its limit of {limit}")

    refused = []
    for cell, netlist in netlists.items():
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


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--", "src", "config"], capture_output=True,
                                 text=True)
    except OSError:
        return "outside a git checkout"
    if commit.returncode != 0:
        return "outside a git checkout"
    return f"commit {commit.stdout.strip()}" + ("+changes" if changes.stdout.strip() else "")


def compare(config, args):
    from . import release
    from .compare import compare as run
    from .compare import AC_BOUND, PARTS, count, report, write_csv
    from .kitlib import fmax

    a = configuration.check_a(config.a)
    corner = config.corner(args.corner)
    folder = order_folder(args.order)
    cells = cell_list(config, args.cells, args.corner)
    if cells == list(config.sample) and "arcs" in args.only:
        total = sum(count(config, args.corner, cell) for cell in cells)
        limit = config.sample_limit("compare")
        if total > limit:
            raise StageError(f"the sample counts {total} transients for compare, over its limit of {limit}")
    failed = []
    for cell in cells:
        full = args.build / "extracted" / f"{cell}.spice"
        reduced = args.build / "reduced" / folder / f"{cell}.spice"
        for path in (full, reduced):
            if not path.is_file():
                raise StageError(f"{path}: no netlist, run edrom extract and edrom reduce first")
        result = run(config, args.corner, cell, full, reduced, args.build, fmax(corner.liberty, cell), a,
                     workers=args.workers, parts=args.only, centre=args.centre)
        out = args.build / "compare" / args.corner / ("" if args.order is None else folder)
        write_csv(result, out / f"{cell}.csv")
        release.write_record(out / f"{cell}.json", {
            "cell": cell, "corner": args.corner, "order": args.order, "full": release.digest(full),
            "reduced": release.digest(reduced), "parts": sorted(args.only), "centre": args.centre,
            "misses": len(result.misses),
            "transients": result.transients})
        command = " ".join(["edrom compare", "--cells", cell, "--corner", args.corner]
                           + ([] if args.order is None else ["--order", str(args.order)])
                           + ([] if set(args.only) == set(PARTS) else ["--only", *args.only])
                           + (["--centre"] if args.centre else []))
        name = f"{cell}.md" if args.corner == "tt" else f"{cell}.{args.corner}.md"
        page = Path("reports") / name if args.order is None and set(args.only) == set(PARTS) \
            and not args.centre \
            else out / f"{cell}.md"
        page.parent.mkdir(parents=True, exist_ok=True)
        page.write_text(report(result, f"`{command}` at {revision()} on {time.strftime('%Y-%m-%d', time.gmtime())}, "
                                       f"{result.transients} transients run and {result.cached} decks from the cache"))
        shares = [entry["worst"]["ratio"] for entry in result.arcs.values() if entry["worst"]]
        shares += [entry["worst"] / AC_BOUND for entry in result.ac.values()]
        worst = max(shares, default=0.0)
        print(f"{cell}: {len(result.misses)} items out of bound (worst {worst:.3g} of its bound), "
              f"{result.transients} transients, {result.cached} cached decks, {result.seconds:.1f} s, report {page}")
        failed += [f"{cell}: {miss.text}" for miss in result.misses]
    if failed:
        raise StageError("reduced against full is out of bound: " + "; ".join(failed))


def write(config, args):
    from . import release
    from .liberty import write_library

    left = config.left_out(args.corner)
    asked = cell_list(config, args.cells, args.corner)
    cells = [cell for cell in asked if cell not in left]
    out = args.build / "lib" / args.corner / f"edrom_{args.corner}.lib"
    if args.release:
        release.check(config, args.corner, cells, args.build)
        out = args.build / "lib" / args.corner / "release" / f"edrom_{args.corner}.lib"
    write_library(config, args.corner, cells, args.build, out)
    for cell in asked:
        if cell in left:
            print(f"{cell}: left out ({left[cell].error}, {left[cell].run})")
    print(f"{out}: {len(cells)} cells")


def map_design(config, args):
    from . import pending
    from .mapping import MapError
    from .mapping import map_design as run

    liberty = args.liberty or args.build / "lib" / args.corner / f"edrom_{args.corner}.lib"
    folder = args.build / "map" / args.corner / args.top
    key = f"brief:mapping:{args.top}"
    listed = args.pending and any(row[1] == key for row in pending.rows(args.pending))
    try:
        counts = run(liberty, args.design, args.top, folder)
    except MapError as error:
        if not listed:
            raise
        print(f"{args.top}: mapping fails, a listed miss ({key} in {args.pending}): {error}")
        return
    if listed:
        raise StageError(f"{args.top}: mapping passes, so the row {key} must leave {args.pending}")
    used = ", ".join(f"{cell} {number}" for cell, number in sorted(counts.items()))
    print(f"{args.top}: mapped onto {liberty} alone, {sum(counts.values())} cells ({used}), "
          f"proved equal to {args.design}, paths timed by OpenSTA with no message; {folder}")


def timed_paths(config, args):
    from . import paths, sdf

    liberty = args.liberty or args.build / "lib" / args.corner / f"edrom_{args.corner}.lib"
    folder = args.build / "map" / args.corner / args.top
    corner = config.corner(args.corner)
    count = config.paths_per_kind()
    results = paths.time_paths(liberty, folder, args.top, args.build, corner, config.kit.models, count, args.workers)

    # the design's SDF, read back, and one instance's IOPATH against its tables
    instance = next(arc[0] for result in results for arc in result.path.arcs())
    compared = sdf.check_iopath(liberty, folder / "mapped.v", args.top, folder, instance)
    command = " ".join(["edrom paths", "--corner", args.corner, "--liberty", str(liberty), "--top", args.top])
    text = paths.report(results, f"`{command}` at {revision()} on {time.strftime('%Y-%m-%d', time.gmtime())}",
                        count)
    text += sdf.report(compared, folder / f"{args.top}.sdf")
    (folder / "timed_paths.md").write_text(text)
    print(f"{args.top}: {folder / f'{args.top}.sdf'} written and read back by OpenSTA with no message, "
          f"{len(compared)} IOPATH delays of {instance} within {sdf.AGREE:.0%} of the tables")
    for result in results:
        path = result.path
        if result.false:
            print(f"{args.top}: {path.kind} {path.edge} path {path.rank} ({path.label}) is false")
        else:
            print(f"{args.top}: {path.kind} {path.edge} path {path.rank} ({path.label}) compared, "
                  f"{len(path.arcs())} cells, OpenSTA {path.arrival:.4f} ns, ngspice {result.spice * 1e9:.4f} ns, "
                  f"{result.error:+.2%}")
    paths.check(results, count)
    print(f"{folder / 'timed_paths.md'}")


def median(config, args):
    from .pending import kit_median

    for cell, value in kit_median(args.report, args.corner).items():
        print(f"{cell} {args.corner} kit median {value:.2f}%")


def order_study(config, args):
    from . import order
    from .kitlib import fmax

    a = configuration.check_a(config.a)
    corner = config.corner(args.corner)
    cells = cell_list(config, args.cells, args.corner)
    arcs = cells if args.arcs is None else cell_list(config, args.arcs, args.corner) if args.arcs else []
    if not set(arcs) <= set(cells):
        raise StageError(f"the arcs of {', '.join(sorted(set(arcs) - set(cells)))} are asked for, "
                         "but not their cells")
    found = []
    for cell in cells:
        start = time.monotonic()
        result = order.study_cell(config, args.corner, cell, args.build, a, fmax(corner.liberty, cell),
                                  cell in arcs, args.workers)
        worst = order.worst_by_order(result)
        print(f"{cell}: port AC worst " + ", ".join(f"{worst[label]:.3g}" for label in order.LABELS
                                                    if label in worst)
              + f" at orders {', '.join(label for label in order.LABELS if label in worst)}; "
              + (f"{result.transients} transients, {result.cached} cached decks, " if cell in arcs else "")
              + f"{time.monotonic() - start:.1f} s")
        found.append(result)
    timed = cells if args.cpu is None else cell_list(config, args.cpu, args.corner) if args.cpu else []
    if not set(timed) <= set(cells):
        raise StageError(f"the CPU decks of {', '.join(sorted(set(timed) - set(cells)))} are asked for, "
                         "but not their cells")
    start = time.monotonic()
    chosen = [result for result in found if result.cell in timed]
    order.cpu_all(chosen, [order.cpu_job(config, args.corner, result.cell, args.build) for result in chosen],
                  args.workers)
    print(f"CPU decks of {len(chosen)} cells, {time.monotonic() - start:.1f} s")
    folder = args.build / "study" / args.corner
    order.write_csv(found, folder / "order.csv")
    command = " ".join(["edrom study order", "--cells", *cells, "--arcs", *arcs, "--cpu", *timed,
                        "--corner", args.corner])
    run = (f"`{command}` at {revision()} on {time.strftime('%Y-%m-%d', time.gmtime())}, "
           f"{sum(result.transients for result in found)} transients run and "
           f"{sum(result.cached for result in found)} decks from the cache")
    order.write_json(found, folder / "order.json", run)
    text = order.report(found, run)
    (folder / "order_study.md").write_text(text)
    print(f"{folder / 'order_study.md'}")
    failed = [f"{result.cell} net {net}: {before:.6g} at order {low}, {after:.6g} at order {high}"
              for result in found for net, low, high, before, after in result.rises]
    for result in found:
        for arc, low, high, before, after in result.arc_rises:
            print(f"{result.cell}: miss, {arc} rises above its floor from {before:.3g} at order {low} to "
                  f"{after:.3g} at order {high}")
    if failed:
        raise StageError("the port AC error rises with order: " + "; ".join(failed))


def findings_study(config, args):
    from . import findings

    cells = cell_list(config, args.cells, args.corner)
    folder = args.build / "study" / args.corner
    command = (f"`{' '.join(['edrom study findings', '--cells', *cells, '--corner', args.corner, '--report', str(args.report)])}` "
               f"at {revision()} on {time.strftime('%Y-%m-%d', time.gmtime())}")
    text, result = findings.findings(folder / "order.json", args.build / "compare" / args.corner, args.report,
                                     args.corner, cells, folder / "histograms", command)
    (folder / "findings.md").write_text(text)
    for cell, reason in result.outliers.items():
        print(f"{cell}: outlier, {reason}")
    print(f"{folder / 'findings.md'}: {len(cells)} cells, {len(result.outliers)} outliers")


def pending(config, args):
    from .pending import check

    text, errors = check(args.file)
    print(text, end="")
    for error in errors:
        print(error, file=sys.stderr)
    if errors:
        raise StageError(f"{args.file}: {len(errors)} rows stand under an accuracy check")


def study(config, args):
    if args.kind == "order":
        return order_study(config, args)
    if args.kind == "findings":
        return findings_study(config, args)
    from .study import prepare, report, run, write_csv

    cells = cell_list(config, args.cells, args.corner)
    studies = []
    for cell in cells:
        found, shorted = prepare(config, args.corner, cell, args.build, variants=dict(args.variant))
        print(f"{cell}: {found.transients} transients, {found.per_netlist} on each of {len(found.netlists)} "
              f"netlists; {shorted['c_only']} resistors shorted for c_only, {shorted['supplies_shorted']} "
              f"for supplies_shorted")
        studies.append(found)
    print(f"{sum(found.transients for found in studies)} transients in all")

    results = []
    for found in studies:
        result = run(found, args.workers, args.build / "run" / "study" / found.cell, args.build / "cache" / "study")
        print(f"{found.cell}: {result.ran} transients run, {result.cached} decks from the cache, "
              f"{result.seconds:.1f} s")
        results.append(result)

    folder = args.build / "study" / args.corner
    write_csv(results, folder / "kit_offset.csv")
    command = " ".join(["edrom study", args.kind, "--cells", *cells, "--corner", args.corner])
    text = report(results, args.corner, f"`{command}` at {revision()} on {time.strftime('%Y-%m-%d', time.gmtime())}")
    (folder / "kit_offset.md").write_text(text)
    print(text, end="")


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

    sub = stage("extract", extract, corner=False)
    sub.add_argument("--variant", default="")
    sub.add_argument("--tolerance", type=float, default=10)
    sub.add_argument("--placement", default="centre", help="where a coupling of a net with a generated name goes")
    sub = stage("reduce", reduce)
    sub.add_argument("--order", type=int)
    sub.add_argument("--a", type=float)
    sub.add_argument("--fmax", type=float)
    sub = stage("characterise", characterise)
    sub.add_argument("--order", type=int)
    sub.add_argument("--workers", type=int, default=os.cpu_count())
    sub = stage("compare", compare)
    sub.add_argument("--order", type=int)
    sub.add_argument("--workers", type=int, default=os.cpu_count())
    sub.add_argument("--only", nargs="+", choices=["ac", "arcs", "constraints"], default=["ac", "arcs", "constraints"])
    sub.add_argument("--centre", action="store_true", help="bisect each constraint at its index centre, in the "
                     "first side state of each table")
    sub = stage("write", write)
    sub.add_argument("--release", action="store_true")
    sub = stage("map", map_design)
    sub.add_argument("--liberty", type=Path)
    sub.add_argument("--design", type=Path, default=Path("tests/cases/map_adder_select.v"))
    sub.add_argument("--top", default="adder_select")
    sub.add_argument("--pending", type=Path)
    sub = stage("paths", timed_paths)
    sub.add_argument("--liberty", type=Path)
    sub.add_argument("--top", default="adder_select")
    sub.add_argument("--workers", type=int, default=os.cpu_count())
    sub = stage("median", median)
    sub.add_argument("--report", type=Path, default=Path("build/signoff/edrom"))
    sub = stage("study", study)
    sub.add_argument("kind", choices=["kit-offset", "order", "findings"])
    sub.add_argument("--report", type=Path, default=Path("build/signoff/edrom"),
                     help="signoff's report folder, whose reference report the findings read")
    sub.add_argument("--arcs", nargs="*", help="cells whose arcs the order study runs (default: every cell)")
    sub.add_argument("--cpu", nargs="*", help="cells whose CPU decks the order study runs (default: every cell)")
    sub.add_argument("--variant", nargs=2, action="append", default=[], metavar=("NAME", "BUILD"),
                     help="another extraction under BUILD/extracted, measured against the full netlist")
    sub.add_argument("--workers", type=int, default=os.cpu_count())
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
