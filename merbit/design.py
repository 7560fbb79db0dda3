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


def load_sizes(path):
    path = Path(path)
    data = read_toml(path, "design file")

    if "kit" not in data:
        raise DesignError(f"{path}: no kit given")
    check_kit(data["kit"])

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
