"""merbit size-decoder: rounds of drawing, extraction, a wire-aware logical-effort start, the search and its checks."""

import dataclasses
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from merbit import decks, decoder, effort, wire_effort, wordlines
from merbit.design import DRIVERS, PRODUCTS, load_sizes
from merbit.run import Runner

ROUNDS = 2
# searches a round may run: for the target, for the row's limit when nothing met the target, and once
# more with the corners where a pick failed its checks
PASSES = 3
# driver inverters a row the start may take
DRIVER_CHOICES = (1, 3)
EXTRACTED = Path("build/extracted") / f"{decoder.DECODER}.spice"
# bounds of the extra seeds, as fractions of the round's bound
TIGHTER = (0.97, 0.94)
# The model's solutions sit on a pin's bound, and rounding to the grid and to whole fingers would put
# them past it, so the model solves with this share of each bound.
PIN_HEADROOM = 0.95


@dataclass
class Start:
    """The model's least area under the bound and least delay for one product gate and driver count."""
    product: str
    drivers: int
    least_area: wire_effort.Solution
    least_delay: wire_effort.Solution
    sizes: object
    fastest: object
    simulated_ns: float = float("nan")      # sizes, full bench at ss_cold on the round's wiring
    fastest_ns: float = float("nan")


@dataclass
class Round:
    number: int
    drawn: object
    width_um: float = 0.0
    height_um: float = 0.0
    model_ns: float = 0.0
    extracted_ns: float = 0.0
    ratio: float = 1.0
    calibration: float = 1.0     # the bench over the model's prediction, on the drawn sizes
    bound_ns: float = 0.0
    target_ns: float = 0.0       # the target this round sized for, the row's limit when the first is out of reach
    starts: list = field(default_factory=list)
    start: Start = None
    start_corners: dict = field(default_factory=dict)
    passes: list = field(default_factory=list)     # (corner keys, Outcome, pick, reached, checks, failed keys)
    notes: list = field(default_factory=list)
    chosen: object = None
    checks: dict = field(default_factory=dict)
    failed: tuple = ()
    change: int = 0
    runs: int = 0
    seconds: float = 0.0


@dataclass
class Sizing:
    drive: effort.Drive
    step_fo4_ns: float
    parameters: effort.Parameters
    limits: effort.Limits
    loads: decoder.Loads
    pins: dict
    rounds: list = field(default_factory=list)
    attempts: list = field(default_factory=list)    # Start of every product and driver count, simulated
    converged: bool = False
    seconds: float = 0.0

    @property
    def last(self):
        return self.rounds[-1]


def _run(command, what):
    done = subprocess.run(command, capture_output=True, text=True, cwd=decks.ROOT)
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-5:]
        raise decoder.DecoderError(f"{what} failed: {' / '.join(tail) or f'exit {done.returncode}'}")
    return done.stdout


def draw_and_extract(sizes, folder, cell_design):
    """Types and draws the sizes, extracts the layout with signoff and returns its capacitors and netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dec4to16.toml"
    path.write_text(decoder.design_text(sizes, "merbit size-decoder (a round's sizes)", decoder.commit()))
    extracted = decks.ROOT / EXTRACTED
    # a run that writes nothing must not leave the last round's netlist to be read as this one's
    extracted.unlink(missing_ok=True)
    _run([sys.executable, "cells/make_cells.py", "--decoder", str(path)], "typing the schematic")
    drawn = _run([sys.executable, "layout/decoder.py", "--sizes", str(path), "--design", cell_design,
                  "--out", "build/gds"], "drawing the decoder")
    _run([shutil.which("signoff") or "signoff", "extract", "signoff/sram8t.toml", decoder.DECODER],
         "signoff extract")
    if not extracted.is_file():
        raise decoder.DecoderError(f"signoff extract wrote no {EXTRACTED}")
    shutil.copy(extracted, folder / EXTRACTED.name)
    table = folder / "decoder_wiring.toml"
    table.write_text(decoder.wiring_text(extracted, f"the extraction of round {folder.name}"))
    width, height = _extent(drawn)
    return decoder.load_wiring(table), (folder / EXTRACTED.name).read_text(), width, height


def _extent(text):
    """Width and height in um from the generator's last line."""
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0] == decoder.DECODER and parts[2] == "x":
            return float(parts[1]), float(parts[3])
    raise decoder.DecoderError("the decoder generator printed no size")


def model_for(sizing, wiring, product, drivers):
    """The model for a product gate and driver count, one for both drivers or (write, read)."""
    counts = tuple(drivers) if isinstance(drivers, tuple) else (drivers, drivers)
    wires, pins = wire_effort.wire_loads(wiring, product, counts)
    loads = sizing.loads
    return wire_effort.Model(sizing.parameters, loads.gate_per_um_ff, loads.write_ff, loads.read_ff, wires, pins,
                             product, counts)


def model_bounds(sizing):
    return wire_effort.Bounds(PIN_HEADROOM * sizing.pins["A3"], PIN_HEADROOM * sizing.pins["WE"])


def starts_for(sizing, wiring, bound_ns):
    found = []
    bounds = model_bounds(sizing)
    for product in PRODUCTS:
        for drivers in DRIVER_CHOICES:
            model = model_for(sizing, wiring, product, drivers)
            fast = wire_effort.least_delay(model, sizing.limits, bounds, effort.LENGTH)
            if not fast.success:
                raise decoder.DecoderError(f"the model's least delay of the {product} product with {drivers} driver "
                                           f"inverters did not converge ({fast.message})")
            small = wire_effort.least_area(model, sizing.limits, bounds, effort.LENGTH, bound_ns)
            chosen = small if small.success else fast
            found.append(Start(product, drivers, small, fast,
                               wire_effort.sizes_from(model, chosen.widths, sizing.parameters, sizing.limits,
                                                      effort.LENGTH),
                               wire_effort.sizes_from(model, fast.widths, sizing.parameters, sizing.limits,
                                                      effort.LENGTH)))
    return found


def simulate(spec, runner, bench, named, corner=decoder.CORNER):
    """The full bench at one corner for each (name, sizes): name -> Figures."""
    jobs = []
    for name, sizes in named:
        netlist = decoder.netlist_for(sizes, name, bench)
        jobs.append(decoder.bench_job(bench, netlist, spec.corner(corner), group=name))
    return {job.group: decoder.figures_of(result, bench.schedule) for job, result in zip(jobs, runner.run_all(jobs))}


def ratio_runs(spec, runner, bench, sizes, extracted):
    """(model, extraction) Figures of the sizes at ss_cold, both runs in one batch."""
    corner = spec.corner(decoder.CORNER)
    pair = [decoder.bench_job(bench, decoder.netlist_for(sizes, "drawn", bench), corner, group="drawn"),
            decoder.bench_job(bench, extracted, corner, group="extracted")]
    model, actual = (decoder.figures_of(found, bench.schedule) for found in runner.run_all(pair))
    return model, actual


def fails(figures, limit_ns, target, vdd):
    return not (figures.delay_ns <= limit_ns and figures.wrong_lines <= target.wrong_lines
                and figures.function_glitch_mv <= wordlines.OTHERS * vdd * 1e3)


def fingers_change(a, b):
    """The largest change of a finger count between two sizes, gate by gate; a new product gate counts as many."""
    if a.product != b.product:
        return 99
    first, second = dict(a.all_gates()), dict(b.all_gates())
    if set(first) != set(second):
        return 99
    return max(max(abs(first[n].fingers_n - second[n].fingers_n), abs(first[n].fingers_p - second[n].fingers_p))
               for n in first)


def size_round(spec, settings, sizing, number, drawn, folder, jobs, cell_design, progress):
    started = time.perf_counter()
    result = Round(number, drawn)
    wiring, extracted, result.width_um, result.height_um = draw_and_extract(drawn, folder, cell_design)
    progress(f"round {number}: drew {result.width_um:.2f} x {result.height_um:.2f} um and extracted it")
    runner = Runner(folder=folder / "sim", jobs=jobs, keep=False)
    full = decoder.make_bench(wordlines.FULL, sizing.limits, cell_design, wiring=None)
    full = dataclasses.replace(full, wiring=wiring)
    short = dataclasses.replace(full, schedule=wordlines.SHORT)
    target = decoder.target_of(spec)
    vdd = spec.corner(decoder.CORNER).vdd

    # the ratio of extraction to model on the drawn sizes
    schematic, actual = ratio_runs(spec, runner, full, drawn, extracted)
    result.model_ns, result.extracted_ns = schematic.delay_ns, actual.delay_ns
    result.ratio = actual.delay_ns / schematic.delay_ns
    if not (result.ratio > 0 and actual.delay_ns < float("inf")):
        raise decoder.DecoderError(f"round {number}: the drawn sizes never select a line at {decoder.CORNER}, "
                                   "so no ratio of extraction to model can be measured")
    wrong = {name: figures.wrong_lines for name, figures in (("extraction", actual), ("model", schematic))
             if figures.wrong_lines > 0}
    if wrong:
        raise decoder.DecoderError(f"round {number}: the drawn sizes give wrong lines at {decoder.CORNER} ("
                                   + ", ".join(f"{count} on the {name}" for name, count in wrong.items())
                                   + "), so their delays cannot set the ratio")
    settings = dataclasses.replace(settings, ratio=result.ratio)
    result.bound_ns = target.search_delay(settings)
    progress(f"round {number}: {actual.delay_ns:.3f} ns extracted against {schematic.delay_ns:.3f} ns on the model, "
             f"ratio {result.ratio:.3f}, bound {result.bound_ns:.3f} ns")

    # The model is scaled by what the bench gives over its prediction on the drawn sizes. Its least
    # delay is then the best a start can do, so a target under it is out of reach and the round sizes
    # for the row's own limit instead, which the report lists as a miss.
    counts = tuple(len(drawn.drivers[name]) for name in DRIVERS)
    own = model_for(sizing, wiring, drawn.product, counts)
    result.calibration = schematic.delay_ns / own.delay_ns(own.widths_of(drawn))
    result.target_ns = settings.target_ns
    result.starts = starts_for(sizing, wiring, result.bound_ns / result.calibration)
    fastest = result.calibration * min(s.least_delay.delay_ns for s in result.starts)
    if fastest > result.bound_ns:
        result.notes.append(f"the model's least delay, {fastest:.3f} ns with its scale of {result.calibration:.3f}, "
                            f"misses the bound of {result.bound_ns:.3f} ns for the target of {settings.target_ns:g} ns, "
                            f"so the round sized for the row's {target.delay_ns:g} ns")
        settings = dataclasses.replace(settings, target_ns=target.delay_ns)
        result.target_ns = target.delay_ns
        result.bound_ns = target.search_delay(settings)
        result.starts = starts_for(sizing, wiring, result.bound_ns / result.calibration)
        progress(f"round {number}: {result.notes[-1]}")
    plain = [s for s in result.starts if s.drivers == 1]
    found = simulate(spec, runner, full, [(f"start_{s.product}", s.sizes) for s in plain])
    for start in plain:
        start.simulated_ns = found[f"start_{start.product}"].delay_ns
        progress(f"round {number}: the {start.product} start simulates to {start.simulated_ns:.3f} ns at "
                 f"{decoder.CORNER} ({result.calibration * start.least_area.delay_ns:.3f} ns predicted), "
                 f"{decoder.area_um2(start.sizes):.2f} um2")
    meeting = [s for s in plain if s.simulated_ns <= result.bound_ns]
    if meeting:
        result.start = min(meeting, key=lambda s: (decoder.area_um2(s.sizes), s.simulated_ns))
    else:
        result.start = min(plain, key=lambda s: (s.simulated_ns, decoder.area_um2(s.sizes)))
    start = result.start
    progress(f"round {number}: start with the {start.product} product, {start.simulated_ns:.3f} ns at "
             f"{decoder.CORNER} ({result.calibration * start.least_area.delay_ns:.3f} ns predicted), "
             f"{decoder.area_um2(start.sizes):.2f} um2")

    # the search's corners are those that bind on the start
    result.start_corners = decoder.check_pick(spec, runner, short, start.sizes, group="start")
    corners = tuple(settings.corners) or decoder.binding_corners(result.start_corners)
    # The model reads small sizes up to a tenth fast and knows nothing of the lines' release or the
    # coupling between the two lines of a row, so the seeds also hold the drawn sizes, which the round
    # has measured, and sizes for tighter bounds.
    seeds = ([drawn] if drawn.product == start.product else []) + [start.fastest]
    model = model_for(sizing, wiring, start.product, start.drivers)
    bounds = model_bounds(sizing)
    for factor in TIGHTER:
        tighter = wire_effort.least_area(model, sizing.limits, bounds, effort.LENGTH,
                                         factor * result.bound_ns / result.calibration)
        if tighter.success:
            seeds.append(wire_effort.sizes_from(model, tighter.widths, sizing.parameters, sizing.limits,
                                                effort.LENGTH))
    attempt, checked = 0, False
    centre = start.sizes
    while attempt < PASSES:
        attempt += 1
        run_settings = dataclasses.replace(settings, corners=corners)
        progress(f"round {number}, pass {attempt}: search at {', '.join(corners)} for {settings.target_ns:g} ns")
        try:
            outcome = decoder.search(spec, run_settings, Runner(folder=folder / f"search{attempt}", jobs=jobs,
                                                                keep=False),
                                     short, centre, progress, seeds=seeds, per_um_ff=sizing.loads.gate_per_um_ff)
        except decoder.DecoderError as err:
            outcome = getattr(err, "outcome", None)
            result.notes.append(f"pass {attempt} at {', '.join(corners)}: {err}")
            progress(f"round {number}: {result.notes[-1]}")
            if outcome is None:
                raise
            if settings.target_ns < target.delay_ns and attempt < PASSES:
                # nothing met the target, so the round sizes for the row's own limit from the nearest misses
                settings = dataclasses.replace(settings, target_ns=target.delay_ns)
                result.target_ns = target.delay_ns
                result.bound_ns = target.search_delay(settings)
                nearest = decoder.by_violation(outcome.candidates)[:settings.population // 2]
                seeds = [c.sizes for c in nearest]
                # the next search is laid around the nearest miss, in its own PMOS over NMOS
                centre = nearest[0].sizes if nearest and nearest[0].sizes.product == start.product else centre
                result.notes.append(f"pass {attempt + 1} sizes for the row's {target.delay_ns:g} ns, a bound of "
                                    f"{result.bound_ns:.3f} ns")
                continue
            if result.passes:
                # the pick of the pass before stands, with the corners it failed
                break
            chosen, reached = decoder.least_violation(outcome.candidates), "least violation"
        else:
            chosen, reached = decoder.pick(outcome.candidates, outcome.target, run_settings)
        delay_corners = tuple(name for name in corners if "@" not in name)
        keys = tuple(spec.corners) + tuple(decoder.corner_key(name, decoder.WIRING_MARGIN) for name in delay_corners)
        progress(f"round {number}: full bench on candidate {chosen.index} ({chosen.area:.3f} um2) at "
                 f"{len(keys)} corners")
        checks = decoder.check_pick(spec, runner, full, chosen.sizes, keys, group=f"pick{number}_{attempt}")
        failed = tuple(key for key, figures in checks.items()
                       if fails(figures, (target.margin_delay(run_settings) if "@" in key
                                          else target.search_delay(run_settings)), target, vdd))
        result.passes.append((corners, outcome, chosen, reached, checks, failed))
        result.chosen, result.checks, result.failed = chosen, checks, failed
        if not failed:
            break
        if checked:
            # the one pass for the corners of a failed check is spent
            break
        checked = True
        if all(key in corners for key in failed):
            result.notes.append(f"the pick failed at {', '.join(failed)}, which the search already held")
            break
        corners = tuple(dict.fromkeys(corners + failed))
        seeds = [c.sizes for c in sorted(outcome.feasible(), key=lambda c: c.area)[:run_settings.population // 2]]
        centre = chosen.sizes
    result.chosen.sizes = dataclasses.replace(result.chosen.sizes, ratio=round(result.ratio, 4))
    result.change = fingers_change(drawn, result.chosen.sizes)
    result.runs = sum(p[1].runs for p in result.passes)
    result.seconds = time.perf_counter() - started
    return result


def run(spec, settings, jobs, cell_design="design/sram8t.toml", sizes_path="design/dec4to16.toml",
        folder="build/sim/size_decoder", rounds=ROUNDS, progress=print):
    from merbit.design import load_decoder_sizes

    started = time.perf_counter()
    folder = Path(folder)
    cell = load_sizes(cell_design)
    runner = Runner(folder=folder / "parameters", jobs=jobs, keep=False)
    corner = spec.corner(decoder.CORNER)
    progress(f"gate parameters at {corner.name}")
    drive = effort.measure_drive(corner, runner)
    limits = effort.layout_limits(drive.beta)
    parameters = effort.measure(corner, runner, drive.beta, limits)
    step_fo4 = effort.step_fo4(corner, runner, parameters.unit_n, parameters.unit_p, limits)
    ground, coupling = decoder.load_table()
    loads = decoder.row_loads(ground, coupling, cell, drive)
    pins = decoder.pin_bounds(parameters, loads.gate_per_um_ff)
    settings = dataclasses.replace(settings, pins=tuple(pins.items()))
    sizing = Sizing(drive, step_fo4, parameters, limits, loads, pins)

    drawn = load_decoder_sizes(sizes_path)
    for number in range(1, rounds + 1):
        done = size_round(spec, settings, sizing, number, drawn, folder / f"round{number}", jobs, cell_design,
                          progress)
        sizing.rounds.append(done)
        progress(f"round {number}: picked {done.chosen.area:.3f} um2, fingers change by up to {done.change}")
        if number > 1 and done.change <= 1:
            sizing.converged = True
            break
        drawn = done.chosen.sizes

    # toward the stretch row: the model's least delay of each product and driver count at ss_cold
    last = sizing.last
    runner = Runner(folder=folder / "attempts", jobs=jobs, keep=False)
    wiring = decoder.load_wiring(folder / f"round{last.number}" / "decoder_wiring.toml")
    bench = dataclasses.replace(decoder.make_bench(wordlines.FULL, limits, cell_design, wiring=None), wiring=wiring)
    sizing.attempts = last.starts
    found = simulate(spec, runner, bench, [(f"fastest_{s.product}_{s.drivers}", s.fastest) for s in last.starts])
    for start in last.starts:
        start.fastest_ns = found[f"fastest_{start.product}_{start.drivers}"].delay_ns
    sizing.seconds = time.perf_counter() - started
    return sizing


def _ns(value):
    return "never" if value == float("inf") else f"{value:.3f}"


def _gate_rows(sizes, other=None):
    lines = ["| Gate | NMOS (um) | PMOS (um) | Fingers | Drawn before (um) |", "| --- | --- | --- | --- | --- |"]
    before = dict(other.all_gates()) if other is not None else {}
    for name, gate in sizes.all_gates():
        old = before.get(name)
        lines.append(f"| {name} | {gate.n:.3f} | {gate.p:.3f} | {gate.fingers_n} / {gate.fingers_p} | "
                     + (f"{old.n:.3f} / {old.p:.3f} |" if old else "none |"))
    return lines


def markdown(sizing, info):
    p, d, loads = sizing.parameters, sizing.drive, sizing.loads
    corner = decoder.CORNER
    last = sizing.last
    chosen = last.chosen
    lines = ["# Decoder sizing report", "",
             f"Written by `{info['command']}` at commit {info['commit']} on {info['cores']} cores in "
             f"{sizing.seconds / 60:.1f} min. The sizes are in `{info['out']}`, those of round {last.number}.", "",
             f"## Gate parameters at {corner}", "",
             f"Measured on the kit's devices at {p.vdd:g} V: each gate with the input width of {effort.SCALE} unit "
             f"inverters ({p.unit_n:g}/{p.unit_p:g} um, the PMOS from the measured drive ratio "
             f"{d.beta:.3f}), driven by a unit inverter and loaded by an inverter {effort.SCALE} x h units wide "
             f"for h = {', '.join(map(str, effort.FANOUTS))}. tau is the inverter's slope, g a gate's slope over "
             "the inverter's and p its delay at no load in tau.", "",
             "| Gate | g | p | delay at h = 1 (ns) | delay at h = 4 (ns) |", "| --- | --- | --- | --- | --- |"]
    for gate in effort.GATES:
        lines.append(f"| {gate.upper()} | {p.effort[gate]:.3f} | {p.parasitic[gate]:.2f} | "
                     f"{p.delays[gate][1]:.4f} | {p.delays[gate][effort.FO4]:.4f} |")
    lines += ["", "The planes of the model: delay = a H + b s + c and output edge = d H + e s + f, in ns, with H the "
              "electrical effort and s the input edge (20 % to 80 %), from each case after a unit inverter and after "
              "an inverter at its own fanout.", "",
              "| Gate and input | a | b | c | d | e | f |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for key, edge in (p.edges or {}).items():
        lines.append(f"| {key} | {edge.a:.4f} | {edge.b:.3f} | {edge.c:.4f} | {edge.d:.4f} | {edge.e:.3f} | "
                     f"{edge.f:.4f} |")
    lines += ["", f"tau = {p.tau_ns * 1e3:.2f} ps and FO4 = {p.fo4_ns:.4f} ns. Hand check of FO4 as C dV / I after "
              f"an input step: {d.hand_fo4_ns():.4f} ns, against {sizing.step_fo4_ns:.4f} ns simulated with the "
              f"same step (ratio {sizing.step_fo4_ns / d.hand_fo4_ns():.2f}).", "",
              f"The heaviest WWL carries {loads.write_ff:.1f} fF of the array ({loads.write_gates_ff:.1f} fF of "
              f"gates) and the heaviest RWL {loads.read_ff:.1f} fF ({loads.read_gates_ff:.1f} fF of gates), before "
              f"the decoder's own wiring. Gate capacitance is {loads.gate_per_um_ff:.3f} fF/um. A pin may carry at "
              f"most {sizing.pins['A3']:.1f} fF of gates on an address ({decoder.PIN_UNITS['address']} unit "
              f"inverters) and {sizing.pins['WE']:.1f} fF on an enable ({decoder.PIN_UNITS['enable']}).", "",
              "## Rounds", "",
              "Each round draws the sizes it starts from, extracts them with signoff, takes the decoder's own "
              "wiring from that extraction, measures the ratio of the extraction's delay to the model's (the "
              f"schematic with every extracted capacitor) at {corner} on the full bench, and sizes with the "
              f"target of {info['target_ns']:g} ns over that ratio as the bound.", "",
              "| Round | Drawn (um) | Extracted (ns) | Model (ns) | Ratio | Model scale | Target (ns) | Bound (ns) "
              "| Product | Search corners | Runs | Minutes | Pick (um2) | Largest finger change |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for r in sizing.rounds:
        corners = "; ".join(", ".join(p[0]) for p in r.passes)
        lines.append(f"| {r.number} | {r.width_um:.2f} x {r.height_um:.2f} | {r.extracted_ns:.3f} | "
                     f"{r.model_ns:.3f} | {r.ratio:.3f} | {r.calibration:.3f} | {r.target_ns:g} | {r.bound_ns:.3f} | "
                     f"{r.start.product} | "
                     f"{corners} | "
                     f"{r.runs} | {r.seconds / 60:.1f} | {r.chosen.area:.3f} | {r.change} |")
    lines += ["", "The rounds " + ("converged: the last pick's fingers are within one of the sizes it was drawn "
                                   "from." if sizing.converged else
                                   f"stopped at {len(sizing.rounds)}; the last pick was not drawn and extracted "
                                   "again before these sizes were written."), ""]
    for r in sizing.rounds:
        lines += [f"## Round {r.number}", ""]
        lines += [f"Note: {note}." for note in r.notes] + ([""] if r.notes else [])
        lines += [
                  "The model's start for each product gate and driver count, on this round's wiring. "
                  "Predicted is the model's worst path, unscaled and times the round's model scale "
                  f"({r.calibration:.3f}), and simulated the full bench at {corner} on the schematic with the "
                  "round's capacitors.", "",
                  "| Product | Driver inverters | Least delay, predicted (ns) | Least area under the bound (um2) "
                  "| Its delay, predicted (ns) | Scaled (ns) | Simulated (ns) |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for s in r.starts:
            simulated = _ns(s.simulated_ns) if s.simulated_ns == s.simulated_ns else "not run"
            area = f"{s.least_area.area_um2:.2f}" if s.least_area.success else "none meets the bound"
            lines.append(f"| {s.product} | {s.drivers} | {s.least_delay.delay_ns:.3f} | {area} | "
                         f"{s.least_area.delay_ns:.3f} | {r.calibration * s.least_area.delay_ns:.3f} | {simulated} |")
        lines += ["", f"The {r.start.product} start was kept"
                  + (" (it meets the bound at the lesser area)." if r.start.simulated_ns <= r.bound_ns
                     else " (no start meets the bound in simulation, so the faster)."), ""]
        for corners, outcome, pick, reached, checks, failed in r.passes:
            feasible = outcome.feasible()
            first = outcome.generations[0]["feasible"] if outcome.generations else "no record"
            lines += [f"Search at {', '.join(corners)}: NSGA-II, population {outcome.settings.population}, "
                      f"{outcome.settings.generations} generations, seed {outcome.settings.seed}, "
                      f"{len(outcome.candidates)} candidates, {len(feasible)} feasible ({first} in the first "
                      f"generation), {outcome.runs} runs in {outcome.seconds / 60:.1f} min. Candidate {pick.index} "
                      f"({pick.area:.3f} um2) was picked ({reached}).", "",
                      "| Corner | Delay (ns) | Worst transition | Function glitch (mV) | Wrong lines | Energy (fJ) |",
                      "| --- | --- | --- | --- | --- | --- |"]
            for key, figures in checks.items():
                lines.append(f"| {key} | {_ns(figures.delay_ns)} | {figures.delay_at} | "
                             f"{figures.function_glitch_mv:.1f} | {figures.wrong_lines} | "
                             f"{figures.energy_mean():.1f} |")
            lines += ["", ("Failed: " + ", ".join(failed) + ".") if failed else "Every corner holds.", ""]
    pins = decoder.pin_loads(chosen.sizes, loads.gate_per_um_ff)
    lines += ["## Sizes", "", f"Candidate {chosen.index} of round {last.number}, {chosen.area:.3f} um2 of gate area, "
              f"{chosen.sizes.product} product gate. Its pins carry "
              + ", ".join(f"{pin} {value:.1f} fF" for pin, value in pins.items()) + " of gates.", ""]
    lines += _gate_rows(chosen.sizes, last.drawn)
    lines += ["", "## Stretch row", "",
              "The model's least delay of each product gate and driver count, on the last round's wiring, "
              f"simulated at {corner} on the model.", "",
              "| Product | Driver inverters | Predicted (ns) | Simulated (ns) | Gate area (um2) |",
              "| --- | --- | --- | --- | --- |"]
    for s in sizing.attempts:
        lines.append(f"| {s.product} | {s.drivers} | {s.least_delay.delay_ns:.3f} | {_ns(s.fastest_ns)} | "
                     f"{decoder.area_um2(s.fastest):.1f} |")
    return "\n".join(lines) + "\n"
