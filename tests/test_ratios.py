"""Writability bound, pull-up ratio and read estimate of merbit.ratios against hand figures and the benches."""

import dataclasses
import math

import pytest

from merbit import decks, ratios, run, search
from merbit.design import DEVICES, GRID, PAIRS, Device
from merbit.run import Runner, RunError
from merbit.spec import load_spec

from conftest import ROOT
from test_write_bench import corner, figure, run_write_bench, sizes_with

SPEC = load_spec(ROOT / "signoff" / "sram8t.limits.toml")
# the cell of the table in doc/sizing.md, whatever design/sram8t.toml holds now
TABLE = {"T1": (0.30, 0.16), "T2": (0.30, 0.16), "T3": (0.15, 0.13), "T5": (0.15, 0.13),
         "T4": (0.30, 0.13), "T6": (0.30, 0.13), "T7": (0.30, 0.13), "T8": (0.30, 0.13)}
SIZES = {name: Device(name, kind, *TABLE[name]) for name, kind in DEVICES.items()}
TABLE_ACCESS = (SIZES["T1"].w, SIZES["T1"].l)
WEAK = (0.15, 1.0)
READ_HAND = ROOT / "tests" / "cases" / "read_hand.sp"


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(folder=tmp_path_factory.mktemp("sim"), jobs=2)


def device(name, d, g, s, b, size, kind="nmos"):
    return f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={size[0]:.3f}u l={size[1]:.3f}u"


def hand_deck():
    """V_M by a sweep of the far inverter, then both access devices and T3 at that drain voltage."""
    pull_up = (SIZES["T3"].w, SIZES["T3"].l)
    pull_down = (SIZES["T6"].w, SIZES["T6"].l)
    return "\n".join([
        "* T1 and T3 currents at V_M, WBL at 0 V",
        ".csparam top={vdd}",
        "vdd vdd 0 {vdd}",
        "vin in 0 0",
        device("xt5", "out", "in", "vdd", "vdd", pull_up, "pmos"),
        device("xt6", "out", "in", "0", "0", pull_down),
        "vq q 0 0",
        "vt1 q d1 0",
        device("xt1", "d1", "vdd", "0", "0", TABLE_ACCESS),
        "vweak q dw 0",
        device("xweak", "dw", "vdd", "0", "0", WEAK),
        "vt3 q d3 0",
        device("xt3", "d3", "0", "vdd", "vdd", pull_up, "pmos"),
        ".control",
        "dc vin 0 $&top 0.0005",
        "meas dc vm find v(in) when v(out)=v(in)",
        "alter vq dc = $&vm",
        "op",
        "let it1_ua = 1e6*i(vt1)",
        "let weak_ua = 1e6*i(vweak)",
        "let it3_ua = -1e6*i(vt3)",
        "let vm_mv = 1e3*v(q)",
        "print vm_mv it1_ua weak_ua it3_ua",
        ".endc",
        "",
    ])


# bound against two device currents

def test_bound_against_hand_currents_and_the_sizing_table(tmp_path, runner):
    deck = tmp_path / "hand.sp"
    deck.write_text(hand_deck())
    output = run_write_bench(tmp_path, sizes_with(TABLE), corner("sf_cold"), deck=deck)
    vm_mv, it1, weak, it3 = (figure(output, name) for name in ("vm_mv", "it1_ua", "weak_ua", "it3_ua"))

    pull_down = (SIZES["T6"].w, SIZES["T6"].l)
    table, weak_one = ratios.writability(SPEC.corner("sf_cold"), runner, [TABLE_ACCESS, WEAK],
                                             pull_down=pull_down)["sf_cold"]

    # same devices and drain voltage, so only the two ways of finding V_M differ
    assert table.vm_mv == pytest.approx(vm_mv, abs=0.5)
    assert table.it1_ua == pytest.approx(it1, rel=0.005)
    assert table.it3_ua == pytest.approx(it3, rel=0.005)
    assert table.pr == pytest.approx(it3 / it1, rel=0.01)
    assert weak_one.pr == pytest.approx(it3 / weak, rel=0.01)

    # T1 wins at WBL = 0 V exactly when the bound lies above 0 V
    assert it3 / it1 < 1 < it3 / weak
    assert table.bound_mv > 0 > weak_one.bound_mv

    # row 0.30/0.16 of the table in doc/sizing.md
    assert table.vm_mv == pytest.approx(433, abs=1)
    assert table.it1_ua == pytest.approx(18.80, rel=0.01)
    assert table.it3_ua == pytest.approx(13.22, rel=0.01)
    assert table.pr == pytest.approx(0.70, abs=0.01)
    assert table.bound_mv == pytest.approx(42, abs=2)


# bound against the write bench

def test_bound_lies_below_the_write_bench_by_the_known_gap(tmp_path, runner):
    lengths = (0.13, 0.20)
    bounds = ratios.writability(SPEC.corner("sf_cold"), runner, [(0.30, l) for l in lengths])["sf_cold"]
    margins = []
    for length in lengths:
        folder = tmp_path / f"l{length:g}"
        folder.mkdir()
        changes = dict(TABLE, T1=(0.30, length), T2=(0.30, length))
        margins.append(figure(run_write_bench(folder, sizes_with(changes), corner("sf_cold")), "margin_mv"))

    # The bound holds QB at 0 V, but in the bench T2 lifts QB during the write and weakens T3,
    # so the cell flips well above the bound. doc/sizing.md gives 115 to 145 mV for these
    # lengths, and we allow 15 mV either side.
    for bound, margin in zip(bounds, margins):
        assert bound.bound_mv < margin
        assert 100 <= margin - bound.bound_mv <= 160

    # a longer T1 is stronger, in the bound and in the bench alike
    assert bounds[1].bound_mv > bounds[0].bound_mv + 30
    assert margins[1] > margins[0] + 30


# read estimate against the hand calculation

def test_read_estimate_against_the_hand_deck(tmp_path, runner):
    where = SPEC.corner("ss_cold")
    estimate, = ratios.read_estimate(where, runner, [SIZES["T7"].w], SIZES["T7"].l)["ss_cold"]

    output = run_write_bench(tmp_path, sizes_with(TABLE), corner("ss_cold"), deck=READ_HAND)
    per_ua = figure(output, "ns_per_fv")
    cell_ff = figure(output, "cell_ff")
    hand = decks.COLUMN_CELLS * (cell_ff + decks.RBL_WIRE_FF) * (where.vdd / 2) * per_ua

    # single devices against whole cells; the read cell's Q is held by its inverter, not a source
    assert estimate.ns_per_fv == pytest.approx(per_ua, rel=0.01)
    assert estimate.cell_ff == pytest.approx(cell_ff, rel=0.05)
    assert estimate.delay_ns == pytest.approx(hand, rel=0.03)
    assert estimate.delay_ns == pytest.approx(1.46, rel=0.05)


# failures

def test_candidate_that_never_reaches_the_pull_up_has_no_bound(runner):
    # A wide pull-up against a narrow, long access device: I_T1 stays below I_T3 down to WBL = -0.3 V.
    weak, strong = ratios.writability(SPEC.corner("sf_cold"), runner, [WEAK, (0.60, 0.30)],
                                      pull_up=(0.60, 0.13))["sf_cold"]
    assert weak.bound_mv == -math.inf
    assert weak.pr > 1
    assert math.isfinite(strong.bound_mv)
    assert (strong.bound_mv > 0) == (strong.pr < 1)


class EditedRunner(Runner):
    def __init__(self, folder, edit):
        super().__init__(folder=folder, jobs=1)
        self.edit = edit

    def prepare(self, job):
        return super().prepare(dataclasses.replace(job, text=self.edit(job.text)))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("save vt1_0#branch\n", ""), "ratios_write.raw holds no i"),
    (lambda text: text.replace("write ratios_write.raw\n", ""), "wrote no ratios_write.raw"),
    (lambda text: text.replace("dc vwbl -0.3 ", "dc vwbl 0 "), "does not sweep WBL"),
])
def test_missing_or_short_output_raises(tmp_path, edit, message):
    with pytest.raises((RunError, ratios.RatiosError), match=f"deck ratios, corner sf_cold.*{message}"):
        ratios.writability(SPEC.corner("sf_cold"), EditedRunner(tmp_path, edit), [TABLE_ACCESS])


def test_garbled_raw_file_raises(tmp_path, monkeypatch):
    reader = run.read_raw

    def garbled(path, job):
        if path.is_file():
            path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
        return reader(path, job)

    monkeypatch.setattr(run, "read_raw", garbled)
    with pytest.raises(RunError, match="deck ratios, corner sf_cold"):
        ratios.read_estimate(SPEC.corner("sf_cold"), Runner(folder=tmp_path, jobs=1), [0.30])


# start point on a small grid

def test_start_point_on_a_small_grid(runner):
    point = ratios.start_point(SPEC, runner, corners=["sf_cold", "ss_cold"], access_widths=(0.15, 0.30),
                               access_lengths=(0.13, 0.14, 0.16), read_widths=(0.15, 0.30))
    devices = point.devices
    assert set(devices) == set(SIZES)
    for a, b in PAIRS:
        assert (devices[a].w, devices[a].l) == (devices[b].w, devices[b].l)
    for item in devices.values():
        assert abs(item.w / GRID - round(item.w / GRID)) < 1e-6
        assert abs(item.l / GRID - round(item.l / GRID)) < 1e-6
        assert item.w <= ratios.MAX_WIDTH

    # 0.30/0.13 misses the 20 mV guard at sf_cold (15 mV in doc/sizing.md)
    assert (devices["T1"].w, devices["T1"].l) == (0.30, 0.14)
    assert (devices["T3"].w, devices["T3"].l) == (0.15, 0.13)
    assert (devices["T4"].w, devices["T4"].l) == (0.30, 0.13)
    # both read widths are fast enough, and the 0.15 um one needs a dog-bone that widens the cell
    assert (devices["T7"].w, devices["T7"].l) == (0.30, 0.13)
    assert point.bound_corner == "sf_cold"
    assert point.bound.bound_mv >= 20
    assert point.read_corner == "ss_cold"
    assert point.read.delay_ns <= 2.0 / 1.1
    assert "sf_cold" in point.text()


def test_start_point_without_a_passing_candidate_raises(runner):
    with pytest.raises(ratios.RatiosError, match="no T1/T2 candidate"):
        ratios.start_point(SPEC, runner, corners=["sf_cold"], settings=search.Settings(margin_guard_mv=500), access_widths=(0.30,),
                           access_lengths=(0.16,), read_widths=(0.30,))
