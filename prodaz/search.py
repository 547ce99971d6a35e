"""Trip search: a linear estimate from the preamp output, then a staircase of decisions."""

import numpy as np

from .trip import TripError, linear_estimate, staircase_trip


def find_trip(run, centre, spread, step, count=12, tries=4):
    """Trip level of a comparator that `run(levels)` simulates.

    `run` takes a rising list of input levels, one decision cycle each, and returns
    (decisions, preamp outputs) for them. The first run, at centre -/+ spread, gives a
    linear estimate; staircases of `count` levels `step` apart then close in on the
    trip, moving by one window when they miss it, at most `tries` times.
    """
    if spread <= 0 or step <= 0 or count < 2 or tries < 1:
        raise ValueError("spread, step, count and tries must be positive")

    # Seed from the preamp output at two levels
    levels = [centre - spread, centre + spread]
    decisions, outputs = run(levels)
    estimate, slope = linear_estimate(levels, outputs)

    # Close in with staircases around the estimate
    window = estimate + step * (np.arange(count) - (count - 1) / 2)
    for attempt in range(tries):
        decisions, outputs = run(list(window))
        try:
            trip, monotonic = staircase_trip(window, decisions)
            return {"trip": trip, "estimate": estimate, "slope": slope,
                    "monotonic": monotonic, "staircases": attempt + 1}
        except TripError as error:
            if str(error).startswith("below"):
                window = window + count * step
            elif str(error).startswith("above"):
                window = window - count * step
            else:
                raise
    raise TripError(f"no trip within {tries} staircases of {count} levels around {estimate:.6f}")
