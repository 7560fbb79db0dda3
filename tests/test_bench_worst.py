"""The hold and write benches print the worse side of a lopsided cell, whichever side it is."""

import re
from pathlib import Path

import pytest

from test_write_bench import ROOT, corner, figure, run_write_bench, sizes_with

HOLD = ROOT / "tests" / "cases" / "hold.sp"


def resize(device, width, length):
    def edit(netlist):
        text, count = re.subn(rf"(?m)^(X{device} .*) w=\S+ l=\S+", rf"\1 w={width}u l={length}u", netlist)
        assert count == 1
        return text
    return edit


def test_write_prints_the_worse_side_in_both_orders(tmp_path):
    # Changing one access device only makes the two sides unequal. Which side gets worse depends
    # on the kit (a long device is not the weaker one here), so we only ask that the order flips.
    gaps = []
    for device in ("T1", "T2"):
        folder = tmp_path / device
        folder.mkdir()
        output = run_write_bench(folder, sizes_with({}), corner("tt_cold"), edit=resize(device, 0.15, 1.0))
        margin0, margin1 = figure(output, "margin0_mv"), figure(output, "margin1_mv")
        assert figure(output, "margin_mv") == min(margin0, margin1)
        gaps.append(margin0 - margin1)
    assert min(abs(gap) for gap in gaps) > 20
    assert gaps[0] * gaps[1] < 0


@pytest.mark.parametrize("device, weak", [("T4", "snm_right_mv"), ("T6", "snm_left_mv")])
def test_hold_prints_the_smaller_lobe(tmp_path, device, weak):
    # a long pull-down moves one inverter's trip point, so one lobe shrinks
    output = run_write_bench(tmp_path, sizes_with({}), corner("tt_cold"), deck=HOLD,
                             edit=resize(device, 0.15, 1.0))
    lobes = {name: figure(output, name) for name in ("snm_left_mv", "snm_right_mv")}
    other = next(name for name in lobes if name != weak)
    assert lobes[weak] < lobes[other] - 10
    assert figure(output, "snm_mv") == lobes[weak]
