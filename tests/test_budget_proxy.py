"""The stand-in deck of the CI time budget (doc/run_report.md) is what its generator types."""

import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_committed_proxy_is_what_the_script_types():
    typed = subprocess.run([sys.executable, str(CASES / "budget_decode_proxy.py")],
                           capture_output=True, text=True, check=True).stdout
    assert typed == (CASES / "budget_decode_proxy.sp").read_text()


def test_proxy_has_the_device_count_the_report_gives():
    deck = (CASES / "budget_decode_proxy.sp").read_text().splitlines()
    devices = [line for line in deck if line.startswith("x") and " sg13_lv_" in line]
    assert len(devices) == 344
