"""Butterfly SNM, write margin and delay on curves whose answer is known by hand."""

import math

import numpy as np
import pytest

from merbit import margins

VDD = 1.0
STEP = 0.001


def step_inverter(trip, vdd=VDD):
    """Input sweep and output of an inverter that switches within one step at its trip point."""
    x = np.arange(0, vdd + STEP / 2, STEP)
    y = np.where(x < trip, vdd, 0.0)
    return x, y


def butterfly(trip_q, trip_qb):
    # QB follows Q through the first inverter, Q follows QB through the second
    q, qb_read = step_inverter(trip_q)
    qb, q_read = step_inverter(trip_qb)
    return margins.butterfly_snm(q, qb_read, qb, q_read)


def test_step_butterfly_lobes_by_hand():
    # Q = 0 lobe is the box Q in [0, 0.4] by QB in [0.3, 1]: its largest square is 0.4.
    # Q = 1 lobe is the box Q in [0.4, 1] by QB in [0, 0.3]: its largest square is 0.3.
    snm, zero, one = butterfly(0.4, 0.3)
    assert zero == pytest.approx(0.4, abs=0.001)
    assert one == pytest.approx(0.3, abs=0.001)
    assert snm == pytest.approx(0.3, abs=0.001)


def test_step_butterfly_lobes_swap_with_trip_points():
    snm, zero, one = butterfly(0.3, 0.4)
    assert zero == pytest.approx(0.3, abs=0.001)
    assert one == pytest.approx(0.4, abs=0.001)
    assert snm == pytest.approx(0.3, abs=0.001)


def test_symmetric_butterfly_by_hand():
    # Both trip points at VDD/2 give two squares of VDD/2.
    snm, zero, one = butterfly(0.5, 0.5)
    assert snm == pytest.approx(0.5, abs=0.001)
    assert zero == pytest.approx(one, abs=0.001)


def test_smooth_butterfly_against_fitted_squares():
    # tanh inverters with trip points off centre. A square fits the Q = 0 lobe when its lower-left
    # corner lies right of curve 2 and its upper-right corner below curve 1, so for every lower
    # edge b the square starts on curve 2 and grows until it meets curve 1.
    gain = 12.0

    def inverter(x, trip):
        return 0.5 * VDD * (1 - np.tanh(gain * (x - trip)))

    x = np.linspace(0, VDD, 2001)
    snm, zero, one = margins.butterfly_snm(x, inverter(x, 0.45), x, inverter(x, 0.55))

    sides = np.linspace(0, VDD, 20001)
    best = 0.0
    for b in np.linspace(0, VDD, 1001):
        a = inverter(b, 0.55)
        room = inverter(a + sides, 0.45) - b - sides
        fits = sides[(room >= 0) & (a + sides <= VDD) & (b + sides <= VDD)]
        if fits.size:
            best = max(best, fits.max())

    assert zero == pytest.approx(best, abs=0.001)
    # the first inverter trips lower, which leaves the Q = 1 lobe the larger one here
    assert one > zero
    assert snm == zero


def test_butterfly_refuses_curves_without_common_range():
    x = np.linspace(0, 0.2, 50)
    with pytest.raises(margins.MarginError):
        margins.butterfly_snm(x, 1 - x, x + 5, x)


def test_butterfly_refuses_ragged_or_short_curves():
    x = np.linspace(0, 1, 10)
    with pytest.raises(margins.MarginError):
        margins.butterfly_snm(x, x[:-1], x, x)
    with pytest.raises(margins.MarginError):
        margins.butterfly_snm(x[:2], x[:2], x, x)
    with pytest.raises(margins.MarginError):
        margins.butterfly_snm(x, np.full(10, np.nan), x, x)


def made_up_write(flip_at=0.15, low=-0.3, vdd=0.8, width=0.1):
    """A sweep from VDD down in 1 mV steps; the node falls linearly to 0 over `width` below flip + width/2."""
    bit_line = np.round(np.arange(vdd, low - STEP / 2, -STEP), 6)
    top = flip_at + width / 2
    node = np.clip((bit_line - (top - width)) / width, 0, 1) * vdd
    return bit_line, node


def test_write_margin_of_made_up_sweep():
    bit_line, node = made_up_write(flip_at=0.15)
    margin, flipped = margins.write_margin(bit_line, node, 0.8)
    assert flipped
    assert margin == pytest.approx(0.15, abs=0.001)


def test_write_margin_below_zero_bit_line():
    bit_line, node = made_up_write(flip_at=-0.12)
    margin, flipped = margins.write_margin(bit_line, node, 0.8)
    assert flipped
    assert margin == pytest.approx(-0.12, abs=0.001)


def test_cell_that_never_flips_is_a_negative_margin():
    bit_line = np.arange(0.8, -0.3, -STEP)
    node = np.full(bit_line.size, 0.7)
    node[-1] = 0.65
    margin, flipped = margins.write_margin(bit_line, node, 0.8)
    assert not flipped
    assert margin == pytest.approx(0.4 - 0.65)


def test_write_sweep_that_does_not_fall_is_refused():
    bit_line, node = made_up_write()
    with pytest.raises(margins.MarginError, match="does not fall"):
        margins.write_margin(bit_line[::-1], node[::-1], 0.8)


def test_write_sweep_from_wrong_state_is_refused():
    bit_line, node = made_up_write()
    with pytest.raises(margins.MarginError, match="not above VDD/2"):
        margins.write_margin(bit_line, 0.8 - node, 0.8)


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


def test_delay_between_50_percent_points():
    time = np.linspace(0, 5e-9, 5001)
    trigger = ramp(time, 1e-9, 0.1e-9, 0, 0.8)
    target = ramp(time, 2e-9, 1e-9, 0.8, 0)
    # trigger at half way is 1.05 ns, target at half way 2.5 ns
    assert margins.delay_50(time, trigger, target, 0.8) == pytest.approx(1.45e-9, abs=1e-12)


def test_delay_of_wrong_edge_is_infinite():
    time = np.linspace(0, 5e-9, 5001)
    trigger = ramp(time, 1e-9, 0.1e-9, 0, 0.8)
    target = ramp(time, 2e-9, 1e-9, 0.8, 0)
    assert math.isinf(margins.delay_50(time, trigger, target, 0.8, target_rising=True))


def test_delay_without_trigger_is_refused():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(margins.MarginError, match="trigger"):
        margins.delay_50(time, np.zeros(501), np.zeros(501), 0.8)
