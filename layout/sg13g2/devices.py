"""Logic rows on the array's pitch: the sg13_lv_nmos and sg13_lv_pmos templates, well ties and the row's wells."""

from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import rules

DEVICES = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
LIBRARY = "sram8t"
# Rows are mirrored, so the gates of two rows meet end to end at every row edge. Each finger keeps
# its end cap and half the poly space from the edge.
ROW_MARGIN = rules.ENDCAP + rules.POLY_SPACE // 2


class DeviceError(ValueError):
    pass


def rect(layer, x0, y0, x1, y1):
    purpose = "boundary" if layer == "prBoundary" else "drawing"
    if layer.endswith(".pin"):
        layer, purpose = layer[:-4], "pin"
    return Rect(xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], layer=[layer, purpose])


def centred(layer, x, y, wx, wy):
    return rect(layer, x - wx // 2, y - wy // 2, x + wx - wx // 2, y + wy - wy // 2)


@dataclass(frozen=True)
class LogicRow:
    """Vertical plan of an unflipped logic row: VSS at y = 0, NMOS, the well gap, PMOS, VDD at the top.

    NMOS devices hang from the top of their band and PMOS devices stand on the bottom of theirs, so
    every drain contact sits next to the gap, where the poly bars, gate pads and the Metal1 lane run.
    """
    pitch: int
    finger_n: int
    finger_p: int

    @property
    def margin(self):
        return ROW_MARGIN

    @property
    def n_top(self):
        return self.margin + self.finger_n

    @property
    def well_y(self):
        return self.n_top + rules.NWELL_NPLUS

    @property
    def p_bottom(self):
        return self.well_y + rules.NWELL_PPLUS

    @property
    def lane_y(self):
        return self.well_y

    @property
    def bar(self):
        """Poly bars and gate pads, centred on the well edge."""
        return self.lane_y - rules.PAD // 2, self.lane_y + rules.PAD // 2

    def check(self):
        if self.p_bottom + self.finger_p > self.pitch - self.margin:
            raise DeviceError(f"fingers of {self.finger_n} and {self.finger_p} nm do not fit a row pitch of "
                              f"{self.pitch} nm, which leaves "
                              f"{self.pitch - 2 * self.margin - rules.NWELL_NPLUS - rules.NWELL_PPLUS} nm")
        low, high = self.bar
        if low - self.n_top < rules.POLY_ACTIV or self.p_bottom - high < rules.POLY_ACTIV:
            raise DeviceError("the poly bars in the well gap come too close to the devices")
        return self


def contact_gap(width, length):
    """Centre of a contacted diffusion to the centre of its gate; a narrow finger takes a dog-bone."""
    side = rules.CONT_GATE if width >= rules.PAD else rules.POLY_ACTIV + rules.CONT_ACTIV
    return rules.CONT // 2 + side + length - length // 10 * 5


def free_gap(length):
    """Centre of an uncontacted diffusion in a stack to the centre of its gate."""
    return rules.POLY_SPACE // 2 + length - length // 10 * 5


def contact_count(width):
    span = max(width, rules.PAD) - 2 * rules.CONT_ACTIV
    return max(1, (span + rules.CONT_SPACE) // (rules.CONT + rules.CONT_SPACE))


class Transistor:
    """Geometry of one multi-finger device from its parameters, in the row's coordinates."""

    def __init__(self, row, device, params):
        if device not in DEVICES:
            raise DeviceError(f"unknown device '{device}': the SG13G2 logic rows draw {', '.join(DEVICES)}")
        self.kind = DEVICES[device]
        w, l, nf = int(params["w"]), int(params["l"]), int(params["nf"])
        if nf < 1 or w % nf:
            raise DeviceError(f"{device}: {w} nm in {nf} fingers is no whole number of nm per finger")
        finger = w // nf
        if finger < rules.ACTIV_MIN_WIDTH:
            raise DeviceError(f"{device}: fingers of {finger} nm are below the kit's least width of "
                              f"{rules.ACTIV_MIN_WIDTH} nm")
        limit = row.finger_n if self.kind == "n" else row.finger_p
        if finger > limit:
            raise DeviceError(f"{device}: fingers of {finger} nm are wider than the {limit} nm the row holds")
        if l < 130:
            raise DeviceError(f"{device}: a length of {l} nm is below the kit's 130 nm")
        contacts = tuple(params.get("contacts") or (True,) * (nf + 1))
        if len(contacts) != nf + 1:
            raise DeviceError(f"{device}: {nf} fingers need {nf + 1} diffusion columns, not {len(contacts)}")
        self.row, self.device, self.w, self.l, self.nf, self.finger = row, device, w, l, nf, finger
        self.contacts = contacts

        # columns at the given pitch, or as close as the rules allow
        half = [contact_gap(finger, l) if c else free_gap(l) for c in contacts]
        pitch = params.get("pitch")
        xs = [0]
        for k in range(nf):
            need = half[k] + half[k + 1]
            step = need if pitch is None else int(pitch)
            if step < need:
                raise DeviceError(f"{device}: a column pitch of {step} nm is below the {need} nm the rules need")
            xs.append(xs[-1] + step)
        self.columns = xs
        self.gates = [(xs[k] + xs[k + 1]) // 2 for k in range(nf)]
        if self.kind == "n":
            self.y0, self.y1 = row.n_top - finger, row.n_top
        else:
            self.y0, self.y1 = row.p_bottom, row.p_bottom + finger

    def contact_rows(self):
        """Contact bottoms along a column, from the gap side outwards."""
        step = rules.CONT + rules.CONT_SPACE
        count = contact_count(self.finger)
        if self.kind == "n":
            top = self.row.n_top - rules.CONT_ACTIV
            return [top - rules.CONT - k * step for k in range(count)]
        return [self.row.p_bottom + rules.CONT_ACTIV + k * step for k in range(count)]

    def elements(self):
        row, shapes, pins = self.row, {}, {}
        xs, c = self.columns, self.contacts
        left = xs[0] - (rules.PAD // 2 if c[0] else 0)
        right = xs[-1] + (rules.PAD // 2 if c[-1] else 0)
        shapes["activ"] = rect("Activ", left, self.y0, right, self.y1)

        # dog-bones where a narrow finger takes a contact
        if self.finger < rules.PAD:
            pad = (row.n_top - rules.PAD, row.n_top) if self.kind == "n" else (row.p_bottom, row.p_bottom + rules.PAD)
            for k, x in enumerate(xs):
                if c[k]:
                    shapes[f"bone{k}"] = rect("Activ", x - rules.PAD // 2, pad[0], x + rules.PAD // 2, pad[1])

        # fingers run from the end cap to the far side of the poly bar in the gap
        low, high = row.bar
        left_half = self.l // 10 * 5
        for k, g in enumerate(self.gates):
            if self.kind == "n":
                y0, y1 = self.y0 - rules.ENDCAP, high
            else:
                y0, y1 = low, self.y1 + rules.ENDCAP
            shapes[f"finger{k}"] = rect("GatPoly", g - left_half, y0, g - left_half + self.l, y1)
        if self.nf > 1:
            shapes["bar"] = rect("GatPoly", self.gates[0] - left_half, low, self.gates[-1] - left_half + self.l, high)

        # contacts and a Metal1 strap over each contacted column
        bottoms = self.contact_rows()
        for k, x in enumerate(xs):
            if not c[k]:
                continue
            for j, y in enumerate(bottoms):
                shapes[f"cont{k}_{j}"] = rect("Cont", x - rules.CONT // 2, y, x + rules.CONT // 2, y + rules.CONT)
            y0 = min(bottoms) - rules.M1_END
            y1 = max(bottoms) + rules.CONT + rules.M1_END
            shapes[f"strap{k}"] = rect("Metal1", x - rules.CONT // 2, y0, x + rules.CONT // 2, y1)
            pins[f"c{k}"] = Pin(xy=[[x - rules.CONT // 2, y0], [x + rules.CONT // 2, y1]], layer=["Metal1", "pin"],
                                netname=f"c{k}")
        return shapes, pins

    def bbox(self):
        left = self.columns[0] - (rules.PAD // 2 if self.contacts[0] else 0)
        right = self.columns[-1] + (rules.PAD // 2 if self.contacts[-1] else 0)
        return np.array([[left, self.y0], [right, self.y1]])


def transistor_template(device, row):
    """laygo2 template of sg13_lv_nmos or sg13_lv_pmos; params w and l in nm, nf, contacts and pitch."""
    if device not in DEVICES:
        raise DeviceError(f"unknown device '{device}': the SG13G2 logic rows draw {', '.join(DEVICES)}")

    def bbox(params):
        return Transistor(row, device, params).bbox()

    def pins(params):
        return Transistor(row, device, params).elements()[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        t = Transistor(row, device, params)
        shapes, pin_map = t.elements()
        box = t.bbox()
        return VirtualInstance(name=name, libname=LIBRARY, cellname=device, xy=np.array([0, 0]),
                               native_elements=shapes, shape=shape, pitch=pitch, transform=transform,
                               unit_size=box[1] - box[0], pins=pin_map, params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=device)


def tap_shapes(row, kind, x0, x1):
    """A tie between x0 and x1, joined to its rail by Metal1: a ptap on the NMOS band, an ntap on the
    PMOS band, or a ptap_high on the PMOS band's height where a gap between two wells leaves room."""
    shapes = []
    if kind == "ptap":
        # the implant keeps pSD.b from its mirror image and from the PMOS band's
        y0 = (rules.PSD_WIDTH + 1) // 2 + rules.PSD_TIE
        y1 = row.well_y - rules.PSD_WIDTH - rules.PSD_TIE
    elif kind == "ptap_high":
        y0, y1 = row.p_bottom, row.p_bottom + row.finger_p
    if kind in ("ptap", "ptap_high"):
        shapes.append(rect("pSD", x0 - rules.PSD_TIE, y0 - rules.PSD_TIE, x1 + rules.PSD_TIE, y1 + rules.PSD_TIE))
    elif kind == "ntap":
        y0, y1 = row.p_bottom, row.p_bottom + row.finger_p
    else:
        raise DeviceError(f"unknown tie '{kind}'")
    shapes.append(rect("Activ", x0, y0, x1, y1))
    step = rules.CONT + rules.CONT_SPACE
    columns = max(1, (x1 - x0 - 2 * rules.CONT_ACTIV + rules.CONT_SPACE) // step)
    rows = max(1, (y1 - y0 - 2 * rules.CONT_ACTIV + rules.CONT_SPACE) // step)
    cx0 = ((x0 + x1) // 2 - ((columns - 1) * step + rules.CONT) // 2) // 5 * 5
    cy0 = ((y0 + y1) // 2 - ((rows - 1) * step + rules.CONT) // 2) // 5 * 5
    for i in range(columns):
        for j in range(rows):
            x, y = cx0 + i * step, cy0 + j * step
            shapes.append(rect("Cont", x, y, x + rules.CONT, y + rules.CONT))
    # Metal1 from the contacts to the rail
    m0 = cx0 - rules.M1_END
    m1 = cx0 + (columns - 1) * step + rules.CONT + rules.M1_END
    if kind != "ntap":
        shapes.append(rect("Metal1", m0, 0, m1, cy0 + (rows - 1) * step + rules.CONT + rules.M1_END))
    else:
        shapes.append(rect("Metal1", m0, cy0 - rules.M1_END, m1, row.pitch))
    return shapes
