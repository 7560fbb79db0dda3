"""The array pattern bench: its deck against its script, and runs on the schematic 16x16."""

import bisect
import importlib.util
import re
import shutil
import subprocess

import pytest

from test_write_bench import ROOT, corner, figure, run_write_bench, sizes_with

CASES = ROOT / "tests" / "cases"
DECK = CASES / "pattern.sp"
NUMBER = r"\d+(?:\.\d+)?"

# wrdata prints nine digits, so a time near 160 ns is rounded to 1 fs
LANDING = 1e-5

# ss_cold reads slowest, so its reads of 1 come closest to the sampling time. Each run took
# 100 to 110 s on one core of a loaded machine (doc/arrays.md, Pattern).
CORNER = "ss_cold"
TIMEOUT = 600

# the patch leaves the 1 of cycle 12 where cycle 18 writes the lone 0
WRONG_BIT = ROOT / "tests" / "faults" / "pattern_wrong_bit.patch"
FLIPPED_CYCLE = 19
FLIPPED_COLUMN = 9


@pytest.fixture(scope="module")
def make_pattern():
    spec = importlib.util.spec_from_file_location("make_pattern", CASES / "make_pattern.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def deck_sources(text):
    """Each source's waveform as ((time, level), ...) in ns and logic levels."""
    text = text.replace("\n+ ", " ")
    edge = float(re.search(r"(?m)^\.param edge=(\d+)p$", text).group(1)) / 1000
    sources = {}
    for node, value in re.findall(r"(?m)^v\w+ (\w+) 0 (0|\{vdd\})$", text):
        sources[node] = ((0.0, int(value == "{vdd}")),)
    for node, body in re.findall(r"(?m)^v\w+ (\w+) 0 pwl\(([^)]*)\)$", text):
        tokens = body.split()
        points = []
        for moment, value in zip(tokens[::2], tokens[1::2]):
            found = re.fullmatch(rf"'?({NUMBER})n?(\+edge)?'?", moment)
            assert found, f"{node}: time {moment} not understood"
            assert value in ("0", "{vdd}"), f"{node}: level {value} not understood"
            points.append((float(found.group(1)) + (edge if found.group(2) else 0),
                           int(value == "{vdd}")))
        sources[node] = tuple(points)
    return sources


def level(points, moment):
    """The level at a moment, which must not fall on an edge."""
    for (start, value), (end, following) in zip(points, points[1:]):
        if start <= moment < end:
            assert value == following, f"an edge at {moment} ns"
            return value
    return points[-1][1]


def windows(points):
    """(rise, fall) of every high stretch."""
    found = []
    start = points[0][0] if points[0][1] else None
    for (time, value), (_, previous) in zip(points[1:], points):
        if value and not previous:
            start = time
        elif previous and not value:
            found.append((start, time))
    return found


def deck_reads(text):
    """(cycle, sample time in ns, expected bits) of every read block."""
    found = re.findall(r"(?m)^\* cycle (\d+):.*\n(?:.*\n)*?foreach expected ([01 ]+)\n"
                       rf".*\n.*at=({NUMBER})n > /dev/null$", text)
    return [(int(cycle), float(moment), tuple(int(bit) for bit in bits.split()))
            for cycle, bits, moment in found]


def missed_corners(sources, times):
    """(node, time) of every corner, in ns, that no time point of a run lands on."""
    missed = []
    for node, points in sorted(sources.items()):
        for moment, _ in points:
            index = bisect.bisect_left(times, moment - LANDING)
            if index == len(times) or times[index] > moment + LANDING:
                missed.append((node, moment))
    return missed


def run_sources(folder, text):
    """Time points, in ns, of the deck's sources alone on resistors under the deck's own tran line."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    netlist = text.split("\n.control\n")[0].replace("\n+ ", " ").splitlines()
    controlled = [line.split()[0] for line in netlist if line[:1] in ("b", "e", "f", "g", "h")]
    assert not controlled, f"controlled sources {controlled} set no breakpoints of their own"
    tran = re.findall(r"(?m)^tran .*$", text)
    assert len(tran) == 1, f"{len(tran)} tran lines in the deck"

    sources = [line for line in netlist if line.startswith("v")]
    loads = [f"r{line.split()[1]} {line.split()[1]} 0 1k" for line in sources]
    (folder / "sources.sp").write_text("\n".join(
        ["* pattern.sp sources on resistors"]
        + [line for line in netlist if line.startswith(".param ")] + sources + loads
        + [".control", tran[0], "wrdata times.txt v(vdd)", ".endc", ".end"]) + "\n")
    done = subprocess.run([ngspice, "-b", "sources.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    written = folder / "times.txt"
    if done.returncode != 0 or not written.exists():
        pytest.fail(f"ngspice failed (exit {done.returncode}): {done.stdout[-2000:]}{done.stderr}")
    times = [float(line.split()[0]) * 1e9 for line in written.read_text().splitlines()]
    assert times == sorted(times) and times[-1] == pytest.approx(160.0), "time points garbled"
    return len(sources), times


def test_committed_deck_is_what_the_script_types(make_pattern):
    assert DECK.read_text() == make_pattern.deck()


def test_every_read_expects_the_word_last_written_to_its_row():
    text = DECK.read_text()
    sources = deck_sources(text)
    reads = deck_reads(text)
    assert len(reads) == 16
    assert text.count("foreach expected") == len(reads)

    seen = set()
    for cycle, sample, expected in reads:
        assert len(expected) == 16
        reading = [r for r in range(16) if level(sources[f"rwl{r}"], sample)]
        assert len(reading) == 1, f"cycle {cycle}: rows {reading} read at once"
        row = reading[0]

        # a fresh precharge, released before RWL rises and off until the sample
        rise = max(start for start, end in windows(sources[f"rwl{row}"]) if start < sample)
        last_fall = max([end for r in range(16) for start, end in windows(sources[f"rwl{r}"])
                         if end < rise], default=0.0)
        released = [start for start, end in windows(sources["pre_n"]) if start < sample][-1]
        assert last_fall < released < rise, f"cycle {cycle}: no precharge before the read"
        assert level(sources["pre_n"], sample)

        pulses = [(start, end) for start, end in windows(sources[f"wwl{row}"]) if end < rise]
        assert pulses, f"cycle {cycle}: row {row} read before any write"
        start, end = pulses[-1]
        others = [r for r in range(16) if r != row and level(sources[f"wwl{r}"], (start + end) / 2)]
        assert not others, f"cycle {cycle}: rows {others} written with row {row}"
        written = []
        for c in range(16):
            # the data stands from before WWL rises until after it falls
            held = {level(sources[f"wbl{c}"], moment) for moment in (start - 0.1, end + 0.1)}
            held_bar = {level(sources[f"wblb{c}"], moment) for moment in (start - 0.1, end + 0.1)}
            assert len(held) == 1 and held_bar == {1 - min(held)}, f"row {row} column {c}"
            written.append(held.pop())
        assert tuple(written) == expected, f"cycle {cycle}: row {row}"
        seen |= {(row, c, bit) for c, bit in enumerate(expected)}

    assert seen == {(row, c, bit) for row in (0, 15) for c in range(16) for bit in (0, 1)}


def test_every_corner_of_every_source_is_a_time_point(tmp_path):
    text = DECK.read_text()
    count, times = run_sources(tmp_path, text)
    sources = deck_sources(text)
    assert count == len(sources), "a source the deck parser does not read"

    # the precharge of the last read is switched back on after the run ends
    within = {node: tuple(point for point in points if point[0] <= times[-1])
              for node, points in sources.items()}
    assert sum(map(len, sources.values())) - sum(map(len, within.values())) == 1
    assert missed_corners(within, times) == []


def test_a_corner_off_the_time_points_is_missed():
    sources = {"wwl0": ((0.0, 0), (0.6, 0), (0.65, 1))}
    assert missed_corners(sources, [0.0, 0.6, 0.65, 1.0]) == []
    assert missed_corners(sources, [0.0, 0.6 + LANDING / 2, 0.65, 1.0]) == []
    assert missed_corners(sources, [0.0, 0.6 + 2 * LANDING, 0.65, 1.0]) == [("wwl0", 0.6)]
    assert missed_corners(sources, [0.0, 0.6]) == [("wwl0", 0.65)]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("\n.control\n", "\nepre copy 0 pre_n 0 1\n.control\n", 1),
     "controlled sources"),
    (lambda text: re.sub(r"(?m)^tran .*\n", "", text), "0 tran lines"),
])
def test_a_deck_the_check_cannot_judge_is_refused(tmp_path, edit, message):
    with pytest.raises(AssertionError, match=message):
        run_sources(tmp_path, edit(DECK.read_text()))


def run_pattern(tmp_path, deck):
    return run_write_bench(tmp_path, sizes_with({}), corner(CORNER), deck=deck,
                           arrays=("sram8t_array_16x16",), timeout=TIMEOUT)


def cycle_errors(output):
    counts = {int(cycle): int(count)
              for cycle, count in re.findall(r"(?m)^errors_cycle(\d+) = (\d+)\s*$", output)}
    assert len(counts) == 16, "per-cycle counts missing"
    return counts


def test_pattern_reads_back_every_bit(tmp_path):
    output = run_pattern(tmp_path, DECK)
    assert figure(output, "read_bits") == 256
    assert figure(output, "errors") == 0
    assert set(cycle_errors(output).values()) == {0}


def test_one_bit_written_wrong_is_one_error_in_its_cycle(tmp_path):
    copy = tmp_path / "copy"
    (copy / "tests" / "cases").mkdir(parents=True)
    deck = copy / "tests" / "cases" / "pattern.sp"
    shutil.copy(DECK, deck)
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(WRONG_BIT)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    output = run_pattern(tmp_path, deck)
    assert figure(output, "read_bits") == 256
    assert figure(output, "errors") == 1
    counts = cycle_errors(output)
    assert counts.pop(FLIPPED_CYCLE) == 1
    assert set(counts.values()) == {0}
    assert re.search(rf"(?m)^cycle {FLIPPED_CYCLE} row 0 column {FLIPPED_COLUMN}: ", output)
