"""INV, NAND2, NAND3 and NOR2 of a logic row, built from the sg13_lv_nmos and sg13_lv_pmos templates."""

from dataclasses import dataclass, field

import numpy as np

from layout.sg13g2 import devices, rules
from layout.sg13g2.devices import centred, rect

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
HALF = rules.CONT // 2
# centre of a jogged gate pad beyond the output strap it clears
JOG = HALF + rules.M1_SPACE + rules.PAD // 2
# a gate's Metal1 and poly keep half a space from its box edge
SIDE = rules.ACTIV_SPACE // 2


@dataclass
class GateLayout:
    kind: str
    width: int
    elements: list
    pads: dict                 # input -> pad centre x
    lane: tuple = None         # Metal1 of the output along the well gap, (x0, x1)
    taps: list = field(default_factory=list)   # x where a via may land on the output
    devices: list = field(default_factory=list)


class Builder:
    def __init__(self, row, length):
        self.row, self.length, self.elements, self.devices = row, length, [], []
        self.templates = {name: devices.transistor_template(name, row) for name in (NMOS, PMOS)}

    def transistor(self, device, x, w, nf=1, contacts=None, pitch=None):
        params = {"w": w, "l": self.length, "nf": nf, "contacts": contacts, "pitch": pitch}
        instance = self.templates[device].generate(name=f"{device}{len(self.devices)}", params=params)
        for element in instance.native_elements.values():
            xy = np.asarray(element.xy) + [x, 0]
            self.elements.append(rect(element.layer[0], *xy[0], *xy[1]))
        geometry = devices.Transistor(self.row, device, params)
        self.devices.append((device, w, nf, x))
        return geometry, x

    def add(self, layer, x0, y0, x1, y1):
        self.elements.append(rect(layer, x0, y0, x1, y1))

    def strap(self, x, y0, y1):
        self.add("Metal1", x - HALF, min(y0, y1), x + HALF, max(y0, y1))

    def to_rail(self, geometry, x0, column, rail):
        """Extends a contacted column's strap to the VSS rail (rail 0) or the VDD rail (rail 1)."""
        x = x0 + geometry.columns[column]
        bottoms = geometry.contact_rows()
        if rail == 0:
            self.strap(x, 0, max(bottoms) + rules.CONT + rules.M1_END)
        else:
            self.strap(x, min(bottoms) - rules.M1_END, self.row.pitch)

    def to_lane(self, geometry, x0, column):
        x = x0 + geometry.columns[column]
        bottoms = geometry.contact_rows()
        lane = self.row.lane_y
        if geometry.kind == "n":
            self.strap(x, min(bottoms) - rules.M1_END, lane + HALF)
        else:
            self.strap(x, lane - HALF, max(bottoms) + rules.CONT + rules.M1_END)
        return x

    def pad(self, x, line_x0=None, line_x1=None):
        """Poly pad, contact and Metal1 pad on the well edge at x, with a poly bar to the gate lines."""
        y = self.row.lane_y
        low, high = self.row.bar
        self.elements.append(centred("GatPoly", x, y, rules.PAD, rules.PAD))
        self.elements.append(centred("Cont", x, y, rules.CONT, rules.CONT))
        self.elements.append(centred("Metal1", x, y, rules.PAD, rules.PAD))
        if line_x0 is not None:
            self.add("GatPoly", min(x - rules.PAD // 2, line_x0), low, max(x + rules.PAD // 2, line_x1), high)

    def lane(self, x0, x1):
        y = self.row.lane_y
        self.add("Metal1", x0 - HALF, y - HALF, x1 + HALF, y + HALF)

    def line(self, geometry, x0, k=0):
        """Left and right edge of finger k."""
        g = x0 + geometry.gates[k]
        left = g - self.length // 10 * 5
        return left, left + self.length

    def done(self, kind, left, right, pads, lane=None, taps=()):
        shift = SIDE - left
        moved = []
        for element in self.elements:
            xy = np.asarray(element.xy) + [shift, 0]
            moved.append(rect(element.layer[0] + (".pin" if element.layer[1] == "pin" else ""), *xy[0], *xy[1]))
        lane = None if lane is None else (lane[0] + shift, lane[1] + shift)
        return GateLayout(kind, right - left + 2 * SIDE, moved, {k: v + shift for k, v in pads.items()}, lane,
                          [t + shift for t in taps], [(d, w, nf, x + shift) for d, w, nf, x in self.devices])


def _pitch(row, length, *widths):
    return max(2 * devices.contact_gap(w, length) for w in widths)


def inv(row, n, p, fingers_n, fingers_p, length=130):
    """Inverter: fingers on one poly comb, its pad on the first source column, the output on the lane."""
    b = Builder(row, length)
    pitch = _pitch(row, length, n // fingers_n, p // fingers_p)
    nmos, x = b.transistor(NMOS, 0, n, fingers_n, pitch=pitch)
    pmos, _ = b.transistor(PMOS, 0, p, fingers_p, pitch=pitch)
    drains = []
    for geometry in (nmos, pmos):
        for k in range(geometry.nf + 1):
            if k % 2:
                drains.append(b.to_lane(geometry, 0, k))
            else:
                b.to_rail(geometry, 0, k, 0 if geometry.kind == "n" else 1)
    drains = sorted(set(drains))
    b.lane(drains[0], drains[-1])
    last = max(b.line(nmos, 0, nmos.nf - 1)[1], b.line(pmos, 0, pmos.nf - 1)[1])
    b.pad(0, -rules.PAD // 2, last)
    right = max(nmos.columns[-1], pmos.columns[-1]) + rules.PAD // 2
    return b.done("inv", -rules.PAD // 2, right, {"A": 0}, (drains[0], drains[-1]), drains)


def _two_input(kind, row, n, p, length):
    """NAND2 or NOR2 with one finger per input; pads jog out past the output straps on both sides."""
    b = Builder(row, length)
    pitch = _pitch(row, length, n, p)
    series, parallel = (NMOS, PMOS) if kind == "nand2" else (PMOS, NMOS)
    ws, wp = (n, p) if kind == "nand2" else (p, n)
    top, _ = b.transistor(series, 0, ws, 1, (True, False), pitch)
    bottom, _ = b.transistor(series, pitch, ws, 1, (False, True), pitch)
    first, _ = b.transistor(parallel, 0, wp, 1, None, pitch)
    second, _ = b.transistor(parallel, pitch, wp, 1, None, pitch)
    rail_series = 0 if series == NMOS else 1
    b.to_lane(top, 0, 0)
    b.to_rail(bottom, pitch, 1, rail_series)
    b.to_lane(first, 0, 0)
    b.to_rail(first, 0, 1, 1 - rail_series)
    b.to_lane(second, pitch, 1)
    b.lane(0, 2 * pitch)
    a0, a1 = b.line(first, 0)
    b0, b1 = b.line(second, pitch)
    b.pad(-JOG, a0, a1)
    b.pad(2 * pitch + JOG, b0, b1)
    half = rules.PAD // 2
    return b.done(kind, -JOG - half, 2 * pitch + JOG + half, {"A": -JOG, "B": 2 * pitch + JOG},
                  (0, 2 * pitch), [pitch])


def nand2(row, n, p, length=130):
    return _two_input("nand2", row, n, p, length)


def nor2(row, n, p, length=130):
    return _two_input("nor2", row, n, p, length)


def nand3(row, n, p, tap_y, length=130):
    """NAND3 with one finger per input. Its output columns are joined above the gate at tap_y."""
    b = Builder(row, length)
    pitch = _pitch(row, length, n, p)
    stack = [(True, False), (False, False), (False, True)]
    nmos = [b.transistor(NMOS, k * pitch, n, 1, stack[k], pitch)[0] for k in range(3)]
    pmos = [b.transistor(PMOS, k * pitch, p, 1, None, pitch)[0] for k in range(3)]
    b.to_rail(nmos[2], 2 * pitch, 1, 0)
    b.to_rail(pmos[0], 0, 1, 1)
    b.to_rail(pmos[2], 2 * pitch, 1, 1)

    # output columns 0 (both devices) and 2 (PMOS) reach up to the join, with a via pad there
    via_pad = (rules.VIA + 2 * rules.VIA_SIDE, rules.VIA + 2 * rules.VIA_END)
    bottoms_n, bottoms_p = nmos[0].contact_rows(), pmos[0].contact_rows()
    b.strap(0, min(bottoms_n) - rules.M1_END, tap_y + via_pad[1] // 2)
    b.strap(2 * pitch, min(bottoms_p) - rules.M1_END, tap_y + via_pad[1] // 2)
    for x in (0, 2 * pitch):
        b.elements.append(centred("Metal1", x, tap_y, *via_pad))

    a0, a1 = b.line(pmos[0], 0)
    b.pad(-JOG, a0, a1)
    for k, name in ((1, "B"), (2, "C")):
        lo, hi = b.line(pmos[k], k * pitch)
        b.pad((lo + hi) // 2)
    pads = {"A": -JOG, "B": pitch + pitch // 2, "C": 2 * pitch + pitch // 2}
    half = rules.PAD // 2
    return b.done("nand3", -JOG - half, 3 * pitch + half, pads, None, [0, 2 * pitch])
