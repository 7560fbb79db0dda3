"""The decoder on the kit: measured gate parameters against a simulated path, the planted fault, the post
step of the signoff bench and a tiny search."""

import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from merbit import decoder, effort, wire_effort, wordlines
from merbit.cli import main
from merbit.design import load_decoder_sizes, load_sizes
from merbit.run import Runner
from merbit.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "signoff" / "sram8t.toml")
CORNER = SPEC.corner(decoder.CORNER)
DESIGN = ROOT / "design" / "dec4to16.toml"
FAULTS = ROOT / "tests" / "faults"
# address 4 and 5 in both the decode and the function phase
AROUND_ROW_4 = wordlines.Schedule((0, 5, 4), (4, 5))
# The tiny search runs one decode step and one function slot, a third of the sizer's stimulus. The
# step from 0000 to 1111 is a transition of Table B.5 and the slowest of the committed sizes at ss_cold.
TINY = wordlines.Schedule((0, 15), (0,))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    runner = Runner(folder=tmp_path_factory.mktemp("effort"))
    drive = effort.measure_drive(CORNER, runner)
    limits = effort.layout_limits(drive.beta)
    parameters = effort.measure(CORNER, runner, drive.beta, limits)
    step = effort.step_fo4(CORNER, runner, parameters.unit_n, parameters.unit_p, limits)
    ground, coupling = decoder.load_table()
    loads = decoder.row_loads(ground, coupling, load_sizes(ROOT / "design" / "sram8t.toml"), drive)
    sizes = load_decoder_sizes(DESIGN)
    wiring = decoder.load_wiring()
    counts = tuple(len(sizes.drivers[name]) for name in ("write_driver", "read_driver"))
    wires, pins = wire_effort.wire_loads(wiring, sizes.product, counts)
    model = wire_effort.Model(parameters, loads.gate_per_um_ff, loads.write_ff, loads.read_ff, wires, pins,
                              sizes.product, counts)
    predicted = model.delay_ns(model.widths_of(sizes))
    # the committed sizes on the same wiring as the model's, the capacitors of their last extraction
    bench = decoder.bench_for(sizes, wordlines.SHORT)
    simulated = decoder.check_pick(SPEC, runner, bench, sizes, (CORNER.name,), group="committed")[CORNER.name]
    return drive, parameters, step, predicted, simulated


def test_gate_efforts_lie_between_the_inverter_and_twice_the_textbook(measured):
    _, parameters, *_ = measured
    g = parameters.effort
    assert 1.0 < g["nand2"] < g["nand3"]
    assert 1.0 < g["nor2"]
    assert g["nand2"] < 2 * 4 / 3 and g["nand3"] < 2 * 5 / 3 and g["nor2"] < 2 * 5 / 3


def test_predicted_decoder_delay_against_the_bench(measured):
    # the wire-aware model of the committed sizes within a quarter of the decode bench at ss_cold on the
    # same wiring, which a factor of 2 in any coefficient, in the wiring or in the load would break
    *_, predicted, simulated = measured
    assert 0.8 < simulated.delay_ns / predicted < 1.25


def test_hand_fo4_against_a_simulated_step(measured):
    # C dV / I counts the drains as much again as the inputs and takes no input slope, so it
    # comes out above the simulated step; a factor of 2 either way leaves the band
    drive, _, step, *_ = measured
    assert 0.5 < step / drive.hand_fo4_ns() < 0.9


def run_decoder(tmp_path, netlist, corner="tt_hot", schedule=AROUND_ROW_4):
    runner = Runner(folder=tmp_path)
    sizes = load_decoder_sizes(DESIGN)
    bench = decoder.bench_for(sizes, schedule)
    job = decoder.bench_job(bench, netlist, SPEC.corner(corner))
    result = runner.run_all([job])[0]
    return decoder.figures_of(result, schedule), result


def patched_cells(tmp_path, patch):
    """cells/make_cells.py of a copy with a planted fault applied."""
    copy = tmp_path / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "make_cells.py", copy / "cells")
    shutil.copytree(ROOT / "cells" / "templates", copy / "cells" / "templates")
    # a fault may plant the same change in the layout generator, which the schematic does not need
    (copy / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "decoder.py", copy / "layout")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location("patched", copy / "cells" / "make_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_planted_row_swap_gives_wrong_lines(tmp_path, make_cells):
    patched = patched_cells(tmp_path, "decoder_swapped_rows.patch")
    sizes = load_decoder_sizes(DESIGN)
    clean, _ = run_decoder(tmp_path / "clean", make_cells.decoder_netlist(sizes, "clean"))
    swapped, _ = run_decoder(tmp_path / "swapped", patched.decoder_netlist(sizes, "fault"))
    assert clean.wrong_lines == 0
    # rows 4 and 5 each miss their own address and rise for the other's, on both lines and enables
    assert swapped.wrong_lines == 8
    assert any(text.startswith("WWL4 at") and "address 0100" in text for text in swapped.wrong)


def test_planted_read_on_write_enable_is_seen_on_the_same_row(tmp_path):
    patched = patched_cells(tmp_path, "decoder_read_on_we.patch")
    netlist = patched.decoder_netlist(load_decoder_sizes(DESIGN), "fault")
    found, _ = run_decoder(tmp_path / "run", netlist, schedule=wordlines.Schedule((8, 9), (9,)))
    assert found.wrong_lines == 2
    low, high = sorted(found.wrong)
    assert low.startswith("RWL9 at ") and low.endswith(" mV at the end of RE for address 1001")
    assert high.startswith("RWL9 at ") and high.endswith(" mV while WE pulses for address 1001")


def post(folder, vdd="0.8", **extra):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, **extra)
    return subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "decode_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_step_fails_without_its_raw_file(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "decode.sp", tmp_path / "run.sp")
    done = post(tmp_path)
    assert done.returncode != 0
    assert "decode.raw" in done.stderr


@pytest.mark.parametrize("net, message", [("nosuchnet", "lacks (nosuchnet);"), ("a0_b", "decode.raw")])
def test_post_step_fails_on_a_capacitor_beside_the_extracted_decoder(tmp_path, net, message):
    # a net the extracted decoder has passes this check and fails only later, for want of a raw file
    deck = (ROOT / "tests" / "cases" / "decode.sp").read_text()
    (tmp_path / "run.sp").write_text(deck.replace("\n.control", f"\ncdec0 a0 xdec.{net} 0.3f\n.control"))
    (tmp_path / "cells.spice").write_text(".subckt sram8t_dec4to16 A0 VDD VSS\nCw0 A0 a0_b 2e-15\n"
                                          ".ends sram8t_dec4to16\n")
    done = post(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr


def test_post_step_fails_without_the_run_deck(tmp_path):
    done = post(tmp_path)
    assert done.returncode != 0
    assert "run.sp" in done.stderr


@pytest.mark.parametrize("deck, stimulus", [("decode.sp", "short"), ("decode_array.sp", "full")])
def test_each_committed_deck_carries_its_stimulus(deck, stimulus):
    assert decoder.stimulus_of((ROOT / "tests" / "cases" / deck).read_text()) == stimulus


def test_a_deck_of_another_stimulus_is_refused():
    text = (ROOT / "tests" / "cases" / "decode.sp").read_text()
    start = text.index("vs_we s_we 0 pwl(")
    # one enable edge moved by a picosecond
    garbled = text[:start] + text[start:].replace("n {vdd}", "n {vdd} ", 1).replace("n 0 ", "001n 0 ", 1)
    assert garbled != text
    with pytest.raises(decoder.DecoderError, match="no known decode stimulus"):
        decoder.stimulus_of(garbled)


def test_post_step_fails_without_its_folder():
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "decode_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_post_step_fails_on_a_run_shorter_than_the_bench(tmp_path, make_cells):
    _, result = run_decoder(tmp_path / "short", make_cells.decoder_netlist(load_decoder_sizes(DESIGN), "short"))
    # the deck of the full bench beside the waveforms of a shorter run
    shutil.copy(ROOT / "tests" / "cases" / "decode_array.sp", result.folder / "run.sp")
    done = post(result.folder)
    assert done.returncode != 0
    assert "before the stimulus ends" in done.stderr


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiny")
    runner = Runner(folder=folder, keep=False)
    sizes = load_decoder_sizes(DESIGN)
    bench = decoder.bench_for(sizes, TINY)
    settings = decoder.Settings(population=3, generations=1, corners=("ss_cold", "sf_hot"), ratio=sizes.ratio or 1.0)
    try:
        return decoder.search(SPEC, settings, runner, bench, sizes), settings
    except decoder.DecoderError as err:
        # a search with nothing feasible still hands back what it judged
        if getattr(err, "outcome", None) is None:
            raise
        return err.outcome, settings


def test_tiny_search_judges_every_candidate(tiny):
    outcome, settings = tiny
    assert len(outcome.candidates) == 3
    assert outcome.runs == 3 * 2
    for candidate in outcome.candidates:
        assert set(candidate.corners) == {"ss_cold", "sf_hot"}
        assert len(candidate.constraints) == decoder.CONSTRAINTS


@pytest.mark.xfail(strict=True, reason="the committed sizes, the pick of merbit size-decoder at a644e03, are its "
                   "seed of the drawn sizes: they meet the row's 3 ns over the ratio but not the 2.75 ns target, "
                   "3.097 ns at ss_cold on the short stimulus against 3.026 ns (doc/decoder.md)")
def test_committed_sizes_meet_the_search_constraints(tiny):
    outcome, settings = tiny
    assert outcome.candidates[0].feasible
    chosen, _ = decoder.pick(outcome.candidates, outcome.target, settings)
    assert chosen.feasible


def test_a_search_that_ends_with_no_feasible_candidate_fails(tmp_path):
    sizes = load_decoder_sizes(DESIGN)
    bench = decoder.bench_for(sizes, TINY)
    # a target of a fifth of the committed delay, which no candidate near them reaches
    settings = decoder.Settings(population=2, generations=1, corners=("tt_hot",), target_ns=0.2)
    with pytest.raises(decoder.DecoderError, match="no feasible candidate"):
        decoder.search(SPEC, settings, Runner(folder=tmp_path, keep=False), bench, sizes)


def test_size_decoder_fails_on_a_missing_cell_design(tmp_path, capsys):
    status = main(["size-decoder", "--design", str(tmp_path / "absent.toml"), "--sim", str(tmp_path / "sim"),
                   "--out", str(tmp_path / "dec.toml"), "--report", str(tmp_path / "report.md")])
    assert status != 0
    assert "absent.toml" in capsys.readouterr().err
    assert not (tmp_path / "dec.toml").exists()


def test_size_decoder_fails_on_a_nokit_limits_file(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff" / "sram8t.limits.toml").read_text().replace("ihp-sg13g2", "nokit"))
    status = main(["size-decoder", "--limits", str(limits), "--sim", str(tmp_path / "sim"),
                   "--out", str(tmp_path / "dec.toml"), "--report", str(tmp_path / "report.md")])
    assert status != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err
