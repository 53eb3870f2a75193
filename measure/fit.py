"""Model coefficient fits"""
import math

import numpy as np

from measure import MeasureError

# Spare points a fit needs beyond its unknowns
SPARE_POINTS = 4

# Ten to ninety percent of 0.5*(1 + tanh(x)) spans this much of x
TANH_10_90 = 2.0 * math.atanh(0.8)


def check_record(x, y, unknowns, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{what}: abscissa and values differ in shape ({x.shape} and {y.shape})")
    if len(x) < unknowns + SPARE_POINTS:
        raise MeasureError(f"{what}: {len(x)} points are too few for {unknowns} unknowns")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: the record holds a value that is not a finite number")
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"{what}: the sweep is not monotonic")
    return x, y


def polynomial(x, y, order, centre=0.0, what="polynomial"):
    """Coefficients c0..cN of y = sum c_k (x - centre)^k, and the rms residual."""
    x, y = check_record(x, y, order + 1, what)
    offset = x - centre
    matrix = np.vander(offset, order + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ coefficients - y) ** 2)))
    return [float(value) for value in coefficients], residual


def summing_impedance(frequency, resistance, shunt, inductance, capacitance):
    """Impedance of (R + (Rshunt || sL)) beside C."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    branch = resistance + shunt * s * inductance / (shunt + s * inductance)
    return 1.0 / (s * capacitance + 1.0 / branch)


def input_network(frequency, impedance, iterations=80):
    """Resistance, shunt resistance, inductance and capacitance that best meet complex impedances."""
    frequency, impedance = check_record(frequency, impedance, 4, "input network")
    if np.any(frequency <= 0.0):
        raise MeasureError("input network: a frequency is not positive")
    omega = 2.0 * np.pi * frequency
    order = np.argsort(frequency)
    low, high = order[0], order[-1]

    # Start from the ends of the sweep
    capacitance = (1.0 / impedance[high]).imag / omega[high]
    branch = 1.0 / (1.0 / impedance - 1j * omega * capacitance)
    resistance = branch[low].real
    shunt = branch[high].real - resistance
    inductance = branch[order[1]].imag / omega[order[1]]
    if not (capacitance > 0.0 and resistance > 0.0 and shunt > 0.0 and inductance > 0.0):
        raise MeasureError("input network: the sweep does not look like a branch beside a capacitance")

    # Refine in log space against the relative error
    params = np.log([resistance, shunt, inductance, capacitance])
    target = np.log(impedance)

    def residuals(values):
        difference = np.log(summing_impedance(frequency, *np.exp(values))) - target
        return np.concatenate((difference.real, np.angle(np.exp(1j * difference.imag))))

    for _ in range(iterations):
        error = residuals(params)
        jacobian = np.empty((len(error), len(params)))
        for k in range(len(params)):
            step = np.zeros(len(params))
            step[k] = 1e-6
            jacobian[:, k] = (residuals(params + step) - error) / 1e-6
        delta, *_ = np.linalg.lstsq(jacobian, -error, rcond=None)
        params = params + np.clip(delta, -1.0, 1.0)
        if np.max(np.abs(delta)) < 1e-9:
            break
    else:
        raise MeasureError("input network: the fit did not converge")
    error = residuals(params)
    return [float(value) for value in np.exp(params)], float(np.sqrt(np.mean(error ** 2)))


def pole_hz(frequency, magnitude):
    """Frequency where a magnitude response has fallen 3 dB below its lowest-frequency value."""
    frequency, magnitude = check_record(frequency, np.abs(magnitude), 1, "pole")
    order = np.argsort(frequency)
    frequency, magnitude = frequency[order], magnitude[order]
    level = magnitude[0] / math.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("pole: the response never falls 3 dB within the sweep")
    k = below[0]
    fraction = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1])))


def commutation(edge_s, gate_low, gate_high, turn_on, crossing_margin, lo_hz, lo_amplitude):
    """Width and overlap of the tanh commutation, in volts of an LO sine of the given amplitude.

    The conductance of a triode switch grows linearly from turn-on to the gate's high level. Its
    10-90 % time is the gate's edge scaled by that span over the gate swing, and at the phase
    crossing it has reached the margin over the span.
    """
    swing = gate_high - gate_low
    span = gate_high - turn_on
    if not (edge_s > 0.0 and lo_hz > 0.0 and lo_amplitude > 0.0):
        raise MeasureError("commutation: edge, LO frequency and amplitude must be positive")
    if not (swing > 0.0 and 0.0 < span <= swing):
        raise MeasureError(f"commutation: turn-on {turn_on:.4g} V lies outside the gate swing"
                           f" {gate_low:.4g} to {gate_high:.4g} V")
    share = crossing_margin / span
    if not 0.0 < share < 1.0:
        raise MeasureError(f"commutation: the phases cross {crossing_margin:.4g} V above turn-on,"
                           f" outside the conducting span of {span:.4g} V")
    conductance_edge = edge_s * span / swing
    width = lo_amplitude * 2.0 * math.pi * lo_hz * conductance_edge / TANH_10_90
    overlap = width * math.atanh(2.0 * share - 1.0)
    return width, overlap


def two_tone_polynomial(frequencies, current, output, linear, after=None):
    """Second- and third-order coefficients of a memoryless stage from two-tone phasors.

    The output is after(f) (linear(f) x + a2 x^2 + a3 x^3), where linear and after are the linear
    transfers at each frequency. The phasor lists hold the input x and the output at f1, f2, f2 - f1,
    2 f1 - f2 and 2 f2 - f1, so what the input already carries at a product is taken off through the
    linear term. Returns a2, a3 from the lower product and a3 from the upper one.
    """
    after = np.ones(5) if after is None else np.asarray(after)
    linear = np.broadcast_to(np.asarray(linear), (5,))
    if len(frequencies) != 5 or len(current) != 5 or len(output) != 5 or len(after) != 5:
        raise MeasureError("two-tone polynomial: five phasors of input and output are needed")
    f1, f2, difference, lower, upper = frequencies
    if not (0.0 < f1 < f2 and abs(difference - (f2 - f1)) < 1e-6 * f2
            and abs(lower - (2.0 * f1 - f2)) < 1e-6 * f2 and abs(upper - (2.0 * f2 - f1)) < 1e-6 * f2):
        raise MeasureError("two-tone polynomial: frequencies must be f1 < f2, f2 - f1, 2 f1 - f2, 2 f2 - f1")
    if np.any(after == 0.0):
        raise MeasureError("two-tone polynomial: the transfer after the stage is zero at a frequency")
    first, second = current[0], current[1]
    if abs(first) == 0.0 or abs(second) == 0.0:
        raise MeasureError("two-tone polynomial: a tone is missing from the input")

    def nonlinear(k):
        return output[k] / after[k] - linear[k] * current[k]

    a2 = nonlinear(2) / (second * np.conj(first))
    a3_lower = nonlinear(3) / (0.75 * first ** 2 * np.conj(second))
    a3_upper = nonlinear(4) / (0.75 * second ** 2 * np.conj(first))
    return float(a2.real), float(a3_lower.real), float(a3_upper.real)


def one_pole(frequencies, pole):
    return 1.0 / (1.0 + 1j * np.asarray(frequencies, dtype=float) / pole)
