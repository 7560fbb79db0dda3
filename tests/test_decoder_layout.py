import re
import shutil
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

from conftest import ROOT
from layout import sg13g2
from layout.sg13g2 import devices, rules
from merbit.design import DRIVERS
from test_arrays import load

decoder = load("decoder_generator", "layout/decoder.py")

ROW = devices.LogicRow(2480, 490, 830)
HEIGHT = "self.height = -(-height // 20) * 20"
WORD_LINE = re.compile(r"[WR]WL\d+")

# decoder sizes that load and fit the committed cell's row: n, p, fingers_n, fingers_p
GATES = {
    "address_msb": (0.300, 0.500, 1, 1),
    "address_lsb": (0.840, 1.390, 2, 2),
    "msb": (0.270, 0.830, 1, 1),
    "row": (0.440, 0.245, 1, 1),
    "select": (0.700, 1.160, 2, 2),
    "write_gate": (0.490, 0.830, 1, 1),
    "read_gate": (0.490, 0.830, 1, 1),
    "write_driver": (2.700, 5.810, 6, 7),
    "read_driver": (2.940, 2.900, 6, 5),
}


def write_sizes(path, finger_n=0.490, finger_p=0.830, product=None, **changes):
    lines = ['kit = "ihp-sg13g2"', "length = 0.130", f"finger_n = {finger_n}", f"finger_p = {finger_p}"]
    if product:
        lines.append(f'product = "{product}"')
    for name, (n, p, fingers_n, fingers_p) in {**GATES, **changes}.items():
        header = f"[[{name}]]" if name in DRIVERS else f"[{name}]"
        lines += ["", header, f"n = {n}", f"p = {p}", f"fingers_n = {fingers_n}", f"fingers_p = {fingers_p}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def product_sizes(path, product):
    """Sizes with the product gate of the given kind; a NAND2 slice takes a one-unit NAND2 and an inverter."""
    if product == "nor2":
        return write_sizes(path)
    return write_sizes(path, product=product, msb=(0.490, 0.830, 1, 1), msb_inverter=(0.980, 1.660, 2, 2))


@pytest.fixture(scope="module")
def plan():
    return decoder.array_plan(ROOT / "design" / "sram8t.toml")


def drawn_gates(instance):
    """(width, length) in nm of every gate, GatPoly over Activ."""
    regions = {"Activ": db.Region(), "GatPoly": db.Region()}
    for element in instance.native_elements.values():
        if element.layer[0] in regions:
            regions[element.layer[0]].insert(db.Box(*(int(v) for v in np.asarray(element.xy).ravel())))
    gates = (regions["Activ"] & regions["GatPoly"]).merged()
    return sorted((polygon.bbox().height(), polygon.bbox().width()) for polygon in gates.each())


def word_line_labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    labels = {}
    for shape in layout.top_cell().shapes(layout.layer(30, 25)).each():
        if shape.is_text() and WORD_LINE.fullmatch(shape.text.string):
            labels[shape.text.string] = shape.text.trans.disp.y
    return labels


def gds_gates(gds):
    """(width, length) in nm of every drawn NMOS gate and every PMOS gate, the latter inside NWell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ, poly, well = (db.Region(top.begin_shapes_rec(layout.layer(n, 0))) for n in (1, 5, 31))
    gates = (activ & poly).merged()
    pmos = gates.inside(well.merged())
    nmos = gates - pmos

    def sizes(region):
        return sorted((polygon.bbox().height(), polygon.bbox().width()) for polygon in region.each())

    return sizes(nmos), sizes(pmos)


def core_slot(plan, r):
    """Bottom and top y of core row r of the array."""
    base, height = next((s[2], s[3]) for s in plan.slots if s[0] == "core" and s[1] == r)
    return base, base + height


def generator_copy(tmp_path, change):
    """The generators and the cell's sizes under tmp_path, with the cell height changed by change nm."""
    tree = tmp_path / "tree"
    for part in ("layout", "merbit"):
        shutil.copytree(ROOT / part, tree / part, ignore=shutil.ignore_patterns("__pycache__"))
    (tree / "design").mkdir()
    shutil.copy(ROOT / "design" / "sram8t.toml", tree / "design")
    bitcell = tree / "layout" / "bitcell.py"
    text = bitcell.read_text()
    assert text.count(HEIGHT) == 1
    bitcell.write_text(text.replace(HEIGHT, f"{HEIGHT} + ({change})"))
    return tree


def run(tree, script, *args):
    # a subprocess, so that the copy's layout and merbit packages are the ones imported
    command = [sys.executable, str(tree / "layout" / script), *map(str, args)]
    return subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=300)


# transistor templates

@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("w, l, nf", [(1200, 130, 3), (900, 150, 2)])
def test_template_draws_each_finger(device, w, l, nf):
    template = devices.transistor_template(device, ROW)
    instance = template.generate(name="m0", params={"w": w, "l": l, "nf": nf})
    assert drawn_gates(instance) == [(w // nf, l)] * nf


def test_fingers_below_the_kit_minimum_are_refused():
    template = devices.transistor_template("sg13_lv_nmos", ROW)
    with pytest.raises(devices.DeviceError, match="fingers of 140 nm are below the kit's least width of 150 nm"):
        template.generate(name="m0", params={"w": 280, "l": 130, "nf": 2})


def test_unknown_device_is_refused():
    with pytest.raises(devices.DeviceError, match="unknown device 'nokit_nmos'"):
        devices.transistor_template("nokit_nmos", ROW)


@pytest.mark.parametrize("device, w, limit", [("sg13_lv_nmos", 600, 490), ("sg13_lv_pmos", 900, 830)])
def test_fingers_wider_than_the_row_are_refused(device, w, limit):
    template = devices.transistor_template(device, ROW)
    with pytest.raises(devices.DeviceError, match=f"wider than the {limit} nm the row holds"):
        template.generate(name="m0", params={"w": w, "l": 130, "nf": 1})


# logic row

def test_row_refuses_fingers_beyond_the_pitch():
    with pytest.raises(devices.DeviceError, match="700 and 900 nm do not fit a row pitch of 2480 nm"):
        devices.LogicRow(2480, 700, 900).check()


def test_row_holds_fingers_that_fit():
    devices.LogicRow(2480, 490, 830).check()


# word-line pins against the array

def test_word_line_pins_sit_on_the_array_pins(tmp_path, plan):
    sizes = decoder.load_decoder_sizes(write_sizes(tmp_path / "sizes.toml"))
    _, design = decoder.build(sizes, plan)
    pins = {pin.netname: int(np.asarray(pin.xy)[:, 1].sum()) // 2
            for pin in design.pins.values() if WORD_LINE.fullmatch(pin.netname)}
    assert len(pins) == 32
    assert pins == plan.pins


def test_word_line_pins_follow_a_taller_cell(tmp_path, plan):
    tree = generator_copy(tmp_path, 40)
    sizes = write_sizes(tmp_path / "sizes.toml")
    out = tmp_path / "out"
    design = tree / "design" / "sram8t.toml"
    for script, args in (("array.py", ["--size", 16]), ("decoder.py", ["--sizes", sizes])):
        result = run(tree, script, "--design", design, "--out", out, *args)
        assert result.returncode == 0, result.stderr

    array_pins = word_line_labels(out / "sram8t_array_16x16.gds")
    decoder_pins = word_line_labels(out / "sram8t_dec4to16.gds")
    assert len(decoder_pins) == 32
    assert decoder_pins == array_pins
    assert all(decoder_pins[name] > y for name, y in plan.pins.items())


def test_shorter_cell_leaves_no_room_for_the_fingers(tmp_path, plan):
    tree = generator_copy(tmp_path, -40)
    sizes = write_sizes(tmp_path / "sizes.toml")
    result = run(tree, "decoder.py", "--sizes", sizes, "--design", tree / "design" / "sram8t.toml",
                 "--out", tmp_path / "out")
    assert result.returncode == 1
    assert f"decoder: fingers of 490 and 830 nm do not fit a row pitch of {plan.pitch - 40} nm" in result.stderr
    assert not (tmp_path / "out" / "sram8t_dec4to16.gds").exists()


# floorplan against the array

def test_decoder_is_as_tall_as_the_array(tmp_path):
    """Both edges meet the array's, and the address and enable pins sit on the bottom one."""
    sizes = write_sizes(tmp_path / "sizes.toml")
    out = tmp_path / "out"
    design = ROOT / "design" / "sram8t.toml"
    assert decoder.main(["--sizes", str(sizes), "--design", str(design), "--out", str(out)]) == 0
    assert run(ROOT, "array.py", "--size", 16, "--design", design, "--out", out).returncode == 0
    extents, boundaries, layouts = {}, {}, {}
    for name in ("sram8t_dec4to16", "sram8t_array_16x16"):
        layout = db.Layout()
        layout.read(str(out / f"{name}.gds"))
        top = layout.top_cell()
        extents[name] = top.bbox()
        boundaries[name] = db.Region(top.begin_shapes_rec(layout.layer(189, 4))).bbox()
        layouts[name] = (layout, top)
    array = boundaries["sram8t_array_16x16"]
    for box in (extents["sram8t_dec4to16"], boundaries["sram8t_dec4to16"]):
        assert (box.bottom, box.top) == (array.bottom, array.top)
    assert extents["sram8t_dec4to16"].height() == extents["sram8t_array_16x16"].height()

    layout, top = layouts["sram8t_dec4to16"]
    # the label's own small box lies on the pin layer too
    pins = [shape.bbox() for shape in top.shapes(layout.layer(10, 2)).each()
            if shape.bbox().height() == decoder.PIN_LENGTH]
    labels = {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(10, 25)).each()
              if shape.is_text()}
    assert set(labels) == {"A0", "A1", "A2", "A3", "WE", "RE", "VDD", "VSS", "VRWL"}
    assert len(pins) == len(labels)
    assert all(pin.bottom == array.bottom for pin in pins)
    for point in labels.values():
        assert any(pin.contains(point) for pin in pins)


def slice_inputs(k, product):
    """The address lines a slice of product k takes: true or complement for a NOR2, the others for a NAND2."""
    nand = product == "nand2"
    a3 = "A3" if bool(k & 2) == nand else "a3_b"
    a2 = "A2" if bool(k & 1) == nand else "a2_b"
    return a3, a2


def slice_gates(sizes, product):
    if product == "nor2":
        return ["nor2"] * sizes.gates["msb"].fingers_n
    return ["nand2"] * sizes.gates["msb"].fingers_n + ["inv"]


def product_rows(plan):
    """Lowest and highest y of the four core rows of each product."""
    return {k: (core_slot(plan, 4 * k)[0], core_slot(plan, 4 * k + 3)[1]) for k in range(4)}


def track_spans(monkeypatch, sizes, plan):
    """The decoder and the x0, x1 of every net's Metal3 in every row, as drawn."""
    spans = {}
    extent = decoder.track_extent

    def spy(name, net, points, right=float("inf")):
        spans[name, net] = extent(name, net, points, right)
        return spans[name, net]

    monkeypatch.setattr(decoder, "track_extent", spy)
    built, _ = decoder.build(sizes, plan)
    return built, spans


@pytest.mark.parametrize("product", ["nor2", "nand2"])
def test_each_slice_sits_where_the_placement_puts_it(tmp_path, plan, product):
    """A slice of its product at the start of every core row, between the spines and the bus in a well
    with ties of its own, then the NAND3 right after the bus."""
    sizes = decoder.load_decoder_sizes(product_sizes(tmp_path / "sizes.toml", product))
    built, _ = decoder.build(sizes, plan)
    rows = {row.name: row for row in built.rows}
    assert set(rows) == {"complements32", "complements10"} | {f"row{r}" for r in range(16)}
    kinds = slice_gates(sizes, product)
    bus_left, bus_right = min(built.bus.values()), max(built.bus.values())
    spine = sg13g2.SPINE_VDD + decoder.SPINE // 2
    holders = {k: set() for k in range(4)}
    inner, columns = set(), set()

    for r in range(16):
        row = rows[f"row{r}"]
        k = r >> 2
        assert row.base == core_slot(plan, r)[0]
        first = next(i for i, placed in enumerate(row.placed) if placed.gate.kind == "nand3")
        head = row.placed[:first]
        assert [placed.gate.kind for placed in head] == kinds
        assert all(b.x == a.x + a.gate.width for a, b in zip(head, head[1:]))
        start, end = head[0].x, head[-1].x + head[-1].gate.width
        assert spine < start and end < bus_left
        assert head[-1].nets["Y"] == f"m{k}"
        assert all((placed.nets["A"], placed.nets["B"]) == slice_inputs(k, product)
                   for placed in head if placed.gate.kind != "inv")
        if product == "nand2":
            assert head[-1].nets["A"] == head[0].nets["Y"] == f"m{k}_b{r & 3}"
            inner.add(head[0].nets["Y"])

        # the slice's own well and ties, within LU.a of its PMOS
        wells = [(x0, x1) for net, x0, x1 in row.wells if x1 < bus_left]
        assert len(wells) == 1 and wells[0][0] < start and end < wells[0][1]
        ties = {kind: x0 for kind, x0, x1 in row.taps if x1 < start}
        assert set(ties) == {"ptap", "ntap"} and wells[0][0] < ties["ntap"]
        assert end - ties["ntap"] < rules.LATCH_UP

        # the NAND3 follows the bus, and the row's tie pair follows the NAND3
        nand3 = [placed for placed in row.placed if placed.gate.kind == "nand3"]
        assert nand3[0].x == built.row_x0 > bus_right
        assert nand3[0].nets["A"] == f"m{k}"
        after = nand3[-1].x + nand3[-1].gate.width
        following = row.placed[first + len(nand3)].x
        assert sorted(kind for kind, x0, x1 in row.taps if after <= x0 and x1 <= following) == ["ntap", "ptap"]
        columns.add((start, nand3[0].x))
    assert len(columns) == 1
    assert inner == (set() if product == "nor2" else {f"m{k}_b{j}" for k in range(4) for j in range(4)})

    # the complements in the dummy rows, that of A2 in the slice column
    bottom, top = rows["complements32"], rows["complements10"]
    assert bottom.base == plan.slots[0][2] and top.base == plan.slots[-1][2]
    assert [(placed.gate.kind, placed.nets["A"], placed.nets["Y"]) for placed in bottom.placed] == \
        [("inv", "A2", "a2_b"), ("inv", "A3", "a3_b")]
    assert [(placed.gate.kind, placed.nets["A"], placed.nets["Y"]) for placed in top.placed] == \
        [("inv", "A1", "a1_b"), ("inv", "A0", "a0_b")]
    assert spine < bottom.placed[0].x and bottom.placed[0].x + bottom.placed[0].gate.width < bus_left
    assert all(placed.x == built.row_x0 + 2 * 300 + decoder.TAP for placed in (bottom.placed[1], top.placed[0]))

    for row in built.rows:
        for placed in row.placed:
            if re.fullmatch(r"m\d", placed.nets["Y"]):
                holders[int(placed.nets["Y"][1])].add(row.name)
    assert holders == {k: {f"row{r}" for r in range(4 * k, 4 * k + 4)} for k in range(4)}


@pytest.mark.parametrize("product", ["nor2", "nand2"])
def test_address_lines_reach_their_gates_from_the_nearest_side(tmp_path, plan, product, monkeypatch):
    """A3, A2 and their complements run on Metal3 in a core row only between the slice and their column,
    left of the product and lower lines, and A1, A0 and their complements only from their column to
    the NAND3."""
    sizes = decoder.load_decoder_sizes(product_sizes(tmp_path / "sizes.toml", product))
    built, spans = track_spans(monkeypatch, sizes, plan)
    rows = {row.name: row for row in built.rows}

    def place(y):
        if y < core_slot(plan, 0)[0]:
            return "bottom"
        if y >= core_slot(plan, 15)[1]:
            return "top"
        return next(r for r in range(16) if core_slot(plan, r)[0] <= y < core_slot(plan, r)[1])

    for net in ("A3", "A2", "a3_b", "a2_b"):
        expected = {r for r in range(16) if net in slice_inputs(r >> 2, product)}
        assert {place(y) for y in built.reach[net]} == expected | {"bottom"}, net
        for r in expected:
            x0, x1 = spans[f"row{r}", net]
            assert rows[f"row{r}"].placed[0].x <= x0 and x1 <= built.bus[net] + decoder.VIA_REACH, (net, r)
            assert x1 < built.bus["m0"] - decoder.VIA_REACH - rules.M2_SPACE, (net, r)
    for bit in (1, 0):
        for net, value in ((f"A{bit}", 1), (f"a{bit}_b", 0)):
            rows_of = {r for r in range(16) for y in built.reach[net] if core_slot(plan, r)[0] <= y < core_slot(plan, r)[1]}
            assert rows_of == {r for r in range(16) if (r >> bit) & 1 == value}, net
            for r in rows_of:
                nand3 = [placed for placed in rows[f"row{r}"].placed if placed.gate.kind == "nand3"]
                x0, x1 = spans[f"row{r}", net]
                assert x0 == built.bus[net] - decoder.VIA_REACH and x1 <= nand3[-1].x + nand3[-1].gate.width, (net, r)


@pytest.mark.parametrize("product", ["nor2", "nand2"])
def test_product_line_runs_beside_its_own_rows_only(tmp_path, plan, product):
    """m0 and m2 share a Metal2 column, as do m1 and m3, each line over its own rows only."""
    sizes = product_sizes(tmp_path / "sizes.toml", product)
    out = tmp_path / "out"
    assert decoder.main(["--sizes", str(sizes), "--design", str(ROOT / "design" / "sram8t.toml"),
                         "--out", str(out)]) == 0
    built, _ = decoder.build(decoder.load_decoder_sizes(sizes), plan)
    assert built.bus["m0"] == built.bus["m2"] and built.bus["m1"] == built.bus["m3"]
    assert len(set(built.bus.values())) == len(built.bus) - 2
    layout = db.Layout()
    layout.read(str(out / "sram8t_dec4to16.gds"))
    top = layout.top_cell()
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()
    spans = product_rows(plan)
    for low, high in (("m0", "m2"), ("m1", "m3")):
        x = built.bus[low]
        column = metal2.interacting(db.Region(db.Box(x - 1, plan.bottom, x + 1, plan.top)))
        pieces = sorted((piece.bbox() for piece in column.each()), key=lambda box: box.bottom)
        assert len(pieces) == 2, low
        for net, box in zip((low, high), pieces):
            k = int(net[1])
            assert spans[k][0] <= box.bottom and box.top <= spans[k][1], net
            # from the first row that the product serves to the last
            assert box.bottom < core_slot(plan, 4 * k)[1] and box.top > core_slot(plan, 4 * k + 3)[0], net


def test_bottom_row_keeps_clear_of_the_enable_lines(tmp_path, plan):
    """The WE and RE lines rise through the bottom row, whose gates stop short of them with the widest
    complement a size may have."""
    path = write_sizes(tmp_path / "sizes.toml", address_msb=(7.840, 13.280, 16, 16))
    built, _ = decoder.build(decoder.load_decoder_sizes(path), plan)
    row = next(row for row in built.rows if row.name == "complements32")
    reach = sg13g2.WIDTH["Metal2"] // 2 + rules.M2_SPACE
    assert [placed.gate.kind for placed in row.placed] == ["inv", "inv"]
    assert all(placed.x + placed.gate.width <= built.enable_x[0] - reach for placed in row.placed)
    assert row.edge < built.enable_x[0]


def test_shared_column_refuses_lines_that_overlap(tmp_path, plan, monkeypatch):
    bus = ["A3 m0" if column == "A3" else "m2" if column == "m0 m2" else column for column in decoder.BUS]
    monkeypatch.setattr(decoder, "BUS", bus)
    sizes = decoder.load_decoder_sizes(write_sizes(tmp_path / "sizes.toml"))
    with pytest.raises(decoder.DecoderError, match="the lines A3 and m0 overlap in their shared column"):
        decoder.build(sizes, plan)


@pytest.mark.parametrize("product", ["nor2", "nand2"])
def test_both_product_kinds_draw_the_schematic_devices(tmp_path, make_cells, product):
    path = product_sizes(tmp_path / "sizes.toml", product)
    out = tmp_path / "out"
    assert decoder.main(["--sizes", str(path), "--design", str(ROOT / "design" / "sram8t.toml"),
                         "--out", str(out)]) == 0
    sizes = decoder.load_decoder_sizes(path)
    expected = {"sg13_lv_nmos": [], "sg13_lv_pmos": []}
    for _, found in make_cells.decoder_groups(sizes):
        for *_, model, w, fingers in found:
            expected[model] += [(round(w * 1000) // fingers, round(sizes.length * 1000))] * fingers
    nmos, pmos = gds_gates(out / "sram8t_dec4to16.gds")
    assert nmos == sorted(expected["sg13_lv_nmos"])
    assert pmos == sorted(expected["sg13_lv_pmos"])


# garbled sizes

@pytest.mark.parametrize("changes, message", [
    ({"write_gate": (0.980, 0.830, 2, 1)}, "write_gate is a nand2 of 2 NMOS and 1 PMOS fingers"),
    ({"finger_n": 0.700, "finger_p": 0.900}, "fingers of 700 and 900 nm do not fit a row pitch"),
])
def test_decoder_refuses_garbled_sizes(tmp_path, capsys, changes, message):
    sizes = write_sizes(tmp_path / "sizes.toml", **changes)
    out = tmp_path / "out"
    assert decoder.main(["--sizes", str(sizes), "--design", str(ROOT / "design" / "sram8t.toml"),
                         "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("decoder: ") and message in error
    assert not (out / "sram8t_dec4to16.gds").exists()


def test_stacked_gate_of_two_fingers_is_two_units(tmp_path, plan):
    sizes = decoder.load_decoder_sizes(write_sizes(tmp_path / "sizes.toml", write_gate=(0.980, 1.660, 2, 2)))
    built, _ = decoder.build(sizes, plan)
    row = next(r for r in built.rows if r.name == "row0")
    write = [p for p in row.placed if p.gate.kind == "nand2" and p.nets.get("B") == "WE"]
    assert len(write) == 2
    assert write[1].x == write[0].x + write[0].gate.width
    assert [d[1:3] for d in write[0].gate.devices].count((490, 1)) == 2


def test_stubs_keep_the_metal2_space():
    half = decoder.STUB // 2
    reach = 2 * half + rules.M2_SPACE
    line = [("A0", 10 * reach, sg13g2.WIDTH["Metal2"])]
    decoder.check_stubs("row", [(0, 0, 900, "a", half), (reach, 0, 900, "b", half)], line)
    with pytest.raises(decoder.DecoderError, match="stubs of a and b"):
        decoder.check_stubs("row", [(0, 0, 900, "a", half), (reach - 5, 0, 900, "b", half)], line)
    # stubs one above the other clear each other by Mn.b in y
    decoder.check_stubs("row", [(0, 0, 900, "a", half), (0, 900 + rules.M2_SPACE, 1900, "b", half)], line)
    with pytest.raises(decoder.DecoderError, match="stubs of a and b"):
        decoder.check_stubs("row", [(0, 0, 900, "a", half), (0, 895 + rules.M2_SPACE, 1900, "b", half)], line)


@pytest.mark.parametrize("side", [1, -1])
def test_stubs_keep_the_metal2_space_from_each_line_by_its_width(side):
    half = decoder.STUB // 2
    spine = decoder.SPINE
    bus = sg13g2.WIDTH["Metal2"]
    clear = spine // 2 + half + rules.M2_SPACE
    decoder.check_stubs("row", [(side * clear, 0, 900, "a", half)], [("VRWL", 0, spine)])
    with pytest.raises(decoder.DecoderError, match="stub of a at x = .* runs into the line VRWL at 0 nm"):
        decoder.check_stubs("row", [(side * (clear - 5), 0, 900, "a", half)], [("VRWL", 0, spine)])
    # 420 nm from the VRWL spine's centre leaves 10 nm of Metal2 between them
    with pytest.raises(decoder.DecoderError, match="runs into the line VRWL"):
        decoder.check_stubs("row", [(side * 420, 0, 900, "a", half)], [("VRWL", 0, spine)])

    # a narrow line and a wide one either side of the stub, in both orders
    narrow = bus // 2 + half + rules.M2_SPACE
    lines = [("A0", -side * narrow, bus), ("VRWL", side * clear, spine)]
    decoder.check_stubs("row", [(0, 0, 900, "a", half)], lines)
    decoder.check_stubs("row", [(0, 0, 900, "a", half)], lines[::-1])
    lines = [("A0", -side * narrow, bus), ("VRWL", side * (clear - 5), spine)]
    for order in (lines, lines[::-1]):
        with pytest.raises(decoder.DecoderError, match="runs into the line VRWL"):
            decoder.check_stubs("row", [(0, 0, 900, "a", half)], order)


@pytest.mark.parametrize("stubs, lines, message", [
    ([(0, 0, 900, "a", 100)], [], "no Metal2 lines"),
    ([(0, 0, 900, "a", 100)], None, "no Metal2 lines"),
    ([(0, 0, 900, "a", 100)], [5000], "garbled Metal2 line 5000"),
    ([(0, 0, 900, "a", 100)], [("VRWL", 5000)], "garbled Metal2 line"),
    ([(0, 0, 900, "a", 100)], [("VRWL", 5000, 0)], "garbled Metal2 line"),
    ([(0, 900, 0, "a", 100)], [("VRWL", 5000, 620)], "garbled Metal2 stub"),
    ([(0, 0, 900, "a")], [("VRWL", 5000, 620)], "garbled Metal2 stub"),
    ([(0, 0, 900, "a", "100")], [("VRWL", 5000, 620)], "garbled Metal2 stub"),
])
def test_stubs_refuse_garbled_shapes(stubs, lines, message):
    with pytest.raises(decoder.DecoderError, match=message):
        decoder.check_stubs("row", stubs, lines)


def test_tracks_take_fixed_nets_first_and_refuse_an_overflow():
    ends = {"x": [("pad", 0, 0), ("pad", 5000, 1)], "y": [("pad", 100, 0), ("edge", 9000, -1)]}
    tracks = decoder.assign_tracks("row", ends, {"y": 0}, {}, 2)
    assert tracks == {"y": 0, "x": 1}
    crowded = {f"n{k}": [("pad", 0, 0), ("pad", 5000, 1)] for k in range(3)}
    with pytest.raises(decoder.DecoderError, match="do not fit 2 Metal3 tracks"):
        decoder.assign_tracks("row", crowded, {}, {}, 2)
    # two nets on one track keep Mn.b between their ends
    reach = decoder.VIA_REACH
    apart = {"a": [("pad", 0, 0), ("pad", 1000, 1)],
             "b": [("pad", 1000 + 2 * reach + rules.M2_SPACE, 2), ("pad", 3000, 3)]}
    assert set(decoder.assign_tracks("row", apart, {}, {}, 1).values()) == {0}
    apart["b"][0] = ("pad", 1000 + 2 * reach + rules.M2_SPACE - 5, 2)
    with pytest.raises(decoder.DecoderError):
        decoder.assign_tracks("row", apart, {}, {}, 1)


def short_pair(gap, short_first=True):
    """A net too short for M3.d and a long one, gap nm apart between their outer vias' Metal3."""
    reach = decoder.VIA_REACH
    short = [("pad", 0, 0), ("pad", 100, 1)]
    if short_first:
        start = 100 + reach + gap + reach
        return {"short": short, "long": [("pad", start, 2), ("pad", start + 3000, 3)]}
    long = [("pad", -3000 - gap - 2 * reach, 2), ("pad", -gap - 2 * reach, 3)]
    return {"long": long, "short": short}


def test_short_net_is_drawn_to_the_metal3_area():
    x0, x1 = decoder.track_extent("row", "short", short_pair(310)["short"])
    assert x0 == -decoder.VIA_REACH
    assert (x1 - x0) * sg13g2.WIDTH["Metal3"] >= rules.M2_AREA
    assert x1 > 100 + decoder.VIA_REACH


def test_tracks_are_judged_on_the_drawn_metal3():
    # 310 nm between the vias' Metal3, which the short net's growth to M3.d would overlap
    with pytest.raises(decoder.DecoderError, match="do not fit 1 Metal3 tracks"):
        decoder.assign_tracks("row", short_pair(310), {}, {}, 1)
    tracks = decoder.assign_tracks("row", short_pair(310), {}, {}, 2)
    assert tracks["short"] != tracks["long"]

    # just past the drawn end, and Mn.b from it
    ends = short_pair(310)
    _, end = decoder.track_extent("row", "short", ends["short"])
    drawn = end - (100 + decoder.VIA_REACH)
    assert set(decoder.assign_tracks("row", short_pair(drawn + rules.M2_SPACE), {}, {}, 1).values()) == {0}
    with pytest.raises(decoder.DecoderError, match="do not fit 1 Metal3 tracks"):
        decoder.assign_tracks("row", short_pair(drawn + rules.M2_SPACE - 5), {}, {}, 1)


def test_short_net_after_a_long_one_grows_away_from_it():
    ends = short_pair(rules.M2_SPACE, short_first=False)
    assert set(decoder.assign_tracks("row", ends, {}, {}, 1).values()) == {0}
    with pytest.raises(decoder.DecoderError, match="do not fit 1 Metal3 tracks"):
        decoder.assign_tracks("row", short_pair(rules.M2_SPACE - 5, short_first=False), {}, {}, 1)


@pytest.mark.parametrize("ends, fixed, message", [
    ({"a": []}, {}, "net a has no ends"),
    ({"a": [("pad", 0, 0), ("via", 900, 1)]}, {}, "net a has a garbled end"),
    ({"a": [("pad", 0, 0), ("pad", None, 1)]}, {}, "net a has a garbled end"),
    ({"a": [("pad", 0, 0), ("pad", 900)]}, {}, "net a has a garbled end"),
    ({"a": [("pad", 0, 0), ("pad", 900, 1)]}, {"a": 2}, "net a is held to tracks \\[2\\] of a row of 2"),
])
def test_tracks_refuse_garbled_ends(ends, fixed, message):
    with pytest.raises(decoder.DecoderError, match=message):
        decoder.assign_tracks("row", ends, fixed, {}, 2)


def test_decoder_abuts_the_array(tmp_path, plan):
    """Placed left of the 16x16, every word line meets the array's on Metal3, and the wells keep NW.b1."""
    sizes = write_sizes(tmp_path / "sizes.toml")
    out = tmp_path / "out"
    assert decoder.main(["--sizes", str(sizes), "--design", str(ROOT / "design" / "sram8t.toml"),
                         "--out", str(out)]) == 0
    array_gds = out / "sram8t_array_16x16.gds"
    assert run(ROOT, "array.py", "--size", 16, "--design", ROOT / "design" / "sram8t.toml",
               "--out", out).returncode == 0
    regions, labels = {}, {}
    for name, gds in (("decoder", out / "sram8t_dec4to16.gds"), ("array", array_gds)):
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        shift = db.Trans(plan.left - top.bbox().right, 0) if name == "decoder" else db.Trans()
        regions[name] = {layer: db.Region(top.begin_shapes_rec(layout.layer(layer, 0))).transformed(shift)
                         for layer in (30, 31)}
        labels[name] = {shape.text.string: shift * shape.text.trans.disp
                        for shape in top.shapes(layout.layer(30, 25)).each()
                        if shape.is_text() and WORD_LINE.fullmatch(shape.text.string)}
    metal3 = (regions["decoder"][30] + regions["array"][30]).merged()
    for net, point in labels["decoder"].items():
        joined = metal3.interacting(db.Region(db.Box(point, point).enlarged(1)))
        assert joined.interacting(db.Region(db.Box(labels["array"][net], labels["array"][net]).enlarged(1))).count() == 1, net
    gap = regions["decoder"][31].separation_check(regions["array"][31], 1800)
    assert gap.count() == 0
