"""Figures of the decode bench, measured on made-up waveforms of a decoder with known delays."""

import math

import numpy as np
import pytest

from merbit import wordlines
from merbit.wordlines import KINDS, MeasureError, Schedule, line_name, measure

VDD = 0.8
STEP = 0.01
DELAY = 1.0
ENABLE = 0.3
SHORT = Schedule((0, 15, 0, 3), (0, 1))


def ramp(time, start, rise, low, high):
    """A level that ramps from low to high over `rise` ns from `start`."""
    return low + (high - low) * np.clip((time - start) / rise, 0, 1)


def ideal(schedule=SHORT, delays=None, enable=ENABLE):
    """Waveforms of a decoder that selects each line `delays[(from, to, kind)]` ns after the address."""
    delays = delays or {}
    time = np.arange(0, schedule.stop + 1.0, STEP)
    waves = {"time": time * 1e-9}
    for bit in range(4):
        points = schedule.bit_points(bit)
        waves[f"a{bit}"] = np.interp(time, [p[0] for p in points], [p[1] * VDD for p in points])
    for kind, pin in wordlines.ENABLE.items():
        points = schedule.enable_points(kind)
        waves[pin] = np.interp(time, [p[0] for p in points], [p[1] * VDD for p in points])
    lines = {line_name(kind, row): np.zeros_like(time) for row in range(16) for kind in KINDS}
    # decode phase: both lines of the address follow it
    changes = [(0.0, None, schedule.decode[0])] + schedule.steps()
    for k, (start, before, after) in enumerate(changes):
        end = changes[k + 1][0] if k + 1 < len(changes) else schedule.decode_end
        for kind in KINDS:
            shift = 0.0 if before is None else delays.get((before, after, kind), DELAY)
            window = (time >= start + shift) & (time < end + DELAY)
            lines[line_name(kind, after)][window] = VDD
    for kind in KINDS:
        for start, address in schedule.slots():
            up, down = (wordlines.WE_UP, wordlines.WE_DOWN) if kind == "wwl" else (wordlines.RE_UP, wordlines.RE_DOWN)
            window = (time >= start + up + enable) & (time < start + down + enable)
            lines[line_name(kind, address)][window] = VDD
    # the decode phase ends with both enables falling
    for name, wave in lines.items():
        late = (time >= schedule.decode_end + enable) & (time < schedule.function_start)
        wave[late] = 0.0
    waves.update(lines)
    waves["vdd_current"] = np.full_like(time, 1e-6)
    waves["vrwl_current"] = np.zeros_like(time)
    return waves


def test_ideal_decoder_has_its_delays_and_no_wrong_line():
    found = measure(ideal(), SHORT, VDD)
    assert found.delay_ns == pytest.approx(DELAY - wordlines.EDGE / 2, abs=0.02)
    assert found.wrong_lines == 0
    assert found.selected_low_mv == pytest.approx(800, abs=1)
    assert found.enable_ns == pytest.approx(ENABLE - wordlines.EDGE / 2, abs=0.02)


@pytest.mark.parametrize("slow", [(0, 15, "wwl"), (15, 0, "rwl")])
def test_worst_transition_and_line_are_picked_in_either_order(slow):
    delays = {(0, 15, "wwl"): 1.2, (15, 0, "rwl"): 1.2}
    delays[slow] = 1.7
    found = measure(ideal(delays=delays), SHORT, VDD)
    assert found.delay_ns == pytest.approx(1.7 - wordlines.EDGE / 2, abs=0.02)
    before, after, kind = slow
    start = next(t for t, a, b in SHORT.steps() if (a, b) == (before, after))
    assert found.delay_at == f"{before:04b} to {after:04b} at {start:g} ns, {line_name(kind, after).upper()}"


@pytest.mark.parametrize("level, wrong", [(0.079, 0), (0.081, 1)])
def test_glitch_just_either_side_of_ten_percent(level, wrong):
    waves = ideal()
    start, address = SHORT.slots()[1]
    time = waves["time"] * 1e9
    bump = (time > start + wordlines.WE_UP + 0.5) & (time < start + wordlines.WE_UP + 0.8)
    waves["rwl1"][bump] = level
    found = measure(waves, SHORT, VDD)
    assert found.wrong_lines == wrong
    assert found.function_glitch_mv == pytest.approx(level * 1e3, abs=0.01)
    assert found.function_glitch_at == "RWL1 while WE pulses for address 0001"


@pytest.mark.parametrize("level, wrong", [(0.721, 0), (0.719, 1)])
def test_selected_line_just_either_side_of_ninety_percent(level, wrong):
    waves = ideal()
    start, address = SHORT.slots()[0]
    time = waves["time"] * 1e9
    held = (time > start + wordlines.WE_UP + 1.0) & (time < start + wordlines.WE_DOWN + ENABLE)
    waves["wwl0"][held] = level
    found = measure(waves, SHORT, VDD)
    assert found.wrong_lines == wrong
    assert found.selected_low_mv == pytest.approx(level * 1e3, abs=0.01)


def late_in_one_step(schedule, step_start, row, lateness):
    """Ideal waveforms, with both lines of `row` selected `lateness` ns late in one decode step only."""
    waves = ideal(schedule)
    time = waves["time"] * 1e9
    for kind in KINDS:
        late = (time >= step_start) & (time < step_start + lateness)
        waves[line_name(kind, row)][late] = 0.0
    return waves


@pytest.mark.parametrize("late_step", [0, 1])
def test_a_repeated_transition_is_measured_at_each_step(late_step):
    # 1111 to 0000 is stepped at 80 and 115 ns, 0000 to 0011 at 90 and 120 ns
    full = wordlines.FULL
    repeats = [start for start, before, after in full.steps() if (before, after) == (15, 0)]
    assert repeats == [80.0, 115.0]
    start = repeats[late_step]
    found = measure(late_in_one_step(full, start, 0, 4.1), full, VDD)
    assert found.delay_ns == pytest.approx(4.1 - wordlines.EDGE / 2, abs=0.02)
    assert found.delay_at == f"1111 to 0000 at {start:g} ns, WWL0"
    assert len([key for key in found.delays if key[1:3] == (15, 0)]) == 4


@pytest.mark.parametrize("slot, kind", [(-1, "rwl"), (-1, "wwl"), (0, "rwl")])
def test_selected_line_left_high_after_its_enable_is_a_wrong_line(slot, kind):
    waves = ideal()
    start, address = SHORT.slots()[slot]
    time = waves["time"] * 1e9
    down = wordlines.WE_DOWN if kind == "wwl" else wordlines.RE_DOWN
    last = start + (wordlines.RE_UP if kind == "wwl" else wordlines.SLOT)
    waves[line_name(kind, address)][(time >= start + down) & (time <= last + 0.5)] = VDD
    found = measure(waves, SHORT, VDD)
    assert found.wrong_lines >= 1
    assert any(f"{line_name(kind, address).upper()} still at 800 mV" in wrong for wrong in found.wrong)


@pytest.mark.parametrize("level, wrong", [(0.079, 0), (0.081, 1)])
def test_last_selected_line_just_either_side_of_ten_percent_at_the_slot_end(level, wrong):
    waves = ideal()
    start, address = SHORT.slots()[-1]
    time = waves["time"] * 1e9
    tail = (time >= start + wordlines.RE_DOWN + ENABLE) & (time <= start + wordlines.SLOT + 0.5)
    waves[line_name("rwl", address)][tail] = level
    assert measure(waves, SHORT, VDD).wrong_lines == wrong


def test_swapped_rows_are_counted():
    waves = ideal()
    waves["wwl0"], waves["wwl1"] = waves["wwl1"].copy(), waves["wwl0"].copy()
    found = measure(waves, SHORT, VDD)
    # address 0 and address 1 each miss the selected WWL and see the other one high
    assert found.wrong_lines == 4


def test_line_that_never_rises_gives_an_infinite_delay():
    waves = ideal()
    time = waves["time"] * 1e9
    waves["wwl15"][time < SHORT.decode_end] = 0.0
    assert math.isinf(measure(waves, SHORT, VDD).delay_ns)
    assert "delay_ns = inf" in measure(waves, SHORT, VDD).printed()


def test_energy_is_the_supply_power_over_each_step():
    found = measure(ideal(), SHORT, VDD)
    # 1 uA at 0.8 V for a 5 ns step
    assert found.energy_fj[(0, 15)] == pytest.approx(1e-6 * VDD * wordlines.DECODE_STEP * 1e-9 * 1e15, rel=0.01)
    assert (15, 0) in found.energy_fj and (0, 3) in found.energy_fj


@pytest.mark.parametrize("hungry", [0, 1])
def test_a_repeated_transition_keeps_its_greater_energy(hungry):
    full = wordlines.FULL
    waves = ideal(full)
    time = waves["time"] * 1e9
    start = [t for t, before, after in full.steps() if (before, after) == (15, 0)][hungry]
    waves["vdd_current"][(time >= start) & (time < start + wordlines.DECODE_STEP)] = 2e-6
    found = measure(waves, full, VDD)
    assert found.energy_fj[(15, 0)] == pytest.approx(2e-6 * VDD * wordlines.DECODE_STEP * 1e-9 * 1e15, rel=0.01)


@pytest.mark.parametrize("damage, message", [
    (lambda w: w.pop("rwl7"), "lack rwl7"),
    (lambda w: w.__setitem__("wwl3", w["wwl3"][:-5]), "ragged"),
    (lambda w: w["a2"].__setitem__(10, np.nan), "not finite"),
    (lambda w: [w.__setitem__(k, v[: len(v) // 2]) for k, v in list(w.items())], "before the stimulus ends"),
])
def test_missing_or_garbled_waveforms_fail(damage, message):
    waves = ideal()
    damage(waves)
    with pytest.raises(MeasureError, match=message):
        measure(waves, SHORT, VDD)


def test_full_schedule_has_every_address_and_every_transition_of_table_b5():
    full = wordlines.FULL
    assert set(full.decode) == set(range(16))
    pairs = {(before, after) for _, before, after in full.steps()}
    assert set(wordlines.TABLE_B5) <= pairs
    assert sorted(address for _, address in full.slots()) == list(range(16))


def test_short_form_keeps_the_worst_transitions_and_the_whole_function_phase():
    short, full = wordlines.SHORT_FORM, wordlines.FULL
    full_pairs = {(before, after) for _, before, after in full.steps()}
    short_pairs = {(before, after) for _, before, after in short.steps()}
    assert set(wordlines.WORST_TRANSITIONS) <= full_pairs
    assert set(wordlines.WORST_TRANSITIONS) <= short_pairs
    assert short.function == full.function
    assert short.slots()[0][0] < full.slots()[0][0] and short.stop < full.stop
    assert wordlines.STIMULI == {"full": full, "short": short}


def test_load_table_reads_wiring_and_coupling(tmp_path):
    lines = ["* made up", ".subckt sram8t_array_16x16 WWL0 RWL0 VDD VSS"]
    for row in range(16):
        lines += [f"C{row}a WWL{row} VSS 10f", f"C{row}b RWL{row} VDD 5.5e-15", f"C{row}c WWL{row} RWL{row} 18f"]
    lines.append("Cx WWL1 WWL2 6.5f")
    path = tmp_path / "array.spice"
    path.write_text("\n".join(lines) + "\n")
    ground, coupling = wordlines.load_table(path)
    assert ground["WWL3"] == pytest.approx(10.0)
    assert ground["RWL3"] == pytest.approx(5.5)
    assert coupling[("WWL0", "RWL0")] == pytest.approx(18.0)
    assert coupling[("WWL1", "WWL2")] == pytest.approx(6.5)


def test_load_table_refuses_a_line_without_wiring(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text("C1 WWL0 VSS 10f\n")
    with pytest.raises(MeasureError, match="no wiring capacitance on RWL0"):
        wordlines.load_table(path)


def test_stimulus_without_a_function_slot_fails():
    schedule = Schedule((0, 15), ())
    with pytest.raises(MeasureError, match="one function slot"):
        measure(ideal(schedule), schedule, VDD)
