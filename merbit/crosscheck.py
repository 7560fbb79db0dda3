"""Merbit's mismatch spreads and read delay against the ones signoff reports for the same rows."""

import csv
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy import stats

from merbit.check import run_name

COVERAGE = 0.997

# Merbit's 18-cell column leaves out the precharge device and the read buffer (1.63 of 23.47 fF, about
# 7 %) and the charge the precharge puts on RBL as it lets go (RBL starts some 19 mV over VDD, 5 % of
# the 400 mV swing). It reads about 12 % fast, 1.517 ns against 1.717 ns on the extracted 16x16 at
# ss_cold. A factor of 2, a 10 % to 90 % measurement or a lost wire load falls far outside.
READ_ROW = "read_delay"
READ_CORNER = "ss_cold"
READ_LOW = 0.80
READ_HIGH = 1.05

# the netlist signoff judges a row on once the cell has a layout
NETLIST = "layout"

WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<at>(?: [a-z]+=[-+0-9.eE]+)*), "
                   r"(?P<statistic>sigma/mean) of (?P<count>\d+) samples$")


class CrosscheckError(RuntimeError):
    pass


@dataclass
class DelayComparison:
    row: str
    where: str
    ours: float
    theirs: float
    low: float
    high: float

    @property
    def ratio(self):
        return self.ours / self.theirs

    @property
    def passed(self):
        return self.low <= self.ratio <= self.high


@dataclass
class Comparison(DelayComparison):
    ours_count: int
    theirs_count: int


def ratio_range(ours_count, theirs_count, coverage=COVERAGE):
    # The two runs draw their samples apart (Merbit on the schematic, signoff on the extracted
    # cell), so sigma/mean differs by chance alone. The ratio of two sample sigmas from one
    # distribution is the root of an F variate, and we accept its two-sided 99.7 % range, which
    # is 1/1.63 to 1.63 for 40 and 40 samples. The means agree within a few percent.
    tail = (1 - coverage) / 2
    return (math.sqrt(stats.f.ppf(tail, ours_count - 1, theirs_count - 1)),
            math.sqrt(stats.f.ppf(1 - tail, ours_count - 1, theirs_count - 1)))


def _json(path, what):
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: {what} not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise CrosscheckError(f"{path}: {what} is not valid JSON ({err})") from None


def _positive(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise CrosscheckError(f"{what}: {value!r} is not a positive number")
    return float(value)


def ours(path):
    """{(row, run name): (sigma/mean, count)} from the JSON of merbit check."""
    data = _json(path, "merbit check JSON")
    try:
        rows = data["rows"]
        found = {}
        for name, entry in rows.items():
            for spread in entry.get("spreads", []):
                key = (name, spread["where"])
                found[key] = (_positive(spread["sigma_mean"], f"{path}: {name} at {spread['where']}"),
                              int(spread["count"]))
    except (KeyError, TypeError, AttributeError, ValueError) as err:
        raise CrosscheckError(f"{path}: no spreads in the form merbit check writes ({err!r})") from None
    return found


def ours_delay(path, where):
    """delay_ns of the nominal read run at a run name, from the JSON of merbit check."""
    data = _json(path, "merbit check JSON")
    try:
        found = [run["figures"]["delay_ns"] for run in data["runs"]
                 if run["deck"] == "read" and run["where"] == where and run["seed"] is None]
    except (KeyError, TypeError) as err:
        raise CrosscheckError(f"{path}: no runs in the form merbit check writes ({err!r})") from None
    if not found:
        raise CrosscheckError(f"{path}: no nominal read run at {where}")
    if len(found) > 1:
        raise CrosscheckError(f"{path}: {len(found)} nominal read runs at {where}")
    return _positive(found[0], f"{path}: read delay at {where}")


def _at_text(at):
    return "".join(f" {key}={value:g}" for key, value in sorted(at.items()))


def theirs(folder, rows, binding=()):
    """{(row, signoff's corner text): (sigma/mean, count)} for the rows named, from signoff's output.

    signoff lists binding rows as items of its spec check and stretch rows only in its notes, so
    an item is looked for only where a row is binding.
    """
    folder = Path(folder)
    report = _json(folder / "report.json", "signoff report")
    try:
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError) as err:
        raise CrosscheckError(f"{folder / 'report.json'}: no spec check with items ({err!r})") from None
    for row in binding:
        if row not in items:
            raise CrosscheckError(f"{folder / 'report.json'}: the spec check has no item {row}")

    values = folder / "spec" / "values.csv"
    found = {}
    for line in _values(values, rows):
        match = WHERE.match(line["where"] or "")
        if not match:
            raise CrosscheckError(f"{values}: cannot read where '{line['where']}' of row {line['row']}")
        value = _value(values, line)
        where = match["corner"] + match["at"]
        if (line["row"], where) in found:
            raise CrosscheckError(f"{values}: two spreads of {line['row']} at {where}")
        found[(line["row"], where)] = (_positive(value, f"{values}: {line['row']} at {where}"),
                                       int(match["count"]))
    return found


def theirs_value(folder, row, where):
    """The value of one row at one corner text, from signoff's values.csv."""
    values = Path(folder) / "spec" / "values.csv"
    found = [line for line in _values(values, {row}) if line["where"] == where]
    if not found:
        raise CrosscheckError(f"{values}: no line of {row} at {where}")
    return _positive(_value(values, found[0]), f"{values}: {row} at {where}")


def _values(values, rows):
    """Lines of signoff's values.csv whose row is one of `rows`, one per row and corner, all on the layout.

    A second line of a row at the same corner, or a line of another netlist, would let one figure
    stand in for another, so either is refused.
    """
    if not values.is_file():
        raise CrosscheckError(f"{values}: signoff's table of values not found")
    with values.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CrosscheckError(f"{values}: no row, where, value and netlist columns")
        lines = [line for line in reader if line["row"] in rows]
    seen = {}
    for line in lines:
        if line["netlist"] != NETLIST:
            raise CrosscheckError(f"{values}: row {line['row']} at {line['where']} is on netlist "
                                  f"{line['netlist']!r}, not the {NETLIST}")
        key = (line["row"], line["where"])
        seen[key] = seen.get(key, 0) + 1
    repeated = [key for key, count in seen.items() if count > 1]
    if repeated:
        row, where = repeated[0]
        raise CrosscheckError(f"{values}: {seen[repeated[0]]} lines of {row} at {where}")
    return lines


def _value(values, line):
    try:
        return float(line["value"])
    except (TypeError, ValueError):
        raise CrosscheckError(f"{values}: row {line['row']} has value {line['value']!r}") from None


def compare(spec, check_json, signoff_folder):
    rows = [row for row in spec.rows.values() if row.statistic == "sigma/mean"]
    if not rows:
        raise CrosscheckError(f"{spec.path}: no sigma/mean rows to compare")
    mine = ours(check_json)
    other = theirs(signoff_folder, {row.name for row in rows}, [row.name for row in rows if not row.stretch])
    comparisons = []
    for row in rows:
        for corner in spec.row_corners(row):
            key_ours = (row.name, run_name(spec, corner))
            key_theirs = (row.name, corner.name + _at_text(row.at))
            if key_ours not in mine:
                raise CrosscheckError(f"{check_json}: no spread of {row.name} at {key_ours[1]}")
            if key_theirs not in other:
                raise CrosscheckError(f"{signoff_folder}: no spread of {row.name} at {key_theirs[1]}")
            (a, n), (b, m) = mine[key_ours], other[key_theirs]
            if n < 2 or m < 2:
                raise CrosscheckError(f"{row.name} at {key_ours[1]}: fewer than 2 samples")
            # a spread of fewer samples has a wider chance range, which would hide a real difference
            for who, count in (("merbit check", n), ("signoff", m)):
                if count != row.samples:
                    raise CrosscheckError(f"{row.name} at {key_ours[1]}: {who} drew {count} samples, "
                                          f"the row asks for {row.samples}")
            low, high = ratio_range(n, m)
            comparisons.append(Comparison(row.name, key_ours[1], a, b, low, high, ours_count=n, theirs_count=m))
    return comparisons


def compare_delay(spec, check_json, signoff_folder):
    row = spec.row(READ_ROW)
    corner = spec.corner(READ_CORNER).at(row.at)
    where = run_name(spec, corner)
    mine = ours_delay(check_json, where)
    other = theirs_value(signoff_folder, row.name, corner.name + _at_text(row.at))
    return DelayComparison(row.name, where, mine, other, READ_LOW, READ_HIGH)


def delay_table(comparison):
    c = comparison
    return _layout(("row", "corner", "merbit ns", "signoff ns", "ratio", "accepted", "status"),
                   [(c.row, c.where, f"{c.ours:.4g}", f"{c.theirs:.4g}", f"{c.ratio:.3f}",
                     f"{c.low:.2f} to {c.high:.2f}", "pass" if c.passed else "FAIL")])


def _layout(header, lines):
    widths = [max(len(line[i]) for line in [header] + lines) for i in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [header] + lines)


def table(comparisons):
    header = ("row", "corner", "merbit", "signoff", "samples", "ratio", "accepted", "status")
    lines = [(c.row, c.where, f"{c.ours:.4g}", f"{c.theirs:.4g}", f"{c.ours_count}/{c.theirs_count}",
              f"{c.ratio:.3f}", f"{c.low:.3f} to {c.high:.3f}", "pass" if c.passed else "FAIL")
             for c in comparisons]
    return _layout(header, lines)
