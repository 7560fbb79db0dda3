import importlib.util
import re

import klayout.db as db
import pytest

from conftest import ROOT
from test_layout import gates
from test_write_bench import sizes_with


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


array = load("array_generator", "layout/array.py")
sg13g2 = array.sg13g2


@pytest.fixture(scope="module")
def library():
    templates = sg13g2.load_templates()
    return templates, sg13g2.load_grids(templates)


# row plan

@pytest.mark.parametrize("rows, straps", [(1, 2), (8, 2), (9, 3), (16, 3), (17, 4)])
def test_strap_rows_close_every_group_of_eight(rows, straps):
    plan = array.row_plan(rows)
    kinds = [row.kind for row in plan]
    assert kinds.count("strap") == straps
    assert kinds[:2] == ["dummy", "strap"] and kinds[-2:] == ["strap", "dummy"]
    run = 0
    for kind in kinds[2:-2]:
        run = 0 if kind == "strap" else run + 1
        assert run <= array.STRAP_SPACING


@pytest.mark.parametrize("rows", [8, 16])
def test_rows_meet_on_equal_rails(rows):
    plan = array.row_plan(rows)
    for below, above in zip(plan, plan[1:]):
        bottom_rail = array.VDD if above.flipped else array.VSS
        assert below.top_rail == bottom_rail
        assert above.unit == below.unit + below.height


def test_no_core_rows_is_an_error():
    with pytest.raises(array.ArrayError):
        array.row_plan(0)


# generator

@pytest.mark.parametrize("size", [8, 16])
def test_bounding_box_is_pitch_times_count_plus_ring_and_straps(library, size):
    templates, grids = library
    top = array.build(templates, grids, size, size)
    g = templates.geometry
    straps = 2 + (size - 1) // array.STRAP_SPACING
    boundary = db.Region(top.shapes(templates.layout.layer(*sg13g2.LAYERS[("prBoundary", "boundary")]))).bbox()
    extent = top.bbox()
    assert boundary == extent
    assert extent.width() == (size + 2) * g.width + 2 * sg13g2.EDGE_COLUMN
    assert extent.height() == (size + 2) * g.height + straps * (g.height // 2)
    assert extent.left == -sg13g2.EDGE_COLUMN and extent.bottom == 0


@pytest.mark.parametrize("size", [8, 16])
def test_every_port_is_labelled_once_at_an_edge(library, size):
    templates, grids = library
    top = array.build(templates, grids, size, size)
    extent = top.bbox()
    labels = {}
    for layer in ("Metal1", "Metal2", "Metal3"):
        index = templates.layout.layer(*sg13g2.LAYERS[(layer, "text")])
        for shape in top.shapes(index).each():
            labels.setdefault(shape.text_string, []).append((layer, shape.text.x, shape.text.y))
    ports = [f"{p}{r}" for r in range(size) for p in ("WWL", "RWL")]
    ports += [f"{p}{c}" for c in range(size) for p in ("WBL", "WBLB", "RBL")]
    assert sorted(labels) == sorted(ports + ["VDD", "VSS"])
    for port in ports:
        [(layer, x, y)] = labels[port]
        if port.startswith(("WWL", "RWL")):
            assert layer == "Metal3" and x < 0
        else:
            assert layer == "Metal2" and y > extent.top - templates.geometry.height // 2
    assert all(len(places) == 1 for places in labels.values())


# typed netlist

def instances(text):
    cells = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, *nets = line.split()
            cells[name] = dict(zip(("WWL", "WBL", "WBLB", "RWL", "RBL", "Q", "QB", "VDD", "VSS"), nets))
    return cells


@pytest.mark.parametrize("size", [8, 16])
def test_netlist_ties_only_dummy_lines(make_cells, size):
    cells = instances(make_cells.ring_array_netlist(size, size))
    assert len(cells) == (size + 2) ** 2
    for name, nets in cells.items():
        row, column = re.fullmatch(r"X(rb|rt|r\d+)(cl|cr|c\d+)", name).groups()
        dummy_row, dummy_column = row in ("rb", "rt"), column in ("cl", "cr")
        for port in ("WWL", "RWL"):
            assert (nets[port] == "VSS") == dummy_row
            assert nets[port] != "VDD"
        for port in ("WBL", "WBLB", "RBL"):
            assert (nets[port] == "VDD") == dummy_column
            assert nets[port] != "VSS"
        assert (nets["QB"] == "VDD") == (dummy_row or dummy_column)

    # every core line carries its 16 core cells and the two dummies of the ring
    for index in range(size):
        for port in ("WWL", "RWL", "WBL", "WBLB", "RBL"):
            load = sum(nets[port] == f"{port}{index}" for nets in cells.values())
            assert load == size + 2


def test_committed_netlists_are_the_typed_ones(make_cells):
    for size in (8, 16):
        committed = (ROOT / "cells" / f"sram8t_array_{size}x{size}.spice").read_text()
        assert committed == make_cells.ring_array_netlist(size, size)


# sizes reach the array

def test_changed_width_reaches_the_16x16(tmp_path):
    sizes = sg13g2.bitcell.load_sizes(ROOT / "design" / "sram8t.toml")
    wider = round(sizes["T4"].w + 0.10, 3)
    design = tmp_path / "wider.toml"
    design.write_text(sizes_with({"T4": (wider, sizes["T4"].l), "T6": (wider, sizes["T6"].l)}))
    assert array.main(["--design", str(design), "--out", str(tmp_path), "--size", "16"]) == 0
    drawn = gates(tmp_path / "sram8t_array_16x16.gds")
    assert len(drawn) == 8 * 18 * 18
    assert drawn.count((wider, sizes["T4"].l)) == 2 * 18 * 18


def test_bad_design_is_a_clear_error(tmp_path, capsys):
    design = tmp_path / "broken.toml"
    design.write_text("kit = \"ihp-sg13g2\"\n[T1]\nw = \"wide\"\n")
    assert array.main(["--design", str(design), "--out", str(tmp_path), "--size", "8"]) == 1
    assert capsys.readouterr().err.startswith("array: ")


# technology

def test_grids_sit_at_the_cell_and_kit_pitches(library):
    templates, grids = library
    g = templates.geometry
    placement = grids["placement"]
    assert list(placement[1, 1]) == [g.width, g.height // 2]
    for name, vertical, horizontal in (("routing_12", "Metal2", "Metal1"), ("routing_23", "Metal2", "Metal3")):
        grid = grids[name]
        assert list(grid[1, 1]) == [sg13g2.PITCH[vertical], sg13g2.PITCH[horizontal]]
        assert list(grid.vlayer[0]) == [vertical, "drawing"] and list(grid.hlayer[0]) == [horizontal, "drawing"]


def test_templates_wrap_the_drawn_cells(library):
    templates, _ = library
    g = templates.geometry
    assert templates["bitcell"].cellname == "sram8t_cell"
    assert templates["strap"].cellname == "sram8t_strap"
    for name in ("bitcell", "dummy_col", "dummy_row", "dummy_corner"):
        assert templates[name].bbox().tolist() == [[0, 0], [g.width, g.height]]
    assert templates["strap"].bbox().tolist() == [[0, 0], [g.width, g.height // 2]]
    assert set(templates["bitcell"].pins()) == {"WWL", "RWL", "WBL", "WBLB", "RBL", "Q", "QB", "VDD", "VSS"}
