"""Stimulus of the decode bench and the word-line figures measured from its waveforms."""

import math
from pathlib import Path
from dataclasses import dataclass, field

import numpy as np

from merbit import estimate, margins

ROWS = 16
BITS = 4
KINDS = ("wwl", "rwl")
ENABLE = {"wwl": "we", "rwl": "re"}

# decode phase, ns
DECODE_STEP = 5.0
# function phase, ns from the start of an address's slot
ENABLE_LEAD = 2.0
WE_UP = 3.5
WE_DOWN = 6.0
RE_UP = 7.5
RE_DOWN = 10.0
SLOT = 11.5
EDGE = 0.05

SELECTED = 0.9
OTHERS = 0.1

# the address transitions of Design Techniques and Tradeoffs of FinFET SRAM Memories, Table B.5
TABLE_B5 = ((0b0000, 0b0000), (0b0000, 0b0011), (0b0011, 0b0000), (0b0000, 0b1100), (0b1100, 0b0000),
            (0b0000, 0b1111), (0b1111, 0b0000), (0b0011, 0b1100), (0b1100, 0b0011))


class MeasureError(ValueError):
    pass


def table_b5_sequence():
    """The 16 addresses counted up, then each transition of Table B.5 in turn, as one address list."""
    sequence = list(range(ROWS))
    for start, end in TABLE_B5:
        if sequence[-1] != start:
            sequence.append(start)
        sequence.append(end)
    return sequence


# the sizer's short stimulus: the MSB and all-bit transitions, and the rows whose word lines
# couple to a neighbour's in the extracted array
SHORT_DECODE = (0, 15, 0, 3, 12, 3, 7, 8)
SHORT_FUNCTION = (0, 1, 2)


@dataclass(frozen=True)
class Schedule:
    decode: tuple
    function: tuple

    @property
    def decode_end(self):
        return len(self.decode) * DECODE_STEP

    @property
    def function_start(self):
        return self.decode_end + ENABLE_LEAD

    @property
    def stop(self):
        return self.function_start + len(self.function) * SLOT

    def steps(self):
        """(start ns, from, to) of every decode step after the first."""
        return [(k * DECODE_STEP, self.decode[k - 1], self.decode[k]) for k in range(1, len(self.decode))]

    def slots(self):
        """(start ns, address) of every function slot."""
        return [(self.function_start + k * SLOT, address) for k, address in enumerate(self.function)]

    def bit_points(self, bit):
        """PWL (ns, level 0 or 1) of one address bit."""
        points = [(0.0, (self.decode[0] >> bit) & 1)]
        changes = [(start, end) for start, _, end in self.steps()] + self.slots()
        for start, value in changes:
            level = (value >> bit) & 1
            if level != points[-1][1]:
                points += [(start, points[-1][1]), (start + EDGE, level)]
        return points

    def enable_points(self, kind):
        """PWL of WE or RE: high through the decode phase, then one pulse a slot."""
        up, down = (WE_UP, WE_DOWN) if kind == "wwl" else (RE_UP, RE_DOWN)
        points = [(0.0, 1), (self.decode_end, 1), (self.decode_end + EDGE, 0)]
        for start, _ in self.slots():
            points += [(start + up, 0), (start + up + EDGE, 1), (start + down, 1), (start + down + EDGE, 0)]
        return points


FULL = Schedule(tuple(table_b5_sequence()), tuple(range(ROWS)))
SHORT = Schedule(SHORT_DECODE, SHORT_FUNCTION)

# Transitions that were worst at some corner of the full bench on the extracted decoder
# (doc/decoder.md): for the delay 0000 to 1111 and 0011 to 1100, for the release of the old line
# 0000 to 0001, 0100 to 0101 and 1100 to 1101, and for the decode phase's glitch also 1100 to 0011,
# 0000 to 0011 and 1011 to 1100.
WORST_TRANSITIONS = ((0, 15), (3, 12), (0, 1), (4, 5), (12, 13), (12, 3), (0, 3), (11, 12))

# The short form of the signoff bench that CI runs. Its decode phase steps through the worst
# transitions and a few links between them; its function phase is the full one, so every address is
# selected and left unselected under each enable alone.
SHORT_FORM = Schedule((0, 1, 4, 5, 11, 12, 13, 0, 15, 0, 3, 12, 3), FULL.function)
STIMULI = {"full": FULL, "short": SHORT_FORM}


def pwl(points):
    """A PWL source's points with the high level on the deck's vdd parameter."""
    return " ".join(f"{t:g}n {'{vdd}' if level else '0'}" for t, level in points)


def line_nets():
    return [line_name(kind, row) for row in range(ROWS) for kind in KINDS]


def load_table(extracted):
    """Wiring capacitance of every word line of an extracted 16x16, in fF: to the rest of the array
    (supplies and bit lines, which the bench holds still) and to each other word line."""
    lines = {name.upper() for name in line_nets()}
    ground, coupling = {name: 0.0 for name in lines}, {}
    scale = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}
    text = extracted.read_text() if hasattr(extracted, "read_text") else str(extracted)
    for line in text.splitlines():
        parts = line.split()
        if not parts or not parts[0].upper().startswith("C") or len(parts) < 4:
            continue
        a, b, value = parts[1].upper(), parts[2].upper(), parts[3].lower()
        number = value.rstrip("fap")
        unit = value[len(number):]
        try:
            farads = float(number) * scale[unit]
        except (ValueError, KeyError):
            raise MeasureError(f"capacitor line '{line.strip()}' has no value in F") from None
        if a in lines and b in lines:
            key = tuple(sorted((a, b), key=lambda n: (int(n[3:]), n[:3] == "RWL")))
            coupling[key] = coupling.get(key, 0.0) + farads
        elif a in lines:
            ground[a] += farads
        elif b in lines:
            ground[b] += farads
    empty = sorted(name for name, value in ground.items() if value <= 0)
    if empty:
        raise MeasureError(f"the netlist has no wiring capacitance on {', '.join(empty)}")
    return ground, coupling


def capacitors(extracted):
    """Every capacitor of an extracted netlist as (net, net, fF), in the netlist's order."""
    scale = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}
    found = []
    for line in Path(extracted).read_text().splitlines():
        parts = line.split()
        if not parts or not parts[0].upper().startswith("C"):
            continue
        if len(parts) < 4:
            raise MeasureError(f"capacitor line '{line.strip()}' has no value")
        value = parts[3].lower()
        number = value.rstrip("fap")
        try:
            farads = float(number) * scale[value[len(number):]]
        except (ValueError, KeyError):
            raise MeasureError(f"capacitor line '{line.strip()}' has no value in F") from None
        found.append((parts[1], parts[2], farads))
    if not found:
        raise MeasureError(f"{extracted} holds no capacitor")
    return found


@dataclass
class Figures:
    """The bench's figures and where each worst one was found."""
    delay_ns: float = math.nan
    delay_at: str = ""
    release_ns: float = math.nan
    glitch_mv: float = math.nan
    glitch_at: str = ""
    wrong_lines: int = 0
    wrong: list = field(default_factory=list)
    function_glitch_mv: float = math.nan
    function_glitch_at: str = ""
    selected_low_mv: float = math.nan
    enable_ns: float = math.nan
    enable_at: str = ""
    energy_fj: dict = field(default_factory=dict)
    delays: dict = field(default_factory=dict)   # (step start ns, from, to, kind) -> ns

    def energy_mean(self):
        if not self.energy_fj:
            raise MeasureError("no transition of Table B.5 in the stimulus, so no energy")
        return sum(self.energy_fj.values()) / len(self.energy_fj)

    def printed(self):
        """Lines 'name = value' for signoff, in a fixed order."""
        lines = [("delay_ns", self.delay_ns), ("release_ns", self.release_ns), ("glitch_mv", self.glitch_mv),
                 ("wrong_lines", self.wrong_lines), ("function_glitch_mv", self.function_glitch_mv),
                 ("selected_low_mv", self.selected_low_mv), ("enable_ns", self.enable_ns)]
        for (start, end), value in sorted(self.energy_fj.items()):
            lines.append((f"energy_{start:04b}_{end:04b}_fj", value))
        if self.energy_fj:
            lines.append(("energy_fj", self.energy_mean()))
        return [f"{name} = {_text(value)}" for name, value in lines]


def _text(value):
    if isinstance(value, int):
        return str(value)
    return "inf" if math.isinf(value) else f"{value:.6g}"


def line_name(kind, row):
    return f"{kind}{row}"


def _window(time, start, end):
    return (time >= start) & (time < end)


def _peak(time, wave, start, end):
    inside = _window(time, start, end)
    if not np.any(inside):
        raise MeasureError(f"no time points between {start:g} and {end:g} ns")
    return float(np.max(wave[inside]))


def _level(time, wave, at):
    return float(np.interp(at, time, wave))


def _traces(waves, schedule):
    needed = ["time", "vdd_current", "vrwl_current"] + [f"a{b}" for b in range(BITS)] + ["we", "re"]
    needed += [line_name(kind, row) for row in range(ROWS) for kind in KINDS]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MeasureError(f"the waveforms lack {', '.join(missing)}")
    time = np.asarray(waves["time"], dtype=float) * 1e9
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the time axis does not rise from point to point")
    if time[-1] < schedule.stop - 1e-6:
        raise MeasureError(f"the run ends at {time[-1]:g} ns, before the stimulus ends at {schedule.stop:g} ns")
    traces = {name: np.asarray(waves[name], dtype=float) for name in needed if name != "time"}
    for name, values in traces.items():
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} is ragged or not finite")
    return time, traces


def _cross(time, wave, level, rising, after, before):
    found = margins.crossing(time * 1e-9, wave, level, rising, after=after * 1e-9)
    if found is None or found * 1e9 >= before:
        return None
    return found * 1e9


def measure(waves, schedule, vdd):
    """Every figure of the decode bench from its waveforms.

    waves holds time in s, the address pins a0..a3, we, re, every line, and the currents into the
    decoder's VDD and VRWL pins (vdd_current, vrwl_current, positive into the pin).
    """
    if not vdd > 0:
        raise MeasureError(f"a supply of {vdd!r} V")
    if not schedule.steps() or not schedule.slots():
        raise MeasureError("the stimulus needs at least one decode step and one function slot")
    time, traces = _traces(waves, schedule)
    half = vdd / 2
    out = Figures()
    lines = [(kind, row) for row in range(ROWS) for kind in KINDS]

    # decode phase: WE and RE high, so both lines of the addressed row follow the address
    delays, releases, glitches, energies = {}, {}, {}, {}
    for start, before, after in schedule.steps():
        end = start + DECODE_STEP
        changed = [b for b in range(BITS) if (before >> b) & 1 != (after >> b) & 1]
        if changed:
            edges = []
            for b in changed:
                rising = bool((after >> b) & 1)
                edge = _cross(time, traces[f"a{b}"], half, rising, start, end)
                if edge is None:
                    raise MeasureError(f"address bit {b} never crosses VDD/2 in the step at {start:g} ns")
                edges.append(edge)
            origin = min(edges)
            for kind in KINDS:
                rise = _cross(time, traces[line_name(kind, after)], half, True, origin, end)
                fall = _cross(time, traces[line_name(kind, before)], half, False, origin, end)
                delays[(start, before, after, kind)] = math.inf if rise is None else rise - origin
                releases[(start, before, after, kind)] = math.inf if fall is None else fall - origin
        for kind, row in lines:
            if row in (before, after):
                continue
            glitches[(start, before, after, kind, row)] = _peak(time, traces[line_name(kind, row)], start, end)
        if (before, after) in TABLE_B5:
            energies[(start, before, after)] = _energy(time, traces, start, end, vdd)
    if delays:
        (start, before, after, kind), out.delay_ns = _greatest(delays)
        out.delay_at = f"{before:04b} to {after:04b} at {start:g} ns, {line_name(kind, after).upper()}"
        out.release_ns = _greatest(releases)[1]
        out.delays = delays
    if glitches:
        (start, before, after, kind, row), peak = _greatest(glitches)
        out.glitch_mv = peak * 1e3
        out.glitch_at = f"{line_name(kind, row).upper()} in {before:04b} to {after:04b} at {start:g} ns"
    # a transition that the stimulus repeats keeps its greater energy
    for (start, before, after), energy in energies.items():
        out.energy_fj[(before, after)] = max(energy, out.energy_fj.get((before, after), -math.inf))

    # function phase: one enable at a time, every other line must stay low, and the selected line
    # must be back low by the end of its enable's part of the slot
    peaks, lows, enables = {}, {}, {}
    for start, address in schedule.slots():
        for kind in KINDS:
            up, down = (WE_UP, WE_DOWN) if kind == "wwl" else (RE_UP, RE_DOWN)
            first, last = (start, start + RE_UP) if kind == "wwl" else (start + RE_UP, start + SLOT)
            name = line_name(kind, address).upper()
            selected = traces[line_name(kind, address)]
            level = _level(time, selected, start + down)
            lows[(start, address, kind)] = level
            if level < SELECTED * vdd:
                out.wrong.append(f"{name} at {level * 1e3:.0f} mV at the end of "
                                 f"{ENABLE[kind].upper()} for address {address:04b}")
            left = _level(time, selected, last)
            if left > OTHERS * vdd:
                out.wrong.append(f"{name} still at {left * 1e3:.0f} mV {last - start - down:g} ns after "
                                 f"{ENABLE[kind].upper()} falls for address {address:04b}")
            enable = traces[ENABLE[kind]]
            on = _cross(time, enable, half, True, start + up - EDGE, start + down)
            off = _cross(time, enable, half, False, start + down - EDGE, last)
            if on is None or off is None:
                raise MeasureError(f"{ENABLE[kind].upper()} does not pulse in the slot at {start:g} ns")
            line_on = _cross(time, selected, half, True, on, last)
            line_off = _cross(time, selected, half, False, off, last)
            enables[(start, address, kind, "on")] = math.inf if line_on is None else line_on - on
            enables[(start, address, kind, "off")] = math.inf if line_off is None else line_off - off
            for other_kind, row in lines:
                if (other_kind, row) == (kind, address):
                    continue
                peak = _peak(time, traces[line_name(other_kind, row)], first, last)
                peaks[(start, address, kind, other_kind, row)] = peak
                if peak > OTHERS * vdd:
                    out.wrong.append(f"{line_name(other_kind, row).upper()} at {peak * 1e3:.0f} mV while "
                                     f"{ENABLE[kind].upper()} pulses for address {address:04b}")
    out.wrong_lines = len(out.wrong)
    if peaks:
        (start, address, kind, other_kind, row), peak = _greatest(peaks)
        out.function_glitch_mv = peak * 1e3
        out.function_glitch_at = (f"{line_name(other_kind, row).upper()} while {ENABLE[kind].upper()} pulses "
                                  f"for address {address:04b}")
        out.selected_low_mv = _least(lows)[1] * 1e3
        (start, address, kind, edge), out.enable_ns = _greatest(enables)
        out.enable_at = f"{ENABLE[kind].upper()} {'rising' if edge == 'on' else 'falling'}, address {address:04b}"
    return out


def _energy(time, traces, start, end, vdd):
    """Energy in fJ that the decoder's VDD and VRWL pins take over a window."""
    inside = _window(time, start, end)
    power = (traces["vdd_current"][inside] + traces["vrwl_current"][inside]) * vdd
    return float(np.trapezoid(power, time[inside] * 1e-9)) * 1e15


def _greatest(values):
    """(key, value) of the greatest value; ties go to the first key."""
    try:
        return estimate.worst(values, "max", "decode figure")
    except estimate.EstimateError as err:
        raise MeasureError(str(err)) from None


def _least(values):
    try:
        return estimate.worst(values, "min", "decode figure")
    except estimate.EstimateError as err:
        raise MeasureError(str(err)) from None
