# Comparator offset after auto-zero, and the raw offset with AZ_DIS
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from prodaz import tap_voltage  # noqa: E402
from prodaz.corebench import CoreBench, to_rail_mv  # noqa: E402
from prodaz.ngspice import SimulationError  # noqa: E402
from prodaz.search import find_trip  # noqa: E402
from prodaz.trip import TripError, linear_estimate  # noqa: E402

CODE = 7
SPREAD = 3e-3
STEP = 0.2e-3


def main():
    vth = tap_voltage(CODE)

    # Trip after auto-zero, from a linear estimate and a staircase
    normal = CoreBench("normal", vth)
    print(f"searching the trip at code {CODE}, VTH {vth:.4f} V", flush=True)
    result = find_trip(normal.run, centre=vth, spread=SPREAD, step=STEP)
    print(f"trip {result['trip']:.6f} V after {result['staircases']} staircases, "
          f"monotonic {result['monotonic']}", flush=True)

    # Gain and alpha from the seeding run at VTH -/+ SPREAD
    alpha = (normal.gate_step(0, 1) - normal.gate_step(0, 0)) / (2 * 2 * SPREAD)
    gain = result["slope"] / (2 * alpha)

    # Raw trip with AZ_DIS: it must move by the offset that auto-zero stored on the gates,
    # so the raw search is centred where that offset puts it
    stored = 0.5 * (normal.stored(0, 0) + normal.stored(0, 1))
    expected = stored / (2 * alpha)
    centre = result["estimate"] + expected
    raw = CoreBench("raw", vth, raw=True)
    levels = [centre - SPREAD, centre + SPREAD]
    _, outputs = raw.run(levels)
    raw_trip, _ = linear_estimate(levels, outputs)
    moved = raw_trip - result["estimate"]

    print(f"alpha = {alpha:.4f}")
    print(f"gain = {gain:.3f}")
    print(f"raw_offset_mv = {to_rail_mv(moved):.4f}")
    print(f"raw_expected_mv = {to_rail_mv(expected):.4f}")
    print(f"raw_error_mv = {abs(to_rail_mv(moved - expected)):.4f}")
    print(f"offset_mv = {to_rail_mv(result['trip'] - vth):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TripError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
