"""Figures of the channel benches, printed for the sign-off command.

Run after a deck as `python3 -m prodaz.report BENCH`; it reads the deck's wrdata
records in $SIGNOFF_DIR and prints `name = value` lines.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import threshold
from .channel import applied_code, cycles, false_flags, flag_latency, rail, wrong_decisions
from .waves import WaveError, crossings, read_wrdata


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def channel(folder):
    cycle_list = cycles(read_wrdata(folder / "channel.txt"))
    counted, wrong = wrong_decisions(cycle_list)
    for cycle in wrong:
        print(f"wrong decision in cycle {cycle.index} at {cycle.start * 1e9:.2f} ns: "
              f"rail {cycle.rail_low:.4f} V, code {cycle.code}, DEC {cycle.dec}")
    if counted < 20:
        raise WaveError(f"only {counted} decisions were counted")
    print(f"decisions = {counted}")
    print(f"wrong_decisions = {len(wrong)}")


def applied_threshold(waves, cycle_list):
    """Threshold of the applied code at each time of the record."""
    starts = np.array([cycle.start for cycle in cycle_list])
    limits = np.array([threshold(cycle.code) for cycle in cycle_list])
    index = np.clip(np.searchsorted(starts, waves["time"], side="right") - 1, 0, len(starts) - 1)
    return limits[index]


def droop_steps(waves, cycle_list):
    """Times where the rail itself falls through a steady applied threshold."""
    time = waves["time"]
    limit = applied_threshold(waves, cycle_list)
    margin = rail(waves) - limit
    index = np.nonzero((margin[:-1] >= 0) & (margin[1:] < 0) & (limit[:-1] == limit[1:]))[0]
    share = margin[index] / (margin[index] - margin[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def flag(folder):
    waves = read_wrdata(folder / "flag.txt")
    cycle_list = cycles(waves)
    supply = float(np.max(waves["vdd"]))
    steps = droop_steps(waves, cycle_list)
    if len(steps) == 0:
        raise WaveError("the rail never stepped below the threshold")

    latencies = [flag_latency(waves["time"], waves["flag"], supply, step) for step in steps]
    for step, latency in zip(steps, latencies):
        print(f"step at {step * 1e9:.2f} ns: FLAG after {latency:.2f} cycles")
    false = false_flags(cycle_list)
    for cycle in false:
        print(f"false flag in cycle {cycle.index} at {cycle.start * 1e9:.2f} ns")
    print(f"latency_cycles = {max(latencies):.3f}")
    print(f"false_flags = {len(false)}")


def startup(folder):
    above = read_wrdata(folder / "startup_above.txt")
    below = read_wrdata(folder / "startup_below.txt")
    supply = float(np.max(above["vdd"]))

    # Every rise of FLAG with the rail above, from power-up on, is false
    rises = crossings(above["time"], above["flag"], supply / 2, 1)
    for at in rises:
        print(f"false flag at {at * 1e9:.2f} ns")

    release = crossings(below["time"], below["rst_n"], supply / 2, 1)
    if len(release) != 1:
        raise WaveError(f"{len(release)} reset releases in the record")
    live = flag_latency(below["time"], below["flag"], supply, release[0])
    print(f"false_flags = {len(rises)}")
    print(f"live_cycles = {live:.3f}")


BENCHES = {"channel": channel, "flag": flag, "startup": startup}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m prodaz.report {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_folder())
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
