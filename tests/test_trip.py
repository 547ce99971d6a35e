# Trip search
import math

import numpy as np
import pytest

from prodaz.trip import TripError, linear_estimate, staircase_trip


def test_linear_estimate_finds_zero_and_gain():
    levels = [0.800, 0.802, 0.806]
    outputs = [5.0 * (level - 0.8031) for level in levels]
    trip, slope = linear_estimate(levels, outputs)
    assert trip == pytest.approx(0.8031, abs=1e-7)
    assert slope == pytest.approx(5.0, rel=1e-6)


def test_linear_estimate_sign_of_slope():
    trip, slope = linear_estimate([1.0, 2.0], [3.0, -1.0])
    assert trip == pytest.approx(1.75)
    assert slope == pytest.approx(-4.0)


@pytest.mark.parametrize("levels, outputs", [([1.0], [0.0]), ([1.0, 1.0], [0.0, 1.0]), ([1.0, 2.0], [1.0, 1.0]), ([1.0, 2.0], [1.0])])
def test_linear_estimate_refuses_bad_input(levels, outputs):
    with pytest.raises(TripError):
        linear_estimate(levels, outputs)


def test_staircase_midpoint_of_the_crossing():
    levels = np.arange(10) * 0.25e-3
    decisions = [1, 1, 1, 1, 0, 0, 0, 0, 0, 0]
    trip, monotonic = staircase_trip(levels, decisions)
    assert trip == pytest.approx(0.875e-3)
    assert monotonic


def test_staircase_swapped_sense_is_not_a_trip():
    # Decisions that go 0 then 1 mean the polarity is swapped: the count lands elsewhere and is flagged
    trip, monotonic = staircase_trip([1.0, 2.0, 3.0, 4.0], [0, 0, 1, 1])
    assert not monotonic


def test_staircase_stray_decision_moves_one_step():
    trip, monotonic = staircase_trip([1.0, 2.0, 3.0, 4.0, 5.0], [1, 1, 0, 1, 0])
    assert trip == pytest.approx(3.5)
    assert not monotonic


@pytest.mark.parametrize("decisions, side", [([1, 1, 1], "below"), ([0, 0, 0], "above")])
def test_staircase_without_crossing_names_its_side(decisions, side):
    with pytest.raises(TripError, match=side):
        staircase_trip([1.0, 2.0, 3.0], decisions)


@pytest.mark.parametrize("levels, decisions", [([1.0, 2.0], [1, 2]), ([2.0, 1.0], [1, 0]), ([1.0], [1]), ([1.0, 2.0, 3.0], [1, 0])])
def test_staircase_refuses_garbled_input(levels, decisions):
    with pytest.raises(TripError):
        staircase_trip(levels, decisions)


def test_regeneration_tau_from_two_overdrives():
    from prodaz.trip import regeneration_tau
    assert regeneration_tau(1.9, 1.9 - 0.1 * math.log(4), 4) == pytest.approx(0.1, rel=1e-9)
    with pytest.raises(TripError):
        regeneration_tau(1.7, 1.9, 4)
    with pytest.raises(TripError):
        regeneration_tau(1.9, 1.7, 1)
