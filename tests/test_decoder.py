"""Decoder sizes file, typed schematic, logical-effort arithmetic, the search's picks and the bench decks."""

import dataclasses
import importlib.util
import re
import subprocess
from types import SimpleNamespace

import pytest

from merbit import cli, decks, decoder, decoder_sizing, effort, wordlines
from merbit.design import DecoderSizes, DesignError, Gate, load_decoder_sizes
from merbit.spec import load_spec

from conftest import ROOT

DESIGN = ROOT / "design" / "dec4to16.toml"
CASES = ROOT / "tests" / "cases"


def edited(tmp_path, old, new, count=1):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "dec4to16.toml"
    path.write_text(text.replace(old, new, count))
    return path


# sizes file

def test_committed_sizes_load():
    sizes = load_decoder_sizes(DESIGN)
    assert set(sizes.gates) == {"address_msb", "address_lsb", "msb", "row", "select", "write_gate", "read_gate"}
    assert len(sizes.drivers["write_driver"]) % 2 == 1


@pytest.mark.parametrize("old, new, message", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "unknown kit 'nokit'"),
    ("[row]", "[row\n", "not valid TOML"),
    ("[row]", "[rows]", "unknown entry rows"),
    ("fingers_n = 9\n", "fingers_n = 0\n", "is not a finger count"),
    ("finger_n = 0.490", "finger_n = 0.2", "wider than the 0.2 um that the row pitch holds"),
    ("n = 3.600", "n = 3.602", "off the 5 nm grid"),
])
def test_broken_sizes_fail_with_a_message(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        load_decoder_sizes(edited(tmp_path, old, new))


def test_stacked_gate_of_unequal_units_is_refused(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[write_gate]")
    end = text.index("\n\n", start)
    block = "[write_gate]\nn = 0.400\np = 0.400\nfingers_n = 2\nfingers_p = 1"
    path = tmp_path / "dec4to16.toml"
    path.write_text(text[:start] + block + text[end:])
    with pytest.raises(DesignError, match="nand2 of 2 NMOS and 1 PMOS fingers"):
        load_decoder_sizes(path)


def test_row_gates_fold_stacks_into_whole_units():
    limits = effort.Limits(0.49, 0.83, 2.48)
    nand = limits.row_gate("nand2", 1.65, 1.38)
    assert (nand.fingers_n, nand.fingers_p) == (4, 4)
    assert nand.n / 4 <= 0.49 and nand.p / 4 <= 0.83
    assert nand.n == pytest.approx(1.64) and nand.p == pytest.approx(1.38)
    # the PMOS may set the count
    nor = limits.row_gate("nor2", 0.2, 1.7)
    # each unit keeps the least width
    assert (nor.n, nor.p, nor.fingers_n, nor.fingers_p) == (0.45, 1.695, 3, 3)
    inverter = limits.row_gate("inv", 1.47, 1.66)
    assert (inverter.fingers_n, inverter.fingers_p) == (3, 2)


def test_finger_budget_keeps_the_end_caps_of_mirrored_rows():
    limits = effort.layout_limits(1.672)
    assert limits.pitch == pytest.approx(2.48)
    # 2480 nm less two end caps with half a poly space each and the 620 nm well gap
    assert limits.n + limits.p == pytest.approx(1.32)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(DesignError, match="decoder sizes file not found"):
        load_decoder_sizes(tmp_path / "absent.toml")


def test_even_driver_count_is_refused(tmp_path):
    text = DESIGN.read_text()
    block = text[text.index("[[write_driver]]"):text.index("\n\n", text.index("[[write_driver]]"))]
    path = tmp_path / "dec4to16.toml"
    path.write_text(text.replace(block, block + "\n" + block))
    with pytest.raises(DesignError, match="odd number of \\[\\[write_driver\\]\\] inverters"):
        load_decoder_sizes(path)


def test_make_cells_fails_on_a_nokit_decoder_file(tmp_path, capsys, make_cells):
    path = edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    status = make_cells.main(["--decoder", str(path), "--out", str(tmp_path / "cells")])
    assert status != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# typed schematic

def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_core_has_the_152_devices_of_table_b6(make_cells):
    sizes = load_decoder_sizes(DESIGN)
    groups = make_cells.decoder_groups(sizes)
    # a stacked gate of several units, or a product of four slices, counts once, as the table counts gates

    def once(device):
        return ("_u" not in device[0] or "_u0_" in device[0]) and not re.match(r"m\d_[1-9]", device[0])

    first = [d for comment, found in groups for d in found if once(d)]
    core = [d for comment, found in groups if not re.match(r"[WR]WL\d+ = ", comment) for d in found if once(d)]
    # a NAND2 and an inverter take two devices more than a NOR2 for each of the four products
    expected = 152 if sizes.product == "nor2" else 160
    assert len(core) == expected
    drivers = len(sizes.drivers["write_driver"]) + len(sizes.drivers["read_driver"])
    assert len(first) == expected + 16 * (2 * 4 + 2 * drivers)


def test_product_slices_share_only_the_product_line(make_cells, tmp_path):
    for product in ("nor2", "nand2"):
        sizes = load_decoder_sizes(DESIGN)
        gates = dict(sizes.gates)
        if product == "nand2":
            gates["msb"] = Gate("nand2", 0.3, 0.83, 1, 1)
            gates["msb_inverter"] = Gate("inv", 0.49, 0.83, 1, 1)
        sizes = DecoderSizes(sizes.length, sizes.finger_n, sizes.finger_p, gates, sizes.drivers, product)
        found = dict(make_cells.decoder_groups(sizes))["product 2 of A3 A2"]
        assert {d[1] for d in found if d[1] in {"m0", "m1", "m2", "m3"}} == {"m2"}
        gated = {d[2] for d in found}
        if product == "nor2":
            # m2 is high for A3 A2 = 10: NOR2 of a3_b and A2
            assert gated == {"a3_b", "A2"}
        else:
            assert {"A3", "a2_b"} <= gated and {f"m2_b{j}" for j in range(4)} <= gated
        slices = {d[0].split("_")[1] for d in found}
        assert slices == {"0", "1", "2", "3"}


def test_committed_schematic_is_what_the_script_types(make_cells):
    typed = make_cells.decoder_netlist(load_decoder_sizes(DESIGN), "design/dec4to16.toml")
    assert typed == (ROOT / "cells" / "sram8t_dec4to16.spice").read_text()


def test_each_row_takes_its_own_address(make_cells):
    groups = dict(make_cells.decoder_groups(load_decoder_sizes(DESIGN)))
    for row in range(16):
        inputs = [d[2] for d in groups[f"row {row}"] if d[0].startswith((f"r{row}_n", f"r{row}_u0_n"))]
        msb = f"m{row >> 2}"
        a1 = "A1" if row & 2 else "a1_b"
        a0 = "A0" if row & 1 else "a0_b"
        assert inputs == [msb, a1, a0]


def test_read_driver_last_stage_sits_on_vrwl(make_cells):
    sizes = load_decoder_sizes(DESIGN)
    text = make_cells.decoder_netlist(sizes, "test")
    last = len(sizes.drivers["read_driver"]) - 1
    pmos = [d for d in devices(text) if d[0] == f"Xrwl3_d{last}_p0"]
    assert pmos and pmos[0][1] == "RWL3" and pmos[0][3] == "VRWL" and pmos[0][4] == "VRWL"
    write = [d for d in devices(text) if d[0] == f"Xwwl3_d{len(sizes.drivers['write_driver']) - 1}_p0"]
    assert write[0][3] == "VDD"


def test_committed_decks_are_what_the_script_types():
    spec = importlib.util.spec_from_file_location("make_decode", CASES / "make_decode.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for load, deck in module.DECKS.items():
        assert module.text(load) == deck.read_text(), deck.name


def test_committed_load_table_is_that_of_the_extracted_16x16():
    done = subprocess.run(["signoff", "extract", "signoff/sram8t.toml", "sram8t_array_16x16"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    fresh = decoder.load_text(ROOT / "build" / "extracted" / "sram8t_array_16x16.spice", "this test")
    committed = decoder.LOAD_FILE.read_text()
    assert fresh.split("\n", 1)[1] == committed.split("\n", 1)[1]


def test_committed_wiring_table_is_that_of_the_extracted_decoder():
    done = subprocess.run(["signoff", "extract", "signoff/sram8t.toml", "sram8t_dec4to16"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    fresh = decoder.wiring_text(ROOT / "build" / "extracted" / "sram8t_dec4to16.spice", "this test")
    committed = decoder.WIRING_FILE.read_text()
    assert fresh.split("\n", 1)[1] == committed.split("\n", 1)[1]


def test_wiring_table_reads_every_capacitor(tmp_path):
    path = tmp_path / "decoder.spice"
    path.write_text("* made up\nCw0 A0 A1 4.7e-15\nCw1 sel3 VSS 2.5f\nC2 m0 wwl0_g 300a\nX1 a b c d sg13_lv_nmos\n")
    text = decoder.wiring_text(path, "a made-up netlist")
    table = tmp_path / "wiring.toml"
    table.write_text(text)
    assert decoder.load_wiring(table) == [("A0", "A1", 4.7), ("sel3", "VSS", 2.5), ("m0", "wwl0_g", 0.3)]


@pytest.mark.parametrize("text, message", [
    ("", "no capacitors"),
    ("capacitors = []\n", "no capacitors"),
    ('capacitors = [["A0", "A1"]]\n', "is no capacitor"),
    ('capacitors = [["A0", "A1", -1.0]]\n', "is no capacitor"),
    ("capacitors = [\n", "not valid TOML"),
])
def test_garbled_wiring_table_fails(tmp_path, text, message):
    path = tmp_path / "wiring.toml"
    path.write_text(text)
    with pytest.raises(decoder.DecoderError, match=message):
        decoder.load_wiring(path)


def test_netlist_with_wiring_refuses_an_unknown_net_and_leaves_renamed_stack_nodes():
    sizes = load_decoder_sizes(DESIGN)
    cells = decks.make_cells()
    text = cells.decoder_netlist(sizes, "test", [("A0", "A1", 4.7), ("r3_s1", "VSS", 0.01)])
    assert "Cw0 A0 A1 4.70000f" in text
    assert text.index("Cw0") < text.index(".ends")
    with pytest.raises(ValueError, match="nets the decoder does not have: nowhere"):
        cells.decoder_netlist(sizes, "test", [("A0", "nowhere", 1.0)])
    units = decoder.DecoderSizes(sizes.length, sizes.finger_n, sizes.finger_p,
                                 {**sizes.gates, "row": Gate("nand3", 0.6, 0.4, 2, 2)}, sizes.drivers)
    text = cells.decoder_netlist(units, "test", [("A0", "A1", 4.7), ("r3_s1", "VSS", 0.01)])
    assert "r3_s1" not in text and "r3_u1_s1" in text


# logical effort arithmetic

def test_fit_recovers_effort_and_parasitic():
    tau, p_inv = 0.025, 7.9
    true = {"inv": (1.0, p_inv), "nand2": (1.38, 10.0), "nand3": (1.74, 12.1), "nor2": (1.73, 11.1)}
    delays = {gate: {h: tau * (g * h + p) for h in effort.FANOUTS} for gate, (g, p) in true.items()}
    widths = {gate: 3.2 for gate in true}
    found = effort.parameters_from("ss_cold", 0.8, 1.67, 0.3, 0.5, delays, widths)
    assert found.tau_ns == pytest.approx(tau)
    for gate, (g, p) in true.items():
        assert found.effort[gate] == pytest.approx(g)
        assert found.parasitic[gate] == pytest.approx(p)
    assert found.fo4_ns == pytest.approx(tau * (4 + p_inv))


def test_fit_takes_a_wider_drawn_input_into_the_effort():
    delays = {gate: {h: 0.025 * (h + 8) for h in effort.FANOUTS} for gate in effort.GATES}
    widths = dict.fromkeys(effort.GATES, 3.2)
    widths["nand2"] = 6.4
    assert effort.parameters_from("x", 0.8, 1.7, 0.3, 0.5, delays, widths).effort["nand2"] == pytest.approx(2.0)


@pytest.mark.parametrize("damage, message", [
    (lambda d: d.pop("nor2"), "no delays of nor2"),
    (lambda d: d.__setitem__("inv", {h: 0.3 - 0.01 * h for h in effort.FANOUTS}), "does not rise"),
    (lambda d: d.__setitem__("nand3", {1: 0.3}), "two points"),
])
def test_fit_refuses_missing_or_wrong_delays(damage, message):
    delays = {gate: {h: 0.025 * (h + 8) for h in effort.FANOUTS} for gate in effort.GATES}
    damage(delays)
    with pytest.raises(effort.EffortError, match=message):
        effort.parameters_from("x", 0.8, 1.7, 0.3, 0.5, delays, dict.fromkeys(effort.GATES, 3.2))


def test_finger_limits_from_the_array_pitch():
    limits = effort.Limits.from_pitch(2480, 1650, 1.67)
    assert limits.n + limits.p == pytest.approx(1.65)
    assert limits.p / limits.n == pytest.approx(1.67, rel=0.02)
    assert effort.fingers(1.3, 0.615) == 3
    with pytest.raises(effort.EffortError):
        effort.fingers(0.2, 0.05)


# the search's target and picks

SPEC = load_spec(ROOT / "signoff" / "sram8t.toml")


def test_target_is_read_from_the_specification():
    target = decoder.target_of(SPEC)
    assert target.delay_ns == 3.0
    assert target.stretch_ns == 1.5
    assert target.wrong_lines == 0


def figures(delay, glitch=40.0, low=800.0, wrong=0, energy=80.0):
    found = wordlines.Figures(delay_ns=delay, function_glitch_mv=glitch, selected_low_mv=low, wrong_lines=wrong)
    found.energy_fj = {(0, 15): energy}
    return found


def candidate(index, area, corners):
    return decoder.Candidate(index, (index,), None, area, corners=corners)


@pytest.mark.parametrize("delay, met", [(2.999, True), (3.001, False)])
def test_full_bench_delay_just_either_side_of_the_limit(delay, met):
    target = decoder.target_of(SPEC)
    assert decoder.holds({"ss_cold": figures(delay), "tt_hot": figures(1.0)}, target) is met


@pytest.mark.parametrize("delay, met", [(2.75 / 0.9 - 1e-4, True), (2.75 / 0.9 + 1e-4, False)])
def test_search_delay_bound_is_the_target_over_the_ratio(delay, met):
    target, settings = decoder.target_of(SPEC), decoder.Settings(target_ns=2.75, ratio=0.9)
    found = decoder.judge(candidate(0, 10.0, {"ss_cold": figures(delay)}), target, settings, 0.8)
    assert found.feasible is met


@pytest.mark.parametrize("ratio, target_ns, message", [(0.0, 2.75, "ratio"), (float("nan"), 2.75, "ratio"),
                                                       (-0.9, 2.75, "ratio"), (0.9, 3.01, "past the row")])
def test_search_bound_refuses_a_broken_ratio_or_target(ratio, target_ns, message):
    with pytest.raises(decoder.DecoderError, match=message):
        decoder.target_of(SPEC).search_delay(decoder.Settings(ratio=ratio, target_ns=target_ns))


def pinned(sizes):
    return decoder.Candidate(0, (0,), sizes, 10.0, corners={"ss_cold": figures(2.0)})


@pytest.mark.parametrize("scale, met", [(1.001, True), (0.999, False)])
def test_pin_bound_just_either_side(scale, met):
    sizes = load_decoder_sizes(DESIGN)
    loads = decoder.pin_loads(sizes, 1.805)
    heaviest = max(loads.values())
    # every pin bounded at the heaviest pin's load times the scale
    settings = decoder.Settings(pins=tuple((pin, heaviest * scale) for pin in loads))
    found = decoder.judge(pinned(sizes), decoder.target_of(SPEC), settings, 0.8, 1.805)
    assert found.feasible is met
    assert found.constraints[-1] == pytest.approx(1 / scale - 1)


def test_pin_bounds_are_the_stated_unit_inverters():
    parameters = effort.Parameters("ss_cold", 0.8, 1.67, 0.3, 0.5, 0.025, 0.3, {}, {}, {})
    bounds = decoder.pin_bounds(parameters, 2.0)
    assert bounds["A0"] == pytest.approx(decoder.PIN_UNITS["address"] * 0.8 * 2.0)
    assert bounds["RE"] == pytest.approx(decoder.PIN_UNITS["enable"] * 0.8 * 2.0)


@pytest.mark.parametrize("key, expected", [("ss_cold", ("ss_cold", 1.0)), ("sf_hot@1.15", ("sf_hot", 1.15))])
def test_corner_keys_carry_the_wiring_factor(key, expected):
    assert decoder.split_key(key) == expected
    assert decoder.corner_key(*expected) == key


@pytest.mark.parametrize("key", ["ss_cold@", "ss_cold@x", "ss_cold@0", "ss_cold@-1", "ss_cold@nan"])
def test_garbled_corner_keys_fail(key):
    with pytest.raises(decoder.DecoderError):
        decoder.split_key(key)


def spread(delays, glitches, wrong=None):
    wrong = wrong or {}
    return {name: figures(delays[name], glitch=glitches[name], wrong=wrong.get(name, 0)) for name in delays}


@pytest.mark.parametrize("order", [0, 1])
def test_binding_corners_in_either_order(order):
    delays = {"ss_cold": 2.9, "sf_cold": 2.9 * 0.969, "tt_hot": 1.2, "sf_hot": 1.3}
    glitches = {"ss_cold": 40.0, "sf_cold": 64.9, "tt_hot": 50.0, "sf_hot": 64.9 * 0.971}
    names = list(delays) if order == 0 else list(reversed(delays))
    found = decoder.binding_corners({n: spread(delays, glitches)[n] for n in names})
    # sf_cold is 3.1 % under the worst delay, sf_hot 2.9 % under the worst glitch
    assert set(found) == {"ss_cold", "sf_cold", "sf_hot"}
    assert list(found) == [n for n in names if n in found]


def test_binding_corners_take_a_corner_with_a_wrong_line():
    delays = {"ss_cold": 2.9, "tt_hot": 1.2}
    found = decoder.binding_corners(spread(delays, {"ss_cold": 60.0, "tt_hot": 10.0}, {"tt_hot": 1}))
    assert found == ("ss_cold", "tt_hot")
    with pytest.raises(decoder.DecoderError):
        decoder.binding_corners({})


def test_first_population_puts_every_seed_first():
    sizes = load_decoder_sizes(DESIGN)
    variables = decoder.variables_for(sizes, 3.0)
    start = decoder.key_of(variables, sizes)
    other = tuple(v.low for v in variables)
    rows = decoder.first_population([start, other, start], variables, decoder.Settings(population=6))
    assert tuple(rows[0]) == start and tuple(rows[1]) == other
    assert len({tuple(r) for r in rows}) == 6
    with pytest.raises(decoder.DecoderError, match="seed"):
        decoder.first_population([], variables, decoder.Settings(population=6))


def test_sizes_file_of_a_nand2_product_reads_back(tmp_path):
    sizes = load_decoder_sizes(DESIGN)
    gates = {**sizes.gates, "msb": Gate("nand2", 0.98, 0.83, 2, 2), "msb_inverter": Gate("inv", 0.98, 1.66, 2, 2)}
    nand = DecoderSizes(sizes.length, sizes.finger_n, sizes.finger_p, gates, sizes.drivers, "nand2", 0.9123)
    path = tmp_path / "dec.toml"
    path.write_text(decoder.design_text(nand, "merbit size-decoder --test", "abc1234"))
    back = load_decoder_sizes(path)
    assert back == nand
    assert "merbit size-decoder --test at commit abc1234" in path.read_text()


@pytest.mark.parametrize("header, message", [
    ('product = "nor3"', "none of"),
    ("ratio = 0", "no ratio"),
    ('ratio = "0.9"', "no ratio"),
    ('product = "nand2"', "no msb_inverter"),
])
def test_sizes_file_with_a_wrong_product_or_ratio_fails(tmp_path, header, message):
    sizes = load_decoder_sizes(DESIGN)
    gates = {name: gate for name, gate in sizes.gates.items() if name != "msb_inverter"}
    gates["msb"] = Gate("nor2", 0.3, 1.66, 2, 2)
    nor = DecoderSizes(sizes.length, sizes.finger_n, sizes.finger_p, gates, sizes.drivers, "nor2")
    text = decoder.design_text(nor, "test", "none")
    lines = [line for line in text.splitlines() if not line.startswith(("product =", "ratio ="))]
    path = tmp_path / "dec4to16.toml"
    path.write_text("\n".join([lines[0], header] + lines[1:]) + "\n")
    with pytest.raises(DesignError, match=message):
        load_decoder_sizes(path)


@pytest.mark.parametrize("glitch, met", [(72.7, True), (72.8, False)])
def test_search_glitch_guard_just_either_side(glitch, met):
    target, settings = decoder.target_of(SPEC), decoder.Settings()
    found = decoder.judge(candidate(0, 10.0, {"sf_hot": figures(1.0, glitch=glitch)}), target, settings, 0.8)
    assert found.feasible is met


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_worst_corner_in_either_order(order):
    values = {"ss_cold": figures(2.1, glitch=30.0), "ff_hot": figures(0.7, glitch=70.0)}
    corners = {name: values[name] for name in order}
    assert decoder.worst_corner(corners, "delay_ns") == ("ss_cold", 2.1)
    assert decoder.worst_corner(corners, "function_glitch_mv") == ("ff_hot", 70.0)


@pytest.mark.parametrize("first", [0, 1])
def test_pick_takes_the_least_area_in_either_order(first):
    target, settings = decoder.target_of(SPEC), decoder.Settings()
    small = candidate(0, 50.0, {"ss_cold": figures(2.0)})
    large = candidate(1, 60.0, {"ss_cold": figures(1.8)})
    pool = [small, large] if first == 0 else [large, small]
    for c in pool:
        decoder.judge(c, target, settings, 0.8)
    assert decoder.pick(pool, target, settings) == (small, "binding")


def test_pick_takes_the_stretch_delay_within_the_area_factor():
    target, settings = decoder.target_of(SPEC), decoder.Settings(stretch_area=1.5)
    small = candidate(0, 50.0, {"ss_cold": figures(2.0)})
    fast = candidate(1, 74.0, {"ss_cold": figures(1.2)})
    costly = candidate(2, 76.0, {"ss_cold": figures(1.1)})
    for c in (small, fast, costly):
        decoder.judge(c, target, settings, 0.8)
    assert decoder.pick([small, costly, fast], target, settings) == (fast, "stretch")
    assert decoder.pick([small, costly], target, settings) == (small, "binding")


def test_pick_refuses_when_nothing_is_feasible():
    target, settings = decoder.target_of(SPEC), decoder.Settings()
    c = decoder.judge(candidate(0, 50.0, {"ss_cold": figures(2.0, wrong=1)}), target, settings, 0.8)
    with pytest.raises(decoder.DecoderError, match="no candidate"):
        decoder.pick([c], target, settings)


def test_variables_cover_the_start_and_give_it_back():
    committed = load_decoder_sizes(DESIGN)
    variables = decoder.variables_for(committed, 3.0)
    # folded as the search folds them, which a file set by hand need not be
    sizes = decoder.sizes_of(committed, variables, decoder.key_of(variables, committed))
    key = decoder.key_of(variables, sizes)
    for variable, steps in zip(variables, key):
        assert variable.low <= steps <= variable.high
    again = decoder.sizes_of(sizes, variables, key)
    for (name, gate), (_, back) in zip(sizes.all_gates(), again.all_gates()):
        assert (back.n, back.fingers_n) == (gate.n, gate.fingers_n), name
        assert back.p == pytest.approx(gate.p, abs=0.006), name


def test_area_counts_every_device():
    sizes = load_decoder_sizes(DESIGN)
    one = decoder.DecoderSizes(0.13, 0.615, 1.035, {k: Gate(g.kind, 0.3, 0.5, 1, 1) for k, g in sizes.gates.items()},
                               {k: tuple(Gate("inv", 0.3, 0.5, 1, 1) for _ in v) for k, v in sizes.drivers.items()})
    drivers = len(sizes.drivers["write_driver"]) + len(sizes.drivers["read_driver"])
    # each of the four NOR2 products is four slices, 48 devices more than one gate each
    count = 152 + 48 + 16 * (8 + 2 * drivers)
    assert decoder.area_um2(one) == pytest.approx(count / 2 * 0.8 * 0.13)


def test_hand_fo4_by_c_dv_over_i():
    drive = effort.Drive("ss_cold", 0.8, {"n_on": 50e-6, "n_high": 40e-6, "n_low": 1e-8, "p_on": 30e-6,
                                          "p_high": 24e-6, "p_low": 1e-8}, 0.3, 0.5, 1.5e-15)
    load = 5 * 1.5e-15
    fall = load * 0.4 / (45e-6 * 0.3)
    rise = load * 0.4 / (27e-6 * 0.5)
    assert drive.hand_fo4_ns() == pytest.approx(0.5 * (fall + rise) * 1e9)
    assert drive.beta == pytest.approx(50 / 30)


@pytest.mark.parametrize("delay, word", [(2.999, "met"), (3.001, "MISSED")])
def test_check_table_gives_the_verdict_either_side_of_the_limit(delay, word):
    text = decoder.check_table({"tt_hot": figures(1.0), "ss_cold": figures(delay)}, decoder.target_of(SPEC))
    assert f"decoder_delay: {delay:.4f} ns at ss_cold, at most 3: {word}" in text
    assert "decoder_wrong_lines: 0 at tt_hot, at most 0: met" in text


def test_judging_no_corners_fails():
    with pytest.raises(decoder.DecoderError, match="no corners"):
        decoder.holds({}, decoder.target_of(SPEC))


def test_load_table_without_coupling_fails(tmp_path):
    text = decoder.LOAD_FILE.read_text()
    path = tmp_path / "load.toml"
    path.write_text("coupling = []\n" + text[:text.index("[[coupling]]")])
    with pytest.raises(decoder.DecoderError, match="no coupling"):
        decoder.load_table(path)


def damaged_load_table(tmp_path, old, new):
    text = decoder.LOAD_FILE.read_text()
    assert old in text
    path = tmp_path / "load.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("WWL3 = 13.4622", "WWL3 = 0.0", "no positive wiring capacitance on wwl3"),
    ("RWL9 = 12.4376", "RWL9 = -0.5", "no positive wiring capacitance on rwl9"),
    ("RWL9 = 12.4376", "RWL9 = nan", "no positive wiring capacitance on rwl9"),
    ("ff = 18.2292", "ff = -18.2292", "coupling of -18.2292 fF between wwl0 and rwl0"),
    ("ff = 18.2292", "ff = 0.0", "coupling of 0 fF between wwl0 and rwl0"),
    ('b = "RWL0"', 'b = "WWL0"', "not between two word lines"),
    ('b = "RWL0"', 'b = "VDD"', "not between two word lines"),
])
def test_load_table_refuses_empty_or_negative_wiring(tmp_path, old, new, message):
    with pytest.raises(decoder.DecoderError, match=message):
        decoder.load_table(damaged_load_table(tmp_path, old, new))


def test_load_table_with_every_line_empty_and_negative_coupling_fails(tmp_path):
    text = decoder.LOAD_FILE.read_text()
    head, tail = text.split("[[coupling]]", 1)
    head = "\n".join(line.split("=")[0] + "= 0.0" if "=" in line else line for line in head.splitlines())
    path = tmp_path / "load.toml"
    path.write_text(head + "\n[[coupling]]" + tail.replace("ff = 18.2292", "ff = -18.0"))
    with pytest.raises(decoder.DecoderError, match="no positive wiring"):
        decoder.load_table(path)


def test_committed_load_table_is_accepted_with_its_light_lines():
    ground, coupling = decoder.load_table()
    least = min(ground.values())
    assert 12.0 < least < 12.5
    assert min(farads for _, _, farads in coupling) == pytest.approx(0.0102, abs=1e-4)


@pytest.mark.parametrize("delay, met", [(3.0 / 0.9 - 1e-4, True), (3.0 / 0.9 + 1e-4, False)])
def test_a_scaled_corner_is_held_to_the_row_over_the_ratio(delay, met):
    target, settings = decoder.target_of(SPEC), decoder.Settings(target_ns=2.75, ratio=0.9)
    corners = {"ss_cold": figures(2.75 / 0.9 - 0.01), "ss_cold@1.15": figures(delay)}
    assert decoder.judge(candidate(0, 10.0, corners), target, settings, 0.8).feasible is met


@pytest.mark.parametrize("order", [0, 1])
def test_least_violation_in_either_order(order):
    target, settings = decoder.target_of(SPEC), decoder.Settings(target_ns=2.75, ratio=1.0)
    near = decoder.judge(candidate(0, 60.0, {"ss_cold": figures(2.80)}), target, settings, 0.8)
    far = decoder.judge(candidate(1, 40.0, {"ss_cold": figures(3.20)}), target, settings, 0.8)
    pool = [near, far] if order == 0 else [far, near]
    assert decoder.least_violation(pool) is near
    with pytest.raises(decoder.DecoderError, match="judged"):
        decoder.least_violation([candidate(2, 1.0, {})])


@pytest.mark.parametrize("order", [0, 1])
def test_least_violation_keeps_a_slow_candidate_over_one_with_a_wrong_line(order):
    target, settings = decoder.target_of(SPEC), decoder.Settings(target_ns=2.75, ratio=1.0)
    slow = decoder.judge(candidate(0, 40.0, {"ss_cold": figures(2.75 * 2.1)}), target, settings, 0.8)
    wrong = decoder.judge(candidate(1, 60.0, {"ss_cold": figures(2.75, low=700.0, wrong=1)}), target, settings, 0.8)
    pool = [slow, wrong] if order == 0 else [wrong, slow]
    assert decoder.least_violation(pool) is slow


# a round of size-decoder with its drawing, extraction and runs replaced

EDGE = effort.Edge(a=0.03, b=0.9, c=0.05, d=0.04, e=0.4, f=0.02)
EDGE_KEYS = ("inv", "nand2", "nand3", "nor2", "nand2_far", "nand3_far", "nor2_far", "nand3_mid")


def one_round(monkeypatch, tmp_path, settings=None, pick_ns=2.0, extracted=None, pin_scale=1.0):
    """The round's result and the corners of each search it ran. The start binds at ss_cold only, and
    a pick takes pick_ns there and at its scaled key."""
    parameters = effort.Parameters("ss_cold", 0.8, 1.67, 0.3, 0.5, 0.025, 0.3, {}, {}, {},
                                   dict.fromkeys(EDGE_KEYS, EDGE))
    pins = {pin: pin_scale * bound for pin, bound in decoder.pin_bounds(parameters, 1.805).items()}
    sizing = decoder_sizing.Sizing(None, 0.1, parameters, effort.Limits(0.49, 0.83, 2.48),
                                   decoder.Loads(60.0, 42.0, 1.805, 40.0, 20.0), pins)
    asked = []

    def check(spec, runner, bench, sizes, corners=None, group="pick"):
        slow = pick_ns if group.startswith("pick") else 2.5
        return {key: figures(slow, glitch=40.0) if key.partition("@")[0] == "ss_cold" else figures(1.5, glitch=20.0)
                for key in corners or spec.corners}

    def search(spec, settings, runner, bench, start, progress=None, seeds=(), per_um_ff=None):
        asked.append(settings.corners)
        found = decoder.Candidate(0, (0,), start, 10.0, {"ss_cold": figures(2.0)}, "", (-1.0,) * 5, (10.0, 80.0))
        return decoder.Outcome(settings, decoder.target_of(spec), [found], 1, 0.0, [], [])

    monkeypatch.setattr(decoder_sizing, "PRODUCTS", ("nor2",))
    monkeypatch.setattr(decoder_sizing, "DRIVER_CHOICES", (1,))
    monkeypatch.setattr(decoder_sizing, "TIGHTER", ())
    monkeypatch.setattr(decoder_sizing, "Runner", lambda **kwargs: None)
    monkeypatch.setattr(decoder_sizing, "draw_and_extract", lambda *args: (decoder.load_wiring(), "", 56.64, 48.36))
    monkeypatch.setattr(decoder_sizing, "simulate",
                        lambda spec, runner, bench, named: {name: figures(2.5) for name, _ in named})
    monkeypatch.setattr(decoder_sizing, "ratio_runs", lambda *args: (figures(2.5), extracted or figures(2.5)))
    monkeypatch.setattr(decoder, "check_pick", check)
    monkeypatch.setattr(decoder, "search", search)
    result = decoder_sizing.size_round(SPEC, settings or decoder.Settings(), sizing, 1, load_decoder_sizes(DESIGN),
                                       tmp_path, 1, "design/sram8t.toml", lambda text: None)
    return result, asked


def test_round_searches_at_the_corners_that_bind_on_the_start(monkeypatch, tmp_path):
    result, asked = one_round(monkeypatch, tmp_path)
    assert asked == [("ss_cold",)]
    assert not result.failed and result.target_ns == 2.75


def test_round_searches_at_the_corners_asked_for(monkeypatch, tmp_path):
    _, asked = one_round(monkeypatch, tmp_path, decoder.Settings(corners=("ff_hot",)))
    assert asked[0] == ("ff_hot",)


def test_a_failed_check_runs_one_more_pass(monkeypatch, tmp_path):
    result, asked = one_round(monkeypatch, tmp_path, pick_ns=5.0)
    assert result.failed
    assert len(asked) == 2


def test_round_refuses_a_least_delay_that_did_not_converge(monkeypatch, tmp_path):
    # pin bounds a hundredth of the stated ones, which no sizes meet
    with pytest.raises(decoder.DecoderError):
        one_round(monkeypatch, tmp_path, pin_scale=0.01)


def test_round_refuses_a_ratio_from_an_extraction_with_wrong_lines(monkeypatch, tmp_path):
    with pytest.raises(decoder.DecoderError):
        one_round(monkeypatch, tmp_path, extracted=figures(2.5, wrong=2))


def test_round_does_not_read_an_extraction_left_from_before(monkeypatch, tmp_path):
    stale = tmp_path / decoder_sizing.EXTRACTED
    stale.parent.mkdir(parents=True)
    stale.write_text(".subckt sram8t_dec4to16 A0 VSS\nC0 A0 VSS 1f\n.ends\n")
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    # every command succeeds, and none writes a file
    monkeypatch.setattr(decoder_sizing, "_run", lambda command, what: "sram8t_dec4to16 56.64 x 48.36\n")
    with pytest.raises(decoder.DecoderError):
        decoder_sizing.draw_and_extract(load_decoder_sizes(DESIGN), tmp_path / "round1", "design/sram8t.toml")


def test_size_decoder_fails_when_its_pick_failed_a_check(monkeypatch, tmp_path):
    chosen = SimpleNamespace(sizes=load_decoder_sizes(DESIGN), index=3, area=60.0)
    result = SimpleNamespace(last=SimpleNamespace(number=2, chosen=chosen, failed=("ss_cold@1.15",)), seconds=60.0)
    monkeypatch.setattr(cli, "Runner", lambda **kwargs: SimpleNamespace(jobs=1))
    monkeypatch.setattr(decoder_sizing, "run", lambda *args, **kwargs: result)
    monkeypatch.setattr(decoder_sizing, "markdown", lambda *args: "")
    status = cli.main(["size-decoder", "--sim", str(tmp_path / "sim"), "--out", str(tmp_path / "dec4to16.toml"),
                       "--report", str(tmp_path / "report.md")])
    assert status != 0


def test_each_seed_also_runs_as_it_is(monkeypatch):
    sizes = load_decoder_sizes(DESIGN)
    # a seed whose write driver has twice the start's PMOS over NMOS, which the search's grid cannot hold
    stage = sizes.drivers["write_driver"][0]
    seed = dataclasses.replace(sizes, drivers={**sizes.drivers, "write_driver": (
        Gate("inv", stage.n, 2 * stage.p if 2 * stage.p <= 16 * sizes.finger_p else stage.p / 2,
             stage.fingers_n, stage.fingers_p),)})
    runner = SimpleNamespace(run_all=lambda jobs, keep_going=False: [SimpleNamespace(job=job) for job in jobs])
    monkeypatch.setattr(decoder, "figures_of", lambda result, schedule: figures(2.0))
    bench = decoder.Bench(wordlines.SHORT, effort.Limits(
        sizes.finger_n, sizes.finger_p, 0), {}, {}, [], None)
    monkeypatch.setattr(decoder.Bench, "text", lambda self, *args, **kwargs: "* deck\n")
    settings = decoder.Settings(population=2, generations=1, corners=("ss_cold",), ratio=1.0)
    outcome = decoder.search(SPEC, settings, runner, bench, sizes, seeds=[seed])
    exact = [c for c in outcome.candidates if c.key == ("seed", 0)]
    assert len(exact) == 1 and exact[0].sizes is seed
    assert exact[0].corners["ss_cold"].delay_ns == 2.0
