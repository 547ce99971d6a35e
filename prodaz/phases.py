"""Phase inputs of the comparator core, as the sequencer makes them from CLK."""

# Half-slot edges of one 10 ns decision, on CLK edges: rising at 0, 2.5, 5, 7.5 ns, falling
# one high time later. Each phase is (rise slot, fall slot) in half-slots.
PHASES = {
    "fb": (0, 3),
    "aza": (0, 4),
    "cmp": (5, 7),
    "rst": (0, 6),
}
PERIOD_NS = 2.5
EDGE_NS = 0.05


def slot_time(slot, duty):
    """Time of a half-slot edge in a cycle for a clock of the given high share."""
    if not 0.3 <= duty <= 0.7:
        raise ValueError(f"duty {duty} is out of range")
    period, half = divmod(slot, 2)
    return PERIOD_NS * (period + (duty if half else 0.0))


def edges(phase, cycles, duty=0.5, start_ns=0.0):
    """Rise and fall times in ns of one phase over a number of cycles."""
    rise, fall = PHASES[phase]
    times = []
    for cycle in range(cycles):
        origin = start_ns + 10.0 * cycle
        times.append((origin + slot_time(rise, duty), origin + slot_time(fall, duty)))
    return times


def pwl(pulses, high, edge_ns=EDGE_NS):
    """PWL text of a logic wave from (rise, fall) pairs in ns; a pulse rising at 0 starts high."""
    points = []
    for rise, fall in pulses:
        if rise == 0.0:
            points += [(0.0, high)]
        else:
            points += [(0.0, 0.0)] if not points else []
            points += [(rise, 0.0), (rise + edge_ns, high)]
        points += [(fall, high), (fall + edge_ns, 0.0)]
    if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError("pulses overlap")
    text = " ".join(f"{time:.4f}n {value:.6g}" for time, value in points or [(0.0, 0.0)])
    return f"pwl({text})"


def strobe_ns(duty=0.5):
    return slot_time(PHASES["rst"][1], duty)


def compare_start_ns(duty=0.5):
    return slot_time(PHASES["cmp"][0], duty)


def capture_ns(duty=0.5):
    return slot_time(7, duty)
