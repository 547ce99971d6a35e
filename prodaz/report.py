"""Figures of the channel benches, printed for the sign-off command.

Run after a deck as `python3 -m prodaz.report BENCH`; it reads the deck's wrdata
records in $SIGNOFF_DIR and prints `name = value` lines.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import DIVIDER_RATIO, tap_voltage, threshold
from .channel import cycles, false_flags, flag_latency, rail, wrong_decisions
from .trip import TripError, staircase_trip
from .waves import WaveError, crossings, read_wrdata


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def channel(folder):
    waves = read_wrdata(folder / "record.txt")
    cycle_list = cycles(waves)
    counted, wrong = wrong_decisions(cycle_list)
    for cycle in wrong:
        print(f"wrong decision in cycle {cycle.index} at {cycle.start * 1e9:.2f} ns: "
              f"rail {cycle.rail_low:.4f} V, code {cycle.code}, DEC {cycle.dec}")
    if counted < 20:
        raise WaveError(f"only {counted} decisions were counted")
    false = false_flags(cycle_list)
    for cycle in false:
        print(f"false flag in cycle {cycle.index} at {cycle.start * 1e9:.2f} ns")
    print(f"decisions = {counted}")
    print(f"wrong_decisions = {len(wrong)}")
    print(f"false_flags = {len(false)}")
    if "gp" in waves and "gn" in waves:
        highest = max(np.max(waves["gp"]), np.max(waves["gn"]))
        # Room left below VDDA + 0.2 V, the gates' limit with the rail anywhere from 0 V to 1.32 V
        print(f"gate_highest_v = {highest:.4f}")
        print(f"gate_room_mv = {(np.max(waves['vdd']) + 0.2 - highest) * 1e3:.1f}")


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
    waves = read_wrdata(folder / "record.txt")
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
    """Two power-ups in one record: the rail above, then a power cycle with the rail below."""
    waves = read_wrdata(folder / "startup.txt")
    time, flag_wave = waves["time"], waves["flag"]
    supply = float(np.max(waves["vdd"]))
    releases = crossings(time, waves["rst_n"], supply / 2, 1)
    resets = crossings(time, waves["rst_n"], supply / 2, -1)
    if len(releases) != 2 or len(resets) != 1 or not releases[0] < resets[0] < releases[1]:
        raise WaveError(f"expected release, reset, release; saw {len(releases)} releases and {len(resets)} resets")

    # Every rise of FLAG in the first power-up, with the rail above, is false
    rises = crossings(time, flag_wave, supply / 2, 1)
    false = rises[rises < resets[0]]
    for at in false:
        print(f"false flag at {at * 1e9:.2f} ns")
    if float(np.interp(resets[0], time, flag_wave)) > supply / 2:
        raise WaveError("FLAG is high when the first case ends")

    live = flag_latency(time, flag_wave, supply, releases[1])
    print(f"false_flags = {len(false)}")
    print(f"live_cycles = {live:.3f}")


# Times in a cycle: FB opens at 3.75 ns
FEEDBACK_OPEN_NS = 3.7

# Staircase levels lie 0.5 mV to 7.5 mV from the threshold, 1 mV apart, and the hold sits on
# it. The rail is read at the VMON pin, a fraction of a millivolt below its source, so the
# hold is told from the staircase by order and not by level.
STEP_MV = 1.0
HOLD_MV = 1.0
WINDOW_MV = 8.0


def split_staircase(settled, limit):
    """The rising staircase of a code's cycles near its threshold, and the cycles held after it."""
    stairs, hold = [], []
    for cycle in settled:
        if abs(cycle.rail_low - limit) * 1e3 >= WINDOW_MV:
            continue
        if not hold and (not stairs or cycle.rail_low > stairs[-1].rail_low + STEP_MV / 2 * 1e-3):
            stairs.append(cycle)
        else:
            hold.append(cycle)
    return stairs, [cycle for cycle in hold if abs(cycle.rail_low - limit) * 1e3 < HOLD_MV]


def trip_table(waves):
    """Trip point of each code from its staircase of decisions, and the plates' residue at the threshold."""
    cycle_list = cycles(waves)
    table = []

    for code in range(16):
        limit = threshold(code)
        settled = [cycle for cycle in cycle_list if cycle.code == code and not cycle.changed and cycle.stable]
        stairs, at_threshold = split_staircase(settled, limit)
        if len(stairs) < 4:
            raise WaveError(f"code {code}: only {len(stairs)} settled staircase cycles")
        if len(at_threshold) < 2:
            raise WaveError(f"code {code}: fewer than two settled cycles at the threshold")

        stairs.sort(key=lambda cycle: cycle.rail_low)
        levels = [cycle.rail_low for cycle in stairs]
        decisions = [cycle.dec for cycle in stairs]
        try:
            trip, monotonic = staircase_trip(levels, decisions)
        except TripError as error:
            raise WaveError(f"code {code}: DEC gives no trip within the staircase ({error})") from None
        if decisions[0] != 1 or decisions[-1] != 0:
            raise WaveError(f"code {code}: DEC reads {decisions[0]} at the lowest level and {decisions[-1]} at the highest")

        table.append({
            "code": code,
            "trip": trip,
            "monotonic": monotonic,
            "error_mv": (trip - limit) * 1e3,
            "residue_mv": plate_residue(waves, code, at_threshold[-1]),
        })
    return table


def trips(folder):
    """Trip point of each code from a staircase of decisions, and the plates' settling at the threshold."""
    table = trip_table(read_wrdata(folder / "record.txt"))
    for row in table:
        shape = "" if row["monotonic"] else ", staircase not monotonic"
        print(f"code {row['code']}: trip {row['trip']:.5f} V, error {row['error_mv']:+.2f} mV, plates "
              f"{row['residue_mv']:.3f} mV off at the threshold{shape}")
    print(f"settling_mv = {max(row['residue_mv'] for row in table):.4f}")
    print(f"worst_error_mv = {max(abs(row['error_mv']) for row in table):.4f}")


def plate_residue(waves, code, cycle):
    """Largest distance in mV of CP's and CN's bottom plates from their ideal sources as FB opens."""
    time = waves["time"]
    at = cycle.start + FEEDBACK_OPEN_NS * 1e-9
    tap = tap_voltage(code) * np.interp(at, time, waves["vref"]) / 1.05
    signal = DIVIDER_RATIO * np.interp(at, time, waves["vmon"])
    residue = max(abs(np.interp(at, time, waves["bp"]) - tap), abs(np.interp(at, time, waves["bn"]) - signal))
    return residue * 1e3


BENCHES = {"channel": channel, "flag": flag, "startup": startup, "trips": trips}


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
