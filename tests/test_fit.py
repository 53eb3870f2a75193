"""Model coefficient fits"""
import math

import numpy as np
import pytest

from measure import MeasureError, fit, spectrum


# Polynomial
def test_polynomial_recovers_a_cubic():
    x = np.linspace(-0.3, 0.3, 41)
    y = 8.0 - 6.0 * x + 8.0 * x ** 2 - 9.0 * x ** 3
    coefficients, residual = fit.polynomial(x, y, 3)
    assert coefficients == pytest.approx([8.0, -6.0, 8.0, -9.0], rel=1e-9)
    assert residual < 1e-12


def test_polynomial_reads_a_falling_sweep_and_a_centre():
    x = np.linspace(1.6, 1.0, 31)
    y = 2.0 + 3.0 * (x - 1.3) ** 2
    coefficients, _ = fit.polynomial(x, y, 2, centre=1.3)
    assert coefficients == pytest.approx([2.0, 0.0, 3.0], abs=1e-9)


@pytest.mark.parametrize("x, y", [
    (np.linspace(0, 1, 6), np.linspace(0, 1, 6)),
    (np.linspace(0, 1, 20), np.append(np.linspace(0, 1, 19), np.nan)),
    (np.array([0, 1, 2, 1.5, 3, 4, 5, 6, 7, 8.0]), np.arange(10.0)),
    (np.linspace(0, 1, 20), np.linspace(0, 1, 19)),
])
def test_polynomial_refuses_a_short_or_garbled_record(x, y):
    with pytest.raises(MeasureError):
        fit.polynomial(x, y, 3)


# Summing-node network
def test_input_network_recovers_its_elements():
    frequency = np.logspace(7, np.log10(8e9), 60)
    truth = [0.35, 5.4, 1.8e-9, 10.7e-12]
    impedance = fit.summing_impedance(frequency, *truth)
    values, misfit = fit.input_network(frequency, impedance)
    assert values == pytest.approx(truth, rel=1e-5)
    assert misfit < 1e-6


def test_input_network_refuses_a_short_sweep():
    frequency = np.logspace(7, 9, 6)
    with pytest.raises(MeasureError):
        fit.input_network(frequency, fit.summing_impedance(frequency, 0.35, 5.4, 1.8e-9, 10.7e-12))


def test_input_network_refuses_a_resistor():
    frequency = np.logspace(7, 9, 30)
    with pytest.raises(MeasureError):
        fit.input_network(frequency, np.full(30, 50.0 + 0j))


# Output pole
def test_pole_of_one_pole_response():
    frequency = np.logspace(6, 10, 400)
    assert fit.pole_hz(frequency, 276.0 * fit.one_pole(frequency, 557e6)) == pytest.approx(557e6, rel=0.01)


def test_pole_refuses_a_flat_response():
    frequency = np.logspace(6, 8, 50)
    with pytest.raises(MeasureError):
        fit.pole_hz(frequency, np.full(50, 276.0))


# Commutation
def weight(lo, width, overlap):
    return 0.5 * (1.0 + np.tanh((lo + overlap) / width))


def test_commutation_meets_the_conductance_edge_and_crossing():
    width, overlap = fit.commutation(100e-12, 1.0, 3.0, 2.0, 0.25, 1e9, 1.0)

    # Time the weight's 10-90 % rise on the LO sine
    time = np.linspace(-0.25e-9, 0.25e-9, 200001)
    phase = weight(np.sin(2 * math.pi * 1e9 * time), width, overlap)
    rise = np.interp(0.9, phase, time) - np.interp(0.1, phase, time)
    assert rise == pytest.approx(50e-12, rel=0.02)
    assert weight(0.0, width, overlap) == pytest.approx(0.25, rel=1e-9)
    assert overlap < 0.0


def test_commutation_scales_with_the_lo_amplitude():
    narrow, _ = fit.commutation(100e-12, 1.0, 3.0, 2.0, 0.25, 1e9, 1.0)
    wide, _ = fit.commutation(100e-12, 1.0, 3.0, 2.0, 0.25, 1e9, 2.0)
    assert wide == pytest.approx(2.0 * narrow)


@pytest.mark.parametrize("arguments", [
    (100e-12, 3.0, 1.0, 2.0, 0.25, 1e9, 1.0),
    (100e-12, 1.0, 3.0, 3.5, 0.25, 1e9, 1.0),
    (100e-12, 1.0, 3.0, 2.0, -0.1, 1e9, 1.0),
    (100e-12, 1.0, 3.0, 2.0, 1.2, 1e9, 1.0),
    (0.0, 1.0, 3.0, 2.0, 0.25, 1e9, 1.0),
])
def test_commutation_refuses_swapped_or_impossible_levels(arguments):
    with pytest.raises(MeasureError):
        fit.commutation(*arguments)


# Two-tone polynomial
F1, F2 = 20e6, 25e6
FREQUENCIES = [F1, F2, F2 - F1, 2 * F1 - F2, 2 * F2 - F1]


def two_tone(a1, a2, a3, pole=None, distortion=0.0):
    time = np.linspace(0.0, 200e-9, 4001)
    x = 1.2e-3 * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time + 0.7))
    x = x + distortion * np.cos(2 * math.pi * (2 * F1 - F2) * time + 0.3)
    y = a1 * x + a2 * x ** 2 + a3 * x ** 3
    current = spectrum.phasors(time, x, FREQUENCIES, 0.0, 200e-9)
    output = spectrum.phasors(time, y, FREQUENCIES, 0.0, 200e-9)
    if pole is not None:
        output = list(np.array(output) * fit.one_pole(FREQUENCIES, pole))
    return current, output


@pytest.mark.parametrize("a3", [-1200.0, 800.0])
def test_two_tone_polynomial_recovers_the_terms(a3):
    current, output = two_tone(276.0, 30.0, a3, pole=557e6, distortion=2e-7)
    a2, lower, upper = fit.two_tone_polynomial(FREQUENCIES, current, output, 276.0,
                                               fit.one_pole(FREQUENCIES, 557e6))
    assert a2 == pytest.approx(30.0, rel=1e-3)
    assert lower == pytest.approx(a3, rel=1e-3)
    assert upper == pytest.approx(a3, rel=1e-3)


def test_two_tone_polynomial_takes_off_what_the_input_carries():
    current, output = two_tone(276.0, 0.0, 0.0, distortion=1e-6)
    _, lower, upper = fit.two_tone_polynomial(FREQUENCIES, current, output, 276.0)
    assert abs(lower) < 1e-6 and abs(upper) < 1e-6


def test_two_tone_polynomial_refuses_swapped_tones_and_a_missing_tone():
    current, output = two_tone(276.0, 0.0, -1200.0)
    swapped = [F2, F1, F2 - F1, 2 * F1 - F2, 2 * F2 - F1]
    with pytest.raises(MeasureError):
        fit.two_tone_polynomial(swapped, current, output, 276.0)
    with pytest.raises(MeasureError):
        fit.two_tone_polynomial(FREQUENCIES, [0.0] + list(current[1:]), output, 276.0)
    with pytest.raises(MeasureError):
        fit.two_tone_polynomial(FREQUENCIES, current[:4], output[:4], 276.0)
