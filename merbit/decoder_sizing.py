"""merbit size-decoder: gate parameters, the logical-effort start, the search, the check of the pick and the report."""

import time
from dataclasses import dataclass, field

from merbit import decoder, effort, wordlines
from merbit.design import load_sizes

# a pick that fails the full bench gives way to the next, at most this many times
PICK_TRIES = 4


@dataclass
class Attempt:
    name: str
    predicted_ns: float
    simulated_ns: float
    area: float
    note: str


@dataclass
class Sizing:
    drive: effort.Drive
    step_fo4_ns: float
    parameters: effort.Parameters
    limits: effort.Limits
    loads: decoder.Loads
    path: decoder.LogicalPath
    paths: list
    start: object
    start_ss: wordlines.Figures
    outcome: decoder.Outcome
    chosen: decoder.Candidate
    reached: str
    corners: dict
    tried: list = field(default_factory=list)
    attempts: list = field(default_factory=list)
    seconds: float = 0.0


def run(spec, settings, runner, cell_design="design/sram8t.toml", progress=print):
    started = time.perf_counter()
    cell = load_sizes(cell_design)
    ground, coupling = decoder.load_table()
    corner = spec.corner(decoder.CORNER)
    progress(f"gate parameters at {corner.name}")
    drive = effort.measure_drive(corner, runner)
    limits = effort.layout_limits(drive.beta)
    parameters = effort.measure(corner, runner, drive.beta, limits)
    step_fo4 = effort.step_fo4(corner, runner, parameters.unit_n, parameters.unit_p, limits)
    loads = decoder.row_loads(ground, coupling, cell, drive, decoder.load_wiring())
    path, paths = decoder.best_path(parameters, loads)
    start = decoder.start_sizes(parameters, loads, limits, path)
    progress(f"logical effort: {path.stages} stages, stage effort {path.stage_effort:.2f}, "
             f"{path.delay_ns:.3f} ns predicted at {corner.name}")

    full = decoder.make_bench(wordlines.FULL, limits, cell_design)
    short = decoder.make_bench(wordlines.SHORT, limits, cell_design)
    start_ss = decoder.check_pick(spec, runner, full, start, (corner.name,), group="start")[corner.name]
    progress(f"the start simulates to {start_ss.delay_ns:.3f} ns at {corner.name}")

    outcome = decoder.search(spec, settings, runner, short, start, progress)
    target = outcome.target
    remaining = list(outcome.candidates)
    tried = []
    for _ in range(PICK_TRIES):
        chosen, reached = decoder.pick(remaining, target, settings)
        progress(f"full bench on candidate {chosen.index} ({chosen.area:.3f} um2) at every corner")
        corners = decoder.check_pick(spec, runner, full, chosen.sizes, group=f"pick{chosen.index:04d}")
        if decoder.holds(corners, target):
            # the search saw the stretch delay on the short stimulus only
            if reached == "stretch" and decoder.worst_corner(corners, "delay_ns")[1] > target.stretch_ns:
                reached = "stretch on the short stimulus only"
            break
        tried.append(chosen.index)
        remaining = [c for c in remaining if c is not chosen]
    else:
        raise decoder.DecoderError(f"none of the {PICK_TRIES} best candidates holds the full bench "
                                   f"(candidates {', '.join(map(str, tried))})")

    sizing = Sizing(drive, step_fo4, parameters, limits, loads, path, paths, start, start_ss, outcome, chosen,
                    reached, corners, tried)
    sizing.attempts = attempts(spec, runner, full, parameters, loads, limits, path, chosen, corners)
    sizing.seconds = time.perf_counter() - started
    return sizing


def attempts(spec, runner, bench, parameters, loads, limits, path, chosen, corners):
    """Tries toward the stretch delay at ss_cold: a larger input load, another stage count, skewed gates, and
    the first and the last together."""
    corner = decoder.CORNER
    wider, _ = decoder.best_path(parameters, loads, input_units=4 * decoder.INPUT_UNITS)
    longer = decoder.path_for(parameters, loads, 3 if path.drivers == 1 else 1)
    tries = [("input load x4", wider, decoder.start_sizes(parameters, loads, limits, wider,
                                                          input_units=4 * decoder.INPUT_UNITS),
              f"address complement inverter of {4 * decoder.INPUT_UNITS} unit inverters"),
             (f"{longer.stages} stages", longer, decoder.start_sizes(parameters, loads, limits, longer),
              f"{longer.drivers} inverters in each driver"),
             ("skewed gates", path, decoder.start_sizes(parameters, loads, limits, path,
                                                        skew=decoder.skew_for(path.drivers)),
              "each stage's device for the rising word line 1.5 times wider, the other 1.5 times narrower; "
              "logical effort does not model the skew"),
             ("both", wider, decoder.start_sizes(parameters, loads, limits, wider, input_units=4 * decoder.INPUT_UNITS,
                                                 skew=decoder.skew_for(wider.drivers)),
              "the larger input load and the skew together")]
    found = []
    for name, logical, sizes, note in tries:
        figures = decoder.check_pick(spec, runner, bench, sizes, (corner,), group=name.replace(" ", "_"))[corner]
        found.append(Attempt(name, logical.delay_ns, figures.delay_ns, decoder.area_um2(sizes), note))
    return found


def _ns(value):
    return "never" if value == float("inf") else f"{value:.3f}"


def markdown(sizing, info):
    p, d, loads, path = sizing.parameters, sizing.drive, sizing.loads, sizing.path
    outcome, chosen = sizing.outcome, sizing.chosen
    target = outcome.target
    corner = decoder.CORNER
    lines = [f"# Decoder sizing report", "",
             f"Written by `{info['command']}` at commit {info['commit']} on {info['cores']} cores in "
             f"{sizing.seconds / 60:.1f} min, {outcome.runs} search runs. The sizes are in "
             f"`{info['out']}`.", "",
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
    lines += ["", f"tau = {p.tau_ns * 1e3:.2f} ps and FO4 = {p.fo4_ns:.4f} ns. The inverter's parasitic delay of "
              f"{p.p_inv:.2f} tau holds the slope of its input: at {p.vdd:g} V the devices barely conduct until "
              "the input is well past half the supply.", "",
              f"Hand check of FO4 as C dV / I after an input step: the unit inverter takes "
              f"{d.input_f * 1e15:.3f} fF at its input, so five inputs' worth ({(effort.FO4 + 1) * d.input_f * 1e15:.2f} fF) "
              f"swing {p.vdd / 2:g} V on the mean of the on currents at full and half drain voltage "
              f"({d.step_current('n') * 1e6:.1f} uA/um NMOS, {d.step_current('p') * 1e6:.1f} uA/um PMOS): "
              f"{d.hand_fo4_ns():.4f} ns, against {sizing.step_fo4_ns:.4f} ns simulated with the same step "
              f"(ratio {sizing.step_fo4_ns / d.hand_fo4_ns():.2f}).", "",
              "## Path and stage count", "",
              f"The critical path runs from A3 through its complement inverter (the stated input load, "
              f"{decoder.INPUT_UNITS} unit inverter), a NOR2, a NAND3, the select inverter, the write NAND2 and the "
              f"write driver into WWL. The heaviest WWL carries {loads.write_ff:.1f} fF "
              f"({loads.write_gates_ff:.1f} fF of gates, the rest wiring and coupling of the extracted 16x16), the "
              f"heaviest RWL {loads.read_ff:.1f} fF ({loads.read_gates_ff:.1f} fF of gates). Gate capacitance is "
              f"taken at {loads.gate_per_um_ff:.3f} fF/um from the unit inverter's input charge.", "",
              f"H = {path.electrical:.1f}, B = {path.branching:.2f} (2 NOR2 inputs, 4 NAND3 inputs, and the read "
              f"NAND2 beside the write one), G = {path.effort:.3f}, F = {path.path_effort:.0f}.", "",
              "| Driver inverters | Stages | Stage effort | P (tau) | Predicted delay (ns) |",
              "| --- | --- | --- | --- | --- |"]
    for other in sizing.paths:
        mark = " (chosen)" if other.drivers == path.drivers else ""
        lines.append(f"| {other.drivers}{mark} | {other.stages} | {other.stage_effort:.2f} | {other.parasitic:.1f} | "
                     f"{other.delay_ns:.3f} |")
    lines += ["", f"The logical-effort start simulates to {sizing.start_ss.delay_ns:.3f} ns at {corner} on the full "
              f"bench ({sizing.start_ss.delay_at}), against {path.delay_ns:.3f} ns predicted.", "",
              "## Search", "",
              f"NSGA-II, population {outcome.settings.population}, {outcome.settings.generations} generations, seed "
              f"{outcome.settings.seed}, over each gate's NMOS width from 1/{outcome.settings.span:g} to "
              f"{outcome.settings.span:g} times the start (the PMOS in the start's ratio, the last driver "
              "stages' PMOS free), on the short stimulus at every corner. It minimises gate area and the "
              "decode energy under the worst corner's delay with a "
              f"{(outcome.settings.delay_guard - 1) * 100:.0f} % guard ({target.search_delay(outcome.settings):.3f} ns), "
              f"the function glitch under {wordlines.OTHERS * 100:.0f} % of VDD with the same guard, and no wrong line.",
              "", f"{len(outcome.candidates)} candidates, {len(outcome.feasible())} feasible, "
              f"{len(outcome.failures)} failed runs."]
    if sizing.reached == "stretch":
        lines.append(f"The pick meets the stretch target of {target.stretch_ns:g} ns with its guard within "
                     f"{outcome.settings.stretch_area:g} times the least feasible area, on the full stimulus too.")
    elif sizing.reached != "binding":
        lines.append(f"The pick met the stretch target of {target.stretch_ns:g} ns with its guard on the short "
                     "stimulus within the area factor, but not on the full stimulus below.")
    else:
        lines.append(f"No feasible candidate reaches the stretch target of {target.stretch_ns:g} ns (with its "
                     f"guard) within {outcome.settings.stretch_area:g} times the least feasible area, so the pick is "
                     f"the least area that meets {target.delay_ns:g} ns.")
    if sizing.tried:
        lines.append(f"Candidates {', '.join(map(str, sizing.tried))} were picked first and failed the full bench.")
    pins = decoder.pin_loads(chosen.sizes, loads.gate_per_um_ff)
    lines += ["", f"Candidate {chosen.index}: {chosen.area:.3f} um2 of gate area (the start has "
              f"{decoder.area_um2(sizing.start):.3f} um2). Its pins load their drivers with "
              + ", ".join(f"{pin} {value:.1f} fF" for pin, value in pins.items())
              + " of gate capacitance; the bench drives the address pins with "
              f"{decoder.DRIVERS_UM['address'][0]:g}/{decoder.DRIVERS_UM['address'][1]:g} um inverters and the "
              f"enables with {decoder.DRIVERS_UM['enable'][0]:g}/{decoder.DRIVERS_UM['enable'][1]:g} um.", "",
              "| Gate | NMOS (um) | PMOS (um) | Fingers | Start NMOS / PMOS (um) |", "| --- | --- | --- | --- | --- |"]
    start = dict(sizing.start.all_gates())
    for name, gate in chosen.sizes.all_gates():
        first = start[name]
        lines.append(f"| {name} | {gate.n:.3f} | {gate.p:.3f} | {gate.fingers_n} / {gate.fingers_p} | "
                     f"{first.n:.3f} / {first.p:.3f} |")
    lines += ["", "## Corners", "",
              f"The full stimulus ({len(wordlines.FULL.decode)} decode steps, {len(wordlines.FULL.function)} "
              "function slots) at every corner on the pick.", "",
              "| Corner | Delay (ns) | Worst transition and line | Enable (ns) | Function glitch (mV) | Where | "
              "Wrong lines | Energy (fJ) |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, figures in sizing.corners.items():
        lines.append(f"| {name} | {_ns(figures.delay_ns)} | {figures.delay_at} | {_ns(figures.enable_ns)} | "
                     f"{figures.function_glitch_mv:.1f} | {figures.function_glitch_at} | {figures.wrong_lines} | "
                     f"{figures.energy_mean():.1f} |")
    where, delay = decoder.worst_corner(sizing.corners, "delay_ns")
    glitch_where, glitch = decoder.worst_corner(sizing.corners, "function_glitch_mv")
    lines += ["", f"Worst delay {delay:.3f} ns at {where} ({sizing.corners[where].delay_at}); logical effort "
              f"predicts {path.delay_ns:.3f} ns at {corner} for the start. Worst function glitch "
              f"{glitch:.1f} mV at {glitch_where}.", "",
              "## Stretch row", "",
              f"For the stated input load the logical-effort minimum of the path is {path.delay_ns:.3f} ns at "
              f"{corner}, of which the parasitic delay of its {path.stages} stages is "
              f"{path.parasitic * p.tau_ns:.3f} ns.", "",
              "| Attempt | What changed | Predicted (ns) | Simulated at ss_cold (ns) | Gate area (um2) |",
              "| --- | --- | --- | --- | --- |"]
    for attempt in sizing.attempts:
        lines.append(f"| {attempt.name} | {attempt.note} | {attempt.predicted_ns:.3f} | {_ns(attempt.simulated_ns)} | "
                     f"{attempt.area:.1f} |")
    return "\n".join(lines) + "\n"
