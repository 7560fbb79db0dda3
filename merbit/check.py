"""Evaluation of one sizing against the rows of the specification, at its corners and with mismatch."""

import dataclasses
import importlib.util
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from merbit import decks, margins
from merbit.design import load_sizes
from merbit.estimate import EstimateError, judge_corners, judge_samples, judge_statistic, worst_sample, RowResult
from merbit.run import Runner

ROOT = Path(__file__).resolve().parents[1]

# figures of the specification that Merbit's own decks give, by deck and figure name
FIGURES = {
    "hold.snm_mv": ("stability", "snm_mv"),
    "write.margin_mv": ("stability", "margin_mv"),
    "disturb.snm_mv": ("stability", "disturb_mv"),
    "read.delay_ns": ("read", "delay_ns"),
}
AREA = "sram8t_cell.area_um2"


class CheckError(RuntimeError):
    pass


def _tag(value, unit):
    text = f"{value:g}".replace("-", "m")
    return text.replace(".", unit, 1) if "." in text else text + unit


def run_name(spec, corner):
    """A corner's run name, with the supply or temperature added where a row's `at` moved it."""
    base = spec.corners[corner.name]
    name = corner.name
    if corner.vdd != base.vdd:
        name += "_" + _tag(corner.vdd, "v")
    if corner.temp != base.temp:
        name += "_" + _tag(corner.temp, "c")
    return name


def stability_figures(result, lost_state=None):
    """Figures of a stability run. A cell that flips with WWL high leaves the write sweep without a
    start; that raises margins.NotHeld, unless `lost_state` gives the margin to print instead."""
    vdd = result.job.meta["vdd"]
    q = result.traces["butterfly_q.raw"]
    qb = result.traces["butterfly_qb.raw"]
    snm, zero, one = margins.butterfly_snm(q["v(q)"], q["v(qb)"], qb["v(qb)"], qb["v(q)"])
    q = result.traces["disturb_q.raw"]
    qb = result.traces["disturb_qb.raw"]
    disturb, disturb_zero, disturb_one = margins.butterfly_snm(q["v(q)"], q["v(qb)"], qb["v(qb)"], qb["v(q)"])
    w0 = result.traces["write0.raw"]
    w1 = result.traces["write1.raw"]
    try:
        margin0, flipped0 = margins.write_margin(w0["v(wbl)"], w0["v(q)"], vdd)
        margin1, flipped1 = margins.write_margin(w1["v(wblb)"], w1["v(qb)"], vdd)
    except margins.NotHeld:
        if lost_state is None:
            raise
        margin0 = margin1 = lost_state / 1000
        flipped0 = flipped1 = False
    return {
        "snm_mv": 1000 * snm, "snm_q0_mv": 1000 * zero, "snm_q1_mv": 1000 * one,
        "disturb_mv": 1000 * disturb, "disturb_q0_mv": 1000 * disturb_zero, "disturb_q1_mv": 1000 * disturb_one,
        "margin_mv": 1000 * min(margin0, margin1), "margin0_mv": 1000 * margin0, "margin1_mv": 1000 * margin1,
        "flipped0": flipped0, "flipped1": flipped1,
    }


def read_figures(result):
    vdd = result.job.meta["vdd"]
    wave = result.traces["read.raw"]
    delay = margins.delay_50(wave["axis"], wave["v(rwl)"], wave["v(rbl)"], vdd)
    return {"delay_ns": delay * 1e9}


EXTRACT = {"stability": stability_figures, "read": read_figures}


def figures_of(result):
    try:
        return EXTRACT[result.job.deck](result)
    except margins.MarginError as err:
        raise CheckError(f"{result.job.describe()}: {err}") from None


def _bitcell():
    spec = importlib.util.spec_from_file_location("bitcell", ROOT / "layout" / "bitcell.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sizes_area(devices, generator=None):
    """Bounding box in um2 of the cell that layout/bitcell.py draws for a Device dict."""
    module = generator or _bitcell()
    # The cell belongs to the layout, which must stay alive while the box is read.
    layout, cell, _ = module.build(devices)
    return module.bounding_box_um2(cell)


def cell_area(design):
    return sizes_area(load_sizes(design))


def corner_row(spec, row):
    """The corner row of a statistic row's figure, at the same supply where there is one."""
    rows = [other for other in spec.rows.values() if other.figure == row.figure and not other.statistic]
    if not rows:
        raise CheckError(f"{row.name}: no corner row of figure {row.figure} tells which samples are worst")
    return next((other for other in rows if other.at == row.at), rows[0])


@dataclass
class Plan:
    jobs: dict = field(default_factory=dict)
    corner_rows: list = field(default_factory=list)
    statistic_rows: list = field(default_factory=list)
    sample_rows: list = field(default_factory=list)
    area_rows: list = field(default_factory=list)
    skipped: list = field(default_factory=list)

    def add(self, job):
        self.jobs.setdefault((job.deck, job.where, job.seed), job)


@dataclass
class Report:
    design: str
    limits: str
    seed: int
    results: list
    skipped: list
    runs: list
    seconds: float

    @property
    def binding(self):
        return [r for r in self.results if not r.row.stretch]

    @property
    def missed_stretch(self):
        return [r.row.name for r in self.results if r.row.stretch and not r.passed]

    @property
    def passed(self):
        # a run that judged no binding row has shown nothing, whatever its stretch rows did
        return bool(self.binding) and all(r.passed for r in self.binding)


def make_plan(spec, cell, rows=None, samples=None, seed=1, with_area=True):
    plan = Plan()
    names = rows or list(spec.rows)
    for name in names:
        row = spec.row(name)
        if row.figure == AREA:
            if with_area:
                plan.area_rows.append(row)
            else:
                plan.skipped.append((row, "no layout for a netlist given by text"))
            continue
        if row.figure not in FIGURES:
            plan.skipped.append((row, f"bench {row.bench} is not one of Merbit's decks"))
            continue
        deck, _ = FIGURES[row.figure]
        make = decks.stability_job if deck == "stability" else decks.read_job
        if row.samples:
            count = samples if samples is not None else row.samples
            if row.statistic and count < 2:
                raise CheckError(f"{row.name}: mu/sigma needs at least 2 samples")
            if count < 1:
                raise CheckError(f"{row.name}: a row of mismatch samples needs at least one")
            for corner in spec.row_corners(row):
                for k in range(count):
                    plan.add(make(cell, corner, run_name(spec, corner), seed + k))
            (plan.statistic_rows if row.statistic else plan.sample_rows).append((row, count))
        else:
            for corner in spec.row_corners(row):
                plan.add(make(cell, corner, run_name(spec, corner)))
            plan.corner_rows.append(row)
    return plan


def evaluate(spec, cell, design=None, rows=None, samples=None, seed=1, runner=None, progress=None):
    """Runs a plan and judges its rows; `cell` is the netlist text of sram8t_cell."""
    started = time.perf_counter()
    plan = make_plan(spec, cell, rows, samples, seed, with_area=design is not None)
    if not (plan.corner_rows or plan.statistic_rows or plan.sample_rows or plan.area_rows):
        raise CheckError("none of the rows asked for has a deck of Merbit's: "
                         + "; ".join(f"{row.name} ({why})" for row, why in plan.skipped))
    runner = runner or Runner()
    jobs = list(plan.jobs.values())
    done = runner.run_all(jobs, progress)
    runs = []
    figures = {}
    for result in done:
        values = figures_of(result)
        figures[(result.job.deck, result.job.where, result.job.seed)] = values
        runs.append({"deck": result.job.deck, "where": result.job.where, "seed": result.job.seed,
                     "seconds": round(result.seconds, 3), "figures": values})

    def samples_of(row, figure_row):
        deck, measure = FIGURES[figure_row.figure]
        by_corner = {}
        for corner in spec.row_corners(row):
            where = run_name(spec, corner)
            by_corner[where] = {seed_: values[measure] for (d, w, seed_), values in figures.items()
                                if d == deck and w == where and seed_ is not None}
        return by_corner

    results = []
    for row in plan.corner_rows:
        deck, measure = FIGURES[row.figure]
        values = {}
        for corner in spec.row_corners(row):
            values[corner.name] = figures[(deck, run_name(spec, corner), None)][measure]
        result = judge_corners(row, values)
        # worst sample of the same figure at the same supply, from the mismatch rows' runs
        drawn = {}
        for drawn_row, _ in plan.statistic_rows + plan.sample_rows:
            if drawn_row.figure == row.figure and drawn_row.at == row.at:
                drawn.update(samples_of(drawn_row, row))
        drawn = {where: values for where, values in drawn.items() if values}
        if drawn:
            result.worst_sample = worst_sample(row.sense, drawn, row.bounds)
        else:
            result.note = "no mismatch samples of this figure were drawn"
        results.append(result)

    for row, count in plan.statistic_rows + plan.sample_rows:
        expected = dataclasses.replace(row, samples=count)
        try:
            if row.statistic:
                twin = corner_row(spec, row)
                result = judge_statistic(expected, samples_of(row, row), twin.sense, twin.bounds)
            else:
                result = judge_samples(expected, samples_of(row, row))
        except EstimateError as err:
            raise CheckError(str(err)) from None
        # judged on the row itself, so the status names any other count
        result.row = row
        if count != row.samples:
            result.note = f"{count} of the row's {row.samples} samples"
        results.append(result)

    area = cell_area(design) if plan.area_rows else None
    for row in plan.area_rows:
        results.append(RowResult(row=row, figure=area, where="bounding box of the generated cell",
                                 passed=row.holds(area), note="from layout/bitcell.py"))

    order = list(spec.rows)
    results.sort(key=lambda r: order.index(r.row.name))
    return Report(design=str(design) if design else "(netlist text)", limits=str(spec.path), seed=seed,
                  results=results, skipped=[(row.name, why) for row, why in plan.skipped], runs=runs,
                  seconds=time.perf_counter() - started)


def _number(value, digits=4):
    if value is None:
        return "-"
    if isinstance(value, float) and math.isinf(value):
        return "inf" if value > 0 else "-inf"
    return f"{value:.{digits}g}"


def table(report):
    header = ("row", "figure", "unit", "limit", "worst corner", "worst sample", "status")
    lines = []
    for r in report.results:
        row = r.row
        if r.worst_sample:
            seed, value, where = r.worst_sample
            sample = f"{_number(value)} (seed {seed}, {where})"
        else:
            sample = "-"
        unit = "" if row.statistic else row.unit
        status = r.status + (f" ({r.note})" if r.note.endswith("samples") else "")
        lines.append((row.name, _number(r.figure), unit, row.bound_text(), r.where, sample, status))
    widths = [max(len(str(line[i])) for line in [header] + lines) for i in range(len(header))]
    text = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in [header] + lines]

    spreads = [(r.row.name, s) for r in report.results for s in r.spreads]
    if spreads:
        text += ["", "mismatch samples"]
        header = ("row", "corner", "n", "mean", "sigma", "sigma/mean", "mu/sigma", "90 % lower bound",
                  "worst sample")
        lines = [(name, s.where, s.spread.count, _number(s.spread.mean), _number(s.spread.sigma),
                  _number(s.spread.sigma_mean), _number(s.spread.mu_sigma), _number(s.bound),
                  f"{_number(s.worst_value)} (seed {s.worst_seed})") for name, s in spreads]
        widths = [max(len(str(line[i])) for line in [header] + lines) for i in range(len(header))]
        text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
                 for line in [header] + lines]

    if report.skipped:
        text += ["", "rows left to signoff's benches: " + ", ".join(name for name, _ in report.skipped)]
    if not report.binding:
        verdict = "no binding row was judged, so nothing is shown"
    elif report.passed:
        verdict = f"every binding row met ({len(report.binding)})"
    else:
        verdict = "a binding row is not met"
    if report.missed_stretch:
        verdict += "; stretch rows missed: " + ", ".join(report.missed_stretch)
    text += ["", f"{len(report.runs)} ngspice runs in {report.seconds:.1f} s; {verdict}"]
    return "\n".join(text)


def to_json(report):
    rows = {}
    for r in report.results:
        entry = {"figure": r.figure, "where": r.where, "status": r.status, "stretch": r.row.stretch,
                 "limit": r.row.bound_text(), "corners": r.corners}
        if r.worst_sample:
            seed, value, where = r.worst_sample
            entry["worst_sample"] = {"seed": seed, "value": value, "where": where}
        if r.spreads:
            entry["spreads"] = [{"where": s.where, "count": s.spread.count, "mean": s.spread.mean,
                                 "sigma": s.spread.sigma, "sigma_mean": s.spread.sigma_mean,
                                 "mu_sigma": s.spread.mu_sigma, "mu_sigma_lower_bound": s.bound,
                                 "worst_seed": s.worst_seed, "worst_value": s.worst_value}
                                for s in r.spreads]
        if r.note:
            entry["note"] = r.note
        rows[r.row.name] = entry
    return {"design": report.design, "limits": report.limits, "base_seed": report.seed,
            "passed": report.passed, "seconds": round(report.seconds, 2), "rows": rows,
            "skipped": dict(report.skipped), "runs": report.runs}
