"""The array write bench on the schematic 16x16: its worst of four cells and sides."""

import re

import pytest

from test_write_bench import corner, figure, run_write_bench, sizes_with
from conftest import ROOT

DECK = ROOT / "tests" / "cases" / "write_array.sp"
SIDES = ("r0c0_write0_mv", "r0c0_write1_mv", "r15c15_write0_mv", "r15c15_write1_mv")
WHOLE_SWEEP = "No. of Data Rows : 501"


def weakened(folder, instance, device, width="0.15u", length="0.13u"):
    """An edit that gives one array cell a weaker access device, so one side writes worse.

    On this kit at 0.8 V a longer access device writes better, so the weak one is narrower and
    shorter (0.15/0.13 um), which costs its side about 12 mV at sf_cold."""

    def edit(cell):
        weak, count = re.subn(rf"(?m)^(X{device} .* w=)\S+ l=\S+( ng=1)$",
                              rf"\g<1>{width} l={length}\2", cell)
        assert count == 1
        weak = weak.replace(".subckt sram8t_cell ", ".subckt sram8t_cell_weak ")
        array = folder / "sram8t_array_16x16.spice"
        text, count = re.subn(rf"(?m)^(X{instance} .*) sram8t_cell$", r"\1 sram8t_cell_weak",
                              array.read_text())
        assert count == 1
        array.write_text(text)
        return cell + "\n" + weak

    return edit


@pytest.fixture(scope="module")
def weak_runs(tmp_path_factory):
    """The bench at sf_cold with one weakened access device, each run once for the module."""
    outputs = {}

    def run(instance, device, whole=0):
        key = (instance, device, whole)
        if key not in outputs:
            folder = tmp_path_factory.mktemp(f"{instance}_{device}_whole{whole}")
            outputs[key] = run_write_bench(folder, sizes_with({}), corner("sf_cold"),
                                           f".param whole={whole}\n", deck=DECK,
                                           edit=weakened(folder, instance, device),
                                           arrays=("sram8t_array_16x16",), timeout=300)
        return outputs[key]

    return run


@pytest.mark.parametrize("instance, device, side", [
    ("r0c0", "T1", "r0c0_write0_mv"),
    ("r15c15", "T2", "r15c15_write1_mv"),
])
def test_margin_is_the_weak_side(weak_runs, instance, device, side):
    output = weak_runs(instance, device)
    sides = {name: figure(output, name) for name in SIDES}
    others = [value for name, value in sides.items() if name != side]

    assert sides[side] < min(others) - 5
    assert figure(output, "margin_mv") == sides[side]


def test_coarse_search_gives_the_figure_of_the_whole_sweep(weak_runs):
    # Sweep 1 is r0c0 writing 0, the weak side, which whole=1 sweeps in fine steps from end to end.
    searched = weak_runs("r0c0", "T1")
    whole = weak_runs("r0c0", "T1", whole=1)

    assert searched.count(WHOLE_SWEEP) == 0
    assert whole.count(WHOLE_SWEEP) == 1
    for name in SIDES + ("margin_mv",):
        assert figure(searched, name) == pytest.approx(figure(whole, name), abs=0.01)


def test_cell_never_written_prints_its_distance_from_half_supply(tmp_path):
    # With T1 at 0.15/1.0 um r0c0 writes 0 at about 71 mV at sf_hot and 1 at about 165 mV, and
    # r15c15 writes at about 210 mV, so a sweep that stops at 0.1 V never writes 0 into r0c0. Its
    # coarse sweep finds no flip, and its figure comes from a sweep in fine steps from end to end.
    output = run_write_bench(tmp_path, sizes_with({}), corner("sf_hot"), ".param vlow=0.1\n",
                             deck=DECK, edit=weakened(tmp_path, "r0c0", "T1", "0.15u", "1.0u"),
                             arrays=("sram8t_array_16x16",), timeout=300)
    sides = {name: figure(output, name) for name in SIDES}

    assert output.count(WHOLE_SWEEP) == 1
    assert sides["r0c0_write0_mv"] < 0
    assert min(value for name, value in sides.items() if name != "r0c0_write0_mv") > 0
    assert figure(output, "margin_mv") == sides["r0c0_write0_mv"]
