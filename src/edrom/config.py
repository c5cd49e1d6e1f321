import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "config" / "cells.toml"


class ConfigError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: Path


@dataclass
class Decision:
    cell: str
    corner: str
    written: bool
    error: str
    run: str


@dataclass
class Kit:
    name: str
    library: str
    root: Path

    @property
    def ref(self):
        return self.root / "libs.ref" / self.library

    def mag(self, cell):
        return self.ref / "mag" / f"{cell}.mag"

    @property
    def spice(self):
        return self.ref / "spice" / f"{self.library}.spice"

    @property
    def lef(self):
        return self.ref / "lef" / f"{self.library}.lef"

    @property
    def models(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def netgen_setup(self):
        return self.root / "libs.tech" / "netgen" / f"{self.name}_setup.tcl"


@dataclass
class Config:
    path: Path
    kit: Kit
    cells: list
    sample: list
    corners: dict
    a: float
    transients: dict
    decisions: list = field(default_factory=list)
    per_kind: int = None

    def corner(self, name):
        if name not in self.corners:
            raise ConfigError(f"{self.path}: no corner {name!r} (has {', '.join(self.corners)})")
        return self.corners[name]

    def check_cells(self, names):
        unknown = [name for name in names if name not in self.cells]
        if unknown:
            raise ConfigError(f"{self.path}: cells not in the configuration: {', '.join(unknown)}")
        return names

    def limit(self, stage, cell):
        limits = self.transients.get(stage, {})
        if cell not in limits:
            raise ConfigError(f"{self.path}: no transient limit for {stage} of {cell}")
        return limits[cell]

    def sample_limit(self, stage):
        limits = self.transients.get("sample", {})
        if stage not in limits:
            raise ConfigError(f"{self.path}: no transient limit for {stage} over the sample")
        return limits[stage]

    def paths_per_kind(self):
        if self.per_kind is None:
            raise ConfigError(f"{self.path}: no paths.per_kind, the count of paths of each kind that edrom paths "
                              "tries")
        return self.per_kind

    def decision(self, cell, corner):
        return next((entry for entry in self.decisions if (entry.cell, entry.corner) == (cell, corner)), None)

    def left_out(self, corner):
        return {entry.cell: entry for entry in self.decisions
                if entry.corner == corner and not entry.written}


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def check_a(a):
    if isinstance(a, bool) or not isinstance(a, (int, float)) or not 5 <= a <= 10:
        raise ConfigError(f"a must be a number from 5 to 10, not {a!r}")
    return float(a)


def need(table, key, kind, where):
    if key not in table:
        raise ConfigError(f"{where}: missing key {key!r}")
    if not isinstance(table[key], kind):
        raise ConfigError(f"{where}: {key!r} has the wrong type")
    return table[key]


def kit_cells(kit):
    names = set()
    pattern = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
    names.update(pattern.findall(kit.spice.read_text()))
    return names


def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None

    known = {"kit", "library", "cells", "sample", "corner", "order", "transients", "decision", "paths"}
    extra = set(data) - known
    if extra:
        raise ConfigError(f"{path}: unknown keys {', '.join(sorted(extra))}")

    kit_name = need(data, "kit", str, path)
    library = need(data, "library", str, path)
    kit = Kit(kit_name, library, pdk_root() / kit_name)
    if not kit.root.is_dir():
        raise ConfigError(f"{path}: kit {kit_name!r} is not installed under {pdk_root()}")
    if not kit.ref.is_dir():
        raise ConfigError(f"{path}: kit {kit_name!r} has no library {library!r}")

    cells = need(data, "cells", list, path)
    available = kit_cells(kit)
    unknown = [cell for cell in cells if cell not in available or not kit.mag(cell).is_file()]
    if unknown:
        raise ConfigError(f"{path}: cells not in {library}: {', '.join(unknown)}")
    if len(set(cells)) != len(cells):
        raise ConfigError(f"{path}: a cell is listed twice")
    sample = need(data, "sample", list, path)
    outside = [cell for cell in sample if cell not in cells]
    if outside:
        raise ConfigError(f"{path}: sample cells not in cells: {', '.join(outside)}")

    corners = {}
    for name, table in need(data, "corner", dict, path).items():
        where = f"{path}: corner {name}"
        liberty = kit.ref / "lib" / need(table, "liberty", str, where)
        if not liberty.is_file():
            raise ConfigError(f"{where}: no kit Liberty {liberty.name}")
        corners[name] = Corner(name, need(table, "process", str, where),
                               float(need(table, "vdd", (int, float), where)),
                               float(need(table, "temp", (int, float), where)), liberty)

    try:
        a = check_a(data.get("order", {}).get("a", 5))
    except ConfigError as error:
        raise ConfigError(f"{path}: {error}") from None

    # one limit per cell and stage, and one on the sum over the sample per stage
    transients = need(data, "transients", dict, path)
    for stage, limits in transients.items():
        if not isinstance(limits, dict):
            raise ConfigError(f"{path}: transients.{stage} must be a table of limits")
        for key, limit in limits.items():
            if isinstance(limit, bool) or not isinstance(limit, int) or limit <= 0:
                raise ConfigError(f"{path}: transients.{stage}.{key} must be a positive count")
            known = set(transients) - {"sample"} if stage == "sample" else set(cells)
            if key not in known:
                raise ConfigError(f"{path}: transients.{stage}.{key} names no "
                                  f"{'stage' if stage == 'sample' else 'cell'} of the configuration")

    per_kind = None
    if "paths" in data:
        table = need(data, "paths", dict, path)
        extra = set(table) - {"per_kind"}
        if extra:
            raise ConfigError(f"{path}: unknown keys paths.{', paths.'.join(sorted(extra))}")
        per_kind = need(table, "per_kind", int, f"{path}: paths")
        if isinstance(per_kind, bool) or per_kind < 1:
            raise ConfigError(f"{path}: paths.per_kind must be a positive count")

    decisions = []
    for number, entry in enumerate(data.get("decision", []), 1):
        where = f"{path}: decision {number}"
        fields = {key: need(entry, key, str, where) for key in ("cell", "corner", "error", "run")}
        fields["written"] = need(entry, "written", bool, where)
        if fields["cell"] not in cells or fields["corner"] not in corners:
            raise ConfigError(f"{where}: unknown cell or corner")
        if any((old.cell, old.corner) == (fields["cell"], fields["corner"]) for old in decisions):
            raise ConfigError(f"{where}: a second decision on {fields['cell']} at {fields['corner']}")
        decisions.append(Decision(**fields))

    return Config(path, kit, cells, sample, corners, a, transients, decisions, per_kind)
