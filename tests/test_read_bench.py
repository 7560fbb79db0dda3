"""The read bench on the schematic 16x16 array, against a hand calculation C dV / I."""

import re
import shutil
import subprocess

import pytest

from merbit import decks
from test_write_bench import ROOT, corner, figure, run_write_bench, sizes_with

READ = ROOT / "tests" / "cases" / "read.sp"
RBL_CAP = ROOT / "tests" / "cases" / "rbl_cap.sp"
READ_HAND = ROOT / "tests" / "cases" / "read_hand.sp"
FAULTS = ROOT / "tests" / "faults"
ARRAYS = ("sram8t_array_16x16",)
CORNER = "ss_cold"

# RBL15 load of the extracted 16x16 over the read swing at ss_cold, which Merbit's read column
# takes as well
EXTRACTED_RBL_FF = decks.RBL_EXTRACTED_FF

# The hand figure leaves out the RWL edge and the charge that the precharge device puts on RBL15
# when it lets go (RBL15 starts about 19 mV above VDD), so the bench reads some 7 % slower. The band
# is narrower than a factor of 2 because a 10 % / 90 % measurement is only just over twice.
LOW = 0.8
HIGH = 1.25


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """Hand figure of the read delay and the lumped load that brings the schematic up to layout."""
    where = corner(CORNER)

    # schematic RBL15 load
    folder = tmp_path_factory.mktemp("rbl_cap")
    output = run_write_bench(folder, sizes_with({}), where, deck=RBL_CAP, arrays=ARRAYS,
                             timeout=300)
    schematic_ff = figure(output, "rbl_ff")

    # read stack current
    folder = tmp_path_factory.mktemp("read_hand")
    output = run_write_bench(folder, sizes_with({}), where, deck=READ_HAND)
    ns_per_fv = figure(output, "ns_per_fv")

    return {
        "ns": EXTRACTED_RBL_FF * where["vdd"] / 2 * ns_per_fv,
        "load": f"crbl_layout rbl15 0 {EXTRACTED_RBL_FF - schematic_ff:.4f}f\n",
    }


def run_read(folder, hand, deck=READ):
    return run_write_bench(folder, sizes_with({}), corner(CORNER), extra=hand["load"], deck=deck,
                           arrays=ARRAYS, timeout=300)


def patched_read(folder, fault):
    deck = folder / "read.sp"
    shutil.copy(READ, deck)
    subprocess.run(["patch", "--batch", "--quiet", str(deck), str(FAULTS / fault)], check=True)
    return deck


def test_read_delay_close_to_hand(tmp_path, hand):
    delay = figure(run_read(tmp_path, hand), "delay_ns")
    ratio = delay / hand["ns"]
    assert LOW < ratio < HIGH, f"bench {delay:.4g} ns, hand {hand['ns']:.4g} ns"


def test_ten_ninety_points_fall_outside(tmp_path, hand):
    deck = patched_read(tmp_path, "read_10_90.patch")
    delay = figure(run_read(tmp_path, hand, deck), "delay_ns")
    ratio = delay / hand["ns"]
    assert not LOW < ratio < HIGH, f"10/90 delay {delay:.4g} ns, hand {hand['ns']:.4g} ns"


def test_rising_edge_reports_no_delay(tmp_path, hand):
    deck = patched_read(tmp_path, "read_wrong_edge.patch")

    # The failed meas leaves error lines in the output, on which run_write_bench stops the test,
    # so we catch that and read the log it leaves.
    with pytest.raises(pytest.fail.Exception, match="ngspice failed"):
        run_read(tmp_path, hand, deck)
    log = (tmp_path / "run.log").read_text()

    assert re.search(r"(?m)^\s*meas tran delay_s .* failed!", log)
    assert not re.search(r"(?m)^delay_ns\s*=", log)


def test_drained_bit_line_reports_no_delay(tmp_path, hand):
    deck = patched_read(tmp_path, "read_rbl_leak.patch")
    output = run_read(tmp_path, hand, deck)

    assert re.search(r"(?m)^no read: .*RBL15 at [-0-9.e+]+ V when RWL0 rises", output)
    assert not re.search(r"(?m)^delay_ns\s*=", output)
