"""Merbit's stability deck against the signoff benches, on cells made lopsided so a swap would show."""

import re

import pytest

from merbit import check, decks
from merbit.run import Runner
from merbit.spec import load_spec

from conftest import ROOT
from test_write_bench import DECK as WRITE_DECK, corner, figure, run_write_bench, sizes_with

HOLD_DECK = ROOT / "tests" / "cases" / "hold.sp"
DISTURB_DECK = ROOT / "tests" / "cases" / "disturb.sp"
SPEC = load_spec(ROOT / "signoff" / "sram8t.limits.toml")
CORNER = "ss_cold"
# Both sides solve the same schematic at the same corner. The benches step 1 or 2 mV and the
# deck 2 mV (butterfly) or 1 mV (write sweep), so they agree to within a few mV.
TOLERANCE_MV = 2.0


def lengthen(device, length):
    def edit(netlist):
        changed, count = re.subn(rf"(?m)^(X{device} .* l=)\S+u", rf"\g<1>{length:.3f}u", netlist)
        assert count == 1, f"X{device} not found in the typed cell"
        return changed
    return edit


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(folder=tmp_path_factory.mktemp("sim"), jobs=2)


def merbit_figures(runner, edit):
    cell = edit(decks.cell_netlist(ROOT / "design" / "sram8t.toml"))
    job = decks.stability_job(cell, SPEC.corner(CORNER), CORNER)
    return check.stability_figures(runner.run(job))


def test_hold_lobes_match_the_hold_bench(runner, tmp_path):
    # A 0.4 um T4 moves the trip point of the QB-to-Q inverter, which opens one lobe and closes the
    # other by some 60 mV at ss_cold. On this kit the longer device is the stronger one near its
    # threshold, so it is the Q = 1 lobe that closes.
    edit = lengthen("T4", 0.4)
    ours = merbit_figures(runner, edit)
    output = run_write_bench(tmp_path, sizes_with({}), corner(CORNER), deck=HOLD_DECK, edit=edit)
    left, right = figure(output, "snm_left_mv"), figure(output, "snm_right_mv")

    # the bench's left lobe (u < 0) is the state with Q low
    assert abs(left - right) > 20
    assert ours["snm_q0_mv"] == pytest.approx(left, abs=TOLERANCE_MV)
    assert ours["snm_q1_mv"] == pytest.approx(right, abs=TOLERANCE_MV)
    assert ours["snm_mv"] == pytest.approx(figure(output, "snm_mv"), abs=TOLERANCE_MV)


def test_write_margins_match_the_write_bench(runner, tmp_path):
    # A 0.3 um T1 makes the two writes differ by some 35 mV at ss_cold.
    edit = lengthen("T1", 0.3)
    ours = merbit_figures(runner, edit)
    output = run_write_bench(tmp_path, sizes_with({}), corner(CORNER), deck=WRITE_DECK, edit=edit)
    zero, one = figure(output, "margin0_mv"), figure(output, "margin1_mv")

    assert abs(zero - one) > 20
    assert ours["margin0_mv"] == pytest.approx(zero, abs=TOLERANCE_MV)
    assert ours["margin1_mv"] == pytest.approx(one, abs=TOLERANCE_MV)
    assert ours["margin_mv"] == pytest.approx(figure(output, "margin_mv"), abs=TOLERANCE_MV)


def test_disturb_lobes_match_the_disturb_bench(runner, tmp_path):
    # With WWL high the access devices load both nodes, and a 0.4 um T4 again makes the lobes differ.
    edit = lengthen("T4", 0.4)
    ours = merbit_figures(runner, edit)
    output = run_write_bench(tmp_path, sizes_with({}), corner(CORNER), deck=DISTURB_DECK, edit=edit)
    left, right = figure(output, "snm_left_mv"), figure(output, "snm_right_mv")

    assert abs(left - right) > 20
    assert ours["disturb_q0_mv"] == pytest.approx(left, abs=TOLERANCE_MV)
    assert ours["disturb_q1_mv"] == pytest.approx(right, abs=TOLERANCE_MV)
    assert ours["disturb_mv"] == pytest.approx(figure(output, "snm_mv"), abs=TOLERANCE_MV)
