import itertools

import numpy as np
import pytest

from naklock import detector
from naklock.wave import MeasureError

CLOCKWISE = [(0, 0), (0, 1), (1, 1), (1, 0)]
UI = 800e-12


# FOUR-STATE DETECTOR

def test_clockwise_turn_gives_four_ups():
    assert detector.four_state(CLOCKWISE + [(0, 0)]) == (4, 0, 4)


def test_counter_clockwise_turn_gives_four_downs():
    assert detector.four_state(list(reversed(CLOCKWISE)) + [(1, 0)]) == (0, 4, -4)


def test_hold_and_opposite_jumps_give_nothing():
    assert detector.four_state([(0, 1)] * 5) == (0, 0, 0)
    assert detector.four_state([(0, 0), (1, 1), (0, 0), (1, 1)]) == (0, 0, 0)
    assert detector.four_state([(0, 1), (1, 0), (0, 1), (1, 0)]) == (0, 0, 0)


@pytest.mark.parametrize("present, state", list(itertools.product(CLOCKWISE, CLOCKWISE)))
def test_every_transition_follows_rotation(present, state):
    step = (CLOCKWISE.index(state) - CLOCKWISE.index(present)) % 4
    expected = {0: (0, 0), 1: (1, 0), 2: (0, 0), 3: (0, 1)}[step]
    up, down, net = detector.four_state([present, state])
    assert (up, down) == expected and net == up - down


def test_opposite_jumps_count_only_double_changes():
    assert detector.opposite_jumps([(0, 0), (1, 1), (0, 0), (1, 1)]) == 3
    assert detector.opposite_jumps([(0, 1), (1, 0), (1, 1), (0, 0), (0, 0)]) == 2
    assert detector.opposite_jumps(CLOCKWISE * 3) == 0
    assert detector.opposite_jumps([(1, 0)] * 4) == 0


def test_table_disagrees_with_sum_of_products():
    # equation (4) of the paper flags 01 -> 01 as Freq_Up, where the table gives nothing
    assert detector.four_state([(0, 1), (0, 1)]) == (0, 0, 0)


def test_mixed_sequence():
    states = [(0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (1, 0), (1, 0), (0, 1)]
    assert detector.four_state(states) == (2, 3, -1)


@pytest.mark.parametrize("states, message", [
    ([], "need at least two"),
    ([(0, 1)], "need at least two"),
    ([(0, 1), (0, 2)], "state 1"),
    ([(0, 1), 1], "state 1"),
    ([(0, 1, 1), (0, 0)], "state 0"),
])
def test_bad_states_fail(states, message):
    with pytest.raises(MeasureError, match=message):
        detector.four_state(states)
    with pytest.raises(MeasureError, match=message):
        detector.two_state(states)
    with pytest.raises(MeasureError, match=message):
        detector.opposite_jumps(states)


# CONVENTIONAL DETECTOR

def test_two_state_one_pulse_a_turn():
    assert detector.two_state(CLOCKWISE * 2 + [(0, 0)]) == (2, 0, 2)
    assert detector.two_state(list(reversed(CLOCKWISE)) * 2 + [(1, 0)]) == (0, 2, -2)
    assert detector.two_state([(0, 0), (0, 1), (0, 0), (0, 1)]) == (2, 1, 1)


# BANG-BANG DETECTOR

def test_alexander_early_and_late():
    assert detector.alexander([0, 1, 1, 0, 1], [0, 1, 1, 1]) == (2, 1)
    assert detector.alexander([0, 1, 1, 0, 1], [1, 0, 0, 0]) == (1, 2)
    assert detector.alexander([1, 1, 1, 1], [0, 0, 0, 0]) == (0, 0)
    assert detector.alexander([0, 1, 0], [1, 1, 0]) == (1, 1)


@pytest.mark.parametrize("data, edges", [
    ([0, 1, 0], [1]),
    ([0, 1, 0], [1, 0, 1, 0]),
    ([0], []),
    ([0, 2, 0], [1, 0]),
    ([0, 1, 0], [1, -1]),
])
def test_alexander_bad_input(data, edges):
    with pytest.raises(MeasureError):
        detector.alexander(data, edges)


# LANE STATE

def test_lane_state_quadrants():
    # an edge at 0.125, 0.375, 0.625 and 0.875 UI after ph0 rises
    period = 2 * UI
    edge_times = np.array([0.125, 0.375, 0.625, 0.875]) * UI
    states = detector.lane_states(*detector.phase_samples(edge_times, period))
    assert states == [(1, 0), (1, 1), (0, 1), (0, 0)]

    # the same edges one UI later see the complementary phases and the same states
    later = detector.lane_states(*detector.phase_samples(edge_times + UI, period))
    assert later == states


def test_retime_holds_latest_edge():
    states = [(0, 0), (0, 1), (1, 1)]
    held = detector.retime([1.0, 2.0, 3.0], states, [0.5, 1.5, 1.7, 2.5, 3.5])
    assert held == [(0, 0), (0, 0), (0, 1), (1, 1)]
    with pytest.raises(MeasureError):
        detector.retime([1.0, 2.0], states, [1.5])
    with pytest.raises(MeasureError):
        detector.retime([1.0, 1.0, 3.0], states, [1.5])


def lane_counts(offset, data):
    """Four-state and two-state counts for a DCO at (1 + offset) times half the bit rate."""
    edge_times = (np.flatnonzero(np.diff(data)) + 1) * UI + 0.37 * UI
    period = 2 * UI / (1 + offset)
    quadrature = detector.phase_samples(edge_times, period, t_ph0=0.11 * UI)
    states = detector.lane_states(*quadrature)

    # retimed on both edges of ck_I
    sample_times = 0.11 * UI + np.arange(int(len(data) * UI / (period / 2))) * period / 2
    held = detector.retime(edge_times, states, sample_times)
    return detector.four_state(held), detector.two_state(held)


CLOCK_PATTERN = np.arange(4000) % 2
RANDOM_DATA = np.random.default_rng(5).integers(0, 2, 4000)


@pytest.mark.parametrize("offset", [-0.05, 0.05])
def test_lane_rotation_on_clock_pattern(offset):
    # four pulses for every UI of slip, and the slip is 5 % of the bits
    (up, down, net), (_, _, net_two) = lane_counts(offset, CLOCK_PATTERN)
    expected = -4 * offset * 4000
    assert net == pytest.approx(expected, rel=0.02)
    assert net_two == pytest.approx(expected / 4, rel=0.05)
    if offset < 0:
        assert up > 0 and down == 0
    else:
        assert down > 0 and up == 0


@pytest.mark.parametrize("offset", [-0.05, 0.05])
def test_lane_rotation_on_random_data(offset):
    # runs of five or more equal bits let the phasor skip a quadrant, which costs pulses
    (up, down, net), (_, _, net_two) = lane_counts(offset, RANDOM_DATA)
    expected = -4 * offset * 4000
    assert 0.85 < net / expected <= 1.0
    assert 0.85 < net_two / (expected / 4) <= 1.0
    assert (up > down) == (offset < 0)


def test_lane_locked_gives_nothing():
    (up, down, net), _ = lane_counts(0.0, RANDOM_DATA)
    assert (up, down, net) == (0, 0, 0)
