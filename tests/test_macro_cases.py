"""Benches for the periphery cases of doc/macro.md, run by plain ngspice on the schematic cell."""

from test_write_bench import ROOT, corner, figure, run_write_bench, sizes_with

CASES = ROOT / "tests" / "cases"


def test_rbl_leak_of_a_stored_one_is_the_off_read_device(tmp_path):
    # Second simulation: with Q = 1, T7 is on and the RBL current is that of T8 alone, off.
    where = corner("ff_hot")
    (tmp_path / "cell").mkdir()
    (tmp_path / "device").mkdir()
    cell = run_write_bench(tmp_path / "cell", sizes_with({}), where, deck=CASES / "rbl_leak.sp")
    device = run_write_bench(tmp_path / "device", sizes_with({}), where, deck=CASES / "off_current.sp")
    leak1, leak0 = figure(cell, "leak1_na"), figure(cell, "leak0_na")
    off = figure(device, "off_na")
    assert abs(leak1 - off) < 0.05 * off
    # a stored 0 turns T7 off as well, so two off devices in series leak less
    assert leak0 < leak1 / 2
    # a drooped RBL leaks less than a full one
    assert figure(cell, "leak1_low_na") < leak1


def test_open_word_line_lowers_the_static_noise_margin(tmp_path):
    where = corner("fs_hot")
    (tmp_path / "hold").mkdir()
    (tmp_path / "disturb").mkdir()
    hold = run_write_bench(tmp_path / "hold", sizes_with({}), where, deck=CASES / "hold.sp")
    disturb = run_write_bench(tmp_path / "disturb", sizes_with({}), where, deck=CASES / "disturb.sp")
    held, disturbed = figure(hold, "snm_mv"), figure(disturb, "snm_mv")
    assert 0 < disturbed < held / 2
