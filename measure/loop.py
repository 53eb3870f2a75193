"""Loop phase margin"""
import numpy as np

from measure import MeasureError

LARGEST_START_PHASE = 135.0


def phase_margin(frequency, return_ratio):
    """Phase margin in degrees and unity-gain frequency in Hz of a return ratio lg(f)."""
    if len(frequency) < 2:
        raise MeasureError("loop sweep has fewer than two points")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop sweep frequencies must be positive and increasing")

    magnitude = np.abs(return_ratio)
    phase = np.degrees(np.unwrap(np.angle(return_ratio)))

    # Check the low-frequency end
    if magnitude[0] <= 1.0:
        raise MeasureError(
            f"|lg| is {magnitude[0]:.4g} at the lowest frequency {frequency[0]:.4g} Hz, not above 1")
    if abs(phase[0]) > LARGEST_START_PHASE:
        raise MeasureError(
            f"lg starts at {phase[0]:.1f} deg, so it is not the return ratio of a negative-feedback loop")

    # Find the first fall through unity
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasureError(
            f"|lg| never falls through 1 up to {frequency[-1]:.4g} Hz (smallest {magnitude.min():.4g})")
    after = below[0]
    before = after - 1

    # Interpolate in log frequency and log magnitude
    x0, x1 = np.log(frequency[before]), np.log(frequency[after])
    y0, y1 = np.log(magnitude[before]), np.log(magnitude[after])
    fraction = -y0 / (y1 - y0)
    unity = float(np.exp(x0 + fraction * (x1 - x0)))
    crossing_phase = phase[before] + fraction * (phase[after] - phase[before])
    return 180.0 + float(crossing_phase), unity


def assess(frequency, return_ratio):
    """Margin and unity-gain frequency of a loop that crosses one, or the largest |lg| of one that stays below."""
    if len(frequency) < 2:
        raise MeasureError("loop sweep has fewer than two points")
    magnitude = np.abs(return_ratio)
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("loop sweep holds a value that is not finite")
    largest = float(magnitude.max())
    if largest < 1.0:
        return {"crosses": False, "largest_gain": largest}

    # A loop that only rises above one past its lowest frequency is not a plain negative-feedback loop
    if magnitude[0] <= 1.0:
        raise MeasureError(
            f"|lg| is {magnitude[0]:.4g} at the lowest frequency but reaches {largest:.4g} later")
    margin, unity = phase_margin(frequency, return_ratio)
    return {"crosses": True, "margin": margin, "unity": unity, "largest_gain": largest}
