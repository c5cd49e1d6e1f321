import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
BUILD = ROOT / "build" / "bench" / "cells"
REPORT = HERE / "cells.md"

CELLS = ["a2111oi_2", "mux4_1", "fa_1", "ebufn_4", "sdfxtp_1", "buf_8"]
MODES = ["fmax", 0, 2, 10, 20]
REPEATS = 3
LIMIT = 1e-9
THREADS = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}


class BenchError(Exception):
    pass


def child(tree, out):
    """Reduce the brief cells with the edrom of tree, best time of REPEATS per mode."""
    sys.path.insert(0, str(Path(tree) / "src"))
    from edrom import config, kitlib, netlist, synth

    corner = config.load(ROOT / "config" / "cells.toml").corners["tt"]
    times = {}
    for cell in CELLS:
        name = f"sky130_fd_sc_hd__{cell}"
        source = ROOT / "build" / "extracted" / f"{name}.spice"
        if not source.is_file():
            raise BenchError(f"{source}: no extracted netlist, run make cells first")
        for mode in MODES:
            f_max = kitlib.fmax(corner.liberty, name) if mode == "fmax" else None
            order = None if mode == "fmax" else mode
            seconds = []
            for _ in range(REPEATS):
                start = time.perf_counter()
                reduced, report = synth.reduce_netlist(netlist.read(source, negative=False), f_max=f_max, order=order)
                seconds.append(time.perf_counter() - start)
            folder = Path(out) / str(mode)
            folder.mkdir(parents=True, exist_ok=True)
            netlist.write(reduced, folder / f"{name}.spice", f"reduced by {tree}")
            (folder / f"{name}.json").write_text(json.dumps(report, indent=1))
            times[f"{cell} {mode}"] = min(seconds)
    (Path(out) / "times.json").write_text(json.dumps(times, indent=1))


def piece(reduced, name, boundary):
    from edrom import network

    label = re.compile(rf"[RC]{re.escape(name)}__\d+")
    star = re.compile(rf"{re.escape(name)}__s\d+")
    resistors = [item for item in reduced.resistors if label.fullmatch(item.name)]
    capacitors = [item for item in reduced.capacitors if label.fullmatch(item.name)]
    stars = sorted({node for item in resistors + capacitors for node in (item.a, item.b) if star.fullmatch(node)})
    return network.Net(name, boundary=list(boundary), internal=stars, resistors=resistors, capacitors=capacitors)


def needed(path):
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    return path


def read_report(path):
    try:
        return json.loads(needed(path).read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}") from None


def difference(before, after):
    """Worst relative difference of Y(s) per cell and mode, 1 MHz to the fastest mode found."""
    sys.path.insert(0, str(ROOT / "src"))
    from edrom import netlist, network

    result = {}
    for cell in CELLS:
        for mode in MODES:
            name = f"sky130_fd_sc_hd__{cell}"
            path = before / str(mode) / f"{name}.json"
            report, later = (read_report(side / str(mode) / f"{name}.json") for side in (before, after))
            reduced = sorted(net for net, entry in report["nets"].items() if entry["reduced"])
            if reduced != sorted(net for net, entry in later["nets"].items() if entry["reduced"]):
                raise BenchError(f"{after / str(mode) / f'{name}.json'}: other nets reduced than in {path}")
            full, _ = network.partition(netlist.read(needed(ROOT / "build" / "extracted" / f"{name}.spice")))
            one = netlist.read(needed(before / str(mode) / f"{name}.spice"))
            two = netlist.read(needed(after / str(mode) / f"{name}.spice"))
            errors = []
            for net, entry in report["nets"].items():
                if not entry["reduced"]:
                    continue
                pieces = [piece(reduced, net, full[net].boundary) for reduced in (one, two)]
                top = max(entry["spectrum"]) / (2 * np.pi)
                frequencies = np.logspace(6, np.log10(top), 25)
                values = [network.admittance(*network.net_matrices(item), len(item.boundary), frequencies)
                          for item in pieces]
                scale = np.abs(values[0]).max(axis=(1, 2))
                with np.errstate(divide="ignore", invalid="ignore"):
                    errors.append(float((np.abs(values[1] - values[0]).max(axis=(1, 2)) / scale).max()))
            if not errors:
                raise BenchError(f"{path}: no reduced net to compare")

            # take the worst with np.max, since the builtin max drops a NaN that comes second
            result[f"{cell} {mode}"] = float(np.max(errors))
    return result


def misses(worst):
    return [key for key, value in worst.items() if not value <= LIMIT]


def main(argv):
    parser = argparse.ArgumentParser(prog="benchmarks/cells.py")
    parser.add_argument("--before", required=True, help="git revision of the earlier reduction")
    parser.add_argument("--child", nargs=2, metavar=("TREE", "OUT"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.child:
        child(*args.child)
        return 0

    revision = subprocess.run(["git", "rev-parse", "--short", args.before], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout.strip()
    tree = BUILD / f"tree-{revision}"
    if not tree.is_dir():
        subprocess.run(["git", "worktree", "add", "--detach", str(tree), revision], cwd=ROOT, check=True,
                       capture_output=True)
    outputs = {"before": BUILD / "before", "after": BUILD / "after"}
    environment = {**os.environ, **THREADS}
    for key, source in (("before", tree), ("after", ROOT)):
        subprocess.run([sys.executable, __file__, "--before", args.before, "--child", str(source), str(outputs[key])],
                       check=True, env=environment)
    times = {key: json.loads((path / "times.json").read_text()) for key, path in outputs.items()}
    try:
        worst = difference(outputs["before"], outputs["after"])
    except BenchError as error:
        print(f"benchmarks/cells.py: {error}")
        return 1

    lines = ["# Brief cells before and after", "",
             f"Run: `.venv/bin/python benchmarks/cells.py --before {revision}` at commit {head} on "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d} (UTC), host with {os.cpu_count()} cores, "
             "one thread.", "",
             f"Each of the six brief cells is reduced from build/extracted by the reduction of commit {revision} "
             f"and by that of {head}, at the f_max order and at orders 0, 2, 10 and 20, and the time is the best "
             f"of {REPEATS} runs of the netlist read and the reduction. The Y(s) of every reduced net, stars "
             "included, is compared between the two at 25 frequencies from 1 MHz to the fastest mode that the "
             f"earlier reduction found, as the largest entry difference over the largest entry, and must stay "
             f"within {LIMIT:g}.", "",
             "| cell | order | before (ms) | after (ms) | ratio | Y(s) difference |",
             "|---|---|---|---|---|---|"]
    for cell in CELLS:
        for mode in MODES:
            key = f"{cell} {mode}"
            before, after = times["before"][key], times["after"][key]
            lines.append(f"| {cell} | {mode} | {1e3 * before:.1f} | {1e3 * after:.1f} | {after / before:.2f} | "
                         f"{worst[key]:.2e} |")
    REPORT.write_text("\n".join(lines) + "\n")
    failed = misses(worst)
    if failed:
        print("benchmarks/cells.py: Y(s) moved by more than the limit: "
              + ", ".join(f"{key} ({worst[key]:.3g})" for key in failed))
        return 1
    print(f"benchmarks/cells.py: wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
