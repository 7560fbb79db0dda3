"""The wire-aware logical-effort model of the decoder: its stage arithmetic, the fits it rests on and the
two solutions, without a simulator."""

import dataclasses
import math

import numpy as np
import pytest

from merbit import decoder, effort, wire_effort
from merbit.design import DecoderSizes, Gate, load_decoder_sizes

from conftest import ROOT

DESIGN = ROOT / "design" / "dec4to16.toml"
LIMITS = effort.Limits(0.49, 0.83, 2.48)
# one set of coefficients for every gate keeps the hand arithmetic short
EDGE = effort.Edge(a=0.03, b=0.9, c=0.05, d=0.04, e=0.4, f=0.02)
WIRING = [("a3_b", "VSS", 20.0), ("a2_b", "VSS", 24.0), ("a1_b", "VSS", 30.0), ("a0_b", "VSS", 40.0),
          ("m0", "m1", 8.0), ("m1", "VSS", 20.0), ("m2", "VSS", 25.0), ("m3", "VSS", 30.0),
          ("r0_b", "VSS", 3.0), ("sel0", "VSS", 6.0), ("wwl0_g", "VSS", 4.0), ("rwl0_g", "VSS", 5.0),
          ("WWL0", "VSS", 4.0), ("RWL0", "VSS", 3.0), ("A3", "VSS", 20.0), ("A2", "VSS", 21.0),
          ("A1", "VSS", 35.0), ("A0", "VSS", 45.0), ("WE", "VSS", 70.0), ("RE", "VSS", 60.0)]


def parameters(edges=None):
    keys = ["inv", "nand2", "nand3", "nor2", "nand2_far", "nand3_far", "nor2_far", "nand3_mid"]
    return effort.Parameters("ss_cold", 0.8, 1.67, 0.3, 0.5, 0.025, 0.3, {}, {}, {},
                             edges or dict.fromkeys(keys, EDGE))


def model(product="nor2", wiring=WIRING, edges=None):
    wires, pins = wire_effort.wire_loads(wiring, product)
    return wire_effort.Model(parameters(edges), 1.8, 60.0, 42.0, wires, pins, product)


BOUNDS = wire_effort.Bounds(60.0, 160.0)


# wiring per gate

@pytest.mark.parametrize("first, second", [(20.0, 24.0), (24.0, 20.0)])
def test_wire_load_takes_the_heavier_line_in_either_order(first, second):
    wiring = [w for w in WIRING if w[0] not in ("a3_b", "a2_b")] + [("a3_b", "VSS", first), ("a2_b", "VSS", second)]
    wires, _ = wire_effort.wire_loads(wiring)
    assert wires["address_msb"] == 24.0


def test_a_coupling_counts_on_both_its_nets():
    wiring = [w for w in WIRING if w[0] not in ("m2", "m3")] + [("m2", "VSS", 10.0), ("m3", "VSS", 15.0)]
    wires, _ = wire_effort.wire_loads(wiring)
    # m1 carries 20 fF to VSS and 8 fF to m0
    assert wires["msb"] == 28.0


@pytest.mark.parametrize("nets", [("a1_b", "a0_b"), ("sel0",), ("m0", "m1", "m2", "m3")])
def test_a_table_without_a_needed_line_fails(nets):
    wiring = [w for w in WIRING if w[0] not in nets and w[1] not in nets]
    with pytest.raises(wire_effort.EffortModelError, match="no capacitor"):
        wire_effort.wire_loads(wiring)


def test_no_wiring_table_fails():
    with pytest.raises(wire_effort.EffortModelError, match="no wiring"):
        wire_effort.wire_loads([])


def test_a_nand2_product_takes_the_product_line_on_its_inverter():
    wires, _ = wire_effort.wire_loads(WIRING + [("m2_b1", "VSS", 1.5)], "nand2")
    assert wires["msb_inverter"] == 30.0
    assert wires["msb"] == 1.5


# stage arithmetic

def test_a_path_by_hand():
    m = model()
    sizes = load_decoder_sizes(DESIGN)
    c = m.widths_of(sizes)
    x = {name: c[m.index[name]] for name in m.names}
    w = {name: value / 1.8 for name, value in m.wires.items()}
    pin = m.pin_loads(c)["A1"] + 35.0
    h_pin = pin / 1.8 / 3.2
    floor = 20.0 / 1.8 / 3.2
    late = EDGE.a * (h_pin - floor)
    slew = EDGE.d * h_pin + EDGE.e * wire_effort.SOURCE_SLEW_NS + EDGE.f
    loads = [("address_lsb", w["address_lsb"] + 8 * x["row"]), ("row", w["row"] + x["select"]),
             ("select", w["select"] + x["write_gate"] + x["read_gate"]), ("write_gate", w["write_gate"] + x["write_driver0"]),
             ("write_driver0", w["write_driver0"] + 60.0 / 1.8)]
    total = late
    for name, load in loads:
        h = load / x[name]
        total += EDGE.a * h + EDGE.b * slew + EDGE.c
        slew = EDGE.d * h + EDGE.e * slew + EDGE.f
    assert m.delays_ns(c)["A1 complement to WWL"] == pytest.approx(total)


def test_every_pin_reaches_both_lines_directly_and_through_its_complement():
    paths = model().paths()
    for pin in ("A3", "A2", "A1", "A0"):
        for line in ("WWL", "RWL"):
            assert f"{pin} to {line}" in paths and f"{pin} complement to {line}" in paths
    # A2 enters the product gate's second input, A3 its first
    assert paths["A2 to WWL"][1][0] == ("msb", True) and paths["A3 to WWL"][1][0] == ("msb", False)


def test_a_nand2_product_adds_its_inverter_to_the_path():
    paths = model("nand2").paths()
    assert [name for name, _ in paths["A3 complement to RWL"][1][:4]] == ["address_msb", "msb", "msb_inverter", "row"]


def test_doubling_a_wire_slows_the_path_and_doubling_a_gate_adds_its_area():
    m = model()
    c = m.widths_of(load_decoder_sizes(DESIGN))
    heavier = model(wiring=[(a, b, 2 * ff if a == "a0_b" else ff) for a, b, ff in WIRING])
    assert heavier.delays_ns(c)["A0 complement to WWL"] > m.delays_ns(c)["A0 complement to WWL"]
    wider = c.copy()
    wider[m.index["select"]] *= 2
    assert m.area_um2(wider, 0.13) - m.area_um2(c, 0.13) == pytest.approx(16 * c[m.index["select"]] * 0.13)


def test_sizes_of_another_product_do_not_fit_the_model():
    with pytest.raises(wire_effort.EffortModelError, match="do not fit"):
        model("nand2").widths_of(load_decoder_sizes(DESIGN))


def test_sizes_with_more_driver_stages_do_not_fit_the_model():
    sizes = load_decoder_sizes(DESIGN)
    stage = sizes.drivers["read_driver"][0]
    longer = dataclasses.replace(sizes, drivers={**sizes.drivers, "read_driver": (stage, stage, stage)})
    with pytest.raises(wire_effort.EffortModelError, match="do not fit"):
        model().widths_of(longer)


def test_a1_and_a0_take_the_edges_of_their_own_nand3_inputs():
    paths = model().paths()
    assert paths["A1 to WWL"][1][0] != paths["A0 to WWL"][1][0]


def test_a_missing_edge_fails():
    edges = dict(parameters().edges)
    edges.pop("nand3_far")
    with pytest.raises(wire_effort.EffortModelError, match="nand3_far"):
        model(edges=edges).delay_ns(model().widths_of(load_decoder_sizes(DESIGN)))


# the two solutions

@pytest.mark.parametrize("product", ["nor2", "nand2"])
def test_least_delay_beats_random_sizes(product):
    m = model(product)
    best = wire_effort.least_delay(m, LIMITS, BOUNDS, 0.13)
    assert best.success
    low, high = wire_effort.width_range(m, LIMITS)
    rng = np.random.default_rng(3)
    for _ in range(40):
        c = np.exp(rng.uniform(np.log(low), np.log(high)))
        loads = m.pin_loads(c)
        if all(loads[pin] <= BOUNDS.of(pin) for pin in loads):
            assert m.delay_ns(c) >= best.delay_ns - 1e-6


def test_least_area_meets_its_bound_and_is_smaller():
    m = model()
    fast = wire_effort.least_delay(m, LIMITS, BOUNDS, 0.13)
    bound = 1.2 * fast.delay_ns
    small = wire_effort.least_area(m, LIMITS, BOUNDS, 0.13, bound)
    assert small.success
    assert small.delay_ns <= bound * (1 + 1e-6)
    assert small.area_um2 < fast.area_um2
    # a bound just past the least delay costs more area than a loose one
    tight = wire_effort.least_area(m, LIMITS, BOUNDS, 0.13, 1.02 * fast.delay_ns)
    assert tight.area_um2 > small.area_um2


def test_a_bound_under_the_least_delay_is_reported_as_missed():
    m = model()
    fast = wire_effort.least_delay(m, LIMITS, BOUNDS, 0.13)
    assert not wire_effort.least_area(m, LIMITS, BOUNDS, 0.13, 0.9 * fast.delay_ns).success


@pytest.mark.parametrize("bound", [0.0, -1.0, math.nan, math.inf])
def test_a_broken_bound_fails(bound):
    with pytest.raises(wire_effort.EffortModelError):
        wire_effort.least_area(model(), LIMITS, BOUNDS, 0.13, bound)


def test_pin_bounds_hold_in_the_solution():
    m = model()
    tight = wire_effort.Bounds(25.0, 60.0)
    found = wire_effort.least_delay(m, LIMITS, tight, 0.13)
    loads = m.pin_loads(found.widths)
    assert all(loads[pin] <= tight.of(pin) * (1 + 1e-6) for pin in loads)
    assert found.delay_ns > wire_effort.least_delay(m, LIMITS, BOUNDS, 0.13).delay_ns


def test_solution_becomes_sizes_on_the_row():
    m = model("nand2")
    found = wire_effort.least_delay(m, LIMITS, BOUNDS, 0.13)
    sizes = wire_effort.sizes_from(m, found.widths, parameters(), LIMITS, 0.13)
    assert sizes.product == "nand2" and set(dict(sizes.all_gates())) == set(m.names)
    for name, gate in sizes.all_gates():
        assert gate.n / gate.fingers_n <= LIMITS.n + 1e-9 and gate.p / gate.fingers_p <= LIMITS.p + 1e-9, name
    # rounding to the grid and to whole fingers moves the delay by little
    assert m.delay_ns(m.widths_of(sizes)) == pytest.approx(found.delay_ns, rel=0.03)


# the fits

def test_plane_fit_recovers_delay_and_transition():
    true = effort.Edge(0.03, 0.9, 0.05, 0.04, 0.4, 0.02)
    runs = [(h, s, true.delay(h, s), true.slew(h, s)) for h in (1, 2, 3, 4, 5) for s in (0.05, 0.2)]
    found = effort.edges_from({"inv": runs})["inv"]
    for name in ("a", "b", "c", "d", "e", "f"):
        assert getattr(found, name) == pytest.approx(getattr(true, name))


def test_plane_fit_fails_on_runs_at_one_input_edge():
    runs = [(h, 0.1, 0.05 + 0.03 * h, 0.02 + 0.04 * h) for h in (1, 2, 3, 4, 5)]
    with pytest.raises(effort.EffortError, match="do not separate"):
        effort.edges_from({"inv": runs})


def test_plane_fit_fails_on_a_delay_that_falls_with_load():
    runs = [(h, s, 0.5 - 0.03 * h + 0.9 * s, 0.1) for h in (1, 2, 3) for s in (0.05, 0.2)]
    with pytest.raises(effort.EffortError, match="cannot have"):
        effort.edges_from({"inv": runs})


def test_edges_need_the_inverter():
    runs = [(h, s, 0.05 + 0.03 * h + 0.9 * s, 0.1 + 0.04 * h) for h in (1, 2, 3) for s in (0.05, 0.2)]
    with pytest.raises(effort.EffortError, match="inverter"):
        effort.edges_from({"nand2": runs})


def test_fingers_change_either_way():
    sizes = load_decoder_sizes(DESIGN)
    from merbit import decoder_sizing
    wider = DecoderSizes(sizes.length, sizes.finger_n, sizes.finger_p,
                         {**sizes.gates, "select": Gate("inv", sizes.gates["select"].n + 1.47, sizes.gates["select"].p,
                                                        sizes.gates["select"].fingers_n + 3,
                                                        sizes.gates["select"].fingers_p)},
                         sizes.drivers, sizes.product)
    assert decoder_sizing.fingers_change(sizes, wider) == 3
    assert decoder_sizing.fingers_change(wider, sizes) == 3
    assert decoder_sizing.fingers_change(sizes, sizes) == 0
    other = DecoderSizes(sizes.length, sizes.finger_n, sizes.finger_p, sizes.gates, sizes.drivers, "nand2")
    assert decoder_sizing.fingers_change(sizes, other) == 99


def test_pin_loads_count_every_slice():
    sizes = load_decoder_sizes(DESIGN)
    g = sizes.gates
    loads = decoder.pin_loads(sizes, 1.0)
    assert loads["A3"] == pytest.approx(g["address_msb"].n + g["address_msb"].p + 8 * (g["msb"].n + g["msb"].p))
