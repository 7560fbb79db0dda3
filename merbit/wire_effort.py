"""Logical effort of the decoder's paths with each line's wiring as a fixed side load.

A stage's delay is a H + b f + c (effort.Edge): H is (wire + fanout gates) / input and f the effort of
the stage before, whose edge the stage sees. With the inputs as exp(y) every term is an exponential of
a linear function of y, so the path delays and the pin loads are convex in y and scipy finds the least
delay, and the least area under a delay bound, from any start.
"""

import math
import re
from dataclasses import dataclass

import numpy as np

from merbit.design import DRIVERS, MAX_FINGERS, MIN_WIDTH, PRODUCT_SLICES, DecoderSizes, decoder_gates

# nets of the wiring table that load each gate's output; a class takes its heaviest net
OUTPUT_NETS = {
    "address_msb": r"a[32]_b",
    "address_lsb": r"a[10]_b",
    "msb": r"m\d",
    "msb_inverter": r"m\d",
    "row": r"r\d+_b",
    "select": r"sel\d+",
    "write_gate": r"wwl\d+_g",
    "read_gate": r"rwl\d+_g",
}
PINS = {"A3": r"A3", "A2": r"A2", "A1": r"A1", "A0": r"A0", "WE": r"WE", "RE": r"RE"}
# lines every decoder drives, which a wiring table must carry
NEEDED = ("address_msb", "address_lsb", "msb", "row", "select", "write_gate", "read_gate")


# 20 % to 80 % of the bench's 50 ps source edges
SOURCE_SLEW_NS = 0.03


class EffortModelError(RuntimeError):
    pass


def net_totals(wiring):
    """Every capacitor counted on both its nets, in fF."""
    totals = {}
    for a, b, ff in wiring:
        for net in {a, b}:
            totals[net] = totals.get(net, 0.0) + ff
    return totals


def heaviest(totals, pattern):
    found = [value for net, value in totals.items() if re.fullmatch(pattern, net)]
    return max(found, default=0.0)


def wire_loads(wiring, product="nor2", drivers=(1, 1)):
    """fF of wiring on each gate's output (heaviest of its copies) and on each pin."""
    if not wiring:
        raise EffortModelError("no wiring table: the model needs the decoder's extracted capacitors")
    totals = net_totals(wiring)
    wires = {name: heaviest(totals, pattern) for name, pattern in OUTPUT_NETS.items()}
    if product == "nand2":
        wires["msb"] = heaviest(totals, r"m\d_b\d")
    for name, count in zip(DRIVERS, drivers):
        line = "WWL" if name == "write_driver" else "RWL"
        for k in range(count):
            pattern = rf"{line}\d+" if k == count - 1 else rf"{line.lower()}\d+_d{k}"
            wires[f"{name}{k}"] = heaviest(totals, pattern)
    # a NAND2 product's inner node is a short local net, which a table drawn with NOR2 products lacks
    needed = [name for name in NEEDED if not (name == "msb" and product == "nand2")]
    if product == "nand2":
        needed.append("msb_inverter")
    empty = [name for name in needed if wires[name] <= 0]
    if empty:
        raise EffortModelError(f"the wiring table has no capacitor on the output of {', '.join(empty)}")
    pins = {pin: heaviest(totals, pattern) for pin, pattern in PINS.items()}
    return wires, pins


@dataclass
class Model:
    """The decoder's paths from A3 and from A1 to WWL and RWL at one corner's gate parameters.

    Widths are input widths in um (NMOS plus PMOS of one input), loads are um of such width, and the
    fixed loads are the wiring and the word lines' load divided by the gate capacitance per um.
    """
    parameters: object
    per_um_ff: float
    write_ff: float           # heaviest WWL: the array's wiring and cells, without the decoder's own
    read_ff: float
    wires: dict               # gate -> fF on its output
    pins_wire: dict           # pin -> fF of wiring
    product: str = "nor2"
    drivers: tuple = (1, 1)
    pin_driver_um: float = 3.2      # input width of the inverter that drives an address pin

    def __post_init__(self):
        self.names = list(decoder_gates(self.product))
        for name, count in zip(DRIVERS, self.drivers):
            self.names += [f"{name}{k}" for k in range(count)]
        self.index = {name: k for k, name in enumerate(self.names)}
        kinds = decoder_gates(self.product)
        self.kinds = {name: kinds.get(name, "inv") for name in self.names}

    def kind(self, name):
        return self.kinds[name]

    def edge(self, name, far=False):
        """The fit of a gate's input: next to the output, "mid" for a NAND3's middle one, else the farthest."""
        kind = self.kinds.get(name, name)
        key = kind if not far or kind == "inv" else kind + ("_mid" if far == "mid" else "_far")
        edges = self.parameters.edges or {}
        if key not in edges:
            raise EffortModelError(f"no measured edge of {key}")
        return edges[key]

    def wire(self, name):
        return self.wires.get(name, 0.0) / self.per_um_ff

    def copies(self, name):
        """How many of the gate the decoder holds."""
        if name.startswith("address"):
            return 2
        if name.startswith("msb"):
            return 4 * PRODUCT_SLICES
        return 16

    def inputs(self, name):
        kind = self.kind(name)
        return 1 if kind == "inv" else int(kind[-1])

    def load(self, name, c):
        """um of input width on the gate's output, wiring included, for one copy of the gate."""
        x = lambda gate: c[self.index[gate]]  # noqa: E731
        last = {d: f"{d}{self.drivers[k] - 1}" for k, d in enumerate(DRIVERS)}
        if name == "address_msb":
            return self.wire(name) + 2 * PRODUCT_SLICES * x("msb")
        if name == "address_lsb":
            return self.wire(name) + 8 * x("row")
        if name == "msb":
            if self.product == "nand2":
                return self.wire(name) + x("msb_inverter")
            return (self.wire(name) + 4 * x("row")) / PRODUCT_SLICES
        if name == "msb_inverter":
            return (self.wire(name) + 4 * x("row")) / PRODUCT_SLICES
        if name == "row":
            return self.wire(name) + x("select")
        if name == "select":
            return self.wire(name) + x("write_gate") + x("read_gate")
        if name in ("write_gate", "read_gate"):
            driver = "write_driver" if name == "write_gate" else "read_driver"
            return self.wire(name) + x(f"{driver}0")
        for driver in DRIVERS:
            if name.startswith(driver):
                k = int(name[len(driver):])
                if name == last[driver]:
                    line = self.write_ff if driver == "write_driver" else self.read_ff
                    return self.wire(name) + line / self.per_um_ff
                return self.wire(name) + x(f"{driver}{k + 1}")
        raise EffortModelError(f"no gate {name} in the model")

    def paths(self):
        """(gate, far) along each path, first stage first; far marks an input away from the output.

        A3 and A2 reach the product gate's first and second input, directly or through their
        complements, and A1 and A0 the NAND3's second and third input the same way.
        """
        product = [("msb_inverter", False)] if self.product == "nand2" else []
        heads = {}
        for pin, far in (("A3", False), ("A2", True)):
            heads[pin] = (pin, [("msb", far)] + product + [("row", False)])
            heads[f"{pin} complement"] = (pin, [("address_msb", False), ("msb", far)] + product + [("row", False)])
        for pin, far in (("A1", "mid"), ("A0", True)):
            heads[pin] = (pin, [("row", far)])
            heads[f"{pin} complement"] = (pin, [("address_lsb", False), ("row", far)])
        found = {}
        for name, (pin, head) in heads.items():
            for driver, gate in (("write_driver", "write_gate"), ("read_driver", "read_gate")):
                tail = [(f"{driver}{k}", False) for k in range(self.drivers[DRIVERS.index(driver)])]
                line = "WWL" if driver == "write_driver" else "RWL"
                found[f"{name} to {line}"] = (pin, head + [("select", False), (gate, False)] + tail)
        return found

    def pin_fanout(self, pin, c):
        """The bench's pin driver's fanout: the pin's gates and wiring over the driver's input width."""
        load = self.pin_loads(c)[pin] + self.pins_wire.get(pin, 0.0)
        return load / self.per_um_ff / self.pin_driver_um

    def pin_edge(self, pin, c):
        """(delay past the lightest pin's, transition) of a pin, both in ns.

        The bench counts from the first address pin to move, so a pin with more load starts its path
        late by the extra delay of its driver; the lightest is taken as its wiring alone.
        """
        inverter = self.edge("inv")
        electrical = self.pin_fanout(pin, c)
        lightest = min(self.pins_wire.get(name, 0.0) for name in ("A3", "A2", "A1", "A0"))
        floor = lightest / self.per_um_ff / self.pin_driver_um
        late = inverter.delay(electrical, SOURCE_SLEW_NS) - inverter.delay(floor, SOURCE_SLEW_NS)
        return late, inverter.slew(electrical, SOURCE_SLEW_NS)

    def stage_delays(self, c, path):
        """Delay in ns of each stage of (pin, stages), the pin's lateness first."""
        pin, stages = path
        late, slew = self.pin_edge(pin, c)
        found = [late]
        for name, far in stages:
            edge = self.edge(name, far)
            electrical = self.load(name, c) / c[self.index[name]]
            found.append(edge.delay(electrical, slew))
            slew = edge.slew(electrical, slew)
        return found

    def delays_ns(self, c):
        return {name: sum(self.stage_delays(c, path)) for name, path in self.paths().items()}

    def delay_ns(self, c):
        return max(self.delays_ns(c).values())

    def area_um2(self, c, length):
        return length * sum(self.copies(name) * self.inputs(name) * c[k] for k, name in enumerate(self.names))

    def pin_loads(self, c):
        """Gate capacitance in fF on each pin."""
        x = lambda gate: c[self.index[gate]]  # noqa: E731
        msb = x("address_msb") + 2 * PRODUCT_SLICES * x("msb")
        lsb = x("address_lsb") + 8 * x("row")
        found = {"A3": msb, "A2": msb, "A1": lsb, "A0": lsb, "WE": 16 * x("write_gate"), "RE": 16 * x("read_gate")}
        return {pin: value * self.per_um_ff for pin, value in found.items()}

    def widths_of(self, sizes):
        """Input width of each gate of a sizes file, in the model's order."""
        gates = dict(sizes.all_gates())
        missing = [name for name in self.names if name not in gates]
        extra = [name for name in gates if name not in self.index]
        if missing or extra or sizes.product != self.product:
            raise EffortModelError(f"the sizes do not fit the model ({sizes.product} product, missing "
                                   f"{', '.join(missing) or 'nothing'}, beyond it {', '.join(extra) or 'nothing'})")
        return np.array([gates[name].n + gates[name].p for name in self.names])


@dataclass(frozen=True)
class Bounds:
    """Largest gate capacitance on a pin, in fF."""
    address_ff: float
    enable_ff: float

    def of(self, pin):
        return self.address_ff if pin.startswith("A") else self.enable_ff


def width_range(model, limits):
    """Least and greatest input width of each gate: one least finger, or MAX_FINGERS full fingers."""
    count = len(model.names)
    return np.full(count, 2 * MIN_WIDTH), np.full(count, MAX_FINGERS * (limits.n + limits.p))


@dataclass
class Solution:
    widths: np.ndarray
    delay_ns: float
    area_um2: float
    paths_ns: dict
    success: bool
    message: str


def _solve(model, limits, bounds, length, bound_ns=None):
    from scipy.optimize import minimize

    low, high = width_range(model, limits)
    log_low, log_high = np.log(low), np.log(high)
    n = len(model.names)
    pins = list(PINS)

    def widths(y):
        return np.exp(y[:n])

    def pin_margins(y):
        loads = model.pin_loads(widths(y))
        return np.array([1.0 - loads[pin] / bounds.of(pin) for pin in pins])

    constraints = [{"type": "ineq", "fun": pin_margins}]
    start = np.log(np.sqrt(low * high))
    if bound_ns is None:
        # least delay: the worst path under t, with t the last variable
        def path_margins(y):
            delays = model.delays_ns(widths(y))
            return np.array([y[n] - value for value in delays.values()])

        x0 = np.append(start, model.delay_ns(widths(start)))
        constraints.append({"type": "ineq", "fun": path_margins})
        box = list(zip(log_low, log_high)) + [(0.0, None)]
        result = minimize(lambda y: y[n], x0, method="SLSQP", bounds=box, constraints=constraints,
                          options={"maxiter": 500, "ftol": 1e-9})
    else:
        def path_margins(y):
            delays = model.delays_ns(widths(y))
            return np.array([1.0 - value / bound_ns for value in delays.values()])

        constraints.append({"type": "ineq", "fun": path_margins})
        scale = model.area_um2(widths(start), length)
        result = minimize(lambda y: model.area_um2(widths(y), length) / scale, start, method="SLSQP",
                          bounds=list(zip(log_low, log_high)), constraints=constraints,
                          options={"maxiter": 500, "ftol": 1e-10})
    c = widths(result.x)
    feasible = result.success and all(pin_margins(result.x) >= -1e-6)
    if bound_ns is not None:
        feasible = feasible and model.delay_ns(c) <= bound_ns * (1 + 1e-6)
    paths = model.delays_ns(c)
    return Solution(c, model.delay_ns(c), model.area_um2(c, length), paths, bool(feasible), str(result.message))


def least_delay(model, limits, bounds, length):
    return _solve(model, limits, bounds, length)


def least_area(model, limits, bounds, length, bound_ns):
    """The least gate area whose worst path meets bound_ns; fails when the bound is under the least delay."""
    if not (math.isfinite(bound_ns) and bound_ns > 0):
        raise EffortModelError(f"a delay bound of {bound_ns} ns")
    return _solve(model, limits, bounds, length, bound_ns)


def sizes_from(model, widths, parameters, limits, length):
    """Sizes for the model's input widths, each gate split between NMOS and PMOS as its reference is."""
    from merbit import decoder

    gates = {}
    for name, kind in decoder_gates(model.product).items():
        gates[name] = decoder.sized(kind, widths[model.index[name]], parameters, limits)
    drivers = {}
    for driver, count in zip(DRIVERS, model.drivers):
        drivers[driver] = tuple(decoder.sized("inv", widths[model.index[f"{driver}{k}"]], parameters, limits)
                                for k in range(count))
    return DecoderSizes(length, limits.n, limits.p, gates, drivers, model.product)
