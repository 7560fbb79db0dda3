"""The array write bench on the schematic 16x16: its worst of four cells and sides."""

import re

import pytest

from test_write_bench import corner, figure, run_write_bench, sizes_with
from conftest import ROOT

DECK = ROOT / "tests" / "cases" / "write_array.sp"
SIDES = ("r0c0_write0_mv", "r0c0_write1_mv", "r15c15_write0_mv", "r15c15_write1_mv")


def weakened(folder, instance, device):
    """An edit that gives one array cell a weaker access device, so one side writes worse.

    On this kit at 0.8 V a longer access device writes better, so the weak one is narrower and
    shorter (0.15/0.13 um), which costs its side about 12 mV at sf_cold."""

    def edit(cell):
        weak, count = re.subn(rf"(?m)^(X{device} .* w=)\S+ l=\S+( ng=1)$", r"\g<1>0.15u l=0.13u\2",
                              cell)
        assert count == 1
        weak = weak.replace(".subckt sram8t_cell ", ".subckt sram8t_cell_weak ")
        array = folder / "sram8t_array_16x16.spice"
        text, count = re.subn(rf"(?m)^(X{instance} .*) sram8t_cell$", r"\1 sram8t_cell_weak",
                              array.read_text())
        assert count == 1
        array.write_text(text)
        return cell + "\n" + weak

    return edit


@pytest.mark.parametrize("instance, device, side", [
    ("r0c0", "T1", "r0c0_write0_mv"),
    ("r15c15", "T2", "r15c15_write1_mv"),
])
def test_margin_is_the_weak_side(tmp_path, instance, device, side):
    output = run_write_bench(tmp_path, sizes_with({}), corner("sf_cold"), deck=DECK,
                             edit=weakened(tmp_path, instance, device),
                             arrays=("sram8t_array_16x16",), timeout=300)
    sides = {name: figure(output, name) for name in SIDES}
    others = [value for name, value in sides.items() if name != side]

    assert sides[side] < min(others) - 5
    assert figure(output, "margin_mv") == sides[side]
