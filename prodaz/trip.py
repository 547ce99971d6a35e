"""Trip points from staircases of decisions."""

import math

import numpy as np


class TripError(RuntimeError):
    pass


def linear_estimate(levels, outputs):
    """Input level where a linear fit of the preamp output crosses zero."""
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.shape != outputs.shape or levels.size < 2:
        raise TripError("a linear estimate needs two or more levels with one output each")
    if np.ptp(levels) == 0:
        raise TripError("a linear estimate needs distinct levels")

    if np.ptp(outputs) == 0:
        raise TripError("the preamp output does not move with the input")
    slope, offset = np.polyfit(levels, outputs, 1)
    if not np.isfinite(slope):
        raise TripError("the preamp output does not move with the input")
    return float(-offset / slope), float(slope)


def staircase_trip(levels, decisions):
    """Trip level of a rising staircase whose decisions are 1 below the trip, 0 above.

    Returns (trip, monotonic). A staircase that never crosses raises TripError, with
    the side that it stayed on, so that the caller can move the window.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.shape != decisions.shape or levels.size < 2:
        raise TripError("a staircase needs two or more levels with one decision each")
    if np.any(np.diff(levels) <= 0):
        raise TripError("staircase levels must rise")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise TripError("decisions must be 0 or 1")

    if np.all(decisions == 1):
        raise TripError("below: every decision was below, the trip lies above the window")
    if np.all(decisions == 0):
        raise TripError("above: every decision was above, the trip lies below the window")

    # Count the below decisions, so one stray decision moves the trip by one step only
    below = int(np.sum(decisions))
    monotonic = bool(np.all(decisions[:below] == 1) and np.all(decisions[below:] == 0))
    trip = 0.5 * (levels[below - 1] + levels[below])
    return float(trip), monotonic


def regeneration_tau(small_ns, large_ns, ratio):
    """Latch time constant from its delays at two overdrives, ratio apart, in the exponential regime."""
    if ratio <= 1:
        raise TripError("the larger overdrive must exceed the smaller")
    if small_ns <= large_ns:
        raise TripError(f"the larger overdrive was not faster ({large_ns:.4f} ns against {small_ns:.4f} ns)")
    return (small_ns - large_ns) / math.log(ratio)
