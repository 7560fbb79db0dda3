"""Writability bound, pull-up ratio and read estimate from single simulated devices, and a start point from them."""

import math
from dataclasses import dataclass, field

import numpy as np

from merbit import decks
from merbit.check import _bitcell, sizes_area
from merbit.design import DEVICES, GRID, MIN_LENGTH, MIN_WIDTH, Device
from merbit.run import Runner
from merbit.estimate import worst as estimate_worst
from merbit.search import MAX_WIDTH, Settings, delay_limit

DECK = "ratios"
WRITE_RAW = "ratios_write.raw"
STACK_RAW = "ratios_stack.raw"
LOAD_RAW = "ratios_load.raw"
NO_CELL = "* the ratios deck simulates single devices and includes no cell\n"

# WBL sweep of the bound, down to the write bench's lowest bit-line voltage
WBL_LOW = decks.WRITE_LOW
WBL_STEP = 0.002
RBL_STEP = 0.001
RAMP_NS = 1.0
RAMP_STEP_NS = 0.001

PULL_UP = (0.15, 0.13)


class RatiosError(RuntimeError):
    pass


def snap(value):
    """A size in um on the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


def steps(low, high, step):
    count = int(round((high - low) / step))
    return [snap(low + k * step) for k in range(count + 1)]


ACCESS_WIDTHS = steps(MIN_WIDTH, MAX_WIDTH, 0.05)
ACCESS_LENGTHS = steps(MIN_LENGTH, 0.60, 0.01)
READ_WIDTHS = steps(MIN_WIDTH, MAX_WIDTH, GRID)


@dataclass(frozen=True)
class Writability:
    w: float
    l: float
    vm_mv: float
    it3_ua: float
    it1_ua: float
    pr: float
    bound_mv: float


@dataclass(frozen=True)
class ReadEstimate:
    w: float
    l: float
    ns_per_fv: float
    cell_ff: float
    load_ff: float
    delay_ns: float


@dataclass
class StartPoint:
    devices: dict
    bound_corner: str
    read_corner: str
    bound: Writability
    read: ReadEstimate
    bounds: dict = field(default_factory=dict)
    reads: dict = field(default_factory=dict)
    area_um2: float = math.nan
    lines: list = field(default_factory=list)

    def text(self):
        return "\n".join(self.lines)


def _um(value):
    return f"{value:.3f}"


def _corner_list(corners):
    if hasattr(corners, "process"):
        return [corners]
    return list(corners)


def _inverters(candidates, pull_up, pull_down):
    """Far inverters T5/T6, one for each pull-down the candidates need, and each candidate's index."""
    sizes = []
    index = []
    for w, _ in candidates:
        down = pull_down or (w, MIN_LENGTH)
        key = (snap(pull_up[0]), snap(pull_up[1]), snap(down[0]), snap(down[1]))
        if key not in sizes:
            sizes.append(key)
        index.append(sizes.index(key))
    return sizes, index


def _job(corner, candidates, pull_up, pull_down, widths, read_length):
    sizes, index = _inverters(candidates, pull_up, pull_down)
    inverters = [dict(pull_up_w=_um(a), pull_up_l=_um(b), pull_down_w=_um(c), pull_down_l=_um(d))
                 for a, b, c, d in sizes]
    rows = [dict(w=_um(w), l=_um(l), inverter=k) for (w, l), k in zip(candidates, index)]
    stacks = [dict(w=_um(w), l=_um(read_length)) for w in widths]
    text = decks.render(
        "ratios.sp.j2", where=corner.name, inverters=inverters, candidates=rows, stacks=stacks,
        wbl_low=f"{WBL_LOW:g}", wbl_high=f"{corner.vdd:g}", wbl_step=f"{WBL_STEP:g}",
        rbl_low=f"{corner.vdd / 2:g}", rbl_step=f"{RBL_STEP:g}", ramp=f"{RAMP_NS:g}",
        tran_step=f"{RAMP_STEP_NS:g}", **decks.common(corner))
    outputs = ((WRITE_RAW,) if candidates else ()) + ((STACK_RAW, LOAD_RAW) if widths else ())
    meta = {"vdd": corner.vdd, "inverters": index, "read_length": read_length}
    return decks.Job(DECK, corner.name, None, text, NO_CELL, outputs, meta)


def _trace(result, output, name):
    traces = result.traces[output]
    if name not in traces:
        raise RatiosError(f"{result.job.describe()}: {output} holds no {name}")
    return traces[name]


def _bound(sweep, access, pull_up):
    """Largest WBL voltage at which I_T1 still reaches I_T3, by linear interpolation."""
    reached = np.nonzero(access >= pull_up)[0]
    if not len(reached):
        return -math.inf
    k = reached[-1]
    if k == len(sweep) - 1:
        return None
    fraction = (access[k] - pull_up) / (access[k] - access[k + 1])
    return float(sweep[k] + fraction * (sweep[k + 1] - sweep[k]))


def _write_figures(result, candidates):
    job = result.job
    vdd = job.meta["vdd"]
    sweep = _trace(result, WRITE_RAW, "axis")
    if not (sweep[0] <= WBL_LOW + 1e-9 and sweep[-1] >= vdd - 1e-9 and np.all(np.diff(sweep) > 0)):
        raise RatiosError(f"{job.describe()}: {WRITE_RAW} does not sweep WBL from {WBL_LOW:g} to {vdd:g} V")

    # V_M and I_T3 do not depend on WBL
    levels = {}
    for k in sorted(set(job.meta["inverters"])):
        vm = _trace(result, WRITE_RAW, f"v(vm{k})")
        it3 = -_trace(result, WRITE_RAW, f"i(vt3_{k})")
        if np.ptp(vm) > 1e-6 or not 0 < vm[0] < vdd:
            raise RatiosError(f"{job.describe()}: V_M of inverter {k} is {vm[0]:g} V, or moves with WBL")
        if np.ptp(it3) > 1e-3 * abs(it3[0]) or not it3[0] > 0:
            raise RatiosError(f"{job.describe()}: I_T3 of inverter {k} is {it3[0]:g} A, or moves with WBL")
        levels[k] = (float(vm[0]), float(it3[0]))

    figures = []
    for n, ((w, l), k) in enumerate(zip(candidates, job.meta["inverters"])):
        vm, it3 = levels[k]
        it1 = _trace(result, WRITE_RAW, f"i(vt1_{n})")
        at_zero = float(np.interp(0.0, sweep, it1))
        bound = _bound(sweep, it1, it3)
        if bound is None:
            raise RatiosError(f"{job.describe()}: I_T1 of {w:g}/{l:g} um still reaches I_T3 at WBL = {vdd:g} V")
        figures.append(Writability(w, l, 1e3 * vm, 1e6 * it3, 1e6 * at_zero,
                                   it3 / at_zero if at_zero > 0 else math.inf, 1e3 * bound))
    return figures


def _read_figures(result, widths):
    job = result.job
    vdd = job.meta["vdd"]
    length = job.meta["read_length"]
    sweep = _trace(result, STACK_RAW, "axis")
    if not (abs(sweep[0] - vdd) < 1e-6 and abs(sweep[-1] - vdd / 2) < 1e-6):
        raise RatiosError(f"{job.describe()}: {STACK_RAW} does not sweep RBL from {vdd:g} to {vdd / 2:g} V")
    time = _trace(result, LOAD_RAW, "axis")
    start, stop = RAMP_NS * 0.5e-9, RAMP_NS * 1e-9
    if not (time[0] <= 0 and time[-1] >= stop * (1 - 1e-6)):
        raise RatiosError(f"{job.describe()}: {LOAD_RAW} does not run to {RAMP_NS:g} ns")

    figures = []
    for n, w in enumerate(widths):
        # mean of 1/I in 1/uA, which is ns per fF and volt
        stack = 1e6 * _trace(result, STACK_RAW, f"i(vread{n})")
        if not np.all(stack > 0):
            raise RatiosError(f"{job.describe()}: the {w:g} um read stack does not sink current from RBL")
        ns_per_fv = float(np.mean(1 / stack))

        # charge taken over the upper half of the ramp, which is the swing of a read
        current = _trace(result, LOAD_RAW, f"i(vidle{n})")
        charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
        taken = float(np.interp(stop, time, charge) - np.interp(start, time, charge))
        cell_ff = 1e15 * taken / (vdd / 2)
        if not cell_ff > 0:
            raise RatiosError(f"{job.describe()}: the idle {w:g} um stack takes no charge from RBL")

        # RBL_WIRE_FF is the load per cell that the layout of the 16x16 adds
        load_ff = decks.COLUMN_CELLS * (cell_ff + decks.RBL_WIRE_FF)
        figures.append(ReadEstimate(w, length, ns_per_fv, cell_ff, load_ff, load_ff * (vdd / 2) * ns_per_fv))
    return figures


def simulate(corners, runner, candidates=(), widths=(), pull_up=PULL_UP, pull_down=None,
             read_length=MIN_LENGTH):
    """One run for each corner; gives {corner: (writability list, read estimate list)}."""
    corners = _corner_list(corners)
    candidates = [(snap(w), snap(l)) for w, l in candidates]
    widths = [snap(w) for w in widths]
    if not corners or not (candidates or widths):
        raise RatiosError("no corner, or neither T1 candidates nor read widths to simulate")
    runner = runner or Runner()
    jobs = [_job(corner, candidates, pull_up, pull_down, widths, read_length) for corner in corners]
    figures = {}
    for result in runner.run_all(jobs):
        write = _write_figures(result, candidates) if candidates else []
        read = _read_figures(result, widths) if widths else []
        figures[result.job.where] = (write, read)
    return figures


def writability(corners, runner, candidates, pull_up=PULL_UP, pull_down=None):
    """V_M, I_T3, I_T1 at WBL = 0 V, PR and the bound on Vw of each T1 candidate (w, l), by corner.

    The far inverter is T5 at the size of the pull-up T3 and T6 at pull_down, or at the
    candidate's width and the minimum length where pull_down is None.
    """
    figures = simulate(corners, runner, candidates=candidates, pull_up=pull_up, pull_down=pull_down)
    return {where: write for where, (write, _) in figures.items()}


def read_estimate(corners, runner, widths, length=MIN_LENGTH):
    """C dV / I read delay of a column for each T7/T8 width, by corner."""
    figures = simulate(corners, runner, widths=widths, read_length=length)
    return {where: read for where, (_, read) in figures.items()}


def cell_devices(access, read_width):
    """All eight devices: T3/T5 at the pull-up, T4/T6 at the access width and minimum length."""
    w, l = access
    sizes = {
        "T1": (w, l), "T2": (w, l),
        "T3": PULL_UP, "T5": PULL_UP,
        "T4": (w, MIN_LENGTH), "T6": (w, MIN_LENGTH),
        "T7": (read_width, MIN_LENGTH), "T8": (read_width, MIN_LENGTH),
    }
    return {name: Device(name, kind, snap(sizes[name][0]), snap(sizes[name][1])) for name, kind in DEVICES.items()}


def start_point(spec, runner, corners=None, settings=None,
                access_widths=ACCESS_WIDTHS, access_lengths=ACCESS_LENGTHS, read_widths=READ_WIDTHS):
    """Sizes to start a search from: the smallest cell whose bound and read estimate meet their guards.

    The read-delay limit comes from the specification's row, the guard bands from the search's settings.
    """
    settings = settings or Settings()
    guard_mv = settings.margin_guard_mv
    delay_guard = settings.delay_guard
    delay_limit_ns = delay_limit(spec)
    corners = [spec.corner(c) if isinstance(c, str) else c for c in (corners or list(spec.corners))]
    candidates = [(snap(w), snap(l)) for w in access_widths for l in access_lengths]
    widths = sorted({snap(w) for w in read_widths})
    figures = simulate(corners, runner, candidates=candidates, widths=widths)
    names = [corner.name for corner in corners]

    # read stack widths that meet the estimate at every corner
    target = delay_limit_ns / delay_guard
    fast = []
    for n, w in enumerate(widths):
        delays = {name: figures[name][1][n].delay_ns for name in names}
        if max(delays.values()) <= target:
            fast.append(n)
    if not fast:
        raise RatiosError(f"no T7/T8 width up to {widths[-1]:g} um keeps the read estimate within "
                          f"{target:.3g} ns at every corner ({max(delays.values()):.3g} ns at {widths[-1]:g} um)")

    # The cell area is not monotonic in the read width, because a device narrower than its contact
    # pad needs a dog-bone active area. The narrowest fast width and the fast widths on a 0.05 um
    # step are tried for area.
    tried = [n for n in fast if n == fast[0] or abs(widths[n] / 0.05 - round(widths[n] / 0.05)) < 1e-6]

    # access devices: worst corner of each candidate's bound, then the smallest cell that meets the guard
    passing = []
    best = None
    generator = _bitcell()
    for n, (w, l) in enumerate(candidates):
        bounds = {name: figures[name][0][n].bound_mv for name in names}
        where, worst = estimate_worst(bounds, "min", f"bound of {w:g}/{l:g} um")
        if best is None or worst > best[1]:
            best = ((w, l), worst, where)
        if worst >= guard_mv:
            for r in tried:
                area = sizes_area(cell_devices((w, l), widths[r]), generator)
                passing.append((round(area, 6), round(w * l, 6), widths[r], l, w, n, r, area))
    if not passing:
        (w, l), worst, where = best
        raise RatiosError(f"no T1/T2 candidate has a bound of {guard_mv:g} mV at every corner; the best, "
                          f"{w:g}/{l:g} um, has {worst:.1f} mV at {where}")

    # smallest cell, then smallest gate, then narrowest read stack
    passing.sort()
    *_, access_index, read_index, area = passing[0]
    access = candidates[access_index]
    read_width = widths[read_index]
    devices = cell_devices(access, read_width)
    count = len({entry[5] for entry in passing})

    bounds = {name: figures[name][0][access_index] for name in names}
    reads = {name: figures[name][1][read_index] for name in names}
    bound_corner, _ = estimate_worst({name: bounds[name].bound_mv for name in names}, "min", "bound")
    read_corner, _ = estimate_worst({name: reads[name].delay_ns for name in names}, "max", "read estimate")
    bound = bounds[bound_corner]
    read = reads[read_corner]

    # cell ratio as W/L of the pull-down over W/L of the access device
    ratio = (devices["T4"].w / devices["T4"].l) / (devices["T1"].w / devices["T1"].l)
    lines = [
        f"T3/T5 at {PULL_UP[0]:.2f}/{PULL_UP[1]:.2f} um, the minimum width and length.",
        f"T1/T2 at {access[0]:.2f}/{access[1]:.2f} um, the smallest cell among the {count} of "
        f"{len(candidates)} candidates ({min(access_widths):.2f} to {max(access_widths):.2f} um wide, "
        f"{min(access_lengths):.2f} to {max(access_lengths):.2f} um long) whose writability bound is at least "
        f"{guard_mv:g} mV at every corner. "
        f"It has {bound.bound_mv:.1f} mV at {bound_corner} (V_M {bound.vm_mv:.0f} mV, I_T1 {bound.it1_ua:.2f} uA, "
        f"I_T3 {bound.it3_ua:.2f} uA, PR {bound.pr:.2f}).",
        f"T4/T6 at {devices['T4'].w:.2f}/{devices['T4'].l:.2f} um, the width of T1/T2 at the minimum length, "
        f"a cell ratio of {ratio:.2f} by W/L. The read port keeps the storage nodes off RBL, and the "
        f"disturb margin at the end of a write is left to the search.",
        f"T7/T8 at {read_width:.3f}/{MIN_LENGTH:.2f} um. Of the {len(fast)} widths whose C dV / I read "
        f"estimate is within {delay_limit_ns:g} / {delay_guard:g} = {target:.2f} ns at every corner, the "
        f"narrowest and those on a 0.05 um step ({len(tried)}) were tried, and this one gives the smallest "
        f"cell, the narrowest of those that do. It gives {read.delay_ns:.2f} ns "
        f"at {read_corner} ({read.load_ff:.1f} fF on RBL, {read.cell_ff:.3f} fF of T8 drain per cell).",
        f"Cell area {area:.3f} um2.",
    ]
    return StartPoint(devices=devices, bound_corner=bound_corner, read_corner=read_corner, bound=bound, read=read,
                      bounds=bounds, reads=reads, area_um2=area, lines=lines)
