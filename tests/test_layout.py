import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from test_write_bench import sizes_with

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("bitcell", ROOT / "layout" / "bitcell.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bitcell = load_generator()


def gates(gds):
    """Drawn gates (GatPoly over Activ) of the top cell as (width, length) in um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    result = []
    for polygon in (activ & poly).merged().each():
        extent = polygon.bbox()
        # every gate is drawn with vertical poly, so its width runs along y
        result.append((round(extent.height() * layout.dbu, 3), round(extent.width() * layout.dbu, 3)))
    return sorted(result)


def build(tmp_path, name, text):
    design = tmp_path / f"{name}.toml"
    design.write_text(text)
    out = tmp_path / name
    assert bitcell.main(["--design", str(design), "--out", str(out)]) == 0
    return out


def test_changed_width_reaches_netlist_and_gds(tmp_path, make_cells):
    sizes = bitcell.load_sizes(ROOT / "design" / "sram8t.toml")
    wider = round(sizes["T4"].w + 0.10, 3)
    changed = sizes_with({"T4": (wider, sizes["T4"].l), "T6": (wider, sizes["T6"].l)})

    before = gates(build(tmp_path, "before", sizes_with({})) / "sram8t_cell.gds")
    after = gates(build(tmp_path, "after", changed) / "sram8t_cell.gds")
    assert len(before) == len(after) == 8
    assert after.count((wider, sizes["T4"].l)) == 2
    assert before.count((wider, sizes["T4"].l)) == 0

    design = tmp_path / "after.toml"
    assert make_cells.main(["--design", str(design), "--out", str(tmp_path / "cells")]) == 0
    netlist = (tmp_path / "cells" / "sram8t_cell.spice").read_text()
    t4 = next(line for line in netlist.splitlines() if line.startswith("XT4 "))
    assert f"w={wider:.3f}u" in t4


def test_changed_length_reaches_gds(tmp_path):
    sizes = bitcell.load_sizes(ROOT / "design" / "sram8t.toml")
    changed = sizes_with({"T1": (sizes["T1"].w, 1.0), "T2": (sizes["T2"].w, 1.0)})
    after = gates(build(tmp_path, "long", changed) / "sram8t_cell.gds")
    assert after.count((sizes["T1"].w, 1.0)) == 2


def test_drawn_gates_match_sizes():
    sizes = bitcell.load_sizes(ROOT / "design" / "sram8t.toml")
    expected = sorted((round(d.w, 3), round(d.l, 3)) for d in sizes.values())
    gds = ROOT / "build" / "gds" / "sram8t_cell.gds"
    assert gds.is_file(), "run make layouts first"
    assert gates(gds) == expected


@pytest.mark.parametrize("text", ["kit = \"ihp-sg13g2\"\n[T1\nw = 0.3\n", "kit = \"nokit\"\n"])
def test_generator_refuses_bad_design(tmp_path, text, capsys):
    design = tmp_path / "bad.toml"
    design.write_text(text)
    assert bitcell.main(["--design", str(design), "--out", str(tmp_path / "out")]) == 1
    assert "bitcell:" in capsys.readouterr().err
    assert not (tmp_path / "out" / "sram8t_cell.gds").exists()


def test_generator_refuses_missing_design(tmp_path, capsys):
    assert bitcell.main(["--design", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_signoff_area_is_generator_bounding_box(tmp_path):
    """signoff's sram8t_cell.area_um2 must be the box the generator drew, not the pitch."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    gds = ROOT / "build" / "gds" / "sram8t_cell.gds"
    assert gds.is_file(), "run make layouts first"
    layout = db.Layout()
    layout.read(str(gds))
    drawn = bitcell.bounding_box_um2(layout.top_cell())

    run = subprocess.run(["signoff", "run", "signoff/sram8t.toml", "--only", "lvs"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    report = json.loads((ROOT / "build" / "signoff" / "sram8t" / "report.json").read_text())
    figure = report["checks"]["lvs"]["figures"]["sram8t_cell.area_um2"]["value"]
    assert figure == pytest.approx(drawn, abs=1e-4)

    sizes = bitcell.load_sizes(ROOT / "design" / "sram8t.toml")
    geometry = bitcell.Bitcell(sizes)
    assert drawn == pytest.approx(geometry.width * geometry.height / 1e6, abs=1e-6)


def test_odd_lengths_stay_on_the_grid(tmp_path):
    """Lengths of an odd multiple of 5 nm must not put an edge between grid points or close Gat.b."""
    sizes = bitcell.load_sizes(ROOT / "design" / "sram8t.toml")
    odd = {name: (sizes[name].w, 0.145) for name in ("T1", "T2", "T7", "T8")}
    odd["T3"] = odd["T5"] = (sizes["T3"].w, 0.135)
    layout, cell, geometry = bitcell.build(bitcell.load_sizes(write_design(tmp_path, sizes_with(odd))))
    for index in layout.layer_indexes():
        for polygon in db.Region(cell.shapes(index)).each():
            for point in polygon.each_point_hull():
                assert point.x % 5 == 0 and point.y % 5 == 0, f"{layout.get_info(index)} at {point}"

    # the T8 and T7 gates share an Activ with no contact between them
    poly = db.Region(cell.shapes(layout.layer(*bitcell.LAYERS["GatPoly"]))).merged()
    left = geometry.x["g5"] + geometry.t["T8"].right
    right = geometry.x["g6"] - geometry.t["T7"].left
    assert right - left >= bitcell.POLY_SPACE
    assert poly.interacting(db.Region(db.Box(left + 1, geometry.yn0, right - 1, geometry.yn0 + 10))).is_empty()


def write_design(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path
