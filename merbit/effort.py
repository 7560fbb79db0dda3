"""Logical effort of the kit's INV, NAND2, NAND3 and NOR2, measured by simulation, and path sizing from it."""

import dataclasses
import importlib
import math
import sys
from dataclasses import dataclass

import numpy as np

from merbit import decks, margins
from merbit.design import GRID, MAX_FINGERS, MIN_WIDTH, STACKED, Gate
from merbit.run import RunError

LENGTH = 0.13
UNIT_N = 0.30
GATES = ("inv", "nand2", "nand3", "nor2")
FANOUTS = (1, 2, 3, 4, 5)
# the gate under test has the input width of this many unit inverters, so its own parasitics
# and the wiring of a real gate are of the same order
SCALE = 4
FO4 = 4
EDGE_NS = 0.05
STEP_EDGE_NS = 0.005
START_NS = 0.5
WIDTH_NS = 4.0
STEP_NS = 0.002
STOP_NS = 9.0


class EffortError(RuntimeError):
    pass


def snap(value):
    return round(max(MIN_WIDTH, round(value / GRID) * GRID), 3)


def fingers(width, limit):
    """Fingers needed for a device of this total width when no finger may be wider than `limit`."""
    if width <= 0 or limit <= 0:
        raise EffortError(f"a width of {width} um cannot be folded under {limit} um")
    count = math.ceil(width / limit - 1e-9)
    # every finger keeps the kit's least width
    if width / count < MIN_WIDTH - 1e-9:
        raise EffortError(f"{width} um in {count} fingers leaves fingers below {MIN_WIDTH} um")
    return count


@dataclass(frozen=True)
class Limits:
    """Widest NMOS and PMOS finger that a logic row of the array's pitch holds, in um."""
    n: float
    p: float
    pitch: float

    @classmethod
    def from_pitch(cls, pitch_nm, fingers_nm, beta):
        """The fingers' height shared between NMOS and PMOS as the unit inverter shares it."""
        n = math.floor(fingers_nm / (1 + beta) / (GRID * 1000)) * GRID
        return cls(round(n, 3), round(fingers_nm / 1000 - n, 3), pitch_nm / 1000)

    def fold(self, n, p):
        return fingers(n, self.n), fingers(p, self.p)

    def gate(self, kind, n, p):
        """A gate of about these widths, held to MAX_FINGERS fingers, each finger on the 5 nm grid."""
        widths = []
        for width, limit in ((n, self.n), (p, self.p)):
            width = min(width, math.floor(MAX_FINGERS * limit / GRID + 1e-9) * GRID)
            count = fingers(width, limit)
            finger = round(width / count / GRID) * GRID
            if finger > limit + 1e-9:
                finger -= GRID
            widths.append((round(max(finger, MIN_WIDTH) * count, 3), count))
        (n, fn), (p, fp) = widths
        return Gate(kind, n, p, fn, fp)

    def row_gate(self, kind, n, p):
        """A gate as a decoder row draws it: a stacked gate is a number of one-finger units."""
        if kind not in STACKED:
            return self.gate(kind, n, p)
        n = min(n, math.floor(MAX_FINGERS * self.n / GRID + 1e-9) * GRID)
        p = min(p, math.floor(MAX_FINGERS * self.p / GRID + 1e-9) * GRID)
        units = max(fingers(n, self.n), fingers(p, self.p))
        widths = []
        for width, limit in ((n, self.n), (p, self.p)):
            finger = min(max(round(width / units / GRID) * GRID, MIN_WIDTH), math.floor(limit / GRID + 1e-9) * GRID)
            widths.append(round(finger * units, 3))
        return Gate(kind, widths[0], widths[1], units, units)


def layout_limits(beta):
    """Finger limits from the array generator's row pitch."""
    if str(decks.ROOT) not in sys.path:
        sys.path.insert(0, str(decks.ROOT))
    module = importlib.import_module("layout.sg13g2")
    pitch = module.row_pitch()
    return Limits.from_pitch(pitch, module.gate_fingers_height(pitch), beta)


def reference(gate, unit_n, unit_p):
    """Per-input NMOS and PMOS widths of a gate with the unit inverter's drive."""
    if gate == "inv":
        return unit_n, unit_p
    kind, inputs = gate[:-1], int(gate[-1])
    if kind == "nand":
        return inputs * unit_n, unit_p
    if kind == "nor":
        return unit_n, inputs * unit_p
    raise EffortError(f"unknown gate '{gate}'")


@dataclass(frozen=True)
class Parameters:
    """Measured at one corner: tau and FO4 in ns, the inverter's parasitic delay, g and p of each gate."""
    where: str
    vdd: float
    beta: float
    unit_n: float
    unit_p: float
    tau_ns: float
    fo4_ns: float
    effort: dict
    parasitic: dict
    delays: dict      # gate -> {fanout: delay in ns}
    edges: dict = None    # gate, or gate_far for its input farthest from the output -> Edge

    @property
    def p_inv(self):
        return self.parasitic["inv"]


def dut_job(corner, gate, fanout, unit_n, unit_p, limits, shaped=True, chain=False, switching=0):
    """The gate under test at SCALE unit inputs, driving an inverter of SCALE x fanout units.

    Its input comes from a unit inverter, or with `shaped` false from a step of STEP_EDGE_NS. With
    `chain` the driving inverter is SCALE / fanout units, so the input edge is that of a stage at the
    same fanout, as in a chain. `switching` is the input that switches, 0 being next to the output.
    """
    n, p = reference(gate, unit_n, unit_p)
    n, p = snap(SCALE * n), snap(SCALE * p)
    count = 1 if gate == "inv" else int(gate[-1])
    idle = "0" if gate.startswith("nor") else "vdd"
    size = limits.row_gate(gate, n, p)
    n, p = size.n, size.p
    inputs = [idle] * count
    if switching is None:
        inputs = ["a"] * count
    else:
        inputs[switching] = "a"
    devices = decks.make_cells().gate(gate, "dut", "y", inputs, size, supply="vdd", ground="0")
    dut = [(d, g, s, b, model, f"{w:g}", ng) for _, d, g, s, b, model, w, ng in devices]

    def inverter(units):
        size = limits.gate("inv", units * unit_n, units * unit_p)
        return {"n": f"{size.n:g}", "p": f"{size.p:g}", "fingers_n": size.fingers_n, "fingers_p": size.fingers_p,
                "width": size.n + size.p}

    period = 2 * WIDTH_NS + 2 * EDGE_NS
    shape = (inverter(SCALE / fanout) if chain else inverter(1)) if shaped else None
    load = inverter(SCALE * fanout)
    text = decks.render("effort.sp.j2", gate=gate, fanout=fanout, where=corner.name, length=LENGTH,
                        shape=shape, dut=dut, load=load,
                        start=START_NS, edge=EDGE_NS if shaped else STEP_EDGE_NS, width=WIDTH_NS, period=period, step=STEP_NS, stop=STOP_NS,
                        **decks.common(corner))
    return decks.Job("effort", corner.name, None, text, "", ("effort.raw",),
                     {"vdd": corner.vdd, "gate": gate, "fanout": fanout, "input_width": n + p, "switching": switching,
                      "chain": chain, "shape_width": shape["width"] if shape else None, "load_width": load["width"]},
                     group=f"{gate}_fo{fanout}" + ("" if shaped else "_step") + ("_chain" if chain else "")
                     + ("_all" if switching is None else f"_in{switching}" if switching else ""))


def gate_delay(result):
    """Mean of the rising and falling 50 % delays from the gate's input to its output, in ns."""
    vdd = result.job.meta["vdd"]
    wave = result.traces["effort.raw"]
    time, a, y = wave["axis"], wave["v(a)"], wave["v(y)"]
    # the input falls first (the shaping stage inverts the source), then rises
    fall_in = margins.crossing(time, a, vdd / 2, rising=False)
    rise_in = margins.crossing(time, a, vdd / 2, rising=True, after=fall_in)
    if fall_in is None or rise_in is None:
        raise RunError(f"{result.job.describe()}: the gate's input never switched")
    rise_out = margins.crossing(time, y, vdd / 2, rising=True, after=fall_in)
    fall_out = margins.crossing(time, y, vdd / 2, rising=False, after=rise_in)
    if rise_out is None or fall_out is None or rise_out > rise_in:
        raise RunError(f"{result.job.describe()}: the {result.job.meta['gate']} did not follow its input")
    return 0.5 * ((rise_out - fall_in) + (fall_out - rise_in)) * 1e9


def transition(time, wave, vdd, rising, after):
    """20 % to 80 % time in ns of the first edge of a sense after a time; None if it is not complete."""
    low, high = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    first = margins.crossing(time, wave, low, rising, after=after)
    if first is None:
        return None
    last = margins.crossing(time, wave, high, rising, after=first)
    return None if last is None else (last - first) * 1e9


def gate_timing(result):
    """(delay, input transition, output transition) in ns, each the mean of the two edges."""
    delay = gate_delay(result)
    vdd = result.job.meta["vdd"]
    wave = result.traces["effort.raw"]
    time, a, y = wave["axis"], wave["v(a)"], wave["v(y)"]
    fall_in = margins.crossing(time, a, vdd / 2, rising=False)
    rise_in = margins.crossing(time, a, vdd / 2, rising=True, after=fall_in)
    # each input edge is looked for from well before its own 50 % point
    back = 1.5e-9
    edges = [transition(time, a, vdd, False, max(0.0, fall_in - back)), transition(time, a, vdd, True, rise_in - back),
             transition(time, y, vdd, True, fall_in), transition(time, y, vdd, False, rise_in)]
    if any(edge is None for edge in edges):
        raise RunError(f"{result.job.describe()}: an edge of the gate's input or output did not complete")
    return delay, 0.5 * (edges[0] + edges[1]), 0.5 * (edges[2] + edges[3])


def line_fit(points):
    """(slope, intercept) of the least-squares line through (x, y) points."""
    x = np.array([p[0] for p in points], dtype=float)
    y = np.array([p[1] for p in points], dtype=float)
    if x.size < 2 or np.ptp(x) == 0:
        raise EffortError("a line needs two points at different fanouts")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def parameters_from(where, vdd, beta, unit_n, unit_p, delays, widths):
    """tau, p_inv, and g and p of each gate from delays against fanout at equal input width.

    delays: gate -> {fanout: ns}; widths: gate -> drawn width of the switching input. A gate's logical effort is its slope over the inverter's, scaled by how much
    wider its drawn input came out than the inverter's after rounding.
    """
    for gate in GATES:
        if gate not in delays:
            raise EffortError(f"no delays of {gate}")
    fits = {gate: line_fit(sorted(delays[gate].items())) for gate in GATES}
    tau, intercept = fits["inv"]
    if not tau > 0:
        raise EffortError(f"the inverter's delay does not rise with fanout (slope {tau:g} ns)")
    effort, parasitic = {}, {}
    inverter_width = widths["inv"]
    for gate in GATES:
        slope, offset = fits[gate]
        effort[gate] = slope / tau * widths[gate] / inverter_width
        parasitic[gate] = offset / tau
    fo4 = delays["inv"].get(FO4)
    if fo4 is None:
        raise EffortError(f"no inverter delay at fanout {FO4}")
    return Parameters(where, vdd, beta, unit_n, unit_p, tau, fo4, effort, parasitic,
                      {gate: dict(sorted(values.items())) for gate, values in delays.items()})


# inputs of each gate away from its output in the series stack: the farthest, and the NAND3's middle one
FAR_INPUT = {"nand2": 1, "nand3": 2, "nor2": 1}
MIDDLE_INPUT = {"nand3": 1}


@dataclass(frozen=True)
class Edge:
    """A stage's delay and output transition in ns, each linear in its electrical effort H and its
    input transition s: delay = a H + b s + c, transition = d H + e s + f."""
    a: float
    b: float
    c: float
    d: float
    e: float
    f: float

    def delay(self, electrical, slew):
        return self.a * electrical + self.b * slew + self.c

    def slew(self, electrical, slew):
        return self.d * electrical + self.e * slew + self.f


def input_suffix(gate, switching):
    """The key's ending for the input that switches: none next to the output, then _mid or _far."""
    if not switching:
        return ""
    if MIDDLE_INPUT.get(gate) == switching:
        return "_mid"
    if FAR_INPUT.get(gate) == switching:
        return "_far"
    raise EffortError(f"no edge is kept for input {switching} of a {gate}")


def plane_fit(points, what):
    """(x, y, z) of the least-squares plane value = x H + y s + z through (H, s, value) points."""
    rows = np.array([[h, s, 1.0] for h, s, _ in points], dtype=float)
    values = np.array([v for _, _, v in points], dtype=float)
    if len(points) < 3 or np.linalg.matrix_rank(rows) < 3:
        raise EffortError(f"{what}: the runs do not separate the stage's own effort from its input edge")
    (x, y, z), *_ = np.linalg.lstsq(rows, values, rcond=None)
    if not (x > 0 and y >= 0):
        raise EffortError(f"{what}: a fit of {x:.4g} ns on the load and {y:.4g} on the input edge, which a gate "
                          "cannot have")
    return float(x), float(y), float(z)


def edges_from(points):
    """Edge of each gate and far input from {key: [(H, input transition, delay, output transition)]}."""
    if "inv" not in points:
        raise EffortError("no delays of the inverter")
    found = {}
    for key, runs in points.items():
        a, b, c = plane_fit([(h, s, d) for h, s, d, _ in runs], f"{key} delay")
        d, e, f = plane_fit([(h, s, t) for h, s, _, t in runs], f"{key} transition")
        found[key] = Edge(a, b, c, d, e, f)
    return found


def measure(corner, runner, beta, limits, unit_n=UNIT_N):
    """Runs every gate at every fanout at one corner and fits the parameters.

    Each gate runs twice at each fanout: after a unit inverter, and after an inverter at the same
    fanout as a chain would drive it. The second set separates a stage's own effort from the edge at
    its input, which at this supply moves the delay as much as the load does.
    """
    unit_p = snap(beta * unit_n)
    cases = [(gate, 0) for gate in GATES] + list(FAR_INPUT.items()) + list(MIDDLE_INPUT.items())
    jobs = [dut_job(corner, gate, fanout, unit_n, unit_p, limits, chain=chain, switching=switching)
            for gate, switching in cases for chain in (False, True) for fanout in FANOUTS]
    delays, widths, points = {}, {}, {}
    for result in runner.run_all(jobs):
        meta = result.job.meta
        delay, slew_in, slew_out = gate_timing(result)
        key = meta["gate"] + input_suffix(meta["gate"], meta["switching"])
        electrical = meta["load_width"] / meta["input_width"]
        points.setdefault(key, []).append((electrical, slew_in, delay, slew_out))
        if not meta["switching"] and not meta["chain"]:
            delays.setdefault(meta["gate"], {})[meta["fanout"]] = delay
            widths[meta["gate"]] = meta["input_width"]
    found = parameters_from(corner.name, corner.vdd, beta, unit_n, unit_p, delays, widths)
    return dataclasses.replace(found, edges=edges_from(points))


DRIVE_NAMES = ("n_on", "n_high", "n_low", "p_on", "p_high", "p_low")
RAMP_START_NS = 0.2
RAMP_END_NS = 1.2
DRIVE_STOP_NS = 3.0


@dataclass(frozen=True)
class Drive:
    """Drain currents of 1 um devices in A and the unit inverter's input capacitance in F."""
    where: str
    vdd: float
    currents: dict
    unit_n: float
    unit_p: float
    input_f: float

    @property
    def beta(self):
        return self.currents["n_on"] / self.currents["p_on"]

    def hand_fo4_ns(self):
        """FO4 delay after an input step as C dV / I, mean of the two edges.

        The load is four inputs plus as much again of the inverter's own drains, and it swings half
        the supply on the mean of the device's currents at the full and at half the drain voltage.
        """
        load = (FO4 + 1) * self.input_f
        fall = load * self.vdd / 2 / (self.step_current("n") * self.unit_n)
        rise = load * self.vdd / 2 / (self.step_current("p") * self.unit_p)
        return 0.5 * (fall + rise) * 1e9

    def step_current(self, kind):
        return 0.5 * (self.currents[f"{kind}_on"] + self.currents[f"{kind}_high"])


def drive_job(corner, unit_n=UNIT_N, unit_p=None):
    unit_p = unit_p if unit_p is not None else 2 * unit_n
    text = decks.render("drive.sp.j2", where=corner.name, length=LENGTH, unit_n=f"{unit_n:g}",
                        unit_p=f"{unit_p:g}", ramp_start=RAMP_START_NS, ramp_end=RAMP_END_NS,
                        step=STEP_NS, stop=DRIVE_STOP_NS, half=f"{corner.vdd / 2:g}",
                        **decks.common(corner))
    return decks.Job("drive", corner.name, None, text, "", ("drive.raw",),
                     {"vdd": corner.vdd, "unit_n": unit_n, "unit_p": unit_p})


def drive_of(result):
    currents = {}
    for name in DRIVE_NAMES:
        found = [line for line in result.log.splitlines() if line.strip().startswith(f"merbit_{name} =")]
        if len(found) != 1:
            raise RunError(f"{result.job.describe()}: the log has no single line for merbit_{name}")
        try:
            currents[name] = float(found[0].split("=", 1)[1])
        except ValueError:
            raise RunError(f"{result.job.describe()}: '{found[0].strip()}' is no number") from None
        if not currents[name] > 0:
            raise RunError(f"{result.job.describe()}: merbit_{name} = {currents[name]:g} A is not a drain current")
    wave = result.traces["drive.raw"]
    charge = np.trapezoid(wave["i(vmeter)"], wave["axis"])
    vdd = result.job.meta["vdd"]
    if not charge > 0:
        raise RunError(f"{result.job.describe()}: the inverter's input took no charge ({charge:g} C)")
    return Drive(result.job.where, vdd, currents, result.job.meta["unit_n"], result.job.meta["unit_p"],
                 charge / vdd)


def measure_drive(corner, runner, unit_n=UNIT_N):
    """Currents first at a 2:1 inverter, then the input charge again at the measured beta."""
    first = drive_of(runner.run_all([drive_job(corner, unit_n)])[0])
    unit_p = snap(first.beta * unit_n)
    return drive_of(runner.run_all([drive_job(corner, unit_n, unit_p)])[0])


def step_fo4(corner, runner, unit_n, unit_p, limits):
    """The inverter's FO4 delay after an input step, in ns."""
    result = runner.run_all([dut_job(corner, "inv", FO4, unit_n, unit_p, limits, shaped=False)])[0]
    return gate_delay(result)
