# Trip search against comparators with known trips
import numpy as np
import pytest

from prodaz.search import find_trip
from prodaz.trip import TripError


def comparator(trip, preamp_trip=None, gain=8.0, calls=None):
    """Decisions 1 below the trip; the preamp output crosses zero at its own trip."""
    preamp_trip = trip if preamp_trip is None else preamp_trip

    def run(levels):
        if calls is not None:
            calls.append(list(levels))
        levels = np.asarray(levels)
        return (levels < trip).astype(int), gain * (levels - preamp_trip)
    return run


def test_trip_found_to_half_a_step():
    result = find_trip(comparator(0.80037), centre=0.8, spread=4e-3, step=0.2e-3)
    assert result["trip"] == pytest.approx(0.80037, abs=0.1e-3)
    assert result["estimate"] == pytest.approx(0.80037, abs=1e-9)
    assert result["slope"] == pytest.approx(8.0)
    assert result["monotonic"] and result["staircases"] == 1


@pytest.mark.parametrize("latch", [+3e-3, -3e-3])
def test_latch_offset_moves_the_window_both_ways(latch):
    calls = []
    result = find_trip(comparator(0.8 + latch, preamp_trip=0.8, calls=calls), centre=0.8, spread=4e-3, step=0.2e-3)
    assert result["trip"] == pytest.approx(0.8 + latch, abs=0.1e-3)
    assert result["staircases"] == 2
    assert np.sign(calls[-1][0] - 0.8) == np.sign(latch)


def test_inverted_gain_still_seeds():
    result = find_trip(comparator(0.5, gain=-5.0), centre=0.5, spread=2e-3, step=0.1e-3)
    assert result["trip"] == pytest.approx(0.5, abs=0.05e-3)


def test_unreachable_trip_fails():
    with pytest.raises(TripError, match="no trip"):
        find_trip(comparator(0.9, preamp_trip=0.8), centre=0.8, spread=4e-3, step=0.2e-3, tries=2)


def test_dead_preamp_fails():
    def run(levels):
        return np.zeros(len(levels), dtype=int), np.zeros(len(levels))
    with pytest.raises(TripError):
        find_trip(run, centre=0.8, spread=4e-3, step=0.2e-3)


@pytest.mark.parametrize("spread, step, count, tries", [(0, 1, 4, 1), (1, 0, 4, 1), (1, 1, 1, 1), (1, 1, 4, 0)])
def test_bad_settings_fail(spread, step, count, tries):
    with pytest.raises(ValueError):
        find_trip(comparator(0.8), centre=0.8, spread=spread, step=step, count=count, tries=tries)


def test_windows_that_bracket_the_trip_between_them():
    # The comparator's trip depends on where its window lies, as a settling history makes it
    def run(levels):
        levels = np.asarray(levels)
        trip = 0.80015 if levels.min() < 0.8 - 1e-9 else 0.79985
        return (levels < trip).astype(int), 8.0 * (levels - 0.8011)
    result = find_trip(run, centre=0.8011, spread=4e-3, step=0.2e-3)
    assert result["trip"] == pytest.approx(0.8, abs=0.2e-3)
    assert result["staircases"] == 2 and not result["monotonic"]


def test_unseeded_search_starts_at_the_centre():
    calls = []
    result = find_trip(comparator(0.60042, calls=calls), centre=0.6, spread=4e-3, step=0.1e-3, seed=False)
    assert result["trip"] == pytest.approx(0.60042, abs=0.05e-3)
    assert result["slope"] is None and result["staircases"] == 1
    assert len(calls) == 1 and min(calls[0]) < 0.6 < max(calls[0])
