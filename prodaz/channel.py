"""Decisions and flags of the whole channel, read from its waveforms."""

from dataclasses import dataclass

import numpy as np

from . import DIVIDER_RATIO, threshold
from .waves import WaveError, crossings, logic_at

# DEC is captured at 8.75 ns of a cycle; read it and FLAG just before the next cycle
SETTLED_NS = 9.6
MARGIN_V = 0.010


@dataclass
class Cycle:
    index: int
    start: float
    code: int
    rail_low: float
    rail_high: float
    dec: int
    flag: int
    changed: bool
    raised: bool = False

    @property
    def stable(self):
        return self.rail_high - self.rail_low < 1e-3

    @property
    def below(self):
        """1 below, 0 above, None too close to the threshold or moving across it."""
        limit = threshold(self.code)
        if self.rail_high < limit - MARGIN_V:
            return 1
        if self.rail_low > limit + MARGIN_V:
            return 0
        return None


def applied_code(waves, at, supply):
    bits = [logic_at(waves["time"], waves[f"sel{n}"], at, supply) for n in range(16)]
    if sum(bits) != 1:
        raise WaveError(f"SEL is not one-hot at {at * 1e9:.2f} ns: {bits}")
    return bits.index(1)


def rail(waves):
    """The rail that the channel sees: VMON, or PAD scaled back where TEST is applied."""
    supply = float(np.max(waves["vdd"]))
    testing = waves["testsel"] > supply / 2
    return np.where(testing, waves["pad"] / DIVIDER_RATIO, waves["vmon"])


def cycles(waves):
    """Cut the record into decision cycles at the rising edges of AZA."""
    for name in ["time", "vdd", "aza", "dec", "flag", "vmon", "pad", "testsel"] + [f"sel{n}" for n in range(16)]:
        if name not in waves:
            raise WaveError(f"the record has no {name}")

    time = waves["time"]
    supply = float(np.max(waves["vdd"]))
    starts = crossings(time, waves["aza"], supply / 2, 1)

    # AZA stays high through reset and the warm-up cycle, so skip to the first whole cycle
    while len(starts) > 1 and not 9.0e-9 < starts[1] - starts[0] < 11.0e-9:
        starts = starts[1:]
    if len(starts) < 3:
        raise WaveError(f"only {len(starts)} cycles in the record")
    seen = rail(waves)

    result = []
    previous = None
    for index, (start, end) in enumerate(zip(starts[:-1], starts[1:])):
        if not 9.0e-9 < end - start < 11.0e-9:
            raise WaveError(f"cycle {index} lasts {(end - start) * 1e9:.2f} ns")

        # Read the applied mode and the rail up to the capture; a new code may follow it
        code = applied_code(waves, start + 0.5e-9, supply)
        if applied_code(waves, start + 8.6e-9, supply) != code:
            raise WaveError(f"SEL moved before the capture in cycle {index}")
        test = logic_at(time, waves["testsel"], start + 0.5e-9, supply)
        inside = (time >= start) & (time <= start + 8.75e-9)
        mode = (code, test)

        result.append(Cycle(
            index=index,
            start=float(start),
            code=code,
            rail_low=float(np.min(seen[inside])),
            rail_high=float(np.max(seen[inside])),
            dec=logic_at(time, waves["dec"], start + SETTLED_NS * 1e-9, supply),
            flag=logic_at(time, waves["flag"], start + SETTLED_NS * 1e-9, supply),
            changed=previous is not None and mode != previous,
            raised=previous is not None and test == previous[1] and code > previous[0],
        ))
        previous = mode
    return result


def wrong_decisions(cycle_list):
    """Counted decisions and the wrong ones among them.

    Cycles are cut at rising edges of AZA, so the warm-up cycle after reset release
    is never one of them. A cycle that starts with a new mode is blanked by the
    sequencer and is not counted here either; nor is a cycle whose rail lies within
    10 mV of the threshold or moves across it.
    """
    counted, wrong = 0, []
    for cycle in cycle_list:
        expected = cycle.below
        if cycle.changed or expected is None:
            continue
        counted += 1
        if cycle.dec != expected:
            wrong.append(cycle)
    return counted, wrong


def false_flags(cycle_list):
    """Cycles above the threshold that end with FLAG high.

    A counted above decision clears FLAG, and so does a mode change, so FLAG must be low
    at the end of every above cycle. The one exception is the blanked cycle after a change
    that only raises CODE, which keeps a droop flagged.
    """
    return [cycle for cycle in cycle_list if cycle.flag and cycle.below == 0 and not cycle.raised]


def flag_latency(time, flag, supply, since):
    """Time from an event to the first rise of FLAG after it, in 10 ns cycles."""
    rises = crossings(time, flag, supply / 2, 1)
    rises = rises[rises > since]
    if not len(rises):
        raise WaveError(f"FLAG never rose after {since * 1e9:.2f} ns")
    return (rises[0] - since) / 10e-9
