"""Trip search: a linear estimate from the preamp output, then a staircase of decisions."""

import numpy as np

from .trip import TripError, linear_estimate, staircase_trip


def find_trip(run, centre, spread, step, count=12, tries=4, seed=True):
    """Trip level of a comparator that `run(levels)` simulates.

    `run` takes a rising list of input levels, one decision cycle each, and returns
    (decisions, preamp outputs) for them. The first run, at centre -/+ spread, gives a
    linear estimate; staircases of `count` levels `step` apart then close in on the
    trip, moving by one window less its shared edge when they miss it, at most `tries`
    times. Without `seed`, the staircases start at `centre` itself.
    """
    if spread <= 0 or step <= 0 or count < 2 or tries < 1:
        raise ValueError("spread, step, count and tries must be positive")

    # Seed from the preamp output at two levels
    estimate, slope = centre, None
    if seed:
        levels = [centre - spread, centre + spread]
        decisions, outputs = run(levels)
        estimate, slope = linear_estimate(levels, outputs)

    # Close in with staircases around the estimate; windows that move share their edge level
    window = estimate + step * (np.arange(count) - (count - 1) / 2)
    previous = 0
    for attempt in range(tries):
        decisions, outputs = run(list(window))
        try:
            trip, monotonic = staircase_trip(window, decisions)
            return {"trip": trip, "estimate": estimate, "slope": slope,
                    "monotonic": monotonic, "staircases": attempt + 1}
        except TripError as error:
            if str(error).startswith("below"):
                direction = 1
            elif str(error).startswith("above"):
                direction = -1
            else:
                raise

        # A window that reverses the last one's verdict puts the trip at their shared edge,
        # which the history of the levels before it can leave undecided
        if previous == -direction:
            edge = window[-1] if direction > 0 else window[0]
            return {"trip": float(edge), "estimate": estimate, "slope": slope,
                    "monotonic": False, "staircases": attempt + 1}
        previous = direction
        window = window + direction * (count - 1) * step
    raise TripError(f"no trip within {tries} staircases of {count} levels around {estimate:.6f}")
