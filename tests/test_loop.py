"""Phase margin tests"""
import math

import numpy as np
import pytest

from measure import MeasureError
from measure import loop


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(gain, first, second):
    # Solve |lg| = 1 as a quadratic in f squared
    a = 1 / (first ** 2 * second ** 2)
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return margin, unity


@pytest.mark.parametrize("gain, first, second", [(1000, 1e6, 2e9), (1000, 1e6, 500e6), (30, 10e6, 100e6)])
def test_two_pole_margin(gain, first, second):
    frequency = np.logspace(3, 11, 81)
    margin, unity = loop.phase_margin(frequency, two_pole(frequency, gain, first, second))
    expected_margin, expected_unity = two_pole_margin(gain, first, second)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_phase_unwraps_past_180():
    frequency = np.logspace(3, 10, 141)
    lg = 100 / (1 + 1j * frequency / 1e6) ** 3
    unity = 1e6 * math.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(unity / 1e6))
    margin, _ = loop.phase_margin(frequency, lg)
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.5)


def test_no_crossing_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="never falls through 1"):
        loop.phase_margin(frequency, two_pole(frequency, 1000, 1e6, 2e9))


def test_small_loop_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError, match="not above 1"):
        loop.phase_margin(frequency, two_pole(frequency, 0.5, 1e6, 2e9))


def test_inverted_loop_fails():
    frequency = np.logspace(3, 11, 81)
    with pytest.raises(MeasureError, match="negative-feedback"):
        loop.phase_margin(frequency, -two_pole(frequency, 1000, 1e6, 2e9))


def test_descending_sweep_fails():
    frequency = np.logspace(11, 3, 81)
    with pytest.raises(MeasureError, match="increasing"):
        loop.phase_margin(frequency, two_pole(frequency, 1000, 1e6, 2e9))


def test_assess_reports_margin_of_a_crossing_loop():
    frequency = np.logspace(3, 11, 81)
    lg = two_pole(frequency, 1000, 1e6, 500e6)
    result = loop.assess(frequency, lg)
    expected_margin, expected_unity = two_pole_margin(1000, 1e6, 500e6)
    assert result["crosses"]
    assert result["margin"] == pytest.approx(expected_margin, abs=0.5)
    assert result["unity"] == pytest.approx(expected_unity, rel=0.01)


def test_assess_reports_largest_gain_below_one():
    frequency = np.logspace(1, 10, 91)
    result = loop.assess(frequency, two_pole(frequency, 0.03, 1e6, 2e9))
    assert not result["crosses"]
    assert result["largest_gain"] == pytest.approx(0.03, rel=1e-3)


def test_assess_peak_above_one_after_a_low_start_fails():
    frequency = np.logspace(3, 10, 71)
    lg = 0.5 * (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 1e7) ** 2
    with pytest.raises(MeasureError, match="reaches"):
        loop.assess(frequency, lg)


def test_assess_nan_fails():
    frequency = np.logspace(3, 10, 71)
    lg = two_pole(frequency, 1000, 1e6, 2e9)
    lg[10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        loop.assess(frequency, lg)
