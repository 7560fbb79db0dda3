"""Reading and checking the chosen sizes in design/sram8t.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)

# device roles of the 8T cell
DEVICES = {
    "T1": "nmos", "T2": "nmos",
    "T3": "pmos", "T4": "nmos",
    "T5": "pmos", "T6": "nmos",
    "T7": "nmos", "T8": "nmos",
}

# pairs drawn as mirror images, so they must agree
PAIRS = (("T1", "T2"), ("T3", "T5"), ("T4", "T6"), ("T7", "T8"))

MIN_WIDTH = 0.15
MIN_LENGTH = 0.13
MAX_LENGTH = 1.0
GRID = 0.005


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"


def _on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def check_kit(kit):
    if kit not in KITS:
        raise DesignError(f"unknown kit '{kit}': Merbit supports {', '.join(KITS)}")
    return kit


def read_toml(path, what, error=DesignError):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise error(f"{path}: not valid TOML ({err})") from None


def read_sizes_file(path, what):
    """A sizes file's table, once it names a kit that Merbit supports."""
    data = read_toml(path, what)
    if "kit" not in data:
        raise DesignError(f"{path}: no kit given")
    check_kit(data["kit"])
    return data


def load_sizes(path):
    path = Path(path)
    data = read_sizes_file(path, "design file")

    unknown = [key for key in data if key != "kit" and key not in DEVICES]
    if unknown:
        raise DesignError(f"{path}: unknown device {', '.join(sorted(unknown))}; "
                          f"the cell has {', '.join(DEVICES)}")
    missing = [name for name in DEVICES if name not in data]
    if missing:
        raise DesignError(f"{path}: no size for {', '.join(missing)}")

    devices = {}
    for name, kind in DEVICES.items():
        entry = data[name]
        if not isinstance(entry, dict) or set(entry) != {"w", "l"}:
            raise DesignError(f"{path}: {name} needs exactly w and l")
        w, l = entry["w"], entry["l"]
        for key, value in (("w", w), ("l", l)):
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise DesignError(f"{path}: {name}.{key} is not a number")
            if not _on_grid(value):
                raise DesignError(f"{path}: {name}.{key} = {value} is off the 5 nm grid")
        if w < MIN_WIDTH - 1e-9:
            raise DesignError(f"{path}: {name}.w = {w} is below {MIN_WIDTH} um")
        if not MIN_LENGTH - 1e-9 <= l <= MAX_LENGTH + 1e-9:
            raise DesignError(f"{path}: {name}.l = {l} is outside {MIN_LENGTH} to {MAX_LENGTH} um")
        devices[name] = Device(name, kind, float(w), float(l))

    for a, b in PAIRS:
        if (devices[a].w, devices[a].l) != (devices[b].w, devices[b].l):
            raise DesignError(f"{path}: {a} and {b} are drawn as a pair and must have equal sizes")
    return devices


# gates of sram8t_dec4to16, each one size for all its copies
DECODER_GATES = {
    "address_msb": "inv",   # complements of A3 and A2
    "address_lsb": "inv",   # complements of A1 and A0
    "msb": "nor2",          # the four products of A3 and A2
    "row": "nand3",
    "select": "inv",
    "write_gate": "nand2",  # row AND WE
    "read_gate": "nand2",   # row AND RE
}
DRIVERS = ("write_driver", "read_driver")
# The product gate of A3 and A2 is either the NOR2 of the true or complement lines, or a NAND2 of the
# opposite lines followed by an inverter. Its sizes are those of one slice: a product serves four rows
# and has four slices, their outputs joined on its line.
PRODUCTS = {"nor2": ("msb",), "nand2": ("msb", "msb_inverter")}
PRODUCT_SLICES = 4
MAX_FINGERS = 16
# Each input of these gates is one poly line through its NMOS and PMOS in the decoder rows, so a
# gate of several fingers is that many one-finger gates side by side, each with its own stack.
STACKED = ("nand2", "nand3", "nor2")


def decoder_gates(product="nor2"):
    """Gate name -> kind for a decoder with the given product gate."""
    if product not in PRODUCTS:
        raise DesignError(f"no product gate {product!r}")
    if product == "nor2":
        return dict(DECODER_GATES)
    gates = {}
    for name, kind in DECODER_GATES.items():
        gates[name] = "nand2" if name == "msb" else kind
        if name == "msb":
            gates["msb_inverter"] = "inv"
    return gates


@dataclass(frozen=True)
class Gate:
    kind: str
    n: float
    p: float
    fingers_n: int
    fingers_p: int


@dataclass(frozen=True)
class DecoderSizes:
    length: float
    finger_n: float
    finger_p: float
    gates: dict      # name -> Gate
    drivers: dict    # write_driver, read_driver -> tuple of inverter Gates, the last on the line
    product: str = "nor2"
    ratio: float = None   # extraction over model at ss_cold, from the sizing round that wrote them

    def all_gates(self):
        items = list(self.gates.items())
        for name in DRIVERS:
            items += [(f"{name}{k}", gate) for k, gate in enumerate(self.drivers[name])]
        return items


def _gate(path, where, entry, kind, finger_n, finger_p):
    if not isinstance(entry, dict) or set(entry) != {"n", "p", "fingers_n", "fingers_p"}:
        raise DesignError(f"{path}: {where} needs exactly n, p, fingers_n and fingers_p")
    for key in ("n", "p"):
        value = entry[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise DesignError(f"{path}: {where}.{key} is not a number")
        if not _on_grid(value):
            raise DesignError(f"{path}: {where}.{key} = {value} is off the 5 nm grid")
    for key, width, limit in (("fingers_n", entry["n"], finger_n), ("fingers_p", entry["p"], finger_p)):
        count = entry[key]
        if not isinstance(count, int) or isinstance(count, bool) or not 1 <= count <= MAX_FINGERS:
            raise DesignError(f"{path}: {where}.{key} = {count!r} is not a finger count from 1 to {MAX_FINGERS}")
        if not _on_grid(width / count):
            raise DesignError(f"{path}: {where} has {count} fingers of {width / count:.5f} um, off the 5 nm grid")
        if width / count < MIN_WIDTH - 1e-9:
            raise DesignError(f"{path}: {where} has fingers of {width / count:.3f} um, below {MIN_WIDTH} um")
        if width / count > limit + 1e-9:
            raise DesignError(f"{path}: {where} has fingers of {width / count:.3f} um, wider than the "
                              f"{limit} um that the row pitch holds")
    if kind in STACKED and entry["fingers_n"] != entry["fingers_p"]:
        raise DesignError(f"{path}: {where} is a {kind} of {entry['fingers_n']} NMOS and {entry['fingers_p']} PMOS "
                          "fingers, but the decoder rows draw a stacked gate as whole one-finger units")
    return Gate(kind, float(entry["n"]), float(entry["p"]), entry["fingers_n"], entry["fingers_p"])


def load_decoder_sizes(path):
    path = Path(path)
    data = read_sizes_file(path, "decoder sizes file")
    product = data.get("product", "nor2")
    if product not in PRODUCTS:
        raise DesignError(f"{path}: product = {product!r} is none of {', '.join(PRODUCTS)}")
    kinds = decoder_gates(product)
    known = {"kit", "product", "ratio", "length", "finger_n", "finger_p", *kinds, *DRIVERS}
    unknown = sorted(set(data) - known)
    if unknown:
        raise DesignError(f"{path}: unknown entry {', '.join(unknown)}")
    missing = sorted(known - set(data) - {"product", "ratio"})
    if missing:
        raise DesignError(f"{path}: no {', '.join(missing)}")
    values = {}
    for key in ("length", "finger_n", "finger_p"):
        value = data[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not _on_grid(value):
            raise DesignError(f"{path}: {key} = {value!r} is no length on the 5 nm grid")
        values[key] = float(value)
    if not MIN_LENGTH - 1e-9 <= values["length"] <= MAX_LENGTH + 1e-9:
        raise DesignError(f"{path}: length = {values['length']} is outside {MIN_LENGTH} to {MAX_LENGTH} um")
    for key in ("finger_n", "finger_p"):
        if values[key] < MIN_WIDTH - 1e-9:
            raise DesignError(f"{path}: {key} = {values[key]} is below {MIN_WIDTH} um")
    gates = {name: _gate(path, name, data[name], kind, values["finger_n"], values["finger_p"])
             for name, kind in kinds.items()}
    drivers = {}
    for name in DRIVERS:
        stages = data[name]
        if not isinstance(stages, list) or len(stages) % 2 != 1:
            raise DesignError(f"{path}: {name} needs an odd number of [[{name}]] inverters, so that the "
                              "line is the row AND the enable")
        drivers[name] = tuple(_gate(path, f"{name}[{k}]", entry, "inv", values["finger_n"], values["finger_p"])
                              for k, entry in enumerate(stages))
    ratio = data.get("ratio")
    if ratio is not None and (not isinstance(ratio, (int, float)) or isinstance(ratio, bool)
                              or not 0 < ratio < 10 or ratio != ratio):
        raise DesignError(f"{path}: ratio = {ratio!r} is no ratio of two delays")
    return DecoderSizes(values["length"], values["finger_n"], values["finger_p"], gates, drivers, product,
                        None if ratio is None else float(ratio))
