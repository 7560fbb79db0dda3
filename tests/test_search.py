"""The search's constraints, staging and pick on made-up evaluation results."""

import math

import pytest

from merbit import search
from merbit.design import load_sizes
from merbit.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "signoff" / "sram8t.toml")
SETTINGS = search.Settings()
TARGET = search.targets(SPEC, SETTINGS)
CORNERS = tuple(SPEC.corners)


def made_up(write_at_sf_cold=172.5, disturb_at_fs_hot=105.0, delay_at_ss_cold=1.5, samples=True):
    """A candidate with the committed sizes and figures typed in, not simulated."""
    devices = load_sizes(ROOT / "design" / "sram8t.toml")
    candidate = search.Candidate(key=search.variables_of(devices), index=0, devices=devices, area=10.0)
    for name in CORNERS:
        candidate.corners[name] = {"snm_mv": 330.0, "margin_mv": 250.0, "disturb_mv": 150.0, "delay_ns": 1.0}
    candidate.corners["ff_hot"]["snm_mv"] = 303.0
    candidate.corners["sf_cold"]["margin_mv"] = write_at_sf_cold
    candidate.corners["fs_hot"]["disturb_mv"] = disturb_at_fs_hot
    candidate.corners["ss_cold"]["delay_ns"] = delay_at_ss_cold
    if samples:
        for figure, mean in (("hold.snm_mv", 330.0), ("write.margin_mv", 200.0), ("disturb.snm_mv", 100.0)):
            for where in search.stage2_corners(candidate, TARGET):
                values = {seed: mean + (seed - 20.5) for seed in range(1, 41)}
                candidate.samples[(figure, where)] = values
                candidate.bounds[(figure, where)] = 8.0
    return search.judge(candidate, TARGET)


def test_targets_are_the_rows_with_their_guard_bands():
    assert TARGET.margins == {"hold.snm_mv": 140.0, "write.margin_mv": 140.0, "disturb.snm_mv": 40.0}
    assert TARGET.delay_ns == pytest.approx(2.0 / 1.1)
    assert TARGET.statistic_corners["write.margin_mv"] == ("ss_cold", "ss_hot")
    assert TARGET.sample_rows["disturb.snm_mv"] == (40.0, ("fs_hot",))


def test_write_margin_just_outside_the_guard_band_is_infeasible():
    assert not made_up(write_at_sf_cold=119.9).feasible
    assert not made_up(write_at_sf_cold=139.9).feasible
    assert made_up(write_at_sf_cold=140.0).feasible
    assert made_up(write_at_sf_cold=140.1).feasible


def test_read_delay_just_past_its_guard_band_is_infeasible():
    allowed = 2.0 / 1.1
    assert not made_up(delay_at_ss_cold=allowed * 1.001).feasible
    assert made_up(delay_at_ss_cold=allowed * 0.999).feasible


def test_disturb_just_outside_is_infeasible():
    assert not made_up(disturb_at_fs_hot=39.9).feasible
    assert made_up(disturb_at_fs_hot=40.1).feasible


def test_a_cell_that_cannot_be_written_is_infeasible_not_an_error():
    negative = made_up(write_at_sf_cold=-69.4)
    assert not negative.feasible
    assert not negative.stage1_passed
    lost = made_up(write_at_sf_cold=-math.inf)
    assert not lost.feasible
    assert all(math.isfinite(value) for value in lost.constraints)


def test_stage_two_is_not_counted_as_met_when_it_did_not_run():
    candidate = made_up(samples=False)
    assert candidate.stage1_passed
    assert not candidate.feasible


def test_a_low_mu_sigma_bound_at_the_worst_corner_is_infeasible():
    candidate = made_up()
    candidate.bounds[("write.margin_mv", "sf_cold")] = 3.99
    assert not search.judge(candidate, TARGET).feasible
    candidate.bounds[("write.margin_mv", "sf_cold")] = 4.01
    assert search.judge(candidate, TARGET).feasible


def test_least_disturb_sample_below_its_row_is_infeasible():
    candidate = made_up()
    candidate.samples[("disturb.snm_mv", "fs_hot")][7] = 39.9
    assert not search.judge(candidate, TARGET).feasible


def test_stage_two_runs_at_the_ss_corners_and_each_worst_corner():
    candidate = made_up()
    assert search.stage2_corners(candidate, TARGET) == ("ff_hot", "fs_hot", "sf_cold", "ss_cold", "ss_hot")
    assert search.figure_corners(candidate, TARGET, "write.margin_mv") == {"ss_cold", "ss_hot", "sf_cold"}


def test_worst_corner_is_found_in_either_order():
    candidate = made_up()
    assert candidate.worst_corner("write.margin_mv") == ("sf_cold", 172.5)
    assert candidate.worst_corner("read.delay_ns") == ("ss_cold", 1.5)
    candidate.corners = dict(reversed(list(candidate.corners.items())))
    assert candidate.worst_corner("write.margin_mv") == ("sf_cold", 172.5)
    assert candidate.worst_corner("read.delay_ns") == ("ss_cold", 1.5)


def test_pick_takes_least_area_in_both_orders():
    small, fast = (9.8, 1.6, "small"), (10.4, 1.2, "fast")
    assert search.pick([small, fast])[2] == "small"
    assert search.pick([fast, small])[2] == "small"
    tie_slow, tie_fast = (9.8, 1.7, "slow"), (9.8, 1.5, "quick")
    assert search.pick([tie_slow, tie_fast])[2] == "quick"
    assert search.pick([tie_fast, tie_slow])[2] == "quick"


def outcome_of(*candidates):
    return search.Outcome(settings=SETTINGS, target=TARGET, candidates=list(candidates), counts=search.Counts(),
                          seconds=0.0)


def tied_pair():
    """Two feasible cells of equal area: one faster, one with more write margin at sf_cold."""
    fast = made_up(write_at_sf_cold=146.1, delay_at_ss_cold=1.482)
    fast.index, fast.key = 1, fast.key[:-1] + (fast.key[-1] + 1,)
    margin = made_up(write_at_sf_cold=165.9, delay_at_ss_cold=1.517)
    margin.index = 2
    return fast, margin


def test_slack_is_each_figure_over_its_own_limit():
    _, margin = tied_pair()
    slack = search.slacks(margin, TARGET)
    assert slack["write.margin_mv at every corner"] == pytest.approx((165.9 - 120) / 120)
    assert slack["read.delay_ns at every corner"] == pytest.approx((2.0 - 1.517) / 2.0)
    assert slack["hold.snm_mv mu/sigma bound"] == pytest.approx((8.0 - 4.0) / 4.0)
    assert slack["disturb.snm_mv least sample"] == pytest.approx((100.0 - 19.5 - 20.0) / 20.0)
    assert search.least_slack(margin, TARGET) == ("read.delay_ns at every corner", pytest.approx(0.2415))


def test_slack_of_a_figure_never_measured_fails():
    candidate = made_up(samples=False)
    with pytest.raises(search.SearchError, match="no figure"):
        search.slacks(candidate, TARGET)


def test_pick_among_equal_areas_takes_the_greatest_least_slack_in_both_orders():
    fast, margin = tied_pair()
    assert fast.feasible and margin.feasible
    assert fast.objectives[1] < margin.objectives[1]
    assert outcome_of(fast, margin).pick() is margin
    assert outcome_of(margin, fast).pick() is margin
    assert outcome_of(fast, margin).ranking() == [margin, fast]


def test_pick_takes_least_area_before_slack_in_both_orders():
    fast, margin = tied_pair()
    fast.area = margin.area - 0.01
    search.judge(fast, TARGET)
    assert outcome_of(fast, margin).pick() is fast
    assert outcome_of(margin, fast).pick() is fast
    assert outcome_of(margin, fast).ranking() == [fast]


def test_equal_slacks_go_to_the_faster_read_in_both_orders():
    slow, quick = (9.8, 1.7, "slow"), (9.8, 1.5, "quick")
    same = {"slow": 0.2, "quick": 0.2}.get
    assert search.pick([slow, quick], same)[2] == "quick"
    assert search.pick([quick, slow], same)[2] == "quick"
    ahead = {"slow": 0.21, "quick": 0.2}.get
    assert search.pick([slow, quick], ahead)[2] == "slow"
    assert search.pick([quick, slow], ahead)[2] == "slow"


def test_pick_from_nothing_fails():
    with pytest.raises(search.SearchError):
        search.pick([])


def test_front_drops_dominated_points_in_both_orders():
    points = [(9.8, 1.6, "a"), (10.4, 1.2, "b"), (10.5, 1.7, "dominated")]
    assert [p[2] for p in search.front(points)] == ["a", "b"]
    assert [p[2] for p in search.front(list(reversed(points)))] == ["a", "b"]


def test_variables_round_trip_on_the_grid():
    devices = load_sizes(ROOT / "design" / "sram8t.toml")
    key = search.variables_of(devices)
    assert search.devices_of(key) == devices


def test_a_size_outside_the_search_range_is_refused():
    devices = load_sizes(ROOT / "design" / "sram8t.toml")
    devices["T7"] = devices["T7"].__class__("T7", "nmos", 0.8, 0.13)
    with pytest.raises(search.SearchError, match="T7.w"):
        search.variables_of(devices)


def test_limits_without_a_write_row_fail(tmp_path):
    text = (ROOT / "signoff" / "sram8t.limits.toml").read_text()
    text = text.replace('name = "write_margin"\nfigure = "write.margin_mv"', 'name = "write_margin"\nfigure = "writes.margin_mv"')
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(search.SearchError, match="write.margin_mv"):
        search.targets(load_spec(limits), SETTINGS)


def test_cell_that_loses_its_state_with_wwl_high_is_infeasible_in_the_search(tmp_path):
    import numpy as np

    from merbit import check, decks, margins
    from merbit.run import Runner

    cell = decks.cell_netlist(ROOT / "design" / "sram8t.toml")
    result = Runner(folder=tmp_path, jobs=1).run(decks.stability_job(cell, SPEC.corner("fs_hot"), "fs_hot"))
    # The run is real; its write sweep is replaced by one whose Q starts low, as in a cell that flipped.
    sweep = result.traces["write0.raw"]
    sweep["v(q)"] = np.full_like(sweep["v(q)"], 0.05)
    with pytest.raises(margins.NotHeld):
        check.stability_figures(result)
    with pytest.raises(check.CheckError, match="fs_hot"):
        check.figures_of(result)

    evaluator = search.Evaluator(SPEC, SETTINGS, runner=None)
    candidate = search.Candidate(key=(), index=0, devices={})
    values = evaluator._figures(result, candidate)
    assert values["margin_mv"] == -math.inf
    assert "loses its state" in candidate.note


def test_runs_of_two_candidates_get_their_own_folders():
    import dataclasses

    from merbit import decks

    job = decks.Job("stability", "ss_cold", 3, "", "", ())
    first = dataclasses.replace(job, group="candidate0001")
    second = dataclasses.replace(job, group="candidate0002")
    assert len({job.folder_name, first.folder_name, second.folder_name}) == 3
    assert "candidate0002" in second.describe() and "seed 3" in second.describe()


def test_a_failed_run_makes_its_candidate_infeasible_and_many_stop_the_search():
    from merbit import decks
    from merbit.run import RunError

    evaluator = search.Evaluator(SPEC, SETTINGS, runner=None)
    good, bad = made_up(), made_up()
    good.index, bad.index = 0, 1
    evaluator.by_index = {0: good, 1: bad}
    job = decks.Job("stability", "fs_hot", 1, "", "", (), group="candidate0001")
    evaluator._take(job, RunError("candidate0001, deck stability, corner fs_hot, seed 1: ngspice ended with status 1"),
                    take=None)
    assert "status 1" in bad.failed and evaluator.counts.failed_runs == 1
    assert not search.judge(bad, TARGET).feasible
    assert search.judge(good, TARGET).feasible

    evaluator._check_failures(1, 2, "stage 2")
    with pytest.raises(search.SearchError, match="status 1"):
        evaluator._check_failures(2, 3, "stage 2")


class CannedRunner:
    """Gives every job the traces of one real run of its deck, and fails the jobs it is told to."""

    def __init__(self, results, failing):
        self.results = results
        self.failing = failing

    def run_all(self, jobs, progress=None, keep_going=False):
        from merbit.run import Result, RunError

        out = []
        for job in jobs:
            if self.failing(job):
                out.append(RunError(f"{job.describe()}: ngspice ended with status 1"))
            else:
                real = self.results[job.deck]
                out.append(Result(job, real.folder, real.traces, real.log, 0.0))
        return out


def test_search_goes_on_past_failed_runs_and_refuses_equal_samples(tmp_path):
    from merbit import decks
    from merbit.run import Runner

    cell = decks.cell_netlist(ROOT / "design" / "sram8t.toml")
    where = SPEC.corner("ss_cold")
    real = Runner(folder=tmp_path, jobs=2)
    results = {"stability": real.run(decks.stability_job(cell, where, "ss_cold")),
               "read": real.run(decks.read_job(cell, where, "ss_cold"))}

    def failing(job):
        return job.group == "candidate0000" and job.deck == "stability" and job.where == "sf_cold"

    settings = search.Settings(corners=("ss_cold", "sf_cold"), samples=3)
    evaluator = search.Evaluator(SPEC, settings, CannedRunner(results, failing))
    start = search.variables_of(load_sizes(ROOT / "design" / "sram8t.toml"))
    broken, canned = evaluator.evaluate([start, start[:-1] + (start[-1] + 1,)])

    assert "status 1" in broken.failed and not broken.feasible
    assert evaluator.counts.failed_runs == 1
    # only the candidate that has worst corners counts towards the runs the staging saved
    assert evaluator.counts.saved_runs == 0
    # every canned sample is the same run, as if the mismatch library were missing
    assert "no mismatch" in canned.failed, canned.failed
    assert canned.stage2_corners and not canned.feasible


def test_first_population_holds_the_start_its_neighbours_and_draws():
    start = search.variables_of(load_sizes(ROOT / "design" / "sram8t.toml"))
    rows = search.first_population(start, search.Settings(population=16, seed=1))
    low, high = search.bounds()
    assert tuple(rows[0]) == start
    assert len({tuple(row) for row in rows}) == 16
    assert all((row >= low).all() and (row <= high).all() for row in rows)
    near = [row for row in rows[1:8] if max(abs(row - start)) <= search.NEIGHBOUR_STEPS]
    assert len(near) == 7
    again = search.first_population(start, search.Settings(population=16, seed=1))
    assert (again == rows).all()


def test_a_cell_the_search_cannot_express_is_refused():
    devices = load_sizes(ROOT / "design" / "sram8t.toml")
    devices["T4"] = devices["T4"].__class__("T4", "nmos", devices["T4"].w, 0.2)
    devices["T6"] = devices["T6"].__class__("T6", "nmos", devices["T6"].w, 0.2)
    with pytest.raises(search.SearchError, match="T4"):
        search.variables_of(devices)


def test_mu_sigma_target_is_the_inverse_of_the_rows_bound(tmp_path):
    assert search.mu_sigma_target(SPEC) == pytest.approx(4.0)
    text = (ROOT / "signoff" / "sram8t.limits.toml").read_text().replace('statistic = "sigma/mean"\n', "")
    text = text.replace("samples = 40\n", "")
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(search.SearchError, match="sigma/mean"):
        search.mu_sigma_target(load_spec(limits))


def test_delay_objective_is_read_at_the_ss_process_corners():
    assert TARGET.slow_corners == ("ss_cold", "ss_hot")
    candidate = made_up(delay_at_ss_cold=1.7)
    candidate.corners["sf_cold"]["delay_ns"] = 1.75
    assert search.judge(candidate, TARGET).objectives[1] == pytest.approx(1.7)
