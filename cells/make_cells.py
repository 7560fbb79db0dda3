#!/usr/bin/env python3
"""Types out the cell schematics from the sizes in design/."""

import argparse
import re
import sys
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from merbit.design import PRODUCT_SLICES, DesignError, load_decoder_sizes, load_sizes  # noqa: E402

DECODER = "sram8t_dec4to16"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# drain, gate, source, bulk
CONNECTIONS = (
    ("T1", "WBL", "WWL", "Q", "VSS"),
    ("T2", "WBLB", "WWL", "QB", "VSS"),
    ("T3", "Q", "QB", "VDD", "VDD"),
    ("T4", "Q", "QB", "VSS", "VSS"),
    ("T5", "QB", "Q", "VDD", "VDD"),
    ("T6", "QB", "Q", "VSS", "VSS"),
    ("T7", "RN", "Q", "VSS", "VSS"),
    ("T8", "RBL", "RWL", "RN", "VSS"),
)


def _template(name):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "cells" / "templates"),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template(name)


def cell_netlist(sizes, source):
    return _template("sram8t_cell.spice.j2").render(devices=CONNECTIONS, sizes=sizes, source=source)


def gate(kind, name, y, inputs, size, supply="VDD", ground="VSS", bulk=None):
    """Devices (name, drain, gate, source, bulk, model, w, fingers) of a static CMOS gate.

    The first input drives the device next to the output in a series stack. `bulk` is the PMOS
    bulk, the supply by default.
    """
    bulk = bulk or supply
    count = 1 if kind == "inv" else int(kind[-1])
    if len(inputs) != count:
        raise ValueError(f"{kind} {name} needs {count} inputs, not {len(inputs)}")
    if kind != "inv" and size.fingers_n > 1:
        # a stacked gate of several fingers is drawn as one-finger units, each with its own stack
        units = size.fingers_n
        unit = type(size)(size.kind, round(size.n / units, 3), round(size.p / units, 3), 1, 1)
        devices = []
        for j in range(units):
            devices += gate(kind, f"{name}_u{j}", y, inputs, unit, supply, ground, bulk)
        return devices
    n = (NMOS, size.n, size.fingers_n)
    p = (PMOS, size.p, size.fingers_p)
    series = [y] + [f"{name}_s{k}" for k in range(1, count)]
    devices = []
    if kind in ("inv", "nand2", "nand3"):
        for k, net in enumerate(inputs):
            devices.append((f"{name}_p{k}", y, net, supply, bulk, *p))
        for k, net in enumerate(inputs):
            below = series[k + 1] if k + 1 < count else ground
            devices.append((f"{name}_n{k}", series[k], net, below, ground, *n))
    elif kind == "nor2":
        for k, net in enumerate(inputs):
            above = series[k + 1] if k + 1 < count else supply
            devices.append((f"{name}_p{k}", series[k], net, above, bulk, *p))
        for k, net in enumerate(inputs):
            devices.append((f"{name}_n{k}", y, net, ground, ground, *n))
    else:
        raise ValueError(f"unknown gate kind '{kind}'")
    return devices


def decoder_ports():
    lines = []
    for r in range(16):
        lines += [f"WWL{r}", f"RWL{r}"]
    return ["A0", "A1", "A2", "A3", "WE", "RE"] + lines + ["VDD", "VSS", "VRWL"]


def product_slice(sizes, k, j):
    """Slice j of product k: a NOR2 of the true or complement lines, or a NAND2 of the others and an inverter."""
    g = sizes.gates
    name = f"m{k}_{j}"
    if sizes.product == "nor2":
        a3 = "a3_b" if k & 2 else "A3"
        a2 = "a2_b" if k & 1 else "A2"
        return gate("nor2", name, f"m{k}", [a3, a2], g["msb"])
    a3 = "A3" if k & 2 else "a3_b"
    a2 = "A2" if k & 1 else "a2_b"
    inner = f"m{k}_b{j}"
    return gate("nand2", name, inner, [a3, a2], g["msb"]) + gate("inv", f"{name}_i", f"m{k}", [inner],
                                                                   g["msb_inverter"])


def decoder_groups(sizes):
    """(comment, devices) of every gate of the AND decoder and its word-line drivers."""
    g = sizes.gates
    groups = []
    for bit in (3, 2):
        groups.append((f"complement of A{bit}", gate("inv", f"ia{bit}", f"a{bit}_b", [f"A{bit}"], g["address_msb"])))
    for bit in (1, 0):
        groups.append((f"complement of A{bit}", gate("inv", f"ia{bit}", f"a{bit}_b", [f"A{bit}"], g["address_lsb"])))
    # m<k> is high when A3 A2 = k, from one slice beside each of rows 4k to 4k+3
    for k in range(4):
        devices = []
        for j in range(PRODUCT_SLICES):
            devices += product_slice(sizes, k, j)
        groups.append((f"product {k} of A3 A2", devices))
    for r in range(16):
        a1 = "A1" if r & 2 else "a1_b"
        a0 = "A0" if r & 1 else "a0_b"
        row = gate("nand3", f"r{r}", f"r{r}_b", [f"m{r >> 2}", a1, a0], g["row"])
        row += gate("inv", f"sel{r}", f"sel{r}", [f"r{r}_b"], g["select"])
        groups.append((f"row {r}", row))
        for kind, enable, driver, gate_name in (("WWL", "WE", "write_driver", "write_gate"),
                                                ("RWL", "RE", "read_driver", "read_gate")):
            stages = sizes.drivers[driver]
            net = f"{kind.lower()}{r}_g"
            devices = gate("nand2", net, net, [f"sel{r}", enable], g[gate_name])
            for k, stage in enumerate(stages):
                last = k == len(stages) - 1
                out = f"{kind}{r}" if last else f"{kind.lower()}{r}_d{k}"
                # the read driver's last stage sits on VRWL, its NWell too
                supply = "VRWL" if last and kind == "RWL" else "VDD"
                devices += gate("inv", f"{kind.lower()}{r}_d{k}", out, [net], stage, supply=supply)
                net = out
            groups.append((f"{kind}{r} = row {r} AND {enable}", devices))
    return groups


def decoder_netlist(sizes, source, wiring=()):
    """The decoder's netlist; Merbit's own benches add the capacitors (net, net, fF) of its extraction."""
    groups = decoder_groups(sizes)
    count = sum(len(devices) for _, devices in groups)
    nets = {net for _, devices in groups for device in devices for net in device[1:5]} | set(decoder_ports())
    # A stack's inner node is renamed once its gate is split into units, and the extraction cannot name
    # the inner nodes of units that lie in parallel, so their few aF are left out. Any other net must
    # exist.
    kept = [(a, b, ff) for a, b, ff in wiring or () if {a, b} <= nets]
    unknown = sorted({net for a, b, _ in wiring or () for net in (a, b)} - nets)
    strange = [net for net in unknown if not re.fullmatch(r".+_s\d|net_[\w]+", net)]
    if strange:
        raise ValueError(f"the wiring table names nets the decoder does not have: {', '.join(strange[:5])}")
    return _template("sram8t_dec4to16.spice.j2").render(name=DECODER, ports=decoder_ports(), groups=groups,
                                                         length=sizes.length, count=count, source=source,
                                                         wiring=kept)


def array_ports(rows, columns):
    ports = []
    for r in range(rows):
        ports += [f"WWL{r}", f"RWL{r}"]
    for c in range(columns):
        ports += [f"WBL{c}", f"WBLB{c}", f"RBL{c}"]
    return ports + ["VDD", "VSS"]


def array_netlist(name, rows, columns):
    """Regular netlist of a mirrored array; Q and QB of each cell stay internal."""
    ports = array_ports(rows, columns)
    lines = [
        f"* {name}: {rows}x{columns} array of sram8t_cell",
        "* Generated by cells/make_cells.py; edit the script, not this file.",
        "",
        f".subckt {name} {' '.join(ports)}",
    ]
    for r in range(rows):
        for c in range(columns):
            lines.append(f"Xr{r}c{c} WWL{r} WBL{c} WBLB{c} RWL{r} RBL{c} q_r{r}c{c} qb_r{r}c{c} VDD VSS sram8t_cell")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def ring_array_netlist(rows, columns):
    """Core of rows x columns inside a ring of dummy cells, as layout/array.py draws it.

    A dummy column ties its own bit lines to VDD and a dummy row its own word lines to VSS, so every
    core line carries rows + 2 or columns + 2 cells and none is tied to a rail. Every dummy has QB on
    VDD, so it holds Q = 0.
    """
    name = f"sram8t_array_{rows}x{columns}"
    ports = array_ports(rows, columns)
    row_labels = ["rb"] + [f"r{r}" for r in range(rows)] + ["rt"]
    column_labels = ["cl"] + [f"c{c}" for c in range(columns)] + ["cr"]
    lines = [
        f"* {name}: {rows}x{columns} array of sram8t_cell in a ring of dummy cells",
        "* Generated by cells/make_cells.py; edit the script, not this file.",
        "",
        f".subckt {name} {' '.join(ports)}",
    ]
    for i, row in enumerate(row_labels):
        dummy_row = i in (0, rows + 1)
        word = ("VSS", "VSS") if dummy_row else (f"WWL{i - 1}", f"RWL{i - 1}")
        for j, column in enumerate(column_labels):
            dummy_column = j in (0, columns + 1)
            bit = ("VDD", "VDD", "VDD") if dummy_column else (f"WBL{j - 1}", f"WBLB{j - 1}", f"RBL{j - 1}")
            cell = f"{row}{column}"
            qb = "VDD" if dummy_row or dummy_column else f"qb_{cell}"
            lines.append(f"X{cell} {word[0]} {bit[0]} {bit[1]} {word[1]} {bit[2]} q_{cell} {qb} VDD VSS sram8t_cell")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default="design/sram8t.toml")
    parser.add_argument("--decoder", default="design/dec4to16.toml")
    parser.add_argument("--out", default="cells")
    args = parser.parse_args(argv)

    try:
        sizes = load_sizes(args.design)
        decoder = load_decoder_sizes(args.decoder)
    except DesignError as err:
        print(f"make_cells: {err}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sram8t_cell.spice").write_text(cell_netlist(sizes, args.design))
    (out / "sram8t_array_2x2.spice").write_text(array_netlist("sram8t_array_2x2", 2, 2))
    (out / f"{DECODER}.spice").write_text(decoder_netlist(decoder, args.decoder))
    for size in (8, 16):
        (out / f"sram8t_array_{size}x{size}.spice").write_text(ring_array_netlist(size, size))
    return 0


if __name__ == "__main__":
    sys.exit(main())
