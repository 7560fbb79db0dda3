#!/usr/bin/env python3
"""Places and routes sram8t_dec4to16 with laygo2, one logic row on each core row of the 16x16 array."""

import argparse
import importlib.util
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, VirtualInstance

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import gates, sg13g2  # noqa: E402
from layout.sg13g2 import devices, rules  # noqa: E402
from layout.sg13g2.devices import centred, rect  # noqa: E402
from merbit.design import DesignError, load_decoder_sizes  # noqa: E402

NAME = "sram8t_dec4to16"
ROWS = 16
# Address lines on Metal2 beside the supply spines. They run side by side, and on the kit's pitch their
# coupling was three to six times their gates, so they sit two pitches apart. A product line runs only
# beside its own four rows, so m0 and m2 share a column, as do m1 and m3.
BUS = ["A3", "A2", "a3_b", "a2_b", "m0 m2", "m1 m3", "A1", "a1_b", "A0", "a0_b"]
BUS_PITCH = 2 * sg13g2.PITCH["Metal2"]
# Each core row's product slice sits in a column between the spines and the bus, so A3, A2 and their
# complements reach it from the nearest bus columns over a few um of Metal3.
SLICE_X0 = 4 * sg13g2.PITCH["Metal2"]
TAP = 460                # width of a tie's Activ
VIA_HALF = rules.VIA // 2
VIA_REACH = VIA_HALF + rules.VIA_END         # via centre to the end of the metal around it
STUB = rules.VIA + 2 * rules.METAL_VIA_SIDE  # width of Metal2 around a via
M1_VIA = (rules.VIA + 2 * rules.VIA_SIDE, rules.VIA + 2 * rules.VIA_END)
TRACK_WIDTH = sg13g2.WIDTH["Metal3"]
LINE_WIDTH = sg13g2.bitcell.WORD_LINE
PIN_LENGTH = 500
VIA_PAIR = (rules.VIA + rules.VIA_SPACE) // 2                     # offset of each via of a pair
END_KINDS = ("pad", "lane", "strap", "bus", "edge")
SPINE = 2 * VIA_PAIR + rules.VIA + 2 * rules.METAL_VIA_SIDE + 10  # a supply spine on Metal2


class DecoderError(ValueError):
    pass


def _array_module():
    spec = importlib.util.spec_from_file_location("array_generator", ROOT / "layout" / "array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@dataclass
class ArrayPlan:
    """What the decoder takes from the array generator: row pitch, row plan and word-line pin heights."""
    pitch: int
    unit: int
    slots: list              # (kind, core index, bottom y, height, flipped)
    pins: dict               # WWLr / RWLr -> centre y
    left: int                # x of the array's left boundary
    bottom: int
    top: int


def array_plan(design):
    array = _array_module()
    templates = sg13g2.load_templates(design)
    grids = sg13g2.load_grids(templates)
    drawn = array.generate(ROWS, ROWS, templates, grids)
    geometry = templates.geometry
    unit = geometry.height // 2
    slots = [(row.kind, row.index, row.unit * unit, row.height * unit, row.flipped) for row in array.row_plan(ROWS)]
    pins = {}
    for pin in drawn.pins.values():
        if pin.netname[:3] in ("WWL", "RWL"):
            (_, y0), (_, y1) = np.asarray(pin.xy)
            pins[pin.netname] = int(y0 + y1) // 2
    boundary = np.asarray(drawn.rects["boundary"].xy)
    return ArrayPlan(geometry.height, unit, slots, pins, int(boundary[0][0]), int(boundary[0][1]),
                     int(boundary[1][1]))


@dataclass
class Placed:
    gate: gates.GateLayout
    x: int
    nets: dict               # pin (A, B, C, Y) -> net


@dataclass
class RowPlan:
    name: str
    base: int
    flipped: bool
    placed: list = field(default_factory=list)
    taps: list = field(default_factory=list)        # (kind, x0, x1) of ties
    wells: list = field(default_factory=list)       # (net, x0, x1) of NWells
    split: int = None                               # VDD rail ends, VRWL rail begins
    fixed: dict = field(default_factory=dict)       # net -> track
    allowed: dict = field(default_factory=dict)     # net -> tracks it may take
    tracks: list = None                             # local y of its Metal3 tracks, if not the decoder's
    edge: int = 0

    def y(self, local, pitch):
        return self.base + (pitch - local if self.flipped else local)


class Decoder:
    def __init__(self, sizes, plan):
        self.sizes, self.plan = sizes, plan
        self.row = devices.LogicRow(plan.pitch, nm(sizes.finger_n), nm(sizes.finger_p)).check()
        self.length = nm(sizes.length)
        pitch = plan.pitch
        # Metal3 tracks of a row: the word lines where the array has them, then on the kit's pitch
        word = _local(plan.pins["WWL0"], plan, 0)
        read = _local(plan.pins["RWL0"], plan, 0)
        above = read + LINE_WIDTH // 2 + rules.M2_SPACE + TRACK_WIDTH // 2
        self.tracks = [word, read] + [above + k * sg13g2.PITCH["Metal3"] for k in range(3)]
        if self.tracks[-1] + TRACK_WIDTH // 2 + rules.M2_SPACE // 2 > pitch:
            raise DecoderError(f"a row pitch of {pitch} nm holds no five Metal3 tracks")
        self.rows = []
        self.bus = {}
        self.right = 0

    def make(self, size, kind, **extra):
        """The gate's layouts left to right: one inverter, or a stacked gate's one-finger units."""
        n, p = nm(size.n), nm(size.p)
        if kind == "inv":
            return [gates.inv(self.row, n, p, size.fingers_n, size.fingers_p, self.length)]
        units = size.fingers_n
        n, p = n // units, p // units
        if kind == "nand2":
            unit = gates.nand2(self.row, n, p, self.length)
        elif kind == "nor2":
            unit = gates.nor2(self.row, n, p, self.length)
        elif kind == "nand3":
            unit = gates.nand3(self.row, n, p, extra["tap_y"], self.length)
        else:
            raise DecoderError(f"no layout for a {kind}")
        return [unit] * units

    def place_row(self, row, chain, tail=(), head=(), ties_after=0):
        """Gates left to right after the bus, with a tie pair ahead of the chain's item ties_after. A head
        goes into a well of its own left of the bus, against it, and a tail into a well of its own on
        VRWL."""
        if head:
            x0 = self.slice_end - 2 * 300 - TAP - sum(gate.width for units, _ in head for gate in units)
            x = self.place_ties(row, x0)
            for units, nets in head:
                for gate in units:
                    row.placed.append(Placed(gate, x, nets))
                    x += gate.width
            row.wells.append(("VDD", x0 + 300 - rules.NWELL_TIE, x + rules.NWELL_TIE))
        x = self.row_x0
        well_x0 = x + 300 - rules.NWELL_TIE if ties_after == 0 else x + gates.SIDE - rules.NWELL_PPLUS
        for k, (units, nets) in enumerate(chain):
            if k == ties_after:
                # between two gates the tie keeps Act.b from both
                margin = 300 if k == 0 else gates.SIDE
                x = self.place_ties(row, x, margin)
            for gate in units:
                row.placed.append(Placed(gate, x, nets))
                x += gate.width
        if not tail:
            row.wells.append(("VDD", well_x0, x + rules.NWELL_TIE))
            row.taps.append(("ntap", x + 300, x + 300 + TAP))
            x += 2 * 300 + TAP
            row.wells[-1] = ("VDD", well_x0, x - 300 + rules.NWELL_TIE)
            row.edge = x
            return x

        # VDD tie, a gap of NW.b1 holding a ptap and the WE and RE lines, the VRWL tie, the tail
        row.taps.append(("ntap", x + 300, x + 300 + TAP))
        vdd_end = x + 300 + TAP + rules.NWELL_TIE
        row.wells.append(("VDD", well_x0, vdd_end))
        vrwl_start = vdd_end + rules.NWELL_SPACE_OTHER
        middle = (vdd_end + vrwl_start) // 2
        row.taps.append(("ptap_high", middle - TAP // 2, middle + TAP // 2))
        row.split = middle + TAP // 2 + rules.M1_SPACE
        # WE and RE as far apart as the gap allows, for their coupling
        self.enable_x = (vdd_end + rules.NWELL_TIE, vrwl_start - rules.NWELL_TIE)
        row.taps.append(("ntap", vrwl_start + rules.NWELL_TIE, vrwl_start + rules.NWELL_TIE + TAP))
        x = vrwl_start + rules.NWELL_TIE + TAP + 300
        for units, nets in tail:
            for gate in units:
                row.placed.append(Placed(gate, x, nets))
                x += gate.width
        row.wells.append(("VRWL", vrwl_start, x + rules.NWELL_TIE))
        row.edge = x
        return x

    @staticmethod
    def place_ties(row, x, margin=300):
        """A ptap on VSS and an ntap on VDD one above the other; the x where the next gate may start."""
        row.taps.append(("ptap", x + margin, x + margin + TAP))
        row.taps.append(("ntap", x + margin, x + margin + TAP))
        return x + 2 * margin + TAP

    def core_row(self, r, base, flipped):
        g, d = self.sizes.gates, self.sizes.drivers
        row = RowPlan(f"row{r}", base, flipped)
        join = self.tracks[3]
        a1 = "A1" if r & 2 else "a1_b"
        a0 = "A0" if r & 1 else "a0_b"
        k = r >> 2
        chain = [(self.make(g["row"], "nand3", tap_y=join), {"A": f"m{k}", "B": a1, "C": a0, "Y": f"r{r}_b"}),
                  (self.make(g["select"], "inv"), {"A": f"r{r}_b", "Y": f"sel{r}"}),
                  (self.make(g["write_gate"], "nand2"), {"A": f"sel{r}", "B": "WE", "Y": f"wwl{r}_g"})]
        chain += self.driver_chain(d["write_driver"], f"wwl{r}_g", f"WWL{r}", f"wwl{r}_d")
        chain.append((self.make(g["read_gate"], "nand2"), {"A": f"sel{r}", "B": "RE", "Y": f"rwl{r}_g"}))
        read = self.driver_chain(d["read_driver"], f"rwl{r}_g", f"RWL{r}", f"rwl{r}_d")
        chain += read[:-1]
        # The tie pair follows the NAND3, so the lines of A1, A0 and the product end at its pads. Every
        # PMOS of the row stays within LU.a of it or of the ntap at the well gap.
        self.place_row(row, chain, read[-1:], self.product_slice(k, r & 3), ties_after=1)
        row.fixed = {f"r{r}_b": 3, f"WWL{r}": 0, f"RWL{r}": 1}
        # the NAND3's pads sit beside its output columns, whose join runs above the gap on track 3
        row.allowed = {f"m{k}": (0, 1, 2), a1: (0, 1), a0: (0, 1)}
        return row

    def product_slice(self, k, j):
        """Slice j of product m(k): a NOR2, or a NAND2 and an inverter with an inner net of its own."""
        g = self.sizes.gates
        if self.sizes.product == "nor2":
            a3 = "a3_b" if k & 2 else "A3"
            a2 = "a2_b" if k & 1 else "A2"
            return [(self.make(g["msb"], "nor2"), {"A": a3, "B": a2, "Y": f"m{k}"})]
        a3 = "A3" if k & 2 else "a3_b"
        a2 = "A2" if k & 1 else "a2_b"
        inner = f"m{k}_b{j}"
        return [(self.make(g["msb"], "nand2"), {"A": a3, "B": a2, "Y": inner}),
                (self.make(g["msb_inverter"], "inv"), {"A": inner, "Y": f"m{k}"})]

    def driver_chain(self, stages, start, end, prefix):
        chain, net = [], start
        for k, size in enumerate(stages):
            out = end if k == len(stages) - 1 else f"{prefix}{k}"
            chain.append((self.make(size, "inv"), {"A": net, "Y": out}))
            net = out
        return chain

    def predecode_row(self, name, base, flipped, items, neighbour, head=()):
        row = RowPlan(name, base, flipped)
        # The dummy rows have more tracks in the strap row's gap beside them, so their four lines can
        # keep a track apart.
        row.tracks = self.tracks + self.spare_tracks(row, neighbour)
        self.place_row(row, items, head=head)
        return row

    def spare_tracks(self, row, neighbour):
        """Tracks past a dummy row's VDD edge on the kit's pitch, short of the next logic row's tracks."""
        pitch, step = self.plan.pitch, sg13g2.PITCH["Metal3"]
        taken = [(neighbour.y(y, pitch), track_width("WWL" if k < 2 else "")) for k, y in enumerate(self.tracks)]
        spare = []
        for local in range(self.tracks[-1] + step, 2 * pitch, step):
            y = row.y(local, pitch)
            if any(abs(y - other) < (width + TRACK_WIDTH) // 2 + rules.M2_SPACE for other, width in taken):
                break
            spare.append(local)
        return spare

    def build(self):
        plan, g = self.plan, self.sizes.gates
        pitch = plan.pitch
        complement = {bit: (self.make(g["address_msb" if bit > 1 else "address_lsb"], "inv"),
                            {"A": f"A{bit}", "Y": f"a{bit}_b"}) for bit in range(4)}
        first, last = plan.slots[0], plan.slots[-1]
        if first[0] != "dummy" or last[0] != "dummy" or first[4] or last[4]:
            raise DecoderError("the array's row plan no longer starts and ends with an unflipped dummy row")
        if [slot[0] for slot in (plan.slots[1], plan.slots[-2])] != ["strap", "strap"]:
            raise DecoderError("the array's dummy rows no longer lie beside strap rows")

        # the slice column, then the bus, then every row's gates
        width = max(sum(gate.width for units, _ in head for gate in units)
                    for head in (self.product_slice(1, 0), [complement[2]]))
        self.slice_end = SLICE_X0 + 2 * 300 + TAP + width
        bus_x0 = self.slice_end + sg13g2.PITCH["Metal2"]
        bus_x0 += -bus_x0 % sg13g2.PITCH["Metal2"]
        self.bus = {net: bus_x0 + k * BUS_PITCH for k, column in enumerate(BUS) for net in column.split()}
        self.row_x0 = bus_x0 + len(BUS) * BUS_PITCH

        # the core rows, each with a slice of its product
        core = []
        for kind, index, base, height, flipped in plan.slots:
            if kind == "core":
                if height != pitch:
                    raise DecoderError(f"core row {index} is {height} nm high, not the cell's {pitch} nm")
                core.append(self.core_row(index, base, flipped))

        # The address complements in the array's dummy rows. The complement of A2 sits in the slice
        # column, which is why that column is as wide as the wider of the two.
        self.enable_top = core[-1].base + pitch
        self.rows.append(self.predecode_row("complements32", first[2], False, [complement[3]], core[0],
                                            [complement[2]]))
        self.rows += core
        # The top row is mirrored, since an NWell reaches past its row's VDD edge and would stand out
        # of the decoder's top edge.
        self.rows.append(self.predecode_row("complements10", last[2], True, [complement[1], complement[0]],
                                            core[-1]))
        self.bottom, self.top = plan.bottom, plan.top
        self.vrwl_x = max(row.edge for row in self.rows) + rules.M2_SPACE + SPINE // 2
        self.right = self.vrwl_x + SPINE // 2 + rules.M2_SPACE
        self.right += -self.right % sg13g2.PITCH["Metal2"]

    # drawing
    def draw(self):
        design = Design(name=NAME, libname=sg13g2.LIBRARY)
        self.design, self.count, self.reach = design, itertools.count(), {}
        pitch = self.plan.pitch
        for row in self.rows:
            for k, placed in enumerate(row.placed):
                elements = {f"e{i}": e for i, e in enumerate(placed.gate.elements)}
                instance = VirtualInstance(
                    name=f"{row.name}_g{k}", libname=sg13g2.LIBRARY, cellname=placed.gate.kind,
                    xy=np.array([placed.x, row.base + (pitch if row.flipped else 0)]),
                    native_elements=elements, unit_size=[placed.gate.width, pitch],
                    transform="MX" if row.flipped else "R0", pins={})
                design.append(instance)
            self.draw_row_frame(row)
            self.route_row(row)
        self.draw_supplies()
        self.draw_bus()
        design.append(rect("prBoundary", 0, self.bottom, self.right, self.top))
        return design

    def box(self, layer, x0, y0, x1, y1):
        item = rect(layer, x0, y0, x1, y1)
        item.name = f"r{next(self.count)}"
        self.design.append(item)

    def local_box(self, row, layer, x0, y0, x1, y1):
        pitch = self.plan.pitch
        self.box(layer, x0, row.y(y0, pitch), x1, row.y(y1, pitch))

    def draw_row_frame(self, row):
        """Rails, wells, implant and ties of one row."""
        pitch, lr = self.plan.pitch, self.row
        rail = sg13g2.bitcell.RAIL
        self.local_box(row, "Metal1", 0, 0, self.right - rules.EDGE, rail)
        if row.split is None:
            self.local_box(row, "Metal1", 0, pitch - rail, self.right - rules.EDGE, pitch)
        else:
            self.local_box(row, "Metal1", 0, pitch - rail, row.split - rules.M1_SPACE, pitch)
            self.local_box(row, "Metal1", row.split, pitch - rail, self.right - rules.EDGE, pitch)
        top = lr.p_bottom + lr.finger_p + rules.NWELL_PPLUS
        holes = sorted((x0 - rules.PSD_TIE, x1 + rules.PSD_TIE) for kind, x0, x1 in row.taps if kind == "ntap")
        for net, x0, x1 in row.wells:
            self.local_box(row, "NWell", x0, lr.well_y, x1, top)
            start = x0
            inside = [(h0, h1) for h0, h1 in holes if x0 < h1 and h0 < x1]
            for h0, h1 in inside + [(x1, x1)]:
                if h0 - start >= rules.PSD_WIDTH:
                    self.local_box(row, "pSD", start, lr.well_y, h0, lr.p_bottom + lr.finger_p + rules.PSD_PGATE)
                start = h1
        for kind, x0, x1 in row.taps:
            for element in devices.tap_shapes(lr, kind, x0, x1):
                (ex0, ey0), (ex1, ey1) = np.asarray(element.xy)
                self.local_box(row, element.layer[0], ex0, ey0, ex1, ey1)

    def route_row(self, row):
        pitch, lr = self.plan.pitch, self.row
        row_tracks = row.tracks or self.tracks
        nets = {}
        for k, placed in enumerate(row.placed):
            for pin, net in placed.nets.items():
                nets.setdefault(net, []).append((k, pin))

        ends = {}
        for net, users in nets.items():
            points = []
            for k, pin in users:
                placed = row.placed[k]
                gate = placed.gate
                if pin == "Y":
                    continue
                points.append(("pad", placed.x + gate.pads[pin], k))
            sources = [k for k, pin in users if pin == "Y"]
            for k in sources:
                placed = row.placed[k]
                gate = placed.gate
                # a pad that starts the next gate joins an inverter's lane directly
                following = [p for p in points if p[2] == k + 1 and row.placed[k + 1].x == placed.x + gate.width
                             and row.placed[k + 1].gate.pads.get("A") is not None
                             and p[1] == row.placed[k + 1].x + row.placed[k + 1].gate.pads["A"]]
                if gate.kind == "inv" and following:
                    self.local_box(row, "Metal1", placed.x + gate.lane[1], lr.lane_y - gates.HALF,
                                   following[0][1], lr.lane_y + gates.HALF)
                    points.remove(following[0])
                    if not points and not net.startswith(("WWL", "RWL")) and net not in self.bus:
                        continue
                if gate.kind == "nand3":
                    points += [("strap", placed.x + t, k) for t in gate.taps]
                else:
                    # the last drain column, which keeps clear of the next gate's pads
                    points.append(("lane", placed.x + gate.taps[-1], k))
            if sources and not points:
                continue
            if net in self.bus:
                points.append(("bus", self.bus[net], -1))
            elif net in ("WE", "RE"):
                points.append(("bus", self.enable_x[0 if net == "WE" else 1], -1))
            if net.startswith(("WWL", "RWL")):
                points.append(("edge", self.right, -1))
            if len(points) < 2:
                raise DecoderError(f"{row.name}: net {net} has {len(points)} end")
            ends[net] = points

        tracks = assign_tracks(row.name, ends, row.fixed, row.allowed, len(row_tracks))
        stubs = []
        for net, points in ends.items():
            track = row_tracks[tracks[net]]
            width = track_width(net)
            x0, x1 = track_extent(row.name, net, points, self.right)
            self.local_box(row, "Metal3", x0, track - width // 2, x1, track + width // 2)
            for kind, x, _ in points:
                if kind == "edge":
                    pin_y = row.y(track, pitch)
                    self.box("Metal3.pin", x - PIN_LENGTH, pin_y - width // 2, x, pin_y + width // 2)
                    self.label(net, "Metal3", x - PIN_LENGTH // 2, pin_y)
                    continue
                self.via(row, "Via2", x, track)
                if kind == "bus":
                    self.reach.setdefault(net, []).append(row.y(track, pitch))
                    continue
                if kind == "strap":
                    self.via(row, "Via1", x, track)
                    self.local_box(row, "Metal2", x - STUB // 2, track - 360, x + STUB // 2, track + 360)
                    stubs.append((x, track - 360, track + 360, net, STUB // 2))
                    continue
                low, high = sorted((lr.lane_y, track))
                low, high = low - VIA_REACH, high + VIA_REACH
                half = STUB // 2
                if track == self.tracks[-1]:
                    # the mirrored row's stubs meet this one's at the row edge, so the top via's
                    # Metal2 takes its end caps to the sides
                    high = track + STUB // 2
                    half = M1_VIA[1] // 2
                    self.local_box(row, "Metal2", x - half, track - STUB // 2, x + half, high)
                # a short stub grows towards VSS, away from the output joins above the well gap
                low = min(low, high - rules.M2_AREA // STUB - 5)
                self.via(row, "Via1", x, lr.lane_y)
                if kind == "lane":
                    self.local_box(row, "Metal1", x - M1_VIA[0] // 2, lr.lane_y - M1_VIA[1] // 2,
                                   x + M1_VIA[0] // 2, lr.lane_y + M1_VIA[1] // 2)
                self.local_box(row, "Metal2", x - STUB // 2, low, x + STUB // 2, high)
                stubs.append((x, low, high, net, half))
        metal2 = sg13g2.WIDTH["Metal2"]
        lines = [(net, x, metal2) for net, x in self.bus.items()]
        if row.base < self.enable_top:
            lines += [("WE", self.enable_x[0], metal2), ("RE", self.enable_x[1], metal2)]
        lines += [("VSS", sg13g2.SPINE_VSS, SPINE), ("VDD", sg13g2.SPINE_VDD, SPINE), ("VRWL", self.vrwl_x, SPINE)]
        check_stubs(row.name, stubs, lines)

    def via(self, row, layer, x, y):
        pitch = self.plan.pitch
        self.design.append(_named(centred(layer, x, row.y(y, pitch), rules.VIA, rules.VIA), next(self.count)))

    def label(self, net, layer, x, y):
        self.design.append(Pin(xy=[[x - 50, y - 50], [x + 50, y + 50]], layer=[layer, "pin"], netname=net,
                               name=f"{net}_label"))

    def draw_supplies(self):
        """VSS and VDD spines on the left, VRWL on the right, each with vias on its own rails."""
        pitch = self.plan.pitch
        spines = {"VSS": sg13g2.SPINE_VSS, "VDD": sg13g2.SPINE_VDD, "VRWL": self.vrwl_x}
        for net, x in spines.items():
            self.box("Metal2", x - SPINE // 2, self.bottom, x + SPINE // 2, self.top)
            self.pin(net, x, SPINE)
        edges, done = {}, set()
        for row in self.rows:
            edges.setdefault(row.base, []).append((row, 0 if not row.flipped else pitch))
            edges.setdefault(row.base + pitch, []).append((row, pitch if not row.flipped else 0))
        for y, sides in edges.items():
            for row, local in sides:
                net = "VSS" if local == 0 else "VDD"
                nets = [net] + (["VRWL"] if net == "VDD" and row.split is not None else [])
                for name in nets:
                    x = spines[name]
                    # a rail of one row takes its via inside, a shared edge on the edge
                    inside = len(sides) == 1
                    vy = row.y(VIA_REACH if local == 0 else pitch - VIA_REACH, pitch) if inside else y
                    if (x, vy) in done:
                        continue
                    done.add((x, vy))
                    for dx in (-VIA_PAIR, VIA_PAIR):
                        self.design.append(_named(centred("Via1", x + dx, vy, rules.VIA, rules.VIA), next(self.count)))
                    self.box("Metal1", x - VIA_PAIR - M1_VIA[1] // 2, vy - M1_VIA[0] // 2,
                             x + VIA_PAIR + M1_VIA[1] // 2, vy + M1_VIA[0] // 2)

    def draw_bus(self):
        """Each line runs from its lowest via to its highest, and a pin's line from the bottom edge."""
        drawn = []
        for net, x in list(self.bus.items()) + [("WE", self.enable_x[0]), ("RE", self.enable_x[1])]:
            if net not in self.reach:
                raise DecoderError(f"the line {net} reaches no gate")
            pin = net[0] in "AWR"
            low = self.bottom if pin else min(self.reach[net]) - VIA_REACH
            high = max(self.reach[net]) + VIA_REACH
            for other, other_x, other_low, other_high in drawn:
                if other_x == x and low < other_high + rules.M2_SPACE and other_low < high + rules.M2_SPACE:
                    raise DecoderError(f"the lines {other} and {net} overlap in their shared column")
            drawn.append((net, x, low, high))
            self.box("Metal2", x - sg13g2.WIDTH["Metal2"] // 2, low, x + sg13g2.WIDTH["Metal2"] // 2, high)
            if pin:
                self.pin(net, x, sg13g2.WIDTH["Metal2"])

    def pin(self, net, x, width):
        self.box("Metal2.pin", x - width // 2, self.bottom, x + width // 2, self.bottom + PIN_LENGTH)
        self.label(net, "Metal2", x, self.bottom + PIN_LENGTH // 2)


def _named(item, k):
    item.name = f"v{k}"
    return item


def track_width(net):
    # only the word lines take the array's width; a narrow net couples less to its neighbour
    return LINE_WIDTH if net.startswith(("WWL", "RWL")) else TRACK_WIDTH


def track_extent(name, net, points, right=float("inf")):
    """x0 and x1 of a net's Metal3 as drawn: past its outer vias, to the right edge, and at least M3.d."""
    if not points:
        raise DecoderError(f"{name}: net {net} has no ends")
    for point in points:
        if not (isinstance(point, tuple) and len(point) == 3 and point[0] in END_KINDS
                and isinstance(point[1], (int, float))):
            raise DecoderError(f"{name}: net {net} has a garbled end {point!r}")
    xs = [x for _, x, _ in points]
    x0, x1 = min(xs) - VIA_REACH, max(xs) + VIA_REACH
    if any(kind == "edge" for kind, _, _ in points):
        x1 = right
    length = rules.M2_AREA // track_width(net)
    if x1 - x0 < length:
        x1 = x0 + length + 5
    return x0, x1


def assign_tracks(name, ends, fixed, allowed, count):
    """Metal3 track of each net, so that no two nets on a track come closer than Mn.b."""
    spans = {net: track_extent(name, net, pts) for net, pts in ends.items()}
    for net, tracks in [(net, [t]) for net, t in fixed.items()] + list(allowed.items()):
        if net in spans and any(not 0 <= t < count for t in tracks):
            raise DecoderError(f"{name}: net {net} is held to tracks {list(tracks)} of a row of {count}")
    order = sorted(spans, key=lambda net: (net not in fixed, spans[net][0]))
    chosen = {}

    def free(net, track):
        a0, a1 = spans[net]
        for other, t in chosen.items():
            if t == track:
                b0, b1 = spans[other]
                if a0 < b1 + rules.M2_SPACE and b0 < a1 + rules.M2_SPACE:
                    return False
        return True

    def beside(net, track):
        """Length along which the net would run next to nets on the tracks either side."""
        a0, a1 = spans[net]
        return sum(max(0, min(a1, spans[other][1]) - max(a0, spans[other][0]))
                   for other, t in chosen.items() if abs(t - track) == 1)

    def search(k):
        if k == len(order):
            return True
        net = order[k]
        tracks = [fixed[net]] if net in fixed else allowed.get(net, range(count))
        for track in sorted(tracks, key=lambda t: beside(net, t)):
            if free(net, track):
                chosen[net] = track
                if search(k + 1):
                    return True
                del chosen[net]
        return False

    if not search(0):
        raise DecoderError(f"{name}: the nets {', '.join(order)} do not fit {count} Metal3 tracks")
    return chosen


def check_stubs(name, stubs, lines):
    """Metal2 stubs keep Mn.b from each other and from the full-height lines, each (net, x, width)."""
    if not isinstance(stubs, list) or not isinstance(lines, list) or not lines:
        raise DecoderError(f"{name}: no Metal2 lines to keep the stubs from")
    for stub in stubs:
        if not _well_formed(stub, 5, 3) or not stub[1] < stub[2] or stub[4] <= 0:
            raise DecoderError(f"{name}: garbled Metal2 stub {stub!r}")
    for line in lines:
        if not _well_formed(line, 3, 0) or line[2] <= 0:
            raise DecoderError(f"{name}: garbled Metal2 line {line!r}")

    for (x0, a0, a1, n0, h0), (x1, b0, b1, n1, h1) in itertools.combinations(stubs, 2):
        if n0 != n1 and abs(x0 - x1) < h0 + h1 + rules.M2_SPACE and a0 < b1 + rules.M2_SPACE and b0 < a1 + rules.M2_SPACE:
            raise DecoderError(f"{name}: the Metal2 stubs of {n0} and {n1} at x = {x0} and {x1} nm collide")
    for x, _, _, net, half in stubs:
        for line, centre, width in lines:
            if abs(x - centre) < half + width / 2 + rules.M2_SPACE:
                raise DecoderError(f"{name}: the Metal2 stub of {net} at x = {x} nm runs into the line {line} "
                                   f"at {centre} nm")


def _well_formed(item, size, net):
    """A tuple of size numbers, but for the net name at index net."""
    return (isinstance(item, tuple) and len(item) == size and isinstance(item[net], str)
            and all(isinstance(value, (int, float)) for k, value in enumerate(item) if k != net))


def _local(y, plan, r):
    """Height of a word-line pin over the bottom edge of its row, as an unflipped row would have it."""
    for kind, index, base, height, flipped in plan.slots:
        if kind == "core" and index == r:
            return height - (y - base) if flipped else y - base
    raise DecoderError(f"the array has no core row {r}")


def nm(value_um):
    return int(round(value_um * 1000))


def build(sizes, plan):
    decoder = Decoder(sizes, plan)
    decoder.build()
    return decoder, decoder.draw()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default="design/dec4to16.toml")
    parser.add_argument("--design", default="design/sram8t.toml", help="the cell, whose array sets the row pitch")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        sizes = load_decoder_sizes(args.sizes)
        plan = array_plan(args.design)
        decoder, design = build(sizes, plan)
        layout = db.Layout()
        layout.dbu = 0.001
        top = sg13g2.export(design, layout)
    except (DesignError, DecoderError, devices.DeviceError, sg13g2.GeometryError) as err:
        print(f"decoder: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / f"{NAME}.gds"))
    extent = top.dbbox()
    print(f"{NAME} {extent.width():.3f} x {extent.height():.3f} um, {extent.width() * extent.height():.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
