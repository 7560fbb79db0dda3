#!/usr/bin/env python3
"""Checks that strap rows close an sram8t array GDS at both ends and every few core rows."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layers of SG13G2 (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
}

MAX_ROWS = 8
STRAP_HEIGHT = 1.24      # um
MIN_TIE_COVER = 0.5

WRITE_WORD_LINE = re.compile(r"WWL(\d+)$")
CORE_CELL = "sram8t_cell"

# A strap row: substrate tie (Activ in pSD, out of NWell, on Cont) over at least half the core
# width, an NWell tie (Activ in NWell, out of pSD, on Cont) that fits with it in one strap height,
# and Metal1 unbroken across the core over both ties. A bitcell row fails all three: its ties
# cover a tenth of the width and its 0.16 um rails do not reach over them.

# Core rows are counted from the placements of the bitcell, so a row is never lost with its label.
# Dummy rows and columns are cells of other names. Every core row must carry its WWL<n> label,
# WWL0 to the last, so a missing label is a failure too.

# The core width is the x extent of all Activ, which only the cells carry, dummy columns included.
# The array's prBoundary is not used: it also takes in the supply spine columns, where the strap
# bands stop. A strap row's printed span runs from its lowest to its highest tie.


class StrapError(Exception):
    pass


@dataclass(frozen=True)
class StrapRow:
    y0: float
    y1: float


@dataclass
class Result:
    straps: list
    rows: list
    failures: list


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise StrapError(f"{path}: cannot read as GDS ({err})") from None

    # A file written from a layout that holds other arrays too has several top cells; the one
    # named after the file is the array.
    tops = layout.top_cells()
    named = [cell for cell in tops if cell.name == path.stem]
    if named:
        return layout, named[0]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise StrapError(f"{path}: expected one top cell or one named {path.stem}, found {names}")
    return layout, tops[0]


def flat(layout, top, name, path):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if region.is_empty():
        raise StrapError(f"{path}: no shapes on {name} ({layer}/{datatype})")
    return region.merged()


def core_rows(layout, top, path):
    """(bottom, top) of every row of placed bitcells, in dbu, lowest first."""
    cell = layout.cell(CORE_CELL)
    spans = set()
    if cell is not None:
        for instance in top.each_inst():
            if instance.cell_index == cell.cell_index():
                box = instance.bbox()
                spans.add((box.bottom, box.top))
    if not spans:
        raise StrapError(f"{path}: no {CORE_CELL} placed in {top.name}")
    rows = sorted(spans)
    for low, high in zip(rows, rows[1:]):
        if high[0] < low[1] and (low[1] - high[0]) * 2 > min(low[1] - low[0], high[1] - high[0]):
            raise StrapError(f"{path}: {CORE_CELL} placed at rows that overlap by more than half a cell "
                             f"({low[0]} and {high[0]} dbu)")
    return rows


def word_labels(layout, top, path, rows):
    """Failures of the WWL<n> labels against the core rows: WWL0 to the last, one in each row."""
    layer, datatype = LAYERS["Metal3.text"]
    index = layout.find_layer(layer, datatype)
    heights = {}
    if index is not None:
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            match = WRITE_WORD_LINE.match(text.string)
            if match:
                heights.setdefault(int(match[1]), set()).add(text.y)
    if not heights:
        raise StrapError(f"{path}: no WWL<n> labels on Metal3 text ({layer}/{datatype})")

    failures = []
    missing = [f"WWL{n}" for n in range(len(rows)) if n not in heights]
    if missing:
        failures.append(f"{len(rows)} core rows but no label {', '.join(missing)}")
    extra = [f"WWL{n}" for n in sorted(heights) if n >= len(rows)]
    if extra:
        failures.append(f"{len(rows)} core rows but labels {', '.join(extra)} as well")
    taken = {}
    for n, ys in sorted(heights.items()):
        if len(ys) > 1:
            raise StrapError(f"{path}: WWL{n} is labelled at {len(ys)} different heights")
        y, = ys
        inside = [i for i, (low, high) in enumerate(rows) if low <= y <= high]
        if not inside:
            failures.append(f"WWL{n} at {y * layout.dbu:.3f} um lies in no core row")
            continue
        row = inside[0] if len(inside) == 1 else min(inside, key=lambda i: abs(y - sum(rows[i]) / 2))
        if row in taken:
            failures.append(f"WWL{taken[row]} and WWL{n} label the same core row")
        taken[row] = n
    return failures


def bands(region):
    """Polygons of region grouped by overlapping y ranges, as [y0, y1, boxes]."""
    groups = []
    for box in sorted((polygon.bbox() for polygon in region.each()), key=lambda b: b.bottom):
        if groups and box.bottom < groups[-1][1]:
            groups[-1][1] = max(groups[-1][1], box.top)
            groups[-1][2].append(box)
        else:
            groups.append([box.bottom, box.top, [box]])
    return groups


def covered(boxes, x0, x1):
    """Length of [x0, x1] under the union of the boxes' x ranges."""
    total, reach = 0, x0
    for left, right in sorted((b.left, b.right) for b in boxes):
        left, right = max(left, reach), min(right, x1)
        if right > left:
            total += right - left
            reach = right
    return total


def find_straps(layout, top, path):
    activ = flat(layout, top, "Activ", path)
    cont = flat(layout, top, "Cont", path)
    metal1 = flat(layout, top, "Metal1", path)
    psd = flat(layout, top, "pSD", path)
    nwell = flat(layout, top, "NWell", path)
    x0, x1 = activ.bbox().left, activ.bbox().right
    height = round(STRAP_HEIGHT / layout.dbu)

    # ties
    substrate = ((activ & psd) - nwell).interacting(cont).merged()
    well = ((activ & nwell) - psd).interacting(cont).merged()

    # heights where Metal1 breaks somewhere across the core
    extent = top.bbox()
    holes = db.Region(db.Box(x0, extent.bottom, x1, extent.top)) - metal1
    breaks = [(polygon.bbox().bottom, polygon.bbox().top) for polygon in holes.each()]

    def unbroken(y0, y1):
        return all(high <= y0 or low >= y1 for low, high in breaks)

    # strap rows
    straps = []
    for y0, y1, boxes in bands(substrate):
        if covered(boxes, x0, x1) < MIN_TIE_COVER * (x1 - x0) or not unbroken(y0, y1):
            continue
        wells = [b for b in (p.bbox() for p in well.each())
                 if max(b.top, y1) - min(b.bottom, y0) <= height and unbroken(b.bottom, b.top)]
        if not wells:
            continue
        low = min([y0] + [b.bottom for b in wells])
        high = max([y1] + [b.top for b in wells])
        straps.append(StrapRow(low * layout.dbu, high * layout.dbu))
    return straps


def judge(straps, rows, max_rows):
    failures = []
    if not any(strap.y1 < rows[0] for strap in straps):
        failures.append(f"no strap row below the lowest core row (centre at {rows[0]:.3f} um)")
    if not any(strap.y0 > rows[-1] for strap in straps):
        failures.append(f"no strap row above the highest core row (centre at {rows[-1]:.3f} um)")

    for lower, upper in zip(straps, straps[1:]):
        count = sum(lower.y1 < y < upper.y0 for y in rows)
        if count > max_rows:
            failures.append(f"{count} core rows between the strap rows at {lower.y0:.3f} and "
                            f"{upper.y0:.3f} um, more than {max_rows}")

    for y in rows:
        if any(strap.y0 <= y <= strap.y1 for strap in straps):
            failures.append(f"core row centred at {y:.3f} um lies inside a strap row")
    return failures


def check(path, max_rows=MAX_ROWS):
    if max_rows < 1:
        raise StrapError(f"max rows must be at least 1, not {max_rows}")
    layout, top = read_top(path)
    spans = core_rows(layout, top, path)
    labels = word_labels(layout, top, path, spans)
    rows = [(low + high) / 2 * layout.dbu for low, high in spans]
    straps = sorted(find_straps(layout, top, path), key=lambda strap: strap.y0)
    return Result(straps, rows, labels + judge(straps, rows, max_rows))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks the strap rows of an sram8t array GDS.")
    parser.add_argument("gds")
    parser.add_argument("--max-rows", type=int, default=MAX_ROWS,
                        help=f"most core rows allowed between two strap rows (default {MAX_ROWS})")
    args = parser.parse_args(argv)

    try:
        result = check(args.gds, args.max_rows)
    except StrapError as err:
        print(f"straps: {err}", file=sys.stderr)
        return 2

    for strap in result.straps:
        print(f"strap row y {strap.y0:.3f} .. {strap.y1:.3f} um")
    if result.failures:
        print(f"straps: FAIL, {'; '.join(result.failures)}")
        return 1
    print(f"straps: PASS, {len(result.straps)} strap rows, {len(result.rows)} core rows, "
          f"at most {args.max_rows} core rows between straps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
