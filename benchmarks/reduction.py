import argparse
import csv
import datetime
import importlib.util
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from edrom import compare, netlist, network, sarn

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
OUTPUT = ROOT / "build" / "bench"
GRIDS = OUTPUT / "grids"
REPORT = HERE / "reduction.md"
GENERATOR = ROOT / "tests" / "cases" / "make_rc_grid.py"

SIZES = (1000, 5000, 10000)
ORDERS = (0, 10, 20)
A = 5.0
POINTS = 25
START = 1e6
THREADS = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")

# Go and C0 are read from the exact admittance at 1 kHz. The terms of Y(s) beyond s C0 leave
# a relative error near (2 pi f / lambda_1)^2, under 1e-12 because the slowest rate of these
# grids is above 1e10/s. A net with a slower rate stops the run.
LOW = 1e3
LEFT = 1e-12

# the DC solves keep Go and C0 exactly, so their bound is a rounding bound
DC_BOUND = 1e-9
AC_BOUND = compare.AC_BOUND


class BenchError(Exception):
    pass


def generator():
    spec = importlib.util.spec_from_file_location("make_rc_grid", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def maxrss():
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


# exact port admittance

def stamp(net, boundary):
    """Sparse G and C of one net, the boundary nodes first in the order given."""
    nodes = list(boundary) + list(net.internal)
    index = {node: number for number, node in enumerate(nodes)}
    matrices = []
    for elements, admittance in ((net.resistors, lambda value: 1.0 / value),
                                 (net.capacitors, lambda value: value)):
        rows, columns, values = [], [], []
        for element in elements:
            ends = [index.get(node) for node in (element.a, element.b)]
            for end, node in zip(ends, (element.a, element.b)):
                if end is None and node != network.REFERENCE:
                    raise BenchError(f"net {net.name}: {element.name} reaches {node} outside the net")
            value = admittance(element.value)
            for end in ends:
                if end is not None:
                    rows.append(end)
                    columns.append(end)
                    values.append(value)
            if None not in ends:
                rows += ends
                columns += ends[::-1]
                values += [-value, -value]
        matrices.append(scipy.sparse.csc_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes))))
    return matrices


def exact_admittance(G, C, ports, frequencies):
    result = np.empty((len(frequencies), ports, ports), dtype=complex)
    for number, frequency in enumerate(frequencies):
        matrix = (G + 2j * np.pi * frequency * C).tocsc()
        inner = matrix[ports:, ports:].tocsc()
        try:
            factor = scipy.sparse.linalg.splu(inner)
        except RuntimeError as error:
            raise BenchError(f"G + sC of the internal nodes is singular at {frequency:.4g} Hz ({error})") from None
        solved = factor.solve(matrix[ports:, :ports].toarray())
        result[number] = matrix[:ports, :ports].toarray() - matrix[:ports, ports:] @ solved
    return result


def worst(found, expected):
    return float(compare.entry_errors(np.asarray(found), np.asarray(expected)).max())


def check(net, model, order):
    """Go, C0 and the port AC of one model against the exact admittance of its net."""
    port = network.multiport(net)
    slower = sarn.reduce(port, A, order=order + 1)
    if slower.kept != order + 1:
        raise BenchError(f"net {net.name} has {slower.kept} poles, so no rate is left out at order {order}")
    slowest = float(slower.rates[0])
    f_max = float(slower.rates[-1]) / (2 * np.pi * A)
    left = (2 * np.pi * LOW / slowest) ** 2
    if left > LEFT:
        raise BenchError(f"net {net.name}: the slowest rate {slowest:.4g}/s is too low for Go and C0 at {LOW:g} Hz")
    if f_max <= START:
        raise BenchError(f"net {net.name}: f_max {f_max:.4g} Hz is below the sweep start {START:g} Hz")

    G, C = stamp(net, model.boundary)
    ports = len(model.boundary)
    low = exact_admittance(G, C, ports, [LOW])[0]
    frequencies = np.geomspace(START, f_max, POINTS)
    exact = exact_admittance(G, C, ports, frequencies)
    reduced = sarn.model_admittance(model, frequencies)
    ratio = compare.entry_errors(reduced, exact)
    at = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
    return {
        "go_error": worst(model.conductance[None], low.real[None]),
        "c0_error": worst(model.capacitance[None], (low.imag / (2 * np.pi * LOW))[None]),
        "ac_error": float(ratio[at]),
        "ac_frequency": float(frequencies[at[0]]),
        "ac_entry": f"{model.boundary[at[1]]} {model.boundary[at[2]]}",
        "f_max": f_max,
        "slowest": slowest,
    }


def child(path, order):
    """One grid at one order, in a process of its own, with the result as JSON on stdout."""
    nets, _ = network.partition(netlist.read(path))
    chosen = [net for net in nets.values() if net.internal]
    if not chosen:
        raise BenchError(f"{path}: no net with internal nodes")

    # timed part, multiport and reduction only
    before = maxrss()
    rows, models = [], []
    for net in chosen:
        start = time.perf_counter()
        port = network.multiport(net)
        model = sarn.reduce(port, A, order=order)
        seconds = time.perf_counter() - start
        rows.append({"net": net.name, "states": len(port.states), "islands": port.islands,
                     "ports": len(port.boundary), "steps": model.steps, "kept": model.kept, "seconds": seconds})
        models.append(model)
        del port
    peak = maxrss()

    for row, net, model in zip(rows, chosen, models):
        row.update(check(net, model, order))
    return {"peak_mb": peak, "growth_mb": peak - before, "nets": rows}


# runs

def run(path, order):
    environment = dict(os.environ, **dict.fromkeys(THREADS, "1"))
    command = [sys.executable, str(Path(__file__).resolve()), "--child", str(path), str(order)]
    done = subprocess.run(command, env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        lines = done.stderr.strip().splitlines() or [f"exit status {done.returncode}"]
        raise BenchError(lines[-1])
    try:
        return json.loads(done.stdout)
    except json.JSONDecodeError:
        raise BenchError(f"no result on the output of the run ({done.stdout[-200:]!r})") from None


def failures(result):
    found = []
    for row in result["nets"]:
        for key, label, bound in (("go_error", "Go", DC_BOUND), ("c0_error", "C0", DC_BOUND),
                                  ("ac_error", "port AC", AC_BOUND)):
            if not row[key] <= bound:
                found.append(f"net {row['net']}: {label} error {row[key]:.3g} over {bound:g}")
        if row["kept"] != min(result["order"], row["states"] - row["islands"]):
            found.append(f"net {row['net']}: {row['kept']} poles kept")
    return found


def exponents(results, orders):
    fitted = {}
    for order in orders:
        points = sorted((result["nodes"], sum(row["seconds"] for row in result["nets"]))
                        for result in results if result["order"] == order)
        if len(points) < 2:
            fitted[order] = None
            continue
        sizes, seconds = np.log(np.array(points)).T
        fitted[order] = (float(np.polyfit(sizes, seconds, 1)[0]), [size for size, _ in points])
    return fitted


def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"git rev-parse: {done.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", ".", f":(exclude){REPORT.relative_to(ROOT)}"],
                             cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() + ("+changes" if changed.stdout.strip() else "")


def relative(path):
    path = Path(path).absolute()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def power(value):
    mantissa, exponent = f"{value:.0e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def joined(rows, key):
    return ", ".join(str(row[key]) for row in rows)


def report(command, commit, results, fitted, grids):
    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    names = ", ".join(row["net"] for row in results[0]["nets"])
    lines = [
        "# Reduction benchmark",
        "",
        f"Run: `{command}` at commit {commit} on {today} (UTC), host with {os.cpu_count()} cores.",
        "",
        "The grids come from the generator of the test case reduce_grid with its fixed seed "
        f"({grids.SEED}) and are written to build/bench/grids. Each holds two resistor meshes "
        f"{' and '.join(grids.NETS)} with random values, joined only by coupling capacitors. Each net has 4 to 8 "
        "boundary nodes, grounded and floating capacitors, nodes without capacitance and "
        f"{grids.ISLANDS} resistive islands. Each grid is reduced at each order by sarn.reduce with a = {A:g} "
        "on every net with internal nodes, in a Python process of its own with one BLAS and OpenMP thread. "
        "The time is the wall time of network.multiport and sarn.reduce summed over the nets, and the netlist "
        "read and partition are left out. Peak is the largest resident set of the process after the "
        "reductions, and growth is its rise over the reductions.",
        "",
        "Every model is checked against the exact admittance of its full net, which is solved with a sparse "
        f"LU of G + sC at each frequency. Go and C0 are compared at {LOW / 1e3:g} kHz, where the terms of Y(s) "
        f"beyond s C0 move them by less than {power(LEFT)} of their value, and are bounded by {power(DC_BOUND)}. "
        f"The port AC error is the worst over the entries and {POINTS} log-spaced frequencies from "
        f"{START / 1e6:g} MHz to f_max, and is bounded by {AC_BOUND:g}. f_max is the slowest rate left out "
        "divided by 2 pi a, so it differs from net to net. Each error is divided by the larger of the entry and "
        "the geometric mean of its two diagonal terms. Every check passed.",
        "",
        "## Runs",
        "",
        f"Columns with one value per net give them in the order {names}. The errors are the worst over the nets.",
        "",
        "| nodes | order | states | islands | ports | Lanczos steps | seconds | peak (MB) | growth (MB) | Go error "
        "| C0 error | worst AC error | f_max (GHz) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        rows = result["nets"]
        seconds = sum(row["seconds"] for row in rows)
        lines.append(
            f"| {result['nodes']} | {result['order']} | {joined(rows, 'states')} | {joined(rows, 'islands')} | "
            f"{joined(rows, 'ports')} | {joined(rows, 'steps')} | {seconds:.3g} | {result['peak_mb']:.0f} | "
            f"{result['growth_mb']:.1f} | {max(row['go_error'] for row in rows):.2g} | "
            f"{max(row['c0_error'] for row in rows):.2g} | {max(row['ac_error'] for row in rows):.3g} | "
            f"{', '.join(format(row['f_max'] / 1e9, '.3g') for row in rows)} |")

    lines += ["", "## Time against size", "",
              "The exponent is the least-squares slope of log time against log nodes over the sizes of each order.",
              "", "| order | sizes | exponent |", "|---|---|---|"]
    for order, fit in fitted.items():
        if fit is None:
            lines.append(f"| {order} | one size | not fitted |")
        else:
            lines.append(f"| {order} | {', '.join(str(size) for size in fit[1])} | {fit[0]:.2f} |")
    return "\n".join(lines) + "\n"


def write_csv(path, results):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [{"nodes": result["nodes"], "order": result["order"], "peak_mb": result["peak_mb"],
             "growth_mb": result["growth_mb"], **row} for result in results for row in result["nets"]]
    if not rows:
        path.unlink(missing_ok=True)
        return
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--child"]:
        try:
            print(json.dumps(child(argv[1], int(argv[2]))))
        except (BenchError, netlist.NetlistError, network.ReductionError) as error:
            print(error, file=sys.stderr)
            return 1
        return 0

    parser = argparse.ArgumentParser(prog="benchmarks/reduction.py")
    parser.add_argument("--sizes", type=int, nargs="+", default=list(SIZES))
    parser.add_argument("--orders", type=int, nargs="+", default=list(ORDERS))
    args = parser.parse_args(argv)
    if min(args.sizes) < 100:
        parser.error("--sizes must be at least 100 nodes")
    if min(args.orders) < 0:
        parser.error("--orders must not be negative")
    sizes = sorted(set(args.sizes))
    orders = sorted(set(args.orders))

    # a PYTHONPATH can put another edrom under test than the one installed
    command = " ".join([relative(sys.executable), relative(__file__), *argv])
    if os.environ.get("PYTHONPATH"):
        command = f"PYTHONPATH={os.environ['PYTHONPATH']} {command}"
    grids = generator()
    try:
        commit = revision()
    except BenchError as error:
        print(f"reduction benchmark stopped: {error}", file=sys.stderr)
        return 1

    GRIDS.mkdir(parents=True, exist_ok=True)
    results, failed = [], []
    for nodes in sizes:
        path = GRIDS / f"grid_{nodes}.spice"
        path.write_text(grids.grid(nodes))
        for order in orders:
            where = f"{nodes} nodes at order {order}"
            try:
                result = {"nodes": nodes, "order": order, **run(path, order)}
            except BenchError as error:
                failed.append(f"{where}: {error}")
                print(failed[-1], file=sys.stderr)
                continue
            results.append(result)
            failed += [f"{where}, {text}" for text in failures(result)]
            rows = result["nets"]
            print(f"{where}: {sum(row['seconds'] for row in rows):.3g} s, peak {result['peak_mb']:.0f} MB, "
                  f"steps {joined(rows, 'steps')}, worst AC error {max(row['ac_error'] for row in rows):.3g}",
                  flush=True)

    write_csv(OUTPUT / "reduction.csv", results)
    if failed:
        print("reduction benchmark failed, so the report is not written:", file=sys.stderr)
        for text in failed:
            print(f"  {text}", file=sys.stderr)
        return 1
    fitted = exponents(results, orders)
    REPORT.write_text(report(command, commit, results, fitted, grids))
    for order, fit in fitted.items():
        if fit is not None:
            print(f"order {order}: time grows as nodes to the power {fit[0]:.2f}")
    print(f"wrote {relative(REPORT)} and {relative(OUTPUT / 'reduction.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
