"""Benches for the periphery cases of doc/macro.md, run by plain ngspice on the schematic cell."""

from test_write_bench import ROOT, corner, figure, run_write_bench, sizes_with

CASES = ROOT / "tests" / "cases"


def run_case(tmp_path, bench, where):
    """Run tests/cases/<bench>.sp on the committed sizes in a folder of its own."""
    folder = tmp_path / bench
    folder.mkdir()
    return run_write_bench(folder, sizes_with({}), where, deck=CASES / f"{bench}.sp")


def test_rbl_leak_of_a_stored_one_is_the_off_read_device(tmp_path):
    # Second simulation: with Q = 1, T7 is on and the RBL current is that of T8 alone, off.
    where = corner("ff_hot")
    cell = run_case(tmp_path, "rbl_leak", where)
    off = figure(run_case(tmp_path, "off_current", where), "off_na")
    leak1, leak0 = figure(cell, "leak1_na"), figure(cell, "leak0_na")
    assert abs(leak1 - off) < 0.05 * off
    # a stored 0 turns T7 off as well, so two off devices in series leak less
    assert leak0 < leak1 / 2
    # a drooped RBL leaks less than a full one
    assert figure(cell, "leak1_low_na") < leak1


def test_open_word_line_lowers_the_static_noise_margin(tmp_path):
    where = corner("fs_hot")
    held = figure(run_case(tmp_path, "hold", where), "snm_mv")
    disturbed = figure(run_case(tmp_path, "disturb", where), "snm_mv")
    assert 0 < disturbed < held / 2
