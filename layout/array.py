#!/usr/bin/env python3
"""Places and routes sram8t_array_8x8 and sram8t_array_16x16 with laygo2 on the SG13G2 grids."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
from laygo2.object.database import Design
from laygo2.object.physical import Rect

# This file's name hides the standard array module, which other packages import, so its own folder
# leaves the path and the technology is imported from the project's root.
HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(ROOT))

from layout import sg13g2  # noqa: E402
from merbit.design import DesignError  # noqa: E402

SIZES = (8, 16)
STRAP_SPACING = 8        # core rows at most between two strap rows
VSS, VDD = "VSS", "VDD"


class ArrayError(ValueError):
    pass


@dataclass
class Row:
    kind: str            # strap, dummy or core
    index: int = -1      # core row number
    unit: int = 0        # bottom, in placement rows
    flipped: bool = False

    @property
    def height(self):
        return 1 if self.kind == "strap" else 2

    @property
    def top_rail(self):
        return VSS if self.flipped else VDD


def row_plan(rows):
    """Rows from the bottom: dummy, strap, core groups of at most STRAP_SPACING with straps between, strap, dummy.

    A bitcell or strap cell is unflipped with VSS at its bottom edge, so each one flips when the edge
    below it is VDD. The dummy rows sit outside the straps so that a strap's NWell never meets the
    array edge, where it would be too narrow (NW.a) and its tie too close to the well edge (NW.e).
    """
    if rows < 1:
        raise ArrayError(f"an array needs at least one core row, not {rows}")
    plan = [Row("dummy"), Row("strap")]
    for r in range(rows):
        if r and r % STRAP_SPACING == 0:
            plan.append(Row("strap"))
        plan.append(Row("core", r))
    plan += [Row("strap"), Row("dummy")]

    unit, edge = 0, VSS
    for row in plan:
        row.unit = unit
        row.flipped = edge == VDD
        edge = row.top_rail
        unit += row.height
    return plan


def template_name(row, column, columns):
    dummy_column = column in (0, columns + 1)
    if row.kind == "strap":
        return "strap"
    if row.kind == "dummy":
        return "dummy_corner" if dummy_column else "dummy_row"
    return "dummy_col" if dummy_column else "bitcell"


def supply_tracks(plan, row_height):
    """(y, via y, net) of every Metal1 rail or strap band that the spines pick up."""
    band = {net: centre for net, (centre, _) in sg13g2.strap_bands(row_height).items()}
    rail, via = sg13g2.bitcell.RAIL // 2, sg13g2.OUTER_VIA // 2
    bottom, top = plan[0], plan[-1]
    top_y = (top.unit + top.height) * row_height
    tracks = [(rail, via, VDD if bottom.flipped else VSS), (top_y - rail, top_y - via, top.top_rail)]
    for below, above in zip(plan, plan[1:]):
        if below.kind != "strap" and above.kind != "strap":
            y = above.unit * row_height
            tracks.append((y, y, below.top_rail))
    for row in plan:
        if row.kind != "strap":
            continue
        base = row.unit * row_height
        for net, centre in band.items():
            y = base + (row_height - centre if row.flipped else centre)
            tracks.append((y, y, net))
    return sorted(tracks)


def generate(rows, columns, templates, grids):
    name = f"sram8t_array_{rows}x{columns}"
    geometry = templates.geometry
    width, row_height = geometry.width, geometry.height // 2
    placement, rails, lines = grids["placement"], grids["rails_12"], grids["lines_23"]
    design = Design(name=name, libname=sg13g2.LIBRARY)
    plan = row_plan(rows)

    # 1. instances, 2. placement: mirrored on alternate columns, rows flipped to share their rails
    for row in plan:
        for column in range(columns + 2):
            mirrored = column % 2 == 1
            transform = {(False, False): "R0", (True, False): "MX",
                         (False, True): "MY", (True, True): "R180"}[(row.flipped, mirrored)]
            label = f"r{row.index}" if row.kind == "core" else f"{row.kind}{row.unit}"
            instance = templates[template_name(row, column, columns)].generate(
                name=f"{label}c{column - 1}", transform=transform)
            origin = [column + (1 if mirrored else 0), row.unit + (row.height if row.flipped else 0)]
            design.place(inst=instance, grid=placement, mn=origin)

    # 3. supplies: rails and strap bands out to a VSS and a VDD spine on Metal2 in each edge column
    right = (columns + 2) * width
    edge = sg13g2.EDGE_COLUMN
    spine = {(VSS, -1): -(edge - sg13g2.SPINE_VSS), (VDD, -1): -(edge - sg13g2.SPINE_VDD),
             (VSS, 1): right + edge - sg13g2.SPINE_VSS, (VDD, 1): right + edge - sg13g2.SPINE_VDD}
    tracks = supply_tracks(plan, row_height)
    for y, via_y, net in tracks:
        for side, start in ((-1, 0), (1, right)):
            x = spine[(net, side)]
            design.route(grid=rails, mn=[rails.mn([start, y]), rails.mn([x, y])])
            design.via(grid=rails, mn=rails.mn([x, via_y]))
    for (net, side), x in spine.items():
        ys = [via_y for _, via_y, n in tracks if n == net]
        design.route(grid=rails, mn=[rails.mn([x, ys[0]]), rails.mn([x, ys[-1]])])

    # 4. word lines of the core rows out to the left edge on Metal3
    stubs = []
    for row in plan:
        if row.kind != "core":
            continue
        base = row.unit * row_height
        for port, y in (("WWL", geometry.word_y), ("RWL", geometry.read_y)):
            line_y = base + (2 * row_height - y if row.flipped else y)
            a, b = lines.mn([-edge, line_y]), lines.mn([0, line_y])
            design.route(grid=lines, mn=[a, b])
            stubs.append((f"{port}{row.index}", a, b))

    # 5. pins: word lines at the left edge, bit lines at the top edge, away from row 0, and the
    # supplies on the left spines
    for pin, a, b in stubs:
        design.pin(name=pin, grid=lines, mn=[a, b], netname=pin)
    top_y = (plan[-1].unit + plan[-1].height) * row_height
    pin_y = (top_y - row_height + max(lines.hgrid.elements), top_y)
    for column in range(1, columns + 1):
        base = column * width
        mirrored = column % 2 == 1
        for port, track in (("WBL", geometry.wbl_x), ("WBLB", geometry.wblb_x), ("RBL", geometry.rbl_x)):
            x = base + (width - track if mirrored else track)
            pin = f"{port}{column - 1}"
            design.pin(name=pin, grid=lines, mn=[lines.mn([x, pin_y[0]]), lines.mn([x, pin_y[1]])], netname=pin)
    for net in (VSS, VDD):
        ys = [via_y for _, via_y, n in tracks if n == net]
        x = spine[(net, -1)]
        design.pin(name=net, grid=rails, mn=[rails.mn([x, ys[0]]), rails.mn([x, ys[1]])], netname=net)

    # 6. boundary and export
    design.append(Rect(xy=[[-edge, 0], [right + edge, top_y]], layer=["prBoundary", "boundary"], name="boundary"))
    return design


def build(templates, grids, rows, columns):
    design = generate(rows, columns, templates, grids)
    return sg13g2.export(design, templates.layout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default="design/sram8t.toml")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--size", type=int, action="append", choices=SIZES,
                        help="array size to draw (default: both)")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for size in args.size or SIZES:
        try:
            templates = sg13g2.load_templates(args.design)
            grids = sg13g2.load_grids(templates)
            top = build(templates, grids, size, size)
        except (DesignError, sg13g2.GeometryError, ArrayError) as err:
            print(f"array: {err}", file=sys.stderr)
            return 1
        path = out / f"{top.name}.gds"
        options = db.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        templates.layout.write(str(path), options)
        extent = top.dbbox()
        print(f"{top.name} {extent.width():.3f} x {extent.height():.3f} um, {extent.width() * extent.height():.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
