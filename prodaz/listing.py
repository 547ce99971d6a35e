"""Print the decisions and FLAG of a channel record, one cycle a line."""

import sys

from . import threshold
from .channel import cycles
from .waves import WaveError, read_wrdata


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m prodaz.listing RECORD", file=sys.stderr)
        return 2
    try:
        cycle_list = cycles(read_wrdata(argv[0]))
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'cycle':>5} {'start ns':>9} {'rail V':>13} {'code':>4} {'threshold V':>11} {'DEC':>3} {'FLAG':>4}  note")
    for cycle in cycle_list:
        expected = cycle.below
        if cycle.changed:
            note = "blanked, new mode"
        elif expected is None:
            note = "not judged, rail moving or near the threshold"
        else:
            note = "ok" if cycle.dec == expected else "WRONG"
        rail = f"{cycle.rail_low:.4f}" if cycle.stable else f"{cycle.rail_low:.3f}-{cycle.rail_high:.3f}"
        print(f"{cycle.index:5d} {cycle.start * 1e9:9.2f} {rail:>13} {cycle.code:4d} {threshold(cycle.code):11.2f} "
              f"{cycle.dec:3d} {cycle.flag:4d}  {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
