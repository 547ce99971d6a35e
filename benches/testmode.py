# Pad trip through 1 kOhm against the direct trip, at the rail
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from prodaz import DIVIDER_RATIO, threshold  # noqa: E402
from prodaz.corebench import AnalogBench  # noqa: E402
from prodaz.ngspice import SimulationError  # noqa: E402
from prodaz.search import find_trip  # noqa: E402
from prodaz.trip import TripError  # noqa: E402

CODE = 7
SPREAD = 3e-3
STEP = 0.1e-3


def main():
    rail = threshold(CODE)

    # Direct trip on VMON through the divider
    direct_bench = AnalogBench("direct", CODE, test=False)
    direct = find_trip(direct_bench.run, centre=rail, spread=SPREAD, step=STEP)
    print(f"direct trip {direct['trip']:.6f} V at the rail", flush=True)

    # Pad trip at divided scale through the tester's 1 kOhm
    pad_bench = AnalogBench("pad", CODE, test=True)
    pad = find_trip(pad_bench.run, centre=rail * DIVIDER_RATIO,
                    spread=SPREAD * DIVIDER_RATIO, step=STEP * DIVIDER_RATIO)
    scaled = pad["trip"] / DIVIDER_RATIO
    print(f"pad trip {pad['trip']:.6f} V at the pad, {scaled:.6f} V at the rail", flush=True)

    print(f"direct_error_mv = {(direct['trip'] - rail) * 1e3:.4f}")
    print(f"trip_delta_mv = {abs(scaled - direct['trip']) * 1e3:.4f}")
    print(f"undecided_captures = {len(direct_bench.undecided) + len(pad_bench.undecided)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TripError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
