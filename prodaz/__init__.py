"""PRODAZ measurement package."""

# Channel scaling
DIVIDER_RATIO = 7.0 / 8.0
VREF = 1.050
CYCLE_NS = 10.0


def check_code(code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= 15:
        raise ValueError(f"code {code!r} is not an integer from 0 to 15")
    return int(code)


def threshold(code):
    """Rail threshold of a code, in volts."""
    return 0.84 + 0.02 * check_code(code)


def tap_voltage(code):
    """VTH of a code: tap 42 + code of the 60-unit ladder across VREF."""
    return (42 + check_code(code)) / 60.0 * VREF
