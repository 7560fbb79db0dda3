"""Strap-row check of layout/checks/straps.py on drawn arrays and on the built ones."""

import importlib.util
import random

import klayout.db as db
import pytest

from conftest import ROOT


def load_check():
    spec = importlib.util.spec_from_file_location("straps", ROOT / "layout" / "checks" / "straps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


straps = load_check()

BUILT = ROOT / "build" / "gds"

# cell geometry in nm
W, H = 4230, 2480
STRAP_H = 1240
WORD_Y = 460
SPINE_COLUMN = 2100


def layers(layout):
    return {name: layout.layer(*spec) for name, spec in straps.LAYERS.items()}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.Box(x0, y0, x1, y1))


def contact(cell, L, cx, cy):
    box(cell, L["Cont"], cx - 80, cy - 80, cx + 80, cy + 80)


def draw_bitcell(layout, name="sram8t_cell"):
    """Enough of sram8t_cell to look like a strap to a careless check: ties, rails, diffusions."""
    cell = layout.create_cell(name)
    L = layers(layout)
    box(cell, layout.layer(189, 4), 0, 0, W, H)

    # rails
    box(cell, L["Metal1"], 0, 0, W, 160)
    box(cell, L["Metal1"], 0, H - 160, W, H)

    # substrate tie
    box(cell, L["Activ"], 1905, 105, 2325, 405)
    box(cell, L["pSD"], 1775, 0, 2455, 500)
    contact(cell, L, 2115, 255)

    # NMOS and PMOS diffusions with contacts
    box(cell, L["Activ"], 300, 800, 3900, 1100)
    contact(cell, L, 410, 950)
    box(cell, L["NWell"], 0, 1400, W, H)
    box(cell, L["Activ"], 1000, 1700, 3000, 1900)
    box(cell, L["pSD"], 800, 1500, 3200, H)
    contact(cell, L, 1110, 1800)

    # NWell tie
    box(cell, L["Activ"], 3570, 1940, 3990, 2240)
    contact(cell, L, 3780, 2090)
    return cell


def draw_strap(layout, metal=True, well_tie=True):
    cell = layout.create_cell("sram8t_strap")
    L = layers(layout)
    box(cell, layout.layer(189, 4), 0, 0, W, STRAP_H)

    # substrate tie and VSS band
    box(cell, L["Activ"], 105, 105, W - 105, 405)
    box(cell, L["pSD"], 0, 0, W, 435)
    for cx in range(400, W - 300, 400):
        contact(cell, L, cx, 255)
    if metal:
        box(cell, L["Metal1"], 0, 0, W, 420)
    else:
        box(cell, L["Metal1"], 0, 0, W - 200, 420)

    # NWell tie and VDD band
    box(cell, L["NWell"], 0, 645, W, STRAP_H)
    if well_tie:
        box(cell, L["Activ"], 2635, 885, 3990, 1185)
        for cx in (2900, 3300, 3700):
            contact(cell, L, cx, 1035)
    box(cell, L["Metal1"], 0, 640, W, STRAP_H)
    return cell


def draw_array(plan, columns=4, **strap_options):
    """Rows from the bottom up: S strap row, C core row (labelled WWL<n>), D dummy row.

    The boundary takes in a spine column on each side, as the built arrays' does.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = draw_bitcell(layout)
    dummy = draw_bitcell(layout, "sram8t_dummy_row") if "D" in plan else None
    strap = draw_strap(layout, **strap_options) if "S" in plan else None
    top = layout.create_cell("sram8t_array")
    L = layers(layout)

    y, core, cells, strap_rows = 0, 0, 0, 0
    for kind in plan:
        cell, height = {"S": (strap, STRAP_H), "C": (bitcell, H), "D": (dummy, H)}[kind]
        flip = (strap_rows if kind == "S" else cells) % 2 == 1
        for c in range(columns):
            mirror = c % 2 == 1
            dx = (c + 1) * W if mirror else c * W
            if flip and mirror:
                trans = db.Trans(db.Trans.R180, dx, y + height)
            elif flip:
                trans = db.Trans(db.Trans.M0, dx, y + height)
            elif mirror:
                trans = db.Trans(db.Trans.M90, dx, y)
            else:
                trans = db.Trans(dx, y)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
        if kind == "C":
            word_y = y + (height - WORD_Y if flip else WORD_Y)
            label = db.Text(f"WWL{core}", db.Trans(-SPINE_COLUMN // 2, word_y))
            top.shapes(L["Metal3.text"]).insert(label)
            core += 1
        if kind == "S":
            strap_rows += 1
        else:
            cells += 1
        y += height

    box(top, layout.layer(189, 4), -SPINE_COLUMN, 0, columns * W + SPINE_COLUMN, y)
    return layout


def write(layout, path):
    layout.write(str(path))
    return path


# synthetic arrays

def test_sixteen_rows_with_three_straps_pass(tmp_path, capsys):
    gds = write(draw_array("SD" + "C" * 8 + "S" + "C" * 8 + "DS"), tmp_path / "a.gds")
    result = straps.check(gds)
    assert result.failures == []
    assert len(result.straps) == 3
    assert len(result.rows) == 16
    assert straps.main([str(gds)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("strap row") for line in lines) == 3
    assert lines[-1].startswith("straps: PASS")


def test_missing_middle_strap_fails_with_count(tmp_path):
    gds = write(draw_array("S" + "C" * 16 + "S"), tmp_path / "a.gds")
    result = straps.check(gds)
    assert len(result.straps) == 2
    assert any(failure.startswith("16 core rows between") for failure in result.failures)
    assert straps.main([str(gds)]) == 1


def test_eight_rows_between_straps_pass(tmp_path):
    gds = write(draw_array("S" + "C" * 8 + "S"), tmp_path / "a.gds")
    assert straps.check(gds).failures == []


def test_nine_rows_between_straps_fail(tmp_path):
    gds = write(draw_array("S" + "C" * 9 + "S"), tmp_path / "a.gds")
    failures = straps.check(gds).failures
    assert len(failures) == 1
    assert failures[0].startswith("9 core rows between")


def test_max_rows_option(tmp_path):
    gds = write(draw_array("S" + "C" * 9 + "S"), tmp_path / "a.gds")
    assert straps.main([str(gds), "--max-rows", "9"]) == 0
    assert straps.main([str(gds), "--max-rows", "8"]) == 1


@pytest.mark.parametrize("plan, missing", [("C" * 4 + "S", "below"), ("S" + "C" * 4, "above")])
def test_core_not_closed_by_straps_fails(tmp_path, plan, missing):
    gds = write(draw_array(plan), tmp_path / "a.gds")
    failures = straps.check(gds).failures
    assert len(failures) == 1
    assert f"no strap row {missing}" in failures[0]


def test_bitcell_rows_are_not_straps(tmp_path):
    gds = write(draw_array("D" + "C" * 4 + "D"), tmp_path / "a.gds")
    result = straps.check(gds)
    assert result.straps == []
    assert len(result.failures) == 2


@pytest.mark.parametrize("options", [{"metal": False}, {"well_tie": False}], ids=["metal", "well_tie"])
def test_strap_row_needs_every_part(tmp_path, options):
    gds = write(draw_array("S" + "C" * 4 + "S", **options), tmp_path / "a.gds")
    assert straps.check(gds).straps == []


def relabel(layout, names):
    """The array with its WWL labels renamed by `names` (old -> new, None drops it)."""
    top = layout.cell("sram8t_array")
    index = layout.find_layer(30, 25)
    texts = list(top.shapes(index).each())
    for shape in texts:
        if shape.text_string in names:
            new = names[shape.text_string]
            if new is None:
                top.shapes(index).erase(shape)
            else:
                shape.text_string = new
    return layout


def test_rows_are_counted_from_the_cells_not_the_labels(tmp_path):
    layout = relabel(draw_array("S" + "C" * 9 + "S"), {"WWL8": None})
    failures = straps.check(write(layout, tmp_path / "a.gds")).failures
    assert "9 core rows but no label WWL8" in failures
    assert any(failure.startswith("9 core rows between") for failure in failures)


def test_a_label_past_the_last_row_fails(tmp_path):
    layout = relabel(draw_array("S" + "C" * 4 + "S"), {"WWL3": "WWL4"})
    failures = straps.check(write(layout, tmp_path / "a.gds")).failures
    assert "4 core rows but no label WWL3" in failures
    assert "4 core rows but labels WWL4 as well" in failures


def test_two_labels_in_one_row_fail(tmp_path):
    layout = draw_array("S" + "C" * 4 + "S")
    top = layout.cell("sram8t_array")
    top.shapes(layout.find_layer(30, 25)).insert(db.Text("WWL4", db.Trans(-SPINE_COLUMN // 2, STRAP_H + WORD_Y + 10)))
    failures = straps.check(write(layout, tmp_path / "a.gds")).failures
    assert "WWL0 and WWL4 label the same core row" in failures


def test_a_label_outside_every_core_row_fails(tmp_path):
    layout = draw_array("S" + "C" * 4 + "S")
    top = layout.cell("sram8t_array")
    top.shapes(layout.find_layer(30, 25)).insert(db.Text("WWL4", db.Trans(-SPINE_COLUMN // 2, STRAP_H // 2)))
    failures = straps.check(write(layout, tmp_path / "a.gds")).failures
    assert any(failure.startswith("WWL4 at 0.620 um lies in no core row") for failure in failures)


# inputs that cannot be judged

def missing_file(tmp_path):
    return tmp_path / "absent.gds"


def without_psd(tmp_path):
    layout = draw_array("S" + "C" * 4 + "S")
    layout.clear_layer(layout.find_layer(14, 0))
    return write(layout, tmp_path / "a.gds")


def without_metal1(tmp_path):
    layout = draw_array("S" + "C" * 4 + "S")
    layout.clear_layer(layout.find_layer(8, 0))
    return write(layout, tmp_path / "a.gds")


def without_labels(tmp_path):
    layout = draw_array("S" + "C" * 4 + "S")
    layout.clear_layer(layout.find_layer(30, 25))
    return write(layout, tmp_path / "a.gds")


def garbled(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def without_bitcells(tmp_path):
    layout = draw_array("S" + "C" * 4 + "S")
    layout.cell("sram8t_cell").name = "sram8t_other"
    return write(layout, tmp_path / "a.gds")


@pytest.mark.parametrize("make, message", [
    (without_bitcells, "no sram8t_cell placed"),
    (missing_file, "no such GDS file"),
    (without_psd, r"no shapes on pSD \(14/0\)"),
    (without_metal1, r"no shapes on Metal1 \(8/0\)"),
    (without_labels, r"no WWL<n> labels"),
    (garbled, "cannot read as GDS"),
], ids=["no_bitcells", "missing", "no_psd", "no_metal1", "no_labels", "garbled"])
def test_unjudgeable_input_is_an_error(tmp_path, capsys, make, message):
    gds = make(tmp_path)
    with pytest.raises(straps.StrapError, match=message):
        straps.check(gds)
    assert straps.main([str(gds)]) == 2
    assert "straps:" in capsys.readouterr().err


# built arrays

@pytest.fixture
def built():
    assert (BUILT / "sram8t_array_16x16.gds").is_file(), "run make layouts first"
    return BUILT


@pytest.mark.parametrize("size, rows, strap_rows", [("8x8", 8, 2), ("16x16", 16, 3)])
def test_built_arrays_pass(built, size, rows, strap_rows):
    result = straps.check(built / f"sram8t_array_{size}.gds")
    assert result.failures == []
    assert len(result.rows) == rows
    assert len(result.straps) == strap_rows


def middle_straps(top, strap):
    """The strap instances in the middle third of the array's height."""
    extent = top.bbox()
    low = extent.bottom + extent.height() / 3
    high = extent.bottom + 2 * extent.height() / 3
    middle = [inst for inst in top.each_inst()
              if inst.cell_index == strap.cell_index() and low < inst.bbox().center().y < high]
    assert middle, "no sram8t_strap placed in the middle third of the array"
    return middle


def test_built_array_without_middle_straps_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "sram8t_array_16x16.gds"))
    top = layout.cell("sram8t_array_16x16") or layout.top_cell()
    strap = layout.cell("sram8t_strap")
    assert strap is not None, "no cell named sram8t_strap"

    middle = middle_straps(top, strap)
    for inst in middle:
        inst.delete()

    result = straps.check(write(layout, tmp_path / "sram8t_array_16x16.gds"))
    assert len(result.straps) == 2
    assert any(failure.startswith("16 core rows between") for failure in result.failures)


def test_built_array_without_middle_strap_activ_and_upper_labels_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "sram8t_array_16x16.gds"))
    top = layout.cell("sram8t_array_16x16")
    strap = layout.cell("sram8t_strap")
    bare = layout.cell(layout.add_cell("sram8t_strap_bare"))
    bare.copy_tree(strap)
    bare.clear(layout.find_layer(1, 0))

    middle = middle_straps(top, strap)
    for inst in middle:
        inst.cell_index = bare.cell_index()

    index = layout.find_layer(30, 25)
    dropped = 0
    for shape in list(top.shapes(index).each()):
        if shape.text_string in {f"WWL{n}" for n in range(8, 16)}:
            top.shapes(index).erase(shape)
            dropped += 1
    assert dropped == 8

    result = straps.check(write(layout, tmp_path / "sram8t_array_16x16.gds"))
    assert len(result.rows) == 16
    assert len(result.straps) == 2
    assert "16 core rows but no label " + ", ".join(f"WWL{n}" for n in range(8, 16)) in result.failures
    assert any(failure.startswith("16 core rows between") for failure in result.failures)
    assert straps.main([str(tmp_path / "sram8t_array_16x16.gds")]) == 1
