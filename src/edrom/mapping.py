import hashlib
import json
import re
import shutil
import subprocess
from pathlib import Path

from . import kitlib, sim

SCRIPTS = Path(__file__).parent / "map"

# STA settings in the library's units (ns and pF): a slew and a load inside the kit's
# grids of the small cells, and a period far above any path of a small design
PERIOD = 10.0
SLEW = 0.1
LOAD = 0.005

MESSAGE = re.compile(r"^\s*(warning|error)\b", re.I)

# written last by a map that passed every check, and read by edrom paths
DONE = "map_done.json"
OUTPUTS = ("mapped.v", "mapped.json", DONE)


class MapError(Exception):
    pass


class Everything:
    def __contains__(self, item):
        return True


def library_cells(liberty):
    try:
        root = kitlib.parse(liberty, Everything())
    except kitlib.KitError as error:
        raise MapError(str(error)) from None
    cells = [group.args[0] for group in root.find("cell") if group.args]
    if not cells:
        raise MapError(f"{liberty}: no cells")
    return cells


def run(tool, args, log):
    program = shutil.which(tool)
    if program is None:
        raise MapError(f"{tool} is not on the PATH")
    done = subprocess.run([program, *args], cwd=log.parent, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()][-3:]
        raise MapError(f"{tool} failed with exit code {done.returncode} ({log}): {' | '.join(last)}")
    return done.stdout + done.stderr


def script(name, folder, values):
    path = folder / name
    path.write_text(sim.fill((SCRIPTS / name).read_text(), values))
    return path


def used_cells(json_path, top):
    """Cell types and counts of the top module of a Yosys JSON netlist."""
    try:
        design = json.loads(Path(json_path).read_text())
        cells = design["modules"][top]["cells"]
        counts = {}
        for cell in cells.values():
            counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MapError(f"{json_path}: no cells of {top} ({type(error).__name__}: {error})") from None
    if not counts:
        raise MapError(f"{json_path}: {top} has no cells")
    return counts


def check_cells(counts, library):
    outside = sorted(kind for kind in counts if kind not in library)
    if outside:
        raise MapError(f"cells outside the library: {', '.join(outside)}")


def check_paths(text, log):
    """A path report of both path types and no message from OpenSTA."""
    messages = [line.strip() for line in text.splitlines() if MESSAGE.match(line)]
    if messages:
        raise MapError(f"{log}: OpenSTA says: {' | '.join(messages[:3])}")
    for kind in ("max", "min"):
        if not re.search(rf"^Path Type: {kind}\s*$", text, re.M):
            raise MapError(f"{log}: no {kind} path reported")
    if text.count("data arrival time") < 2 or text.count("Startpoint:") < 2:
        raise MapError(f"{log}: path report is incomplete")


def synthesise(liberty, design, top, folder):
    values = {"liberty": liberty, "design": design, "top": top, "mapped": "mapped.v", "json": "mapped.json"}
    run("yosys", ["-q", "-l", "map.log", "-s", script("map.ys", folder, values).name], folder / "map.out")
    return used_cells(folder / "mapped.json", top)


def prove(liberty, design, mapped, top, folder):
    values = {"liberty": liberty, "design": design, "top": top, "mapped": mapped}
    text = run("yosys", ["-l", "equiv.log", "-s", script("equiv.ys", folder, values).name], folder / "equiv.out")
    if not re.search(r"^SAT proof finished - no model found: SUCCESS!$", text, re.M):
        raise MapError(f"{folder / 'equiv.log'}: no proof of equality")


def time_paths(liberty, mapped, top, folder):
    values = {"liberty": liberty, "mapped": mapped, "top": top, "period": PERIOD, "slew": SLEW, "load": LOAD}
    text = run("sta", ["-no_init", "-no_splash", "-exit", script("paths.tcl", folder, values).name],
               folder / "paths.log")
    check_paths(text, folder / "paths.log")


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def mark(folder, top, design, liberty):
    record = {"top": top, "design": str(design), "liberty": str(liberty), "mapped": digest(folder / "mapped.v")}
    (folder / DONE).write_text(json.dumps(record, indent=1) + "\n")


def succeeded(folder, top):
    """Refuse the mapped netlist in folder unless a map of top passed there and left it as
    it wrote it."""
    folder = Path(folder)
    done = folder / DONE
    refused = f"edrom map of {top} has not succeeded in {folder}, so there is no mapped netlist to time"
    if not done.is_file():
        raise MapError(f"{refused} (no {DONE})")
    try:
        record = json.loads(done.read_text())
        top_mapped, netlist = record["top"], record["mapped"]
    except (ValueError, KeyError, TypeError) as error:
        raise MapError(f"{refused} ({DONE} is unreadable: {type(error).__name__}: {error})") from None
    if top_mapped != top:
        raise MapError(f"{refused} ({DONE} is of {top_mapped})")
    mapped = folder / "mapped.v"
    if not mapped.is_file() or digest(mapped) != netlist:
        raise MapError(f"{refused} ({mapped} is not the netlist that the map wrote)")


def map_design(liberty, design, top, folder):
    """Map design onto liberty with Yosys and ABC, prove it equal to the RTL, and time it
    with OpenSTA. Returns the cell counts of the mapped netlist."""
    liberty, design, folder = Path(liberty).resolve(), Path(design).resolve(), Path(folder).resolve()

    # clear an earlier run first, so that no check below can fail with its outputs in place
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    try:
        for path in (liberty, design):
            if not path.is_file():
                raise MapError(f"{path}: no such file")
        counts = synthesise(liberty, design, top, folder)
        check_cells(counts, library_cells(liberty))
        prove(liberty, design, folder / "mapped.v", top, folder)
        time_paths(liberty, folder / "mapped.v", top, folder)
    except BaseException:
        # a failed map leaves its logs but no netlist
        for name in OUTPUTS:
            (folder / name).unlink(missing_ok=True)
        raise

    mark(folder, top, design, liberty)
    return counts
