"""laygo2 technology for IHP SG13G2: layers, the memory cells as templates, and the grids they sit on."""

import importlib.util
from pathlib import Path

import klayout.db as db
import numpy as np
from laygo2.object.database import GridLibrary, TemplateLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = "sram8t"
DESIGN = ROOT / "design" / "sram8t.toml"

from . import devices, rules

# laygo2 [name, purpose] to GDS (layer, datatype)
LAYERS = {(name, {"pin": "pin", "text": "text"}.get(kind, "boundary" if name == "prBoundary" else "drawing")): spec
          for key, spec in rules.LAYERS.items() for name, _, kind in [key.partition(".")]}

# routing pitches and widths of the kit's digital flow, in nm
PITCH = {"Metal1": 420, "Metal2": 480, "Metal3": 420}
WIDTH = {"Metal1": 160, "Metal2": 200, "Metal3": 200}

# supply spines on Metal2 in an edge column on each side of an array; centres from the outer edge
EDGE_COLUMN = 2100
SPINE = 600
SPINE_VSS = 500
SPINE_VDD = 1400
RAIL_WIDTH = 320         # two abutting 160 nm cell rails
OUTER_VIA = 210          # a Via1 with V1.c on both sides


def _bitcell():
    spec = importlib.util.spec_from_file_location("bitcell", ROOT / "layout" / "bitcell.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bitcell = _bitcell()
GeometryError = bitcell.GeometryError


class Templates(TemplateLibrary):
    """Templates plus the klayout.db cells behind them, which the export step instantiates."""

    def __init__(self, layout, geometry):
        super().__init__(name=LIBRARY)
        self.layout = layout
        self.geometry = geometry


def _via_cell(layout, name, cut, lower, upper):
    cell = layout.create_cell(name)
    half = bitcell.VIA // 2
    cell.shapes(layout.layer(*LAYERS[(cut, "drawing")])).insert(db.Box(-half, -half, half, half))
    pad = db.Box(-half - bitcell.VIA_END, -half - bitcell.VIA_SIDE, half + bitcell.VIA_END, half + bitcell.VIA_SIDE)
    for metal in (lower, upper):
        cell.shapes(layout.layer(*LAYERS[(metal, "drawing")])).insert(pad)
    return cell


def wrap(layout, cell):
    """NativeInstanceTemplate of a drawn cell: its prBoundary as bbox and its labelled pins."""
    extent = db.Region(cell.shapes(layout.layer(*LAYERS[("prBoundary", "boundary")]))).bbox()
    pins = {}
    for (name, purpose), spec in LAYERS.items():
        if purpose != "text":
            continue
        pin_shapes = db.Region(cell.shapes(layout.layer(*LAYERS[(name, "pin")])))
        for shape in cell.shapes(layout.layer(*spec)).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            hit = [p for p in pin_shapes.each() if p.bbox().contains(point)]
            if not hit:
                continue
            area = hit[0].bbox()
            pins[shape.text.string] = Pin(xy=np.array([[area.left, area.bottom], [area.right, area.top]]),
                                          layer=[name, "pin"], netname=shape.text.string)
    bbox = np.array([[extent.left, extent.bottom], [extent.right, extent.top]])
    return NativeInstanceTemplate(libname=LIBRARY, cellname=cell.name, bbox=bbox, pins=pins)


def load_templates(design=DESIGN):
    """Draws the bitcell, the three dummies and the strap cell from a sizes file and wraps them."""
    sizes = bitcell.load_sizes(design)
    layout, cell, geometry = bitcell.build(sizes)
    cells = {
        "bitcell": cell,
        "dummy_col": bitcell.draw_dummy(layout, cell, geometry, "bit"),
        "dummy_row": bitcell.draw_dummy(layout, cell, geometry, "word"),
        "dummy_corner": bitcell.draw_dummy(layout, cell, geometry, "both"),
        "strap": bitcell.draw_strap(layout, geometry),
        "via1": _via_cell(layout, "sram8t_via1", "Via1", "Metal1", "Metal2"),
        "via2": _via_cell(layout, "sram8t_via2", "Via2", "Metal2", "Metal3"),
    }
    templates = Templates(layout, geometry)
    for name, drawn in cells.items():
        templates[name] = wrap(layout, drawn)
    return templates


def _mapping(values, dtype=int):
    return CircularMapping(elements=list(values), dtype=dtype)


def _routing(name, vertical, horizontal, vlayer, hlayer, via, vwidth, hwidth, extension=0):
    """RoutingGrid with one layer each way, a via at every crossing and given track widths."""
    count_v, count_h = len(vertical.elements), len(horizontal.elements)
    return RoutingGrid(
        name=name, vgrid=vertical, hgrid=horizontal,
        vwidth=_mapping(vwidth), hwidth=_mapping(hwidth),
        vextension=_mapping([extension] * count_v), hextension=_mapping([extension] * count_h),
        vlayer=_mapping([[vlayer, "drawing"]] * count_v, object),
        hlayer=_mapping([[hlayer, "drawing"]] * count_h, object),
        pin_vlayer=_mapping([[vlayer, "pin"]] * count_v, object),
        pin_hlayer=_mapping([[hlayer, "pin"]] * count_h, object),
        viamap=CircularMappingArray(elements=[[via] * count_h] * count_v, dtype=object),
        primary_grid="horizontal",
        vextension0=_mapping([extension] * count_v), hextension0=_mapping([extension] * count_h),
    )


def strap_bands(row):
    """Centre and width of the VSS and VDD bands of an unflipped strap cell, from its VSS edge."""
    return {net: ((bottom + top) // 2, top - bottom) for net, (bottom, top) in bitcell.strap_bands(row).items()}


def load_grids(templates):
    """Placement grid at the cell pitch, kit-pitch routing grids, and the array's own tracks."""
    g = templates.geometry
    width, row = g.width, g.height // 2
    grids = GridLibrary(name=LIBRARY)

    # bitcells take two rows of the placement grid, strap cells one
    grids["placement"] = PlacementGrid(
        name="placement",
        vgrid=OneDimGrid(name="placement_x", scope=[0, width], elements=[0]),
        hgrid=OneDimGrid(name="placement_y", scope=[0, row], elements=[0]),
    )

    # kit pitches, for blocks routed on a regular grid
    via1, via2 = templates["via1"], templates["via2"]
    grids["routing_12"] = _routing(
        "routing_12",
        OneDimGrid(name="m2_x", scope=[0, PITCH["Metal2"]], elements=[0]),
        OneDimGrid(name="m1_y", scope=[0, PITCH["Metal1"]], elements=[0]),
        "Metal2", "Metal1", via1, [WIDTH["Metal2"]], [WIDTH["Metal1"]], extension=bitcell.VIA // 2 + bitcell.VIA_END)
    grids["routing_23"] = _routing(
        "routing_23",
        OneDimGrid(name="m2_x", scope=[0, PITCH["Metal2"]], elements=[0]),
        OneDimGrid(name="m3_y", scope=[0, PITCH["Metal3"]], elements=[0]),
        "Metal2", "Metal3", via2, [WIDTH["Metal2"]], [WIDTH["Metal3"]], extension=bitcell.VIA // 2 + bitcell.VIA_END)

    # array supplies: Metal1 tracks on the row edges and the strap bands, Metal2 spines in the edge columns
    # an array's outer rail is one cell rail wide; its via sits on a track of its own, as wide as the via
    # pad, so that the pad stays inside the array and the rail keeps its width beside the dummy cells
    rail_y = {0: RAIL_WIDTH}
    for centre, band in ((bitcell.RAIL // 2, bitcell.RAIL), (OUTER_VIA // 2, OUTER_VIA)):
        rail_y[centre] = rail_y[row - centre] = band
    for centre, band in strap_bands(row).values():
        rail_y[centre] = rail_y[row - centre] = band
    spine_x = {0: WIDTH["Metal2"]}
    for centre in (EDGE_COLUMN - SPINE_VSS, EDGE_COLUMN - SPINE_VDD):
        spine_x[centre % width] = SPINE
        spine_x[-centre % width] = SPINE
    xs = sorted(spine_x)
    ys = sorted(rail_y)
    grids["rails_12"] = _routing(
        "rails_12",
        OneDimGrid(name="spine_x", scope=[0, width], elements=xs),
        OneDimGrid(name="rail_y", scope=[0, row], elements=ys),
        "Metal2", "Metal1", via1, [spine_x[x] for x in xs], [rail_y[y] for y in ys])

    # word lines on Metal3 where a cell puts them and the row edges, bit lines on Metal2 at the cell's tracks
    word_y = {g.word_y, g.read_y, g.height - g.word_y, g.height - g.read_y}
    line_y = sorted({0} | {y % row for y in word_y})
    tracks = {g.wbl_x, g.wblb_x, g.rbl_x}
    line_x = sorted({0, EDGE_COLUMN % width, -EDGE_COLUMN % width} | tracks | {width - x for x in tracks})
    grids["lines_23"] = _routing(
        "lines_23",
        OneDimGrid(name="line_x", scope=[0, width], elements=line_x),
        OneDimGrid(name="line_y", scope=[0, row], elements=line_y),
        "Metal2", "Metal3", via2, [bitcell.BIT_LINE] * len(line_x), [bitcell.WORD_LINE] * len(line_y))
    return grids


def export(design, layout):
    """Writes a laygo2 design into the klayout.db layout that holds its templates' cells.

    laygo2's own GDS writer drops instance transforms, which a mirrored array needs, so klayout.db does it.
    """
    top = layout.create_cell(design.name)
    transforms = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}

    def shapes(layer):
        if tuple(layer) not in LAYERS:
            raise GeometryError(f"layer {layer[0]} {layer[1]} has no GDS number in the SG13G2 technology")
        return top.shapes(layout.layer(*LAYERS[tuple(layer)]))

    def rectangle(xy, layer, hextension=0, vextension=0):
        (x0, y0), (x1, y1) = np.sort(np.asarray(xy), axis=0)
        shapes(layer).insert(db.Box(int(x0 - hextension), int(y0 - vextension),
                                    int(x1 + hextension), int(y1 + vextension)))

    for instance in design.instances.values():
        cell = layout.cell(instance.cellname)
        if cell is None:
            raise GeometryError(f"instance {instance.name} refers to {instance.cellname}, which is not drawn")
        x, y = (int(v) for v in instance.xy)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(transforms[instance.transform], x, y)))
    mirrors = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}
    for instance in design.virtual_instances.values():
        sign = np.array(mirrors[instance.transform])
        for element in instance.native_elements.values():
            rectangle(np.asarray(element.xy) * sign + np.asarray(instance.xy), element.layer)
    for rect in design.rects.values():
        rectangle(rect.xy, rect.layer, rect.hextension, rect.vextension)
    for pin in design.pins.values():
        rectangle(pin.xy, pin.layer)
        (x0, y0), (x1, y1) = np.asarray(pin.xy)
        text_layer = [pin.layer[0], "text"]
        shapes(text_layer).insert(db.Text(pin.netname, db.Trans(int((x0 + x1) // 2), int((y0 + y1) // 2))))
    return top


def row_pitch(design=DESIGN):
    """Height in nm of one core row of the arrays, which is the bitcell's own height."""
    sizes = bitcell.load_sizes(design)
    _, _, geometry = bitcell.build(sizes)
    return geometry.height


def gate_fingers_height(pitch):
    """Height in nm left for one NMOS and one PMOS finger in a logic row of the given pitch.

    Between the two devices sit the N+ and P+ clearances to the NWell edge, whose gap also holds the
    poly bars and their contacts.
    """
    margin = devices.ROW_MARGIN
    gap = rules.NWELL_NPLUS + rules.NWELL_PPLUS
    if gap < rules.PAD + 2 * rules.POLY_CONT_ACTIV:
        raise GeometryError(f"the well gap of {gap} nm cannot hold a poly contact")
    left = pitch - 2 * margin - gap
    if left < 2 * rules.PAD:
        raise GeometryError(f"a row pitch of {pitch} nm leaves {left} nm for the two fingers")
    return left
