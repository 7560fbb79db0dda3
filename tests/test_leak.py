"""The hold leakage bench on the schematic 16x16 array, against a sum of single devices."""

import re
import tomllib

from test_write_bench import LIMITS, ROOT, corner, figure, run_write_bench, sizes_with

LEAK = ROOT / "tests" / "cases" / "leak.sp"
OFF_LEAK = ROOT / "tests" / "cases" / "off_leak.sp"
ARRAYS = ("sram8t_array_16x16",)

# the state of each device in a cell holding 1 and in one holding 0, as off_leak.sp names them
HOLDING_ONE = ("t1_idle", "t2_off", "t3_on", "t4_off", "t5_off", "t6_on", "t7_on", "t8_off")
HOLDING_ZERO = ("t1_off", "t2_idle", "t3_off", "t4_on", "t5_on", "t6_off")
CELLS = 256
DUMMIES = 68

# The hand sum leaves out the T8-T7 stack of the cells holding 0, some 3 % of the total, and the
# schematic has no diffusions or wires to leak. 10 % still catches a lost bit-line meter (about a
# third of the current) or a lost dummy ring (about a sixth).
TOLERANCE = 0.10


def leakage_point():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    row = rows["array_leakage"]
    (name,) = row["corners"]
    return dict(corner(name), **row["at"])


def size_parameters():
    design = tomllib.loads((ROOT / "design" / "sram8t.toml").read_text())
    return "".join(f".param t{n}_w={design[f'T{n}']['w']}u t{n}_l={design[f'T{n}']['l']}u\n"
                   for n in range(1, 9))


def hand_sum_ua(folder):
    """Every cell's devices summed singly: half the array holds 1, the rest and the dummies 0."""
    output = run_write_bench(folder, sizes_with({}), leakage_point(), deck=OFF_LEAK,
                             extra=size_parameters(), timeout=60)
    current = {name: figure(output, f"{name}_pa") for name in HOLDING_ONE + HOLDING_ZERO}
    one = sum(current[name] for name in HOLDING_ONE)
    zero = sum(current[name] for name in HOLDING_ZERO)
    return 1e-6 * (CELLS * (one + zero) / 2 + DUMMIES * zero)


def test_array_leakage_matches_sum_of_devices(tmp_path):
    (tmp_path / "array").mkdir()
    (tmp_path / "devices").mkdir()
    output = run_write_bench(tmp_path / "array", sizes_with({}), leakage_point(), deck=LEAK,
                             arrays=ARRAYS, timeout=300)
    bench = figure(output, "array_ua")
    hand = hand_sum_ua(tmp_path / "devices")
    assert abs(bench / hand - 1) < TOLERANCE, f"bench {bench:.4g} uA, hand sum {hand:.4g} uA"


def test_no_figure_without_checkerboard(tmp_path):
    text, count = re.subn(r"(?m)^(vword(?:even|odd) \w+ 0) pwl\(.*\)$", r"\1 0", LEAK.read_text())
    assert count == 2
    deck = tmp_path / "leak_unwritten.sp"
    deck.write_text(text)
    output = run_write_bench(tmp_path, sizes_with({}), leakage_point(), deck=deck, arrays=ARRAYS,
                             timeout=300)
    assert "checkerboard not written" in output
    assert not re.search(r"(?m)^array_ua\s*=", output)
