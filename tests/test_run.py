"""Batch runs: folders, seeds, and runs that must raise."""

import dataclasses
import os
import re
import shutil

import pytest

from merbit import check, decks
from merbit.run import Runner, RunError, read_raw, check_log
from merbit.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "signoff" / "sram8t.limits.toml")
CELL = decks.cell_netlist(ROOT / "design" / "sram8t.toml")


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(folder=tmp_path_factory.mktemp("sim"), jobs=4)


def job(seed=None, corner="ss_cold"):
    where = SPEC.corner(corner)
    return decks.stability_job(CELL, where, corner, seed)


@pytest.fixture(scope="module")
def samples(runner):
    jobs = [job(1), job(2), dataclasses.replace(job(1), where="ss_cold_again")]
    return runner.run_all(jobs)


def test_run_folder_is_named_by_deck_corner_and_seed(samples):
    folder = samples[0].folder
    assert folder.name == "stability_ss_cold_seed1"
    assert (folder / ".spiceinit").is_file()
    assert "mos_ss_mismatch" in (folder / "run.sp").read_text()
    assert ".option seed=1" in (folder / "run.sp").read_text()


def test_same_seed_gives_the_same_sample_and_another_seed_another(samples):
    first, second, again = (check.stability_figures(result) for result in samples)
    assert first == again
    assert first["snm_mv"] != second["snm_mv"]
    assert first["margin_mv"] != second["margin_mv"]


def test_nominal_run_uses_the_corner_library(runner):
    result = runner.run(job())
    assert "mos_ss\n" in (result.folder / "run.sp").read_text()
    assert "seed" not in (result.folder / "run.sp").read_text()


def test_deck_error_names_deck_corner_and_seed(runner):
    broken = dataclasses.replace(job(7), text=job(7).text.replace("sram8t_cell\n", "sram8t_nocell\n"))
    with pytest.raises(RunError, match="deck stability, corner ss_cold, seed 7"):
        runner.run(broken)


def test_run_that_stops_before_its_end_raises(runner):
    cut = dataclasses.replace(job(3), text=job(3).text.replace('echo "merbit_end = 1"', "quit"))
    with pytest.raises(RunError, match="seed 3: ngspice stopped before the end"):
        runner.run(cut)


def test_missing_raw_file_raises(runner):
    lost = dataclasses.replace(job(4), outputs=job(4).outputs + ("absent.raw",))
    with pytest.raises(RunError, match="seed 4: ngspice wrote no absent.raw"):
        runner.run(lost)


def test_truncated_or_garbled_raw_file_raises(samples, tmp_path):
    source = samples[0].folder / "write0.raw"
    data = source.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[: len(data) // 2])
    (tmp_path / "junk.raw").write_bytes(b"Title: nothing\nNo. Variables: banana\n")
    (tmp_path / "empty.raw").write_bytes(b"")
    for name in ("cut.raw", "junk.raw", "empty.raw"):
        with pytest.raises(RunError, match="seed 1"):
            read_raw(tmp_path / name, samples[0].job)


def test_log_with_error_or_bad_status_raises():
    sample = job(5)
    with pytest.raises(RunError, match="status 1"):
        check_log("merbit_end = 1\n", sample, 1)
    with pytest.raises(RunError, match="Error"):
        check_log("Error: no such vector v(q)\nmerbit_end = 1\n", sample, 0)
    with pytest.raises(RunError, match="(?i)timestep too small"):
        check_log("doAnalyses: TRAN:  Timestep too small\nmerbit_end = 1\n", sample, 0)
    check_log("merbit_end = 1\n", sample, 0)


RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""
UNRECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
"""


def test_stepping_that_a_later_method_made_good_is_no_trouble():
    sample = job(19)
    check_log(RECOVERED + "No. of Data Rows : 1101\nmerbit_end = 1\n", sample, 0)
    # every stepping method failed and the transient operating point solved it
    check_log(UNRECOVERED + "Note: Transient op started\nNote: Transient op finished successfully\n"
              "merbit_end = 1\n", sample, 0)
    with pytest.raises(RunError, match="gmin stepping failed"):
        check_log(UNRECOVERED + "merbit_end = 1\n", sample, 0)
    # a solve that gave up after its gmin stepping failed keeps the warning
    with pytest.raises(RunError, match="Dynamic gmin stepping failed"):
        check_log("Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 1101\nmerbit_end = 1\n", sample, 0)
    with pytest.raises(RunError, match="iteration limit reached"):
        check_log(RECOVERED + "doAnalyses: iteration limit reached\nmerbit_end = 1\n", sample, 0)
    with pytest.raises(RunError, match="aborted"):
        check_log(RECOVERED + "dc simulation(s) aborted\nmerbit_end = 1\n", sample, 0)


def test_unwritable_cell_is_a_negative_margin_not_an_error(runner):
    weak, count = re.subn(r"(?m)^(XT[12] .* )w=\S+ l=\S+", r"\1w=0.150u l=1.000u", CELL)
    assert count == 2
    where = SPEC.corner("sf_hot")
    text = decks.stability_job(weak, where, "sf_hot").text.replace(f" {decks.WRITE_LOW:g} ", " 0 ")
    result = runner.run(dataclasses.replace(decks.stability_job(weak, where, "sf_hot"), text=text, where="sf_hot_to_0v"))
    figures = check.stability_figures(result)
    assert not figures["flipped0"] and not figures["flipped1"]
    assert figures["margin_mv"] < 0


def test_runner_fails_without_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RunError, match="PDK_ROOT"):
        Runner()


def test_runner_fails_without_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        Runner()
