# ---------------------------------------------------------------
# test_loop.py  double-injection loop gain and phase margin
# ---------------------------------------------------------------

import numpy as np
import pytest

from rousha_measure import MeasurementError
from rousha_measure.loop import double_injection_gain, feedback_factor, phase_margin


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def broken_loop(gain, driver_impedance, load_impedance):
    # Driver EMF -gain * v_load behind driver_impedance, load impedance at
    # the break. Returns both injection runs and the true loop gain.
    total = 1 + gain + driver_impedance / load_impedance
    load_v = -1 / total
    driver_v = load_v + 1
    load_v_current_run = driver_impedance / total
    load_i = load_v_current_run / load_impedance
    driver_i = load_i - 1
    true_gain = gain * load_impedance / (load_impedance + driver_impedance)
    return (driver_v, load_v, driver_i, load_i), true_gain


def test_loop_gain_with_loading_at_the_break():
    frequency = np.logspace(3, 10, 141)
    gain = two_pole(frequency, 500.0, 1e6, 2e8)
    load = 1 / (2j * np.pi * frequency * 4e-12) + 50
    runs, true_gain = broken_loop(gain, 300.0, load)
    assert np.allclose(double_injection_gain(*runs), true_gain, rtol=1e-9)


def test_driver_impedance_is_not_ignored():
    # a single voltage injection reads too much gain where the load is light
    frequency = np.array([1e3, 1e8])
    gain = two_pole(frequency, 500.0, 1e6, 2e8)
    runs, true_gain = broken_loop(gain, 1e4, 1e3)
    voltage_only = -runs[0] / runs[1]
    assert np.allclose(double_injection_gain(*runs), true_gain, rtol=1e-9)
    assert abs(voltage_only[0]) > 5 * abs(true_gain[0])


def test_phase_margin_of_known_two_pole_loop():
    frequency = np.logspace(3, 10, 7001)
    loop = two_pole(frequency, 500.0, 1e6, 2e8)
    crossover, margin = phase_margin(frequency, loop)
    exact = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(exact / 1e6) + np.arctan(exact / 2e8))
    assert crossover == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.1)
    assert 30 < margin < 40


def test_single_pole_margin_is_ninety():
    frequency = np.logspace(3, 10, 701)
    crossover, margin = phase_margin(frequency, two_pole(frequency, 1000.0, 1e5, 1e15))
    assert crossover == pytest.approx(1e8, rel=1e-2)
    assert margin == pytest.approx(90.0, abs=0.2)


def test_positive_feedback_is_refused():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(MeasurementError, match="negative-feedback"):
        phase_margin(frequency, -two_pole(frequency, 1000.0, 1e5, 1e15))


def test_gain_never_crossing_is_refused():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, two_pole(frequency, 1000.0, 1e9, 1e12))
    with pytest.raises(MeasurementError):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e9, 1e12))


def test_feedback_factor_separates_the_op_amp_coupling():
    # summing = beta * load + coupling * driver, seen in two mixes
    beta, coupling = 0.41 - 0.01j, 2e-3 + 1e-3j
    runs = []
    for load, driver in ((-1e-3 + 2e-4j, 1.0 + 0j), (3e-3 - 1e-3j, 3e-3 - 1e-3j)):
        runs.append((load, driver, beta * load + coupling * driver))
    assert feedback_factor(*runs) == pytest.approx(abs(beta), rel=1e-9)
    naive = abs(runs[0][2] / runs[0][0])
    assert abs(naive - abs(beta)) > 0.5


def test_feedback_factor_needs_two_different_mixes():
    with pytest.raises(MeasurementError):
        feedback_factor((1 + 0j, 2 + 0j, 0.5 + 0j), (2 + 0j, 4 + 0j, 1 + 0j))
