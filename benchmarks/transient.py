import argparse
import csv
import dataclasses
import datetime
import math
import multiprocessing
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from edrom import arcs, characterise, config, kitlib, netlist, sim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
BUILD = ROOT / "build"
REPORT = HERE / "transient.md"
PROBE = HERE / "cputime.py"

CORNER = "tt"
KINDS = ("full", "reduced", "plain")
REPEATS = 7
WORKERS = 2

# one arc per cell, with the side inputs held so that the output follows the related pin
ARCS = {
    "sky130_fd_sc_hd__buf_8": ("A", "X", {}),
    "sky130_fd_sc_hd__mux4_1": ("A0", "X", {"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 0}),
}

TIMING = re.compile(r"^(edrom cpu start|edrom cpu end|Transient analysis time|Transient timepoints"
                    r"|Transient iterations)\s*=\s*(.*?)\s*$")
FIELDS = {
    "edrom cpu start": ("start", int),
    "edrom cpu end": ("end", int),
    "Transient analysis time": ("ngspice_seconds", float),
    "Transient timepoints": ("timepoints", int),
    "Transient iterations": ("iterations", int),
}
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class BenchError(Exception):
    pass


def netlist_paths(cell, build=BUILD):
    return {
        "full": build / "extracted" / f"{cell}.spice",
        "reduced": build / "reduced" / "fmax" / f"{cell}.spice",
        "plain": build / "extracted" / f"{cell}.plain.spice",
    }


def count(path, cell=None):
    subckt = netlist.read(path, cell)
    return {
        "nodes": len(subckt.nodes()),
        "resistors": len(subckt.resistors),
        "capacitors": len(subckt.capacitors),
        "negative_resistors": sum(1 for resistor in subckt.resistors if resistor.value < 0),
        "negative_capacitors": sum(1 for capacitor in subckt.capacitors if capacitor.value < 0),
    }


def median(values):
    if not values:
        raise BenchError("no values to take the median of")
    return statistics.median(values)


def ratio(value, reference):
    if not reference > 0:
        raise BenchError(f"reference value {reference} is not positive")
    return value / reference


def timing(log):
    """CPU seconds between the two probe lines and ngspice's own counts, read from one log."""
    log = Path(log)
    if not log.is_file():
        raise BenchError(f"{log}: no such log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = TIMING.match(line.strip())
        if not match:
            continue
        key, kind = FIELDS[match.group(1)]
        if key in found:
            raise BenchError(f"{log}: a second '{match.group(1)}' line")
        try:
            found[key] = kind(match.group(2))
        except ValueError:
            raise BenchError(f"{log}: cannot read '{line.strip()}'") from None
    missing = [name for name, (key, _) in FIELDS.items() if key not in found]
    if missing:
        raise BenchError(f"{log}: no '{missing[0]}' line")

    if found["start"] < 0 or found["end"] < found["start"]:
        raise BenchError(f"{log}: cpu probe went from {found['start']} to {found['end']} ns")
    if not (math.isfinite(found["ngspice_seconds"]) and found["ngspice_seconds"] >= 0):
        raise BenchError(f"{log}: transient analysis time is {found['ngspice_seconds']}")
    for key in ("timepoints", "iterations"):
        if found[key] <= 0:
            raise BenchError(f"{log}: {key} is {found[key]}")
    return {"cpu_seconds": (found["end"] - found["start"]) * 1e-9, "ngspice_seconds": found["ngspice_seconds"],
            "timepoints": found["timepoints"], "iterations": found["iterations"]}


def probe_line(label):
    command = f"{sys.executable} -I {PROBE} {label}"
    # ngspice expands $ in control lines and splits on blanks
    if re.search(r"[\s$]", f"{sys.executable}{PROBE}"):
        raise BenchError(f"cpu probe command {command!r} has a blank or a $ in a path")
    return f"shell {command}"


def timed_deck(name, bench, related, output, side, sense, point):
    """The characterisation deck of one arc and point, with the cpu probe around its transients
    and ngspice's counts printed at the end."""
    deck = sim.tran_deck(name, bench, related, output, side, sense, [point])
    lines = deck.text.splitlines()
    if lines.count(".control") != 1 or lines.count(".endc") != 1:
        raise BenchError(f"{name}: the transient deck needs exactly one .control and one .endc line")
    start = lines.index(".control") + 1
    lines.insert(start, probe_line("start"))
    end = lines.index(".endc")
    lines[end:end] = [probe_line("end"), "rusage trantime tranpoints traniter"]
    return dataclasses.replace(deck, text="\n".join(lines) + "\n")


def only_include_differs(decks):
    reference = decks["full"].text.splitlines()
    for kind, deck in decks.items():
        lines = deck.text.splitlines()
        changed = [(a, b) for a, b in zip(reference, lines) if a != b]
        if len(lines) != len(reference) or any(not (a.startswith(".include") and b.startswith(".include"))
                                               for a, b in changed):
            raise BenchError(f"{deck.name}: the {kind} deck differs from the full deck in more than .include")


def snapshot(sources, cell, folder):
    """Copies of the netlists, so that a rebuild during the run changes neither the counts nor the decks."""
    folder.mkdir(parents=True, exist_ok=True)
    copies = {}
    for kind, source in sources.items():
        if not source.is_file():
            raise BenchError(f"{source}: no such netlist")
        copies[kind] = folder / f"{cell}.{kind}.spice"
        shutil.copyfile(source, copies[kind])
    return copies


def prepare(settings, cell, sources, folder):
    related, output, side = ARCS[cell]
    corner = settings.corner(CORNER)
    header = kitlib.header(corner.liberty)
    kit_cell = kitlib.cell(corner.liberty, cell)

    arc = next((found for found in arcs.cell_arcs(kit_cell) if found.related == related
                and found.output == output and side in found.states), None)
    if arc is None:
        raise BenchError(f"{cell}: {output} does not follow {related} with {arcs.state_name(side)}")
    index_1, index_2 = characterise.kit_grid(kit_cell, arc, corner.liberty)
    slew, load = index_1[len(index_1) // 2], index_2[len(index_2) // 2]
    point = (slew * header.units["time"].scale, load * header.units["capacitance"].scale)

    paths = snapshot(sources, cell, folder)
    sizes = {kind: count(path, cell) for kind, path in paths.items()}
    ports = {kind: netlist.read(path, cell).ports for kind, path in paths.items()}
    if any(found != ports["full"] for found in ports.values()):
        raise BenchError(f"{cell}: the netlists have other ports ({ports})")

    bench = characterise.make_bench(settings, corner, kit_cell, header, paths["full"])
    name = f"bench_{short(cell)}"
    decks = {kind: timed_deck(name, dataclasses.replace(bench, netlist=path.resolve()), related, output, side,
                              arc.sense, point)
             for kind, path in paths.items()}
    only_include_differs(decks)
    return {"cell": cell, "corner": corner, "arc": arc, "side": side, "slew": slew, "load": load,
            "sizes": sizes, "decks": decks, "sources": sources}


def measure(job):
    """Every repeat of one cell's netlists in one folder, one ngspice process after another."""
    cell, decks, repeats, folder, logs = job
    rows = []
    for repeat in range(repeats):
        for kind in KINDS:
            deck = decks[kind]
            results = sim.run(deck, folder)
            log = logs / f"{cell}.{kind}.{repeat}.log"
            shutil.copyfile(Path(folder) / f"{deck.name}.log", log)
            rows.append({"cell": cell, "netlist": kind, "repeat": repeat, **timing(log),
                         **{quantity: results[f"{quantity}_0"] for quantity in QUANTITIES}, "log": relative(log)})
    return rows


def run_jobs(jobs, workers):
    if workers == 1 or len(jobs) == 1:
        return [measure(job) for job in jobs]
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs)), mp_context=context) as pool:
        return list(pool.map(measure, jobs))


def summarise(rows):
    """Median CPU time per netlist, its ratio to the full netlist, and ngspice's counts."""
    table = {}
    for row in rows:
        table.setdefault(row["cell"], {}).setdefault(row["netlist"], []).append(row)
    summary = {}
    for cell, kinds in table.items():
        if "full" not in kinds:
            raise BenchError(f"{cell}: no run of the full netlist")
        full = median([row["cpu_seconds"] for row in kinds["full"]])
        for kind, runs in kinds.items():
            counts = {(row["timepoints"], row["iterations"]) for row in runs}
            if len(counts) != 1:
                raise BenchError(f"{cell} {kind}: ngspice counts differ between repeats ({sorted(counts)})")
            timepoints, iterations = counts.pop()
            seconds = [row["cpu_seconds"] for row in runs]
            summary[(cell, kind)] = {
                "runs": seconds, "median": median(seconds), "ratio": ratio(median(seconds), full),
                "timepoints": timepoints, "iterations": iterations,
            }
    return summary


def revision():
    def git(*words):
        try:
            done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"git {' '.join(words)}: {error}") from None
        if done.returncode != 0:
            raise BenchError(f"git {' '.join(words)}: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    report = REPORT.relative_to(ROOT).as_posix()
    dirty = git("status", "--porcelain", "--", ".", f":(exclude){report}")
    return commit + ("+changes" if dirty else "")


def short(cell):
    return cell.split("__")[-1]


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def report(command, commit, prepared, summary, repeats, workers):
    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    corner = prepared[0]["corner"]
    at_once = "one ngspice process" if workers == 1 else f"at most {workers} ngspice processes"
    lines = [
        "# Transient benchmark",
        "",
        f"Run: `{command}` at commit {commit} on {today} (UTC), host with {os.cpu_count()} cores.",
        "",
        "The full, reduced and plain netlists of each cell are simulated with one transient deck from the "
        f"characterisation deck builder (sim.tran_deck), with the kit's combined models at section {corner.process}, "
        f"{corner.vdd:g} V and {corner.temp:g} C. The three decks of a cell differ only in their .include line. "
        "Each deck runs one arc for a rising and a falling input edge at the centre slew and load of the kit's "
        "index values for that arc. The reduced netlist is the f_max order netlist under build/reduced/fmax, and "
        "the plain netlist is the LVS netlist without resistors or capacitors. The netlists are copied to "
        "build/bench/netlists when the run starts and the decks include the copies, so a rebuild during the run "
        "changes neither the counts nor the timing. Decks, logs and CSV files of the run are written under "
        "build/bench.",
        "",
        "| cell | arc | side inputs | slew (ns) | load (pF) |",
        "|---|---|---|---|---|",
    ]
    for item in prepared:
        side = ", ".join(f"{pin}={level}" for pin, level in sorted(item["side"].items())) or "none"
        lines.append(f"| {short(item['cell'])} | {item['arc'].related} to {item['arc'].output} | {side} | "
                     f"{item['slew']:g} | {item['load']:g} |")

    lines += ["", "## Netlist size", "",
              "| cell | netlist | nodes | resistors | capacitors | negative resistors | negative capacitors |",
              "|---|---|---|---|---|---|---|"]
    for item in prepared:
        for kind in KINDS:
            size = item["sizes"][kind]
            lines.append(f"| {short(item['cell'])} | {kind} | {size['nodes']} | {size['resistors']} | "
                         f"{size['capacitors']} | {size['negative_resistors']} | {size['negative_capacitors']} |")

    lines += ["", "## CPU time", "",
              "CPU time is the time on a CPU of the ngspice process, read from /proc by a probe that the deck "
              "starts just before its first transient and again after its last measurement, so the model library "
              "load is left out. ngspice's own transient analysis time (rusage) is wall time, and the CPU time of "
              "a deck that only loads the models varies by more than the transient takes, so neither is used. "
              f"Each netlist ran {repeats} times with one ngspice thread. The runs of one cell ran one after "
              f"another, with {at_once} at a time.",
              "",
              "| cell | netlist | median (ms) | ratio to full | runs (ms) |",
              "|---|---|---|---|---|"]
    for item in prepared:
        for kind in KINDS:
            entry = summary[(item["cell"], kind)]
            runs = ", ".join(f"{seconds * 1e3:.1f}" for seconds in entry["runs"])
            lines.append(f"| {short(item['cell'])} | {kind} | {entry['median'] * 1e3:.1f} | "
                         f"{entry['ratio']:.2f} | {runs} |")

    lines += ["", "## ngspice counts", "",
              "Transient time points (accepted and rejected) and iterations are summed over both edges, as rusage "
              "prints them. They were the same in every repeat.",
              "",
              "| cell | netlist | time points | iterations |",
              "|---|---|---|---|"]
    for item in prepared:
        for kind in KINDS:
            entry = summary[(item["cell"], kind)]
            lines.append(f"| {short(item['cell'])} | {kind} | {entry['timepoints']} | {entry['iterations']} |")
    return "\n".join(lines) + "\n"


def relative(path):
    path = Path(path).absolute()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benchmarks/transient.py")
    parser.add_argument("--repeats", type=int, default=REPEATS)
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if args.repeats < 3:
        parser.error("--repeats must be at least 3")
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    command = " ".join([relative(sys.executable), relative(__file__), *(argv if argv is not None else sys.argv[1:])])
    output = BUILD / "bench"
    logs = output / "logs"
    try:
        commit = revision()
        settings = config.load()

        # results of an earlier run must not mix with this one
        for stale in (logs, output / "netlists", output / "decks"):
            shutil.rmtree(stale, ignore_errors=True)
        for stale in ("transient.csv", "netlists.csv"):
            (output / stale).unlink(missing_ok=True)
        logs.mkdir(parents=True)

        prepared = [prepare(settings, cell, netlist_paths(cell), output / "netlists") for cell in ARCS]
        (output / "decks").mkdir()
        for item in prepared:
            for kind, deck in item["decks"].items():
                (output / "decks" / f"{item['cell']}.{kind}.sp").write_text(deck.text)

        jobs = [(item["cell"], item["decks"], args.repeats, BUILD / "run" / "bench" / item["cell"], logs)
                for item in prepared]
        rows = [row for cell_rows in run_jobs(jobs, args.workers) for row in cell_rows]
        summary = summarise(rows)
    except (BenchError, config.ConfigError, kitlib.KitError, arcs.ArcError, characterise.CharError,
            netlist.NetlistError, sim.SimError) as error:
        print(f"transient benchmark stopped: {error}", file=sys.stderr)
        return 1

    write_csv(output / "transient.csv", rows)
    write_csv(output / "netlists.csv", [{"cell": item["cell"], "netlist": kind, "path": relative(path),
                                         **item["sizes"][kind]}
                                        for item in prepared for kind, path in item["sources"].items()])
    REPORT.write_text(report(command, commit, prepared, summary, args.repeats, args.workers))
    for (cell, kind), entry in summary.items():
        print(f"{short(cell)} {kind}: {entry['median'] * 1e3:.1f} ms CPU, {entry['ratio']:.2f} of full, "
              f"{entry['timepoints']} time points, {entry['iterations']} iterations")
    print(f"wrote {relative(REPORT)} and {relative(output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
