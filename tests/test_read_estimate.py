"""Merbit's read delay against a hand calculation C dV / I."""

import pytest

from merbit import check, decks, search
from merbit.run import Runner
from merbit.spec import load_spec

from conftest import ROOT
from test_write_bench import corner, figure, run_write_bench, sizes_with

HAND_DECK = ROOT / "tests" / "cases" / "read_hand.sp"
SPEC = load_spec(ROOT / "signoff" / "sram8t.limits.toml")


def test_read_delay_against_c_dv_over_i(tmp_path):
    where = SPEC.corner("ss_cold")
    cell = decks.cell_netlist(ROOT / "design" / "sram8t.toml")
    result = Runner(folder=tmp_path / "sim", jobs=1).run(decks.read_job(cell, where, "ss_cold"))
    delay = check.read_figures(result)["delay_ns"]

    output = run_write_bench(tmp_path, sizes_with({}), corner("ss_cold"), deck=HAND_DECK)
    per_ua = figure(output, "ns_per_fv")
    cell_ff = figure(output, "cell_ff")

    # Every cell of the column adds its T8 drain and its share of wire; the swing is VDD/2.
    load_ff = decks.COLUMN_CELLS * (cell_ff + decks.RBL_WIRE_FF)
    hand = load_ff * (where.vdd / 2) * per_ua

    # The hand figure leaves out the RWL edge and the read cell's own internal nodes, a few
    # percent at most; a factor of 2 or a 10 % to 90 % measurement would fall well outside.
    assert 0.2 < cell_ff < 1.0
    assert delay == pytest.approx(hand, rel=0.15)

    # the search stops its read transient early; the same crossing gives the same delay
    stop = search.targets(load_spec(ROOT / "signoff" / "sram8t.toml"), search.Settings()).stop_ns
    assert stop < decks.READ_STOP_NS
    short = Runner(folder=tmp_path / "short", jobs=1).run(decks.read_job(cell, where, "ss_cold", stop_ns=stop))
    assert check.read_figures(short)["delay_ns"] == pytest.approx(delay, abs=1e-3)
