"""Corners and rows of the specification, read from the limits file that signoff also reads."""

from dataclasses import dataclass, field
from pathlib import Path

from merbit.design import check_kit, read_toml, DesignError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
STATISTICS = ("sigma/mean",)


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def at(self, overrides):
        """The same corner with the supply or temperature of a row's `at` table."""
        if not overrides:
            return self
        return Corner(self.name, self.process, float(overrides.get("vdd", self.vdd)),
                      float(overrides.get("temp", self.temp)))


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    lower: float | None
    upper: float | None
    unit: str = ""
    cell: str = ""
    corners: tuple = ()
    samples: int = 0
    statistic: str | None = None
    stretch: bool = False
    at: dict = field(default_factory=dict)
    about: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def limit(self):
        return self.lower if self.lower is not None else self.upper

    @property
    def sense(self):
        """'min' where a small figure is the bad one, 'max' where a large one is, 'both' for a row
        with a minimum and a maximum, whose worst value is the one farthest outside either."""
        if self.lower is not None and self.upper is not None:
            return "both"
        return "min" if self.lower is not None else "max"

    @property
    def bounds(self):
        return (self.lower, self.upper)

    def holds(self, value):
        if self.lower is not None and not value >= self.lower:
            return False
        if self.upper is not None and not value <= self.upper:
            return False
        return True

    def bound_text(self):
        parts = []
        if self.lower is not None:
            parts.append(f"at least {self.lower:g}")
        if self.upper is not None:
            parts.append(f"at most {self.upper:g}")
        return " and ".join(parts)


@dataclass(frozen=True)
class Spec:
    path: Path
    kit: str
    corners: dict
    rows: dict

    def _pick(self, kind, table, name):
        if name not in table:
            raise SpecError(f"{self.path}: unknown {kind} '{name}'; the specification has {', '.join(table)}")
        return table[name]

    def corner(self, name):
        return self._pick("corner", self.corners, name)

    def row(self, name):
        return self._pick("row", self.rows, name)

    def row_corners(self, row):
        """The corners a row is held at, with its `at` supply or temperature applied."""
        names = row.corners or tuple(self.corners)
        return [self.corner(name).at(row.at) for name in names]


def _number(path, where, key, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise SpecError(f"{path}: {where}.{key} is not a number")
    return float(value)


def _corner(path, entry):
    if not isinstance(entry, dict):
        raise SpecError(f"{path}: a [[corner]] entry is not a table")
    for key in ("name", "process", "vdd", "temp"):
        if key not in entry:
            raise SpecError(f"{path}: corner {entry.get('name', '?')} has no {key}")
    name = entry["name"]
    if entry["process"] not in PROCESSES:
        raise SpecError(f"{path}: corner {name} has unknown process '{entry['process']}'")
    return Corner(name, entry["process"], _number(path, name, "vdd", entry["vdd"]),
                  _number(path, name, "temp", entry["temp"]))


def _row(path, entry, corner_names):
    if not isinstance(entry, dict):
        raise SpecError(f"{path}: a [[spec]] entry is not a table")
    name = entry.get("name")
    if not name or "figure" not in entry:
        raise SpecError(f"{path}: a [[spec]] entry needs a name and a figure")
    figure = entry["figure"]
    if not isinstance(figure, str) or figure.count(".") != 1:
        raise SpecError(f"{path}: row {name} has figure '{figure}', not BENCH.NAME")
    lower = _number(path, name, "min", entry["min"]) if "min" in entry else None
    upper = _number(path, name, "max", entry["max"]) if "max" in entry else None
    if lower is None and upper is None:
        raise SpecError(f"{path}: row {name} has neither min nor max")
    statistic = entry.get("statistic")
    if statistic is not None and statistic not in STATISTICS:
        raise SpecError(f"{path}: row {name} has statistic '{statistic}', which Merbit does not compute")
    corners = tuple(entry.get("corners", ()))
    for corner in corners:
        if corner not in corner_names:
            raise SpecError(f"{path}: row {name} names unknown corner '{corner}'")
    samples = entry.get("samples", 0)
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 0:
        raise SpecError(f"{path}: row {name} has samples = {samples!r}")
    if statistic and samples < 2:
        raise SpecError(f"{path}: row {name} asks for {statistic} with fewer than 2 samples")
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{path}: row {name} has stretch = {stretch!r}, which is not true or false")
    at = entry.get("at", {})
    if not isinstance(at, dict) or set(at) - {"vdd", "temp"}:
        raise SpecError(f"{path}: row {name} has an `at` Merbit cannot apply: {at!r}")
    for key, value in at.items():
        _number(path, name, f"at.{key}", value)
    return Row(name=name, figure=figure, lower=lower, upper=upper, unit=entry.get("unit", ""),
               cell=entry.get("cell", ""), corners=corners, samples=samples, statistic=statistic,
               stretch=stretch, at=dict(at), about=entry.get("about", ""))


def _entries(path, data, seen=()):
    """The limits file's entries, after those of the files it includes.

    signoff's configuration includes the locked limits file and adds the project's own rows, and
    signoff runs from the project's root, which holds the folder of the configuration.
    """
    include = data.get("include", [])
    include = [include] if isinstance(include, str) else include
    if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
        raise SpecError(f"{path}: include is neither a path nor a list of paths")
    root = path.resolve().parent.parent
    kits, corners, rows = [], [], []
    seen = seen + (path.resolve(),)
    for name in include:
        included = root / name
        if included.resolve() in seen:
            raise SpecError(f"{path}: includes {name}, which includes it in turn")
        kit, more_corners, more_rows = _entries(included, read_toml(included, "included limits file", SpecError),
                                                seen)
        kits += kit
        corners += more_corners
        rows += more_rows
    if "kit" in data:
        kits.append((path, data["kit"]))
    for key, table in (("corner", corners), ("spec", rows)):
        entries = data.get(key, [])
        if not isinstance(entries, list):
            raise SpecError(f"{path}: {key} is not a list of [[{key}]] entries")
        table += entries
    return kits, corners, rows


def load_spec(path="signoff/sram8t.toml"):
    """Corners and rows of a limits file, or of signoff's configuration with the files it includes."""
    path = Path(path)
    data = read_toml(path, "limits file", SpecError)
    kits, corner_entries, row_entries = _entries(path, data)

    if not kits:
        raise SpecError(f"{path}: no kit given")
    for where, kit in kits:
        try:
            kit = check_kit(kit)
        except DesignError as err:
            raise SpecError(f"{where}: {err}") from None
    if len({kit for _, kit in kits}) > 1:
        raise SpecError(f"{path}: the included files name different kits")

    if not corner_entries:
        raise SpecError(f"{path}: no [[corner]] entries")
    corners = {}
    for entry in corner_entries:
        corner = _corner(path, entry)
        if corner.name in corners:
            raise SpecError(f"{path}: corner {corner.name} is given twice")
        corners[corner.name] = corner

    if not row_entries:
        raise SpecError(f"{path}: no [[spec]] rows")
    rows = {}
    for entry in row_entries:
        row = _row(path, entry, corners)
        if row.name in rows:
            raise SpecError(f"{path}: row {row.name} is given twice")
        rows[row.name] = row
    return Spec(path=path, kit=kit, corners=corners, rows=rows)
