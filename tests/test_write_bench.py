"""The write bench by plain ngspice on the schematic cell."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "write.sp"
LIMITS = ROOT / "signoff" / "sram8t.limits.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        pytest.fail(f"{folder}: no .spiceinit of the kit")
    return folder


def corner(name):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    return corners[name]


def sizes_with(changes):
    """The committed sizes as TOML text, with some devices replaced."""
    text = (ROOT / "design" / "sram8t.toml").read_text()
    for device, (width, length) in changes.items():
        text, count = re.subn(rf"(?m)^\[{device}\]\nw = \S+\nl = \S+$",
                              f"[{device}]\nw = {width}\nl = {length}", text)
        assert count == 1, f"{device} not found in design/sram8t.toml"
    return text


def run_write_bench(folder, sizes, where, extra="", deck=DECK, edit=None, arrays=(), timeout=120):
    """Type the cell from the sizes, run a bench at a corner, return ngspice's output.

    edit, if given, rewrites the typed netlist, for cells the size rules would refuse. arrays names
    typed array schematics to include, such as "sram8t_array_16x16"."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    kit = kit_folder()

    (folder / "sizes.toml").write_text(sizes)
    subprocess.run([sys.executable, ROOT / "cells" / "make_cells.py",
                    "--design", folder / "sizes.toml", "--out", folder], check=True)
    if edit:
        netlist = folder / "sram8t_cell.spice"
        netlist.write_text(edit(netlist.read_text()))
    shutil.copy(kit / ".spiceinit", folder)

    # Parameters after the include win, as they do under signoff.
    (folder / "run.sp").write_text(
        f"* {deck.stem} bench at {where['name']}\n"
        ".control\nset num_threads=1\n.endc\n"
        f".lib {kit}/models/cornerMOSlv.lib mos_{where['process']}\n"
        ".include sram8t_cell.spice\n"
        + "".join(f".include {folder / array}.spice\n" for array in arrays) +
        f".include {deck}\n"
        f".temp {where['temp']}\n"
        f".param vdd={where['vdd']}\n"
        f"{extra}"
        ".end\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", output):
        pytest.fail(f"ngspice failed (exit {done.returncode}), see {folder / 'run.log'}")
    return output


def figure(output, name):
    found = re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", output)
    if not found:
        pytest.fail(f"the bench printed no {name}")
    return float(found[-1])


UNWRITABLE = {"T1": (0.15, 1.0), "T2": (0.15, 1.0)}


def test_unwritable_cell_prints_negative_margin(tmp_path):
    output = run_write_bench(tmp_path, sizes_with(UNWRITABLE), corner("sf_hot"))
    assert figure(output, "margin_mv") < 0


def test_cell_that_never_flips_prints_distance_from_half_supply(tmp_path):
    # Stopping the sweep at 0 V leaves this cell unwritten, so the figure
    # comes from Q at the end of the sweep and no flip point is measured.
    output = run_write_bench(tmp_path, sizes_with(UNWRITABLE), corner("sf_hot"), ".param vlow=0\n")
    assert not re.search(r"(?m)^flip\s*=", output)
    margins = [figure(output, name) for name in ("margin0_mv", "margin1_mv", "margin_mv")]
    assert max(margins) < 0
    assert figure(output, "margin_mv") == min(margins)


def test_committed_sizes_write_at_tt(tmp_path):
    output = run_write_bench(tmp_path, sizes_with({}), corner("tt_cold"))
    assert re.search(r"(?m)^flip\s*=", output)
    assert figure(output, "margin_mv") > 0
