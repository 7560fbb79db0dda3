#!/usr/bin/env python3
"""Draws sram8t_cell, its dummy and strap cells and the mirrored tile sram8t_array_2x2 from design/sram8t.toml."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from merbit.design import DesignError, load_sizes  # noqa: E402

from layout.sg13g2.rules import *  # noqa: E402,F401,F403

RAIL = 160
BAR = 240                # Metal1 jog from a word-line contact to its via stack
M1_BAR_LENGTH = 400      # keeps M1.d with BAR
WORD_LINE = 300
BIT_LINE = 200
# M1 pad at a gate contact that a horizontal line leaves: half width plus endcap
GATE_PAD_HALF = CONT // 2 + M1_END


class GeometryError(ValueError):
    pass


def nm(value_um):
    return int(round(value_um * 1000))


@dataclass
class Transistor:
    w: int
    l: int

    @property
    def left(self):
        """Gate centre to its left edge, on the 5 nm grid; an odd length puts the extra 5 nm on the right."""
        return self.l // 10 * 5

    @property
    def right(self):
        return self.l - self.left

    @property
    def contact_gap(self):
        """Contact centre to gate centre; a narrow device needs a dog-bone Activ around its contacts."""
        gate_side = CONT_GATE if self.w >= PAD else POLY_ACTIV + CONT_ACTIV
        return CONT // 2 + gate_side + self.right


class Bitcell:
    """Coordinates of one cell, computed from the sizes."""

    def __init__(self, sizes):
        t = {name: Transistor(nm(d.w), nm(d.l)) for name, d in sizes.items()}
        self.t = t

        # columns of the write chain WBL|T1|Q|T4,T3|VSS,VDD|T6,T5|QB|T2|WBLB
        cross = CONT // 2 + M1_SPACE + GATE_PAD_HALF
        x = {}
        x["c0"] = EDGE + PAD // 2
        x["g1"] = x["c0"] + t["T1"].contact_gap
        x["c1"] = x["g1"] + t["T1"].contact_gap
        x["g2"] = x["c1"] + max(t["T4"].contact_gap, t["T3"].contact_gap, cross)
        x["c2"] = x["g2"] + max(t["T4"].contact_gap, t["T3"].contact_gap)
        x["g3"] = x["c2"] + max(t["T6"].contact_gap, t["T5"].contact_gap)
        x["c3"] = x["g3"] + max(t["T6"].contact_gap, t["T5"].contact_gap, cross)
        x["g4"] = x["c3"] + t["T2"].contact_gap
        x["c4"] = x["g4"] + t["T2"].contact_gap

        # read chain RBL|T8|T7|VSS, with no contact on the node between the gates
        x["c5"] = x["c4"] + PAD + ACTIV_SPACE
        x["g5"] = x["c5"] + t["T8"].contact_gap
        x["g6"] = x["g5"] + t["T8"].right + POLY_SPACE + t["T7"].left
        x["c7"] = x["g6"] + t["T7"].contact_gap
        self.width = x["c7"] + PAD // 2 + EDGE
        self.x = x

        # metal 2 tracks of the bit lines, pushed away from the word-line via stacks
        # Magic reads Via1 cuts up to V1.b apart as one contact, so the WBL via keeps more than that
        # from its mirror image in the next column
        self.wbl_x = VIA // 2 + MAGIC_VIA_GAP // 2
        self.wblb_x = x["c4"] + 50
        self.rbl_x = x["c5"]

        # word-line via stacks, clear of the bit lines
        self.wwl_vias = (self.wbl_x + BIT_LINE // 2 + M2_SPACE + 5 + VIA // 2,
                         self.wblb_x - BIT_LINE // 2 - M2_SPACE - 5 - VIA // 2)
        self.rwl_via = self.rbl_x + BIT_LINE // 2 + M2_SPACE + 5 + VIA // 2

        # rows from the bottom: VSS rail, word-line contacts, NMOS, cross-coupling, PMOS, VDD rail
        self.word_y = 460
        bar_top = self.word_y + BAR // 2
        tie_psd_top = EDGE + PAD + 30
        self.yn0 = max(bar_top + M1_SPACE - (CONT_ACTIV - M1_END), tie_psd_top + PSD_NGATE)
        self.cy_n = self.yn0 + PAD // 2
        nmos_w = max(t[n].w for n in ("T1", "T2", "T4", "T6", "T7", "T8"))
        self.ytn = self.yn0 + nmos_w
        self.q_poly_y = self.ytn + 2 * ENDCAP
        q_poly_top = self.q_poly_y + max(t["T7"].l, t["T6"].l)
        # the Q poly run to T7 stays below the PMOS implant, which starts 260 nm above the Q line
        self.q_y = max(self.cy_n + CONT // 2 + M1_END + M1_SPACE + CONT // 2,
                       self.ytn + POLY_CONT_ACTIV + CONT // 2,
                       q_poly_top - 260)
        self.qb_y = self.q_y + CONT + M1_SPACE
        self.ybp = self.qb_y + CONT // 2 + M1_SPACE + M1_END - (PAD // 2 - CONT // 2)
        self.cy_p = self.ybp + PAD // 2
        self.ytp = self.ybp + max(t["T3"].w, PAD)
        height = max(self.cy_p + CONT // 2 + M1_END + M1_SPACE + RAIL, self.ytp + NWELL_PPLUS)
        # a multiple of 20 nm keeps the half-height strap row and its band centres on the 5 nm grid
        self.height = -(-height // 20) * 20
        self.read_y = self.word_y + WORD_LINE + M2_SPACE
        self.nwell_y = (self.ytn + NWELL_NPLUS + self.ybp - NWELL_PPLUS) // 10 * 5
        self.psd_y = self.ybp - PSD_PGATE - 20
        if not self.ytn + NWELL_NPLUS <= self.nwell_y <= self.ybp - NWELL_PPLUS:
            raise GeometryError("the NWell edge cannot keep NW.c and NW.d between the NMOS and PMOS rows")
        if self.psd_y < self.q_poly_y + max(t["T7"].l, t["T6"].l):
            raise GeometryError("the PMOS implant would overlap the Q poly run to T7")
        self.psd_left = min(x["c1"] - PAD // 2 - PSD_PPLUS_NWELL, x["g2"] - t["T3"].left - PSD_PGATE)
        self.psd_right = max(x["c3"] + PAD // 2 + PSD_PPLUS_NWELL, x["g3"] + t["T5"].right + PSD_PGATE)


def box(shapes, x0, y0, x1, y1):
    shapes.insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def centred(shapes, x, y, wx, wy):
    box(shapes, x - wx // 2, y - wy // 2, x + wx - wx // 2, y + wy - wy // 2)


def draw_cell(layout, sizes):
    cell = layout.create_cell("sram8t_cell")
    geometry = Bitcell(sizes)
    g, t, x = geometry, geometry.t, geometry.x
    L = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
    S = {name: cell.shapes(index) for name, index in L.items()}
    W, H = g.width, g.height

    def contact(cx, cy):
        centred(S["Cont"], cx, cy, CONT, CONT)

    def via_stack(cx, cy):
        centred(S["Via1"], cx, cy, VIA, VIA)
        centred(S["Via2"], cx, cy, VIA, VIA)

    # supply rails
    box(S["Metal1"], 0, 0, W, RAIL)
    box(S["Metal1"], 0, H - RAIL, W, H)
    box(S["prBoundary"], 0, 0, W, H)

    # NMOS write chain, bottom-aligned at yn0
    yn0 = g.yn0
    cy_n = g.cy_n
    chain = [("c0", None), ("g1", "T1"), ("c1", None), ("g2", "T4"), ("c2", None),
             ("g3", "T6"), ("c3", None), ("g4", "T2"), ("c4", None)]
    draw_chain(S, x, t, chain, yn0)
    read_chain = [("c5", None), ("g5", "T8"), ("g6", "T7"), ("c7", None)]
    draw_chain(S, x, t, read_chain, yn0)
    for name in ("c0", "c1", "c2", "c3", "c4", "c5", "c7"):
        contact(x[name], cy_n)

    # PMOS pull-ups, channel at the bottom of a dog-bone strip
    ybp = g.ybp
    wp = t["T3"].w
    box(S["Activ"], x["c1"] - PAD // 2, ybp, x["c3"] + PAD // 2, ybp + wp)
    for name in ("c1", "c2", "c3"):
        box(S["Activ"], x[name] - PAD // 2, ybp, x[name] + PAD // 2, ybp + max(wp, PAD))
    cy_p = g.cy_p
    for name in ("c1", "c2", "c3"):
        contact(x[name], cy_p)

    # gates T4/T3 and T6/T5 run straight through both strips
    # a change of length steps the poly off Activ (Gat.f)
    step = g.ytn + POLY_ACTIV + 30
    for gate, lower, upper in (("g2", "T4", "T3"), ("g3", "T6", "T5")):
        box(S["GatPoly"], x[gate] - t[lower].left, yn0 - ENDCAP, x[gate] + t[lower].right, step)
        box(S["GatPoly"], x[gate] - t[upper].left, step, x[gate] + t[upper].right, ybp + wp + ENDCAP)

    # cross-coupling: Q line to the T5/T6 gate, QB line to the T3/T4 gate
    for gate, y in (("g3", g.q_y), ("g2", g.qb_y)):
        centred(S["GatPoly"], x[gate], y, PAD, PAD)
        contact(x[gate], y)
    box(S["Metal1"], x["c1"] - CONT // 2, g.q_y - CONT // 2, x["g3"] + GATE_PAD_HALF, g.q_y + CONT // 2)
    box(S["Metal1"], x["g2"] - GATE_PAD_HALF, g.qb_y - CONT // 2, x["c3"] + CONT // 2, g.qb_y + CONT // 2)
    for name in ("c1", "c3"):
        box(S["Metal1"], x[name] - CONT // 2, cy_n - CONT // 2 - M1_END,
            x[name] + CONT // 2, cy_p + CONT // 2 + M1_END)

    # Q on poly to the T7 gate, above every NMOS endcap
    qy = g.q_poly_y
    box(S["GatPoly"], x["g3"] - t["T6"].left, qy, x["g6"] + t["T7"].right, qy + t["T7"].l)
    box(S["GatPoly"], x["g6"] - t["T7"].left, yn0 - ENDCAP, x["g6"] + t["T7"].right, qy + t["T7"].l)

    # ground and supply straps
    box(S["Metal1"], x["c2"] - CONT // 2, 0, x["c2"] + CONT // 2, cy_n + CONT // 2 + M1_END)
    box(S["Metal1"], x["c7"] - CONT // 2, 0, x["c7"] + CONT // 2, cy_n + CONT // 2 + M1_END)
    box(S["Metal1"], x["c2"] - CONT // 2, cy_p - CONT // 2 - M1_END, x["c2"] + CONT // 2, H)

    # substrate tie under the VSS strap, kept below the poly endcaps
    tie_w = 420
    box(S["Activ"], x["c2"] - tie_w // 2, EDGE, x["c2"] + tie_w // 2, EDGE + PAD)
    contact(x["c2"], EDGE + PAD // 2)
    psd_top = yn0 - PSD_NGATE
    box(S["pSD"], x["c2"] - 340, 0, x["c2"] + 340, psd_top)

    # NWell tie under the VDD rail at the right, kept NW.e inside the cell edge
    ntap_w = 420
    tie_top = H - NWELL_TIE
    tie_x1 = W - NWELL_TIE
    box(S["Activ"], tie_x1 - ntap_w, tie_top - PAD, tie_x1, tie_top)
    tie_cx = tie_x1 - ntap_w // 2
    contact(tie_cx, tie_top - PAD // 2)
    box(S["Metal1"], tie_cx - CONT // 2, tie_top - PAD + CONT_ACTIV - M1_END, tie_cx + CONT // 2, H)

    # wells and implant
    box(S["NWell"], 0, g.nwell_y, W, H)
    box(S["pSD"], g.psd_left, g.psd_y, g.psd_right, H)

    def word_bar(contact_x, via_x):
        """Metal1 from a word-line contact to its via, lengthened away from the via for M1.d."""
        x0 = min(contact_x - CONT // 2, via_x - VIA // 2) - M1_END
        x1 = max(contact_x + CONT // 2, via_x + VIA // 2) + M1_END
        if x1 - x0 < M1_BAR_LENGTH:
            if via_x < contact_x:
                x1 = x0 + M1_BAR_LENGTH
            else:
                x0 = x1 - M1_BAR_LENGTH
        box(S["Metal1"], x0, wy - BAR // 2, x1, wy + BAR // 2)
        return x0, x1

    # write word line: poly pads below the strip, jog on Metal1 to a via stack clear of the bit lines
    wy = g.word_y
    m2_pad = 485
    left_via, right_via = g.wwl_vias
    for gate, device, via_x, side in (("g1", "T1", left_via, 1), ("g4", "T2", right_via, -1)):
        gx = x[gate]
        centred(S["GatPoly"], gx, wy, PAD, PAD)
        box(S["GatPoly"], gx - t[device].left, wy, gx + t[device].right, yn0 + t[device].w + ENDCAP)
        contact(gx, wy)
        word_bar(gx, via_x)
        via_stack(via_x, wy)
        # the Metal2 pad grows away from its bit line
        inner = via_x - side * (VIA // 2 + 5)
        box(S["Metal2"], inner, wy - 150, inner + side * m2_pad, wy + 150)

    # read word line: pad flush with the right edge of the T8 gate to keep Gat.b to T7
    gx = x["g5"]
    pad_x1 = gx + t["T8"].right
    box(S["GatPoly"], pad_x1 - PAD, wy - PAD // 2, pad_x1, wy + PAD // 2)
    box(S["GatPoly"], gx - t["T8"].left, wy, pad_x1, yn0 + t["T8"].w + ENDCAP)
    rwl_contact = pad_x1 - PAD // 2
    contact(rwl_contact, wy)
    read_via = g.rwl_via
    _, bar_end = word_bar(rwl_contact, read_via)
    if bar_end + M1_SPACE > x["c7"] - CONT // 2:
        raise GeometryError("the RWL bar runs into the VSS contact of T7")
    centred(S["Via1"], read_via, wy, VIA, VIA)
    ry = g.read_y
    centred(S["Via2"], read_via, ry, VIA, VIA)
    box(S["Metal2"], read_via - VIA // 2 - 5, wy - 150, read_via + VIA // 2 + 5, ry + 150)

    # bit lines on Metal2; the via sits above the contact so Metal1 keeps its endcap on Via1
    for contact_name, track in (("c0", g.wbl_x), ("c4", g.wblb_x), ("c5", g.rbl_x)):
        cx = x[contact_name]
        via_y = cy_n + 100
        box(S["Metal1"], min(cx - CONT // 2, track - VIA // 2 - 10), cy_n - CONT // 2 - M1_END,
            max(cx + CONT // 2, track + VIA // 2 + 10), via_y + VIA // 2 + 130)
        centred(S["Via1"], track, via_y, VIA, VIA)
        box(S["Metal2"], track - BIT_LINE // 2, 0, track + BIT_LINE // 2, H)

    # word lines on Metal3
    box(S["Metal3"], 0, wy - WORD_LINE // 2, W, wy + WORD_LINE // 2)
    box(S["Metal3"], 0, ry - WORD_LINE // 2, W, ry + WORD_LINE // 2)

    # port labels
    labels = [
        ("WWL", "Metal3", W // 2, wy), ("RWL", "Metal3", W // 2, ry),
        ("WBL", "Metal2", g.wbl_x, H // 2), ("WBLB", "Metal2", g.wblb_x, H // 2),
        ("RBL", "Metal2", g.rbl_x, H // 2),
        ("Q", "Metal1", x["c1"], (cy_n + cy_p) // 2), ("QB", "Metal1", x["c3"], (cy_n + cy_p) // 2),
        ("VDD", "Metal1", W // 2, H - RAIL // 2), ("VSS", "Metal1", W // 2, RAIL // 2),
    ]
    for name, layer, lx, ly in labels:
        label(S, name, layer, lx, ly)
    return cell, geometry


def label(S, name, layer, lx, ly):
    lx, ly = lx // 5 * 5, ly // 5 * 5
    S[layer + ".text"].insert(db.Text(name, db.Trans(lx, ly)))
    centred(S[layer + ".pin"], lx, ly, 100, 100)


def draw_chain(S, x, t, chain, yn0):
    """Activ of a series chain: each device reaches to 70 nm from its neighbour gates, pads at contacts."""
    gates = [(i, name, device) for i, (name, device) in enumerate(chain) if device]
    first, last = x[chain[0][0]], x[chain[-1][0]]
    for k, (i, name, device) in enumerate(gates):
        left = first - PAD // 2
        right = last + PAD // 2
        if k > 0:
            prev_name, prev_device = gates[k - 1][1], gates[k - 1][2]
            left = x[prev_name] + t[prev_device].right + POLY_ACTIV
            if t[prev_device].w >= t[device].w:
                left = x[prev_name]
        if k < len(gates) - 1:
            next_name, next_device = gates[k + 1][1], gates[k + 1][2]
            right = x[next_name] - t[next_device].left - POLY_ACTIV
            if t[next_device].w >= t[device].w:
                right = x[next_name]
        box(S["Activ"], left, yn0, right, yn0 + t[device].w)
    for name, device in chain:
        if device is None:
            box(S["Activ"], x[name] - PAD // 2, yn0, x[name] + PAD // 2, yn0 + PAD)


def draw_array(layout, cell, geometry, rows, columns):
    name = f"sram8t_array_{rows}x{columns}"
    top = layout.create_cell(name)
    W, H = geometry.width, geometry.height
    for r in range(rows):
        for c in range(columns):
            mirror_x = c % 2 == 1
            mirror_y = r % 2 == 1
            dx = (c + (1 if mirror_x else 0)) * W
            dy = (r + (1 if mirror_y else 0)) * H
            if mirror_x and mirror_y:
                trans = db.Trans(db.Trans.R180, dx, dy)
            elif mirror_x:
                trans = db.Trans(db.Trans.M90, dx, dy)
            elif mirror_y:
                trans = db.Trans(db.Trans.M0, dx, dy)
            else:
                trans = db.Trans(dx, dy)
            top.insert(db.CellInstArray(cell.cell_index(), trans))

    S = {n: top.shapes(layout.layer(*spec)) for n, spec in LAYERS.items()}
    box(S["prBoundary"], 0, 0, columns * W, rows * H)

    # VSS rails of alternate rows meet only through a strap left of the array
    strap_x0, strap_x1 = -380, -200
    vss_rows = list(range(0, rows * H + 1, 2 * H))
    if len(vss_rows) > 1:
        box(S["Metal1"], strap_x0, 0, strap_x1, vss_rows[-1])
        for y in vss_rows:
            y0 = y if y == 0 else y - RAIL
            box(S["Metal1"], strap_x0, y0, 0, y0 + RAIL)

    # port labels over the cells' own lines
    for r in range(rows):
        flip = r % 2 == 1
        base = r * H
        wy = base + (H - geometry.word_y if flip else geometry.word_y)
        ry = base + (H - geometry.read_y if flip else geometry.read_y)
        label(S, f"WWL{r}", "Metal3", W // 2, wy)
        label(S, f"RWL{r}", "Metal3", W // 2, ry)
    for c in range(columns):
        flip = c % 2 == 1
        base = c * W
        for port, track in (("WBL", geometry.wbl_x), ("WBLB", geometry.wblb_x), ("RBL", geometry.rbl_x)):
            lx = base + (W - track if flip else track)
            label(S, f"{port}{c}", "Metal2", lx, H // 2)
    label(S, "VDD", "Metal1", W // 2, H - RAIL // 2)
    label(S, "VSS", "Metal1", W // 2, RAIL // 2)
    return top


def draw_dummy(layout, cell, geometry, ties):
    """A bitcell of the dummy ring holding Q = 0 that ties its own lines: "bit" lines to VDD, "word" lines to VSS, or both."""
    name = {"bit": "sram8t_dummy_col", "word": "sram8t_dummy_row", "both": "sram8t_dummy_corner"}[ties]
    dummy = layout.create_cell(name)
    dummy.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    S = {n: dummy.shapes(layout.layer(*spec)) for n, spec in LAYERS.items()}
    g = geometry
    W, H = g.width, g.height
    box(S["prBoundary"], 0, 0, W, H)

    # bit lines drop onto the VDD rail through a Via1 on a Metal1 pad, half a via space from the edge
    # so that the mirrored dummy above keeps V1.b
    if ties in ("bit", "both"):
        via_y = H - VIA_SPACE // 2 - VIA // 2
        for track in (g.wbl_x, g.wblb_x, g.rbl_x):
            centred(S["Via1"], track, via_y, VIA, VIA)
            box(S["Metal1"], track - VIA // 2 - VIA_SIDE, via_y - VIA // 2 - VIA_END, track + VIA // 2 + VIA_SIDE, H)

    # word-line bars reach down to the VSS rail beside their via stacks
    if ties in ("word", "both"):
        for via_x in (g.wwl_vias[0], g.rwl_via):
            box(S["Metal1"], via_x - 100, RAIL, via_x + 100, g.word_y - BAR // 2)

    # QB strap up to the VDD rail, so every dummy holds Q = 0 and its read stack stays off
    c3 = g.x["c3"]
    box(S["Metal1"], c3 - CONT // 2, g.cy_p, c3 + CONT // 2, H)
    return dummy


STRAP_PSD = 30           # pSD.c1 around the substrate tie, pSD.d1 from the NWell tie
STRAP_TIES_PTAP = 6
STRAP_TIES_NTAP = 5


def strap_bands(height):
    """Metal1 supply bands of an unflipped strap cell, (bottom, top) from its VSS edge."""
    vss_top = EDGE + PAD + VIA_SIDE + 5
    return {"VSS": (0, vss_top), "VDD": (vss_top + M1_WIDE_SPACE, height)}


def draw_strap(layout, geometry):
    """Half-height row cell with a substrate tie and VSS band at y = 0 and an NWell tie and VDD band above it.

    It abuts the VSS edge of a bitcell below and the VDD edge of one above, and keeps the bit-line tracks.
    """
    g = geometry
    W, H = g.width, g.height // 2
    strap = layout.create_cell("sram8t_strap")
    S = {n: strap.shapes(layout.layer(*spec)) for n, spec in LAYERS.items()}
    box(S["prBoundary"], 0, 0, W, H)

    ptap_top = EDGE + PAD
    nwell_bottom = ptap_top + NWELL_PTAP
    ntap_bottom = nwell_bottom + NWELL_TIE
    ntap_top = ntap_bottom + PAD
    bands = strap_bands(H)
    vss_top = bands["VSS"][1]
    vdd_bottom = bands["VDD"][0]
    if ntap_top + STRAP_PSD > H:
        raise GeometryError(f"the strap row needs {ntap_top + STRAP_PSD} nm but half the cell height is {H} nm")
    if vdd_bottom > ntap_bottom + CONT_ACTIV - M1_END:
        raise GeometryError("the VDD band of the strap row does not cover its NWell-tie contacts")

    def contacts(y, x0, x1, count):
        step = (x1 - x0) / (count - 1)
        for k in range(count):
            centred(S["Cont"], int(round((x0 + k * step) / 5)) * 5, y, CONT, CONT)

    # substrate tie and VSS band
    box(S["Activ"], EDGE, EDGE, W - EDGE, ptap_top)
    box(S["pSD"], 0, 0, W, ptap_top + STRAP_PSD)
    contacts(EDGE + PAD // 2, EDGE + PAD // 2, W - EDGE - PAD // 2, STRAP_TIES_PTAP)
    box(S["Metal1"], 0, 0, W, vss_top)

    # NWell tie and VDD band; the tie keeps NW.e inside the cell so an array edge needs no extra well
    box(S["NWell"], 0, nwell_bottom, W, H)
    box(S["Activ"], NWELL_TIE, ntap_bottom, W - NWELL_TIE, ntap_top)
    contacts(ntap_bottom + PAD // 2, NWELL_TIE + PAD // 2, W - NWELL_TIE - PAD // 2, STRAP_TIES_NTAP)
    box(S["Metal1"], 0, vdd_bottom, W, H)

    # bit lines run through
    for track in (g.wbl_x, g.wblb_x, g.rbl_x):
        box(S["Metal2"], track - BIT_LINE // 2, 0, track + BIT_LINE // 2, H)
    return strap


def bounding_box_um2(cell):
    """Area of the bounding box of every layer, as the area row reads it."""
    extent = cell.dbbox()
    return extent.width() * extent.height()


def build(sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, geometry = draw_cell(layout, sizes)
    return layout, cell, geometry


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default="design/sram8t.toml")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    try:
        sizes = load_sizes(args.design)
        layout, cell, geometry = build(sizes)
    except (DesignError, GeometryError) as err:
        print(f"bitcell: {err}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    layout.write(str(out / "sram8t_cell.gds"))

    draw_array(layout, cell, geometry, 2, 2)
    layout.write(str(out / "sram8t_array_2x2.gds"))
    print(f"sram8t_cell {geometry.width / 1000:.3f} x {geometry.height / 1000:.3f} um, "
          f"{bounding_box_um2(cell):.4f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
