"""pymoo search over the cell's sizes: every corner first, mismatch only for the candidates that pass."""

import dataclasses
import math
import time
from dataclasses import dataclass, field

import numpy as np
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.core.problem import Problem
from pymoo.operators.crossover.sbx import SBX
from pymoo.operators.mutation.pm import PM
from pymoo.operators.repair.rounding import RoundingRepair
from pymoo.optimize import minimize
from pymoo.util.nds.non_dominated_sorting import NonDominatedSorting

from merbit import check, decks, margins
from merbit.run import RunError
from merbit.design import DEVICES, GRID, MAX_LENGTH, MIN_LENGTH, MIN_WIDTH, Device
from merbit.estimate import mu_sigma_lower_bound, spread, worst

MAX_WIDTH = 0.60
PULL_DOWN_LENGTH = 0.13

# name, devices it sizes, dimension, range in um
VARIABLES = (
    ("t1_w", ("T1", "T2"), "w", MIN_WIDTH, MAX_WIDTH),
    ("t1_l", ("T1", "T2"), "l", MIN_LENGTH, MAX_LENGTH),
    ("t3_w", ("T3", "T5"), "w", MIN_WIDTH, MAX_WIDTH),
    ("t3_l", ("T3", "T5"), "l", MIN_LENGTH, MAX_LENGTH),
    ("t4_w", ("T4", "T6"), "w", MIN_WIDTH, MAX_WIDTH),
    ("t7_w", ("T7", "T8"), "w", MIN_WIDTH, MAX_WIDTH),
    ("t7_l", ("T7", "T8"), "l", MIN_LENGTH, MAX_LENGTH),
)

# figures of the stability deck that the search holds, by the figure of their rows
MARGINS = {"hold.snm_mv": "snm_mv", "write.margin_mv": "margin_mv", "disturb.snm_mv": "disturb_mv"}
DELAY = "read.delay_ns"

# the largest constraint value, for a figure that is infinite or was never measured
CAP = 10.0
# constraint value of a stage-2 entry for a candidate that never reached stage 2
NOT_RUN = 1.0
NOT_DRAWN_AREA = 1e6
# neighbours of the start point in the first population lie this many 5 nm steps away at most
NEIGHBOUR_STEPS = 4
# Areas closer than this are the same layout quantum, so the pick then goes by slack.
AREA_TIE_UM2 = 1e-6


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Settings:
    population: int = 16
    generations: int = 10
    corners: tuple = ()
    samples: int = 40
    seed: int = 1
    sample_seed: int = 1
    mu_sigma: float = 4.0
    vdd_min: float | None = None
    margin_guard_mv: float = 20.0
    delay_guard: float = 1.1


@dataclass(frozen=True)
class Target:
    """The limits the search holds, taken from the rows of the specification and the project."""
    margins: dict            # figure -> least corner value in mV, guard included
    delay_ns: float          # greatest corner delay, guard included
    delay_limit_ns: float
    statistic_corners: dict  # figure -> corners of its mismatch rows
    sample_rows: dict        # figure -> (least sample in mV with guard, corners)
    mu_sigma: float
    slow_corners: tuple = ()  # corners of the ss process, where the delay objective is read
    limits: dict = field(default_factory=dict)  # constraint name -> the row's own limit, no guard

    @property
    def stop_ns(self):
        # a read slower than half again the allowed delay is infeasible anyway
        return decks.READ_RISE_AT_NS + 1.5 * self.delay_ns


def mu_sigma_target(spec):
    """The least mu/sigma that the binding sigma/mean rows ask for, the inverse of their bound."""
    bounds = [row.upper for row in spec.rows.values()
              if row.statistic == "sigma/mean" and not row.stretch and row.upper]
    if not bounds:
        raise SearchError(f"{spec.path}: no binding sigma/mean row gives a target for mu/sigma")
    return 1 / min(bounds)


def delay_limit(spec):
    """The tightest read-delay limit of the binding corner rows."""
    limits = []
    for row in spec.rows.values():
        if row.figure == DELAY and not row.stretch and not row.samples:
            if row.sense != "max":
                raise SearchError(f"{row.name}: a delay row must have a maximum")
            limits.append(row.upper)
    if not limits:
        raise SearchError(f"{spec.path}: the specification has no corner row of {DELAY}")
    return min(limits)


def targets(spec, settings):
    margins_ = {}
    statistic_corners = {}
    sample_rows = {}
    limits = {}
    for row in spec.rows.values():
        if row.stretch:
            continue
        if row.figure in MARGINS and not row.samples:
            if row.sense != "min":
                raise SearchError(f"{row.name}: a margin row must have a minimum")
            need = row.lower + settings.margin_guard_mv
            margins_[row.figure] = max(need, margins_.get(row.figure, -math.inf))
            name = f"{row.figure} at every corner"
            limits[name] = max(row.lower, limits.get(name, -math.inf))
        elif row.figure in MARGINS and row.statistic:
            statistic_corners.setdefault(row.figure, set()).update(row.corners or spec.corners)
        elif row.figure in MARGINS:
            need = row.lower + settings.margin_guard_mv
            old = sample_rows.get(row.figure, (-math.inf, set()))
            sample_rows[row.figure] = (max(need, old[0]), old[1] | set(row.corners or spec.corners))
            name = f"{row.figure} least sample"
            limits[name] = max(row.lower, limits.get(name, -math.inf))
    missing = [figure for figure in MARGINS if figure not in margins_]
    if missing:
        raise SearchError(f"the specification has no corner row of {', '.join(missing)}")
    delay = delay_limit(spec)
    limits[f"{DELAY} at every corner"] = delay
    for figure in MARGINS:
        limits[f"{figure} mu/sigma bound"] = settings.mu_sigma
    # A search over fewer corners judges the mismatch rows only at those of its corners.
    def kept(names):
        return tuple(sorted(name for name in names if not settings.corners or name in settings.corners))

    return Target(margins=margins_, delay_ns=delay / settings.delay_guard, delay_limit_ns=delay,
                  statistic_corners={k: kept(v) for k, v in statistic_corners.items()},
                  sample_rows={k: (v[0], kept(v[1])) for k, v in sample_rows.items()},
                  mu_sigma=settings.mu_sigma,
                  slow_corners=tuple(name for name, corner in spec.corners.items() if corner.process == "ss"),
                  limits=limits)


def devices_of(x):
    """Eight devices from the variables, each a count of 5 nm grid steps."""
    sizes = {name: {"w": None, "l": None} for name in DEVICES}
    for (_, names, dimension, _, _), steps in zip(VARIABLES, x):
        for name in names:
            sizes[name][dimension] = round(int(steps) * GRID, 3)
    for name in ("T4", "T6"):
        sizes[name]["l"] = PULL_DOWN_LENGTH
    return {name: Device(name, DEVICES[name], size["w"], size["l"]) for name, size in sizes.items()}


def variables_of(devices):
    """The variables of a Device dict, which must be a cell the search can express exactly."""
    x = []
    for _, names, dimension, low, high in VARIABLES:
        value = getattr(devices[names[0]], dimension)
        if not low - 1e-9 <= value <= high + 1e-9:
            raise SearchError(f"{names[0]}.{dimension} = {value} um is outside the search's {low} to {high} um")
        x.append(int(round(value / GRID)))
    x = tuple(x)
    back = devices_of(x)
    for name, device in devices.items():
        if (device.w, device.l) != (back[name].w, back[name].l):
            raise SearchError(f"{name} at {device.w}/{device.l} um is no cell of the search, which keeps pairs "
                              f"equal, T4/T6 at {PULL_DOWN_LENGTH} um long and sizes on the 5 nm grid")
    return x


def bounds():
    low = np.array([int(round(v[3] / GRID)) for v in VARIABLES])
    high = np.array([int(round(v[4] / GRID)) for v in VARIABLES])
    return low, high


@dataclass
class Candidate:
    key: tuple
    index: int
    devices: dict
    area: float = math.nan
    corners: dict = field(default_factory=dict)     # corner -> figures of the nominal runs
    samples: dict = field(default_factory=dict)     # (figure, corner) -> {seed: value}
    bounds: dict = field(default_factory=dict)      # (figure, corner) -> 90 % lower bound of mu/sigma
    stage2_corners: tuple = ()
    note: str = ""
    failed: str = ""
    stage1_passed: bool = False
    constraints: tuple = ()
    objectives: tuple = ()

    @property
    def feasible(self):
        return bool(self.constraints) and all(value <= 0 for value in self.constraints)

    def worst_corner(self, figure):
        """(corner, value) of the worst nominal corner of a figure."""
        if figure == DELAY:
            return worst({c: f["delay_ns"] for c, f in self.corners.items()}, "max", figure)
        return worst({c: f[MARGINS[figure]] for c, f in self.corners.items()}, "min", figure)

    def least_sample(self, figure, corners=None):
        """(seed, value, corner) of the least mismatch sample of a figure, over some corners or all."""
        pick = None
        for (name, where), values in self.samples.items():
            if name != figure or (corners is not None and where not in corners):
                continue
            seed, value = worst(values, "min", figure)
            if pick is None or value < pick[1]:
                pick = (seed, value, where)
        return pick


def shortfall(need, value):
    """Constraint value of a figure that must reach `need`: at or below zero when it does."""
    if math.isnan(value):
        return CAP
    return min(CAP, (need - value) / abs(need)) if need else min(CAP, -value)


def excess(allowed, value):
    """Constraint value of a figure that must stay at or below `allowed`."""
    if math.isnan(value):
        return CAP
    return min(CAP, (value - allowed) / allowed)


def constraint_names(target):
    names = [f"{figure} at every corner" for figure in MARGINS] + [f"{DELAY} at every corner"]
    names += [f"{figure} mu/sigma bound" for figure in MARGINS]
    names += [f"{figure} least sample" for figure in target.sample_rows]
    return names


def judge(candidate, target):
    """Constraints and objectives of a candidate from its figures; pymoo counts G <= 0 as met."""
    g = []
    if candidate.failed:
        candidate.stage1_passed = False
        candidate.constraints = (CAP,) * len(constraint_names(target))
        candidate.objectives = (candidate.area if math.isfinite(candidate.area) else NOT_DRAWN_AREA,
                                target.stop_ns)
        return candidate
    if candidate.corners:
        for figure in MARGINS:
            g.append(shortfall(target.margins[figure], candidate.worst_corner(figure)[1]))
        g.append(excess(target.delay_ns, candidate.worst_corner(DELAY)[1]))
    else:
        g += [CAP] * (len(MARGINS) + 1)
    candidate.stage1_passed = bool(candidate.corners) and all(value <= 0 for value in g)

    if candidate.samples:
        for figure in MARGINS:
            corners = figure_corners(candidate, target, figure)
            found = [bound for (name, where), bound in candidate.bounds.items()
                     if name == figure and where in corners]
            g.append(shortfall(target.mu_sigma, min(found)) if len(found) == len(corners) else CAP)
        for figure, (need, _) in target.sample_rows.items():
            least = candidate.least_sample(figure, figure_corners(candidate, target, figure))
            g.append(shortfall(need, least[1]) if least else CAP)
    else:
        g += [NOT_RUN] * (len(MARGINS) + len(target.sample_rows))
    candidate.constraints = tuple(float(value) for value in g)

    if candidate.corners:
        slow = {c: f["delay_ns"] for c, f in candidate.corners.items() if c in target.slow_corners}
        delay = max((slow or {c: f["delay_ns"] for c, f in candidate.corners.items()}).values())
        delay = min(delay, target.stop_ns)
    else:
        delay = target.stop_ns
    # pymoo sorts on finite numbers, so a cell the generator cannot draw gets an area no cell has
    area = candidate.area if math.isfinite(candidate.area) else NOT_DRAWN_AREA
    candidate.objectives = (area, delay)
    return candidate


def figure_corners(candidate, target, figure):
    """Corners at which a figure's mismatch samples are judged: those of its rows and its own worst."""
    names = set(target.statistic_corners.get(figure, ()))
    names.update(target.sample_rows.get(figure, (None, ()))[1])
    names.add(candidate.worst_corner(figure)[0])
    return names


def stage2_corners(candidate, target):
    """ss corners of the mismatch rows, and each margin's own worst corner from stage 1."""
    names = set()
    for figure in MARGINS:
        names.update(figure_corners(candidate, target, figure))
    return tuple(sorted(names))


def slacks(candidate, target):
    """Each constraint's slack over the row's own limit (no guard), as a fraction of that limit.

    A margin's slack is (value - limit) / limit, the read delay's (limit - delay) / limit, so a
    positive slack is met and 0.1 means 10 % to spare.
    """
    found = {}
    for figure in MARGINS:
        found[f"{figure} at every corner"] = candidate.worst_corner(figure)[1]
    found[f"{DELAY} at every corner"] = candidate.worst_corner(DELAY)[1]
    for figure in MARGINS:
        corners = figure_corners(candidate, target, figure)
        bounds_ = [bound for (name, where), bound in candidate.bounds.items() if name == figure and where in corners]
        found[f"{figure} mu/sigma bound"] = min(bounds_) if len(bounds_) == len(corners) else math.nan
    for figure in target.sample_rows:
        least = candidate.least_sample(figure, figure_corners(candidate, target, figure))
        found[f"{figure} least sample"] = least[1] if least else math.nan
    result = {}
    for name in constraint_names(target):
        limit, value = target.limits[name], found[name]
        if math.isnan(value):
            raise SearchError(f"candidate {candidate.index} has no figure for {name}, so it has no slack")
        result[name] = (limit - value) / limit if name.startswith(DELAY) else (value - limit) / abs(limit)
    return result


def least_slack(candidate, target):
    """(constraint name, slack) of the constraint with the least slack over its limit."""
    return min(slacks(candidate, target).items(), key=lambda item: (item[1], item[0]))


def ranking(points, slack=None):
    """The points of least area, best first: greatest least slack, then least delay.

    `points` are (area, delay, tag) tuples and `slack` gives a tag's least slack. Many cells share
    the least area because the layout quantises it, and among them the delay alone would give up
    margin for little speed.
    """
    if not points:
        raise SearchError("no feasible point to pick from")
    least = min(point[0] for point in points)
    tied = [point for point in points if point[0] <= least + AREA_TIE_UM2]
    return sorted(tied, key=lambda point: (-slack(point[2]) if slack else 0.0, point[1], point[0],
                                           getattr(point[2], "key", point[2])))


def pick(points, slack=None):
    """The first point of the ranking."""
    return ranking(points, slack)[0]


def front(points):
    """The non-dominated points of (area, delay, tag) tuples."""
    if not points:
        return []
    values = np.array([[p[0], p[1]] for p in points], dtype=float)
    best = NonDominatedSorting().do(values, only_non_dominated_front=True)
    return sorted((points[i] for i in best), key=lambda p: (p[0], p[1]))


@dataclass
class Counts:
    stage1_runs: int = 0
    stage2_runs: int = 0
    saved_runs: int = 0
    candidates: int = 0
    not_drawn: int = 0
    failed_runs: int = 0
    stage1_passed: int = 0
    feasible: int = 0


class Evaluator:
    """Runs the decks of a batch of candidates and keeps every candidate it has seen."""

    def __init__(self, spec, settings, runner, progress=None):
        self.spec = spec
        self.settings = settings
        self.runner = runner
        self.target = targets(spec, settings)
        self.progress = progress
        self.cache = {}
        self.by_index = {}
        self.failures = []
        self.counts = Counts()
        self.generator = check._bitcell()
        names = settings.corners or tuple(spec.corners)
        self.corners = [spec.corner(name) for name in names]
        self.stage2_supply = settings.vdd_min

    def _stage2_corner(self, name):
        corner = self.spec.corner(name)
        return corner.at({"vdd": self.stage2_supply}) if self.stage2_supply is not None else corner

    def stage2_runs(self, candidate):
        return self.settings.samples * len(stage2_corners(candidate, self.target))

    def evaluate(self, keys):
        fresh = []
        for key in keys:
            if key in self.cache:
                continue
            candidate = Candidate(key=key, index=len(self.cache), devices=devices_of(key))
            self.cache[key] = candidate
            self.by_index[candidate.index] = candidate
            try:
                candidate.area = check.sizes_area(candidate.devices, self.generator)
            except self.generator.GeometryError as err:
                candidate.note = f"the layout generator cannot draw it ({err})"
                self.counts.not_drawn += 1
            fresh.append(candidate)
        self.counts.candidates += len(fresh)

        # stage 1: every corner, nominal
        drawn = [c for c in fresh if not c.note]
        jobs = []
        for candidate in drawn:
            cell = decks.netlist_of(candidate.devices)
            for corner in self.corners:
                jobs.append(self._job(decks.stability_job(cell, corner, corner.name), candidate))
                jobs.append(self._job(decks.read_job(cell, corner, corner.name, stop_ns=self.target.stop_ns),
                                      candidate))
        failed = sum(self._take(job, result, self._take_nominal)
                     for job, result in zip(jobs, self.runner.run_all(jobs, keep_going=True)))
        self._check_failures(failed, len(jobs), "stage 1")
        self.counts.stage1_runs += len(jobs)
        for candidate in drawn:
            judge(candidate, self.target)

        # stage 2: mismatch at the ss corners and each figure's worst corner, for those that passed
        passed = [c for c in drawn if c.stage1_passed and not c.note and not c.failed]
        self.counts.stage1_passed += len(passed)
        for candidate in drawn:
            # a candidate whose runs failed has no worst corners, so no stage 2 to count
            if candidate not in passed and not candidate.failed:
                self.counts.saved_runs += self.stage2_runs(candidate)
        jobs = []
        for candidate in passed:
            candidate.stage2_corners = stage2_corners(candidate, self.target)
            cell = decks.netlist_of(candidate.devices)
            for name in candidate.stage2_corners:
                corner = self._stage2_corner(name)
                for k in range(self.settings.samples):
                    jobs.append(self._job(decks.stability_job(cell, corner, name, self.settings.sample_seed + k),
                                          candidate))
        failed = sum(self._take(job, result, self._take_sample)
                     for job, result in zip(jobs, self.runner.run_all(jobs, keep_going=True)))
        self._check_failures(failed, len(jobs), "stage 2")
        self.counts.stage2_runs += len(jobs)
        for candidate in passed:
            if candidate.failed:
                continue
            for (figure, where), values in candidate.samples.items():
                values = list(values.values())
                if not all(math.isfinite(value) for value in values):
                    candidate.bounds[(figure, where)] = -math.inf
                    continue
                if spread(values).sigma == 0:
                    # equal samples mean the mismatch library was not applied, which no bound may hide
                    candidate.failed = candidate.failed or (f"{figure} at {where}: all {len(values)} samples are "
                                                            "equal, so no mismatch was drawn")
                    continue
                candidate.bounds[(figure, where)] = mu_sigma_lower_bound(values, what=f"{figure} at {where}")

        for candidate in fresh:
            judge(candidate, self.target)
        self.counts.feasible += sum(1 for c in fresh if c.feasible)
        return [self.cache[key] for key in keys]

    def _take(self, job, result, take):
        """A run that failed or cannot be measured makes its candidate infeasible; gives 1 for such a run.

        The error is kept for the report.
        """
        try:
            if isinstance(result, RunError):
                raise result
            take(result)
            return 0
        except RunError as err:
            candidate = self._candidate(job)
            candidate.failed = candidate.failed or str(err)
            self.failures.append(str(err))
            self.counts.failed_runs += 1
            return 1

    def _check_failures(self, failed, total, stage):
        # Failures in most of a batch point at the decks or the machine, not at some odd candidates.
        if total and failed > total / 2:
            first = self.failures[max(0, len(self.failures) - failed)]
            raise SearchError(f"{stage}: {failed} of {total} runs failed; the first: {first}")

    def _job(self, job, candidate):
        return dataclasses.replace(job, group=f"candidate{candidate.index:04d}")

    def _candidate(self, job):
        return self.by_index[int(job.group.removeprefix("candidate"))]

    def _figures(self, result, candidate):
        try:
            if result.job.deck == "read":
                return check.read_figures(result)
            return check.stability_figures(result)
        except margins.NotHeld:
            # The cell flips with WWL high and both bit lines high, so it has no write margin to speak of.
            values = check.stability_figures(result, lost_state=-math.inf)
            if result.job.seed is None:
                candidate.note = candidate.note or f"loses its state with WWL high at {result.job.where}"
            return values
        except margins.MarginError as err:
            raise RunError(f"{result.job.describe()}: {err}") from None

    def _take_nominal(self, result):
        candidate = self._candidate(result.job)
        figures = candidate.corners.setdefault(result.job.where, {})
        figures.update(self._figures(result, candidate))

    def _take_sample(self, result):
        candidate = self._candidate(result.job)
        values = self._figures(result, candidate)
        for figure, measure in MARGINS.items():
            candidate.samples.setdefault((figure, result.job.where), {})[result.job.seed] = values[measure]


@dataclass
class Outcome:
    settings: Settings
    target: Target
    candidates: list
    counts: Counts
    seconds: float
    generations: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def points(self):
        return [(c.objectives[0], c.objectives[1], c) for c in self.candidates if c.feasible]

    def front(self):
        return front(self.points())

    def slack(self, candidate):
        return least_slack(candidate, self.target)[1]

    def ranking(self):
        """Feasible candidates of least area, best first; the front holds only the fastest of them."""
        return [point[2] for point in ranking(self.points(), self.slack)]

    def pick(self):
        return self.ranking()[0]


class SizeProblem(Problem):
    def __init__(self, evaluator):
        low, high = bounds()
        n_constraints = len(constraint_names(evaluator.target))
        super().__init__(n_var=len(VARIABLES), n_obj=2, n_ieq_constr=n_constraints, xl=low, xu=high, vtype=int)
        self.evaluator = evaluator

    def _evaluate(self, x, out, *args, **kwargs):
        keys = [tuple(int(v) for v in row) for row in np.rint(x).astype(int)]
        found = self.evaluator.evaluate(keys)
        out["F"] = np.array([c.objectives for c in found], dtype=float)
        out["G"] = np.array([c.constraints for c in found], dtype=float)


def first_population(start_key, settings):
    """The ratio start point, its neighbours and uniform draws on the grid, from the search's own seed.

    Half the population lies within a few grid steps of the start point, so the search refines it,
    and the other half spreads over the whole range.
    """
    low, high = bounds()
    rng = np.random.default_rng(settings.seed)
    start = np.array(start_key)
    rows = [start]
    seen = {tuple(start)}
    while len(rows) < settings.population:
        if len(rows) < (settings.population + 1) // 2:
            step = rng.integers(-NEIGHBOUR_STEPS, NEIGHBOUR_STEPS + 1, size=len(low))
            row = np.clip(start + step, low, high)
        else:
            row = rng.integers(low, high + 1)
        if tuple(row) not in seen:
            seen.add(tuple(row))
            rows.append(row)
    return np.array(rows, dtype=float)


def run(spec, settings, start, runner, progress=None):
    """The whole search from a start point given as a Device dict; returns an Outcome."""
    started = time.perf_counter()
    evaluator = Evaluator(spec, settings, runner)
    if settings.population < 2 or settings.generations < 1:
        raise SearchError("the search needs a population of at least 2 and at least one generation")
    start_key = variables_of(start)
    problem = SizeProblem(evaluator)
    # upper bound of stage-2 corners: those of the rows and one worst corner for each margin
    row_corners = set()
    for figure in MARGINS:
        row_corners.update(evaluator.target.statistic_corners.get(figure, ()))
        row_corners.update(evaluator.target.sample_rows.get(figure, (None, ()))[1])
    per_candidate = 2 * len(evaluator.corners) + settings.samples * (len(row_corners) + len(MARGINS))
    generations = []

    def report(algorithm):
        feasible = [c for c in evaluator.cache.values() if c.feasible]
        best = min((c.area for c in feasible), default=None)
        done = evaluator.counts.stage1_runs + evaluator.counts.stage2_runs
        left = (settings.generations - algorithm.n_gen) * settings.population * per_candidate
        line = {"generation": algorithm.n_gen, "candidates": len(evaluator.cache), "runs": done,
                "feasible": len(feasible), "best_area": best, "seconds": time.perf_counter() - started}
        generations.append(line)
        if progress:
            progress(f"generation {algorithm.n_gen}/{settings.generations}: {done} runs done, "
                     f"at most {left} left, {len(feasible)} feasible, best feasible area "
                     + (f"{best:.4f} um2" if best is not None else "none yet"))

    algorithm = NSGA2(pop_size=settings.population, sampling=first_population(start_key, settings),
                      crossover=SBX(prob=0.9, eta=15, vtype=float, repair=RoundingRepair()),
                      mutation=PM(eta=20, vtype=float, repair=RoundingRepair()),
                      eliminate_duplicates=True)
    minimize(problem, algorithm, ("n_gen", settings.generations), seed=settings.seed, callback=report,
             verbose=False)
    return Outcome(settings=settings, target=evaluator.target, candidates=list(evaluator.cache.values()),
                   counts=evaluator.counts, seconds=time.perf_counter() - started, generations=generations,
                   failures=evaluator.failures)
