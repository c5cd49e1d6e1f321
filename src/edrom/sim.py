import math
import multiprocessing
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

DECKS = Path(__file__).parent / "decks"

# simulator settings, the same for every netlist
# chgtol is set far below its default of 1e-14 C. With the default, the charge moved on a
# small load is under the tolerance, and the step control walks over a 100 ps output
# edge during a 5 ns input ramp (buf_8 at 0.5 fF read 299 ps of slew for 90 ps).
OPTIONS = "reltol=1e-5 chgtol=1e-17"
STEPS_PER_RAMP = 10
START = 10e-12
# simulated time allowed after a ramp; a run ends once its output is past the last threshold
HORIZON = 100e-9
MISSING = -1e30
# a value below this is the placeholder of a failed measurement
FAILED = MISSING / 10
# a three-state driver is off once its current into the held output has fallen to this share
DISABLED = 0.1
# simulated time allowed after the ramp of a disable, where no stop condition ends the run
DISABLE_HORIZON = 2e-9
# A disable is read off a branch current, which the step control does not bound as it
# bounds node voltages, so its step is a tenth of that of the other decks.
DISABLE_STEPS_PER_RAMP = 100
# the preset switch of an enable deck opens within this time from the start of the ramp
SWITCH_TIME = 1e-13
# Time a clocked deck leaves after each ramp before the next change, so the flip-flop
# settles: the kit's largest setup of sdfxtp_1 is 0.72 ns and its slowest CLK to Q 1.57 ns.
SETTLE = 2e-9

RESULT = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")
FAILURE = re.compile(r"edrom stop|\berror\b|failed!|timestep too small|no such vector|singular matrix|fatal",
                     re.IGNORECASE)
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


class SimError(Exception):
    pass


@dataclass
class Bench:
    cell: str
    netlist: Path
    ports: list
    supplies: dict
    vdd: float
    temp: float
    thresholds: dict
    derate: float
    models: Path = None
    section: str = ""
    outputs: list = field(default_factory=list)


@dataclass
class Deck:
    name: str
    text: str
    results: list
    transients: int
    tables: list = field(default_factory=list)


def template(name):
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise SimError(f"{path}: no such deck template")
    return path.read_text()


def fill(text, values):
    wanted = set(PLACEHOLDER.findall(text))
    missing = wanted - set(values)
    if missing:
        raise SimError(f"deck template needs {', '.join(sorted(missing))}")
    extra = set(values) - wanted
    if extra:
        raise SimError(f"deck template has no {', '.join(sorted(extra))}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def number(value):
    return f"{value:.6e}"


def ramp(bench, slew, edge):
    """Full swing time of a straight ramp whose table slew is slew."""
    return slew * bench.derate / (bench.thresholds[f"slew_upper_{edge}"] - bench.thresholds[f"slew_lower_{edge}"])


def common(name, bench, inputs):
    # outputs not named by the deck stay open, as an unloaded output of a multi-output cell
    missing = [port for port in bench.ports
               if port not in bench.supplies and port not in inputs and port not in bench.outputs]
    if missing:
        raise SimError(f"{name}: ports {', '.join(missing)} of {bench.cell} are not driven")
    library = (f'.lib "{bench.models}" {bench.section}' if bench.models else "* no device models")
    supplies = "\n".join(f"v{port.lower()} {port} 0 {number(volts)}" for port, volts in bench.supplies.items())
    return {
        "name": name, "library": library, "netlist": bench.netlist, "temp": f"{bench.temp:g}",
        "options": OPTIONS, "supplies": supplies, "ports": " ".join(bench.ports), "cell": bench.cell,
    }


def side_sources(bench, side):
    return [f"v{pin.lower()} {pin} 0 {number(bench.vdd * level)}" for pin, level in side.items()]


def edge_levels(bench, edge):
    return (0.0, bench.vdd) if edge == "rise" else (bench.vdd, 0.0)


def ramp_source(source, bench, edge, duration):
    start, end = edge_levels(bench, edge)
    return (f"alter @{source}[pwl] = [ 0 {number(start)} {number(START)} {number(start)} "
            f"{number(START + duration)} {number(end)} ]")


def measure(name, how, where):
    """A meas line that quits the deck when it fails, because a failed point would
    otherwise leave the rest of the deck running to the horizon."""
    return [f"let {name} = {MISSING}",
            f"meas tran {name} {how}",
            f"if {name} < {FAILED:.0e}",
            f'  echo "edrom stop: {where}: {name} failed"',
            "  quit 1",
            "end",
            f"print {name}"]


def edge_run(bench, related, output, edge, out, slew, load, point):
    """Lines of one transient: the related pin's ramp at slew, the output's delay and
    transition measured for its edge out."""
    thresholds = bench.thresholds
    duration = ramp(bench, slew, edge)
    step = duration / STEPS_PER_RAMP
    lower = thresholds[f"slew_lower_{out}"] * bench.vdd
    upper = thresholds[f"slew_upper_{out}"] * bench.vdd
    middle = thresholds[f"output_{out}"] * bench.vdd
    # The run ends once the ramp is over and the output is past its far threshold. At a
    # slow ramp and a light load the output of buf_8 at ff crosses before the input does,
    # so a stop on the output alone would end the run before the delay's trigger.
    ended = f"when time > {number(START + duration)}"
    if out == "rise":
        far = max(thresholds[f"slew_upper_{out}"], thresholds[f"output_{out}"])
        stop = f"stop {ended} when v({output}) > {number(bench.vdd * (1 + far) / 2)}"
        slew_meas = f"trig v({output}) val={number(lower)} rise=1 targ v({output}) val={number(upper)} rise=1"
    else:
        far = min(thresholds[f"slew_lower_{out}"], thresholds[f"output_{out}"])
        stop = f"stop {ended} when v({output}) < {number(bench.vdd * far / 2)}"
        slew_meas = f"trig v({output}) val={number(upper)} fall=1 targ v({output}) val={number(lower)} fall=1"
    delay, transition = f"cell_{out}_{point}", f"{out}_transition_{point}"
    lines = [
        f"* point {point} input {edge}",
        f"alter cload = {number(load)}",
        ramp_source("vrel", bench, edge, duration),
        stop,
        f"tran {number(step)} {number(START + duration + HORIZON)} 0 {number(step)}",
        *measure(delay, f"trig v({related}) val={number(thresholds[f'input_{edge}'] * bench.vdd)} "
                 f"{edge}=1 targ v({output}) val={number(middle)} {out}=1", f"point {point} input {edge}"),
        *measure(transition, slew_meas, f"point {point} input {edge}"),
        "delete all",
        "destroy all",
    ]
    return lines, [delay, transition]


def tran_deck(name, bench, related, output, side, sense, points):
    """One deck for an arc and side state, both input edges at every (slew, load) point."""
    if sense not in ("positive_unate", "negative_unate"):
        raise SimError(f"{name}: no transient deck for timing sense {sense!r}")
    if not points:
        raise SimError(f"{name}: no points to simulate")
    values = common(name, bench, {related, output, *side})
    sources = side_sources(bench, side)
    sources.append(f"vrel {related} 0 pwl(0 0 1e-9 0)")

    lines = []
    results = []
    for point, (slew, load) in enumerate(points):
        for edge in ("rise", "fall"):
            out = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
            found, names = edge_run(bench, related, output, edge, out, slew, load, point)
            lines += found
            results += names
    values.update(inputs="\n".join(sources), output=output, load=number(points[0][1]),
                  runs="\n".join(lines))
    return Deck(name, fill(template("tran"), values), results, 2 * len(points))


def enable_deck(name, bench, related, output, side, edge, level, points):
    """One deck for a three-state enable arc and side state: the related pin's edge turns
    the output on towards level at every (slew, load) point. A pull holds the output at
    the other rail while the driver is off and a switch opens it at the start of the ramp."""
    if not points:
        raise SimError(f"{name}: no points to simulate")
    values = common(name, bench, {related, output, *side})
    sources = side_sources(bench, side)
    start, _ = edge_levels(bench, edge)
    sources.append(f"vrel {related} 0 pwl(0 {number(start)} 1e-9 {number(start)})")
    out = "rise" if level else "fall"

    lines = []
    results = []
    for point, (slew, load) in enumerate(points):
        found, names = edge_run(bench, related, output, edge, out, slew, load, point)
        lines += found
        results += names
    values.update(inputs="\n".join(sources), output=output, load=number(points[0][1]),
                  preset=number(0.0 if level else bench.vdd), start=number(START),
                  opened=number(START + SWITCH_TIME), runs="\n".join(lines))
    return Deck(name, fill(template("enable"), values), results, len(points))


def disable_deck(name, bench, related, output, side, edge, level, slews):
    """One deck for a three-state disable arc and side state: the output is held at
    mid-rail by an ideal source, and the delay runs from the related pin at
    input_threshold until the driver's current into the source has fallen to a
    tenth of its value at the operating point, where the driver is on. A driver left
    at level fills cell_fall when it was high (1 to Z) and cell_rise when it was low
    (0 to Z)."""
    if not slews:
        raise SimError(f"{name}: no slews to simulate")
    values = common(name, bench, {related, output, *side})
    sources = side_sources(bench, side)
    start, _ = edge_levels(bench, edge)
    sources.append(f"vrel {related} 0 pwl(0 {number(start)} 1e-9 {number(start)})")
    table = "fall" if level else "rise"

    lines = []
    results = []
    for point, slew in enumerate(slews):
        duration = ramp(bench, slew, edge)
        step = duration / DISABLE_STEPS_PER_RAMP
        delay = f"cell_{table}_{point}"
        lines += [
            f"* point {point} input {edge}",
            ramp_source("vrel", bench, edge, duration),
            f"tran {number(step)} {number(START + duration + DISABLE_HORIZON)} 0 {number(step)}",
            "let current = abs(i(vhold))",
            f"let limit = {DISABLED:g} * current[0]",
            *measure(delay, f"trig v({related}) val={number(bench.thresholds[f'input_{edge}'] * bench.vdd)} "
                     f"{edge}=1 targ current val=limit fall=1", f"point {point} input {edge}"),
            "destroy all",
        ]
        results.append(delay)
    values.update(inputs="\n".join(sources), output=output, hold=number(bench.vdd / 2), runs="\n".join(lines))
    return Deck(name, fill(template("disable"), values), results, len(slews))


def clocked_deck(name, bench, clock, output, side, write, level, points):
    """One deck for a clock arc and side state at every (slew, load) point. A full clock
    cycle with the inputs of write stores the other level first, the inputs then move to
    side, and the next rising edge of the clock is measured. Q must start that edge
    beyond its far slew threshold, so a run that did not store the level stops."""
    if not points:
        raise SimError(f"{name}: no points to simulate")
    values = common(name, bench, {clock, output, *side})
    moving = [pin for pin in side if side[pin] != write[pin]]
    sources = [f"v{pin.lower()} {pin} 0 {number(bench.vdd * level_of)}" for pin, level_of in side.items()
               if pin not in moving]
    sources += [f"v{pin.lower()} {pin} 0 pwl(0 {number(bench.vdd * write[pin])} 1e-9 {number(bench.vdd * write[pin])})"
                for pin in moving]
    sources.append(f"vrel {clock} 0 pwl(0 0 1e-9 0)")
    thresholds = bench.thresholds
    out = "rise" if level else "fall"

    lines = []
    results = []
    for point, (slew, load) in enumerate(points):
        rise, fall = ramp(bench, slew, "rise"), ramp(bench, slew, "fall")
        falls = START + rise + SETTLE
        moves = falls + fall
        measured = moves + rise + SETTLE
        clock_wave = [0, 0, START, 0, START + rise, bench.vdd, falls, bench.vdd, moves, 0, measured, 0,
                      measured + rise, bench.vdd]
        lines += [f"* point {point}", f"alter cload = {number(load)}",
                  f"alter @vrel[pwl] = [ {' '.join(number(value) for value in clock_wave)} ]"]
        for pin in moving:
            start, end = bench.vdd * write[pin], bench.vdd * side[pin]
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {number(start)} {number(moves)} {number(start)} "
                         f"{number(moves + rise)} {number(end)} ]")
        lower = thresholds[f"slew_lower_{out}"] * bench.vdd
        upper = thresholds[f"slew_upper_{out}"] * bench.vdd
        middle = thresholds[f"output_{out}"] * bench.vdd
        after = f"td={number(measured)}"
        if out == "rise":
            far = max(thresholds[f"slew_upper_{out}"], thresholds[f"output_{out}"])
            stop = f"stop when time > {number(measured)} when v({output}) > {number(bench.vdd * (1 + far) / 2)}"
            slew_meas = (f"trig v({output}) val={number(lower)} {after} rise=1 "
                         f"targ v({output}) val={number(upper)} {after} rise=1")
            wrong, limit, side_name = ">", lower, "lower"
        else:
            far = min(thresholds[f"slew_lower_{out}"], thresholds[f"output_{out}"])
            stop = f"stop when time > {number(measured)} when v({output}) < {number(bench.vdd * far / 2)}"
            slew_meas = (f"trig v({output}) val={number(upper)} {after} fall=1 "
                         f"targ v({output}) val={number(lower)} {after} fall=1")
            wrong, limit, side_name = "<", upper, "upper"
        start, delay, transition = f"start_{point}", f"cell_{out}_{point}", f"{out}_transition_{point}"
        where = f"point {point} clock rise"
        lines += [
            stop,
            f"tran {number(rise / STEPS_PER_RAMP)} {number(measured + rise + HORIZON)} 0 "
            f"{number(rise / STEPS_PER_RAMP)}",
            *measure(start, f"find v({output}) at={number(measured)}", where),
            f"if {start} {wrong} {number(limit)}",
            f'  echo "edrom stop: {where}: {output} starts the measured edge at $&{start} V, not beyond its '
            f'{side_name} slew threshold of {number(limit)} V"',
            "  quit 1",
            "end",
            *measure(delay, f"trig v({clock}) val={number(thresholds['input_rise'] * bench.vdd)} {after} rise=1 "
                     f"targ v({output}) val={number(middle)} {after} {out}=1", where),
            *measure(transition, slew_meas, where),
            "delete all",
            "destroy all",
        ]
        results += [delay, transition]
    values.update(inputs="\n".join(sources), output=output, load=number(points[0][1]), runs="\n".join(lines))
    return Deck(name, fill(template("clocked"), values), results, len(points))


def pincap_deck(name, bench, pin, side, slew, loads):
    """Charge drawn from the source of pin over each ramp, for rise and fall."""
    values = common(name, bench, {pin, *side, *loads})
    sources = side_sources(bench, side)
    sources.append(f"vpin {pin} 0 pwl(0 0 1e-9 0)")
    lines = []
    results = []
    for edge in ("rise", "fall"):
        duration = ramp(bench, slew, edge)
        step = duration / STEPS_PER_RAMP
        lines += [
            f"* input {edge}",
            ramp_source("vpin", bench, edge, duration),
            f"tran {number(step)} {number(START + duration + step)} 0 {number(step)}",
            *measure(f"charge_{edge}", f"integ i(vpin) from={number(START)} to={number(START + duration)}",
                     f"input {edge}"),
            "destroy all",
        ]
        results.append(f"charge_{edge}")
    load_lines = [f"cload{index} {port} 0 {number(value)}" for index, (port, value) in enumerate(loads.items())]
    values.update(inputs="\n".join(sources), loads="\n".join(load_lines) or "* no loads",
                  runs="\n".join(lines))
    return Deck(name, fill(template("pincap"), values), results, 2)


def capacitances(bench, charges):
    """rise, fall and mean capacitance in farads from the charges of pincap_deck."""
    rise = charges["charge_rise"] / -bench.vdd
    fall = charges["charge_fall"] / bench.vdd
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}


def parse(deck, text, log=None):
    """Results of deck from ngspice's printed output, each printed exactly once."""
    def place(number):
        return f"log {log}:{number}" if log else f"line {number}"

    found = {}
    printed = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if FAILURE.search(line):
            raise SimError(f"{deck.name}: {line} ({place(number)})")
        match = RESULT.match(line)
        if not match or match.group(1) not in deck.results:
            continue
        name = match.group(1)
        if name in printed:
            where = f"lines {printed[name]} and {number}"
            if log:
                where = f"log {log}, {where}"
            raise SimError(f"{deck.name}: {name} is printed twice ({where})")
        printed[name] = number
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimError(f"{deck.name}: cannot read {line} ({place(number)})") from None
        if not math.isfinite(value):
            raise SimError(f"{deck.name}: {name} is {value} ({place(number)})")
        if value < FAILED:
            raise SimError(f"{deck.name}: {name} is the placeholder of a failed measurement ({place(number)})")
        found[name] = value

    missing = [name for name in deck.results if name not in found]
    if missing:
        raise SimError(f"{deck.name}: no result {', '.join(missing)}" + (f" (log {log})" if log else ""))
    return {name: found[name] for name in deck.results}


def run(deck, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = shutil.which("ngspice")
    if program is None:
        raise SimError(f"{deck.name}: ngspice is not installed")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / f"{deck.name}.sp"
    path.write_text(deck.text)
    # a table of an earlier deck in this folder must never be read as this one's
    for name in deck.tables:
        (folder / name).unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([program, "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=environment)
    output = done.stdout + "\n" + done.stderr
    log = folder / f"{deck.name}.log"
    log.write_text(output)

    if done.returncode != 0:
        lines = output.splitlines()
        stops = [number for number, line in enumerate(lines, 1) if line.startswith("edrom stop")]
        failures = [number for number, line in enumerate(lines, 1) if FAILURE.search(line)]
        if stops or failures:
            number = (stops or failures)[0]
            raise SimError(f"{deck.name}: {lines[number - 1].strip()} (log {log}:{number})")
        raise SimError(f"{deck.name}: ngspice exited with {done.returncode} (log {log})")
    if deck.tables:
        for number, line in enumerate(output.splitlines(), 1):
            if FAILURE.search(line):
                raise SimError(f"{deck.name}: {line.strip()} (log {log}:{number})")
        return {name: read_table(folder / name, deck.name) for name in deck.tables}
    return parse(deck, output, log)


def read_table(path, name):
    """Columns of a wrdata file with vector names, as (names, rows)."""
    if not path.is_file():
        raise SimError(f"{name}: no table {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimError(f"{name}: {path} is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SimError(f"{name}: {path}:{number}: not a row of numbers") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise SimError(f"{name}: {path}:{number}: {len(row)} values under {len(names)} names")
        rows.append(row)
    if not rows:
        raise SimError(f"{name}: {path} has no rows")
    return names, rows


folder_of_worker = None


def claim(queue):
    global folder_of_worker
    folder_of_worker = queue.get()


def run_claimed(deck):
    return run(deck, folder_of_worker)


def run_all(decks, workers, root):
    """Run decks, each worker in its own folder under root; results in deck order."""
    root = Path(root)
    if workers < 1:
        raise SimError(f"workers must be at least 1, not {workers}")
    if workers == 1 or len(decks) <= 1:
        return [run(deck, root / "w0") for deck in decks]
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    for index in range(workers):
        queue.put(str(root / f"w{index}"))
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=claim,
                             initargs=(queue,)) as pool:
        futures = [pool.submit(run_claimed, deck) for deck in decks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
