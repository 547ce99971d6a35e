# Threshold scaling
import pytest

from prodaz import DIVIDER_RATIO, tap_voltage, threshold


def test_thresholds_at_the_rail():
    assert threshold(0) == pytest.approx(0.84)
    assert threshold(15) == pytest.approx(1.14)


def test_tap_is_the_divided_threshold():
    for code in range(16):
        assert tap_voltage(code) == pytest.approx(threshold(code) * DIVIDER_RATIO, abs=1e-12)


@pytest.mark.parametrize("code", [-1, 16, 2.5, True, "3"])
def test_code_out_of_range(code):
    with pytest.raises((ValueError, TypeError)):
        threshold(code)
