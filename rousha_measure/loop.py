# ---------------------------------------------------------------
# loop.py  loop gain and phase margin from a double injection
# ---------------------------------------------------------------

import numpy as np

from .errors import MeasurementError


def double_injection_gain(driver_voltage, load_voltage, driver_current, load_current):
    """Return the loop gain T (positive real at DC for negative feedback).

    Middlebrook's double injection at one break point. The voltages are the
    driver-side and load-side node voltages of the run with a voltage
    injected between them. The currents are the current leaving the driver
    and the current entering the load in the run with a current injected
    at the load side.
    """
    voltage_gain = -np.asarray(driver_voltage) / np.asarray(load_voltage)
    current_gain = -np.asarray(driver_current) / np.asarray(load_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Return (crossover frequency, phase margin in degrees).

    The phase is unwrapped from the lowest frequency, where a
    negative-feedback loop sits near 0 degrees. A gain that starts below
    one, never falls through one, or starts near 180 degrees is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0):
        raise MeasurementError("loop gain needs at least two rising frequencies")
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above one")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below one")

    # first crossing, interpolated in log frequency and dB
    k = below[0]
    low, high = 20 * np.log10(magnitude[k - 1]), 20 * np.log10(magnitude[k])
    share = low / (low - high)
    crossover = 10 ** (np.log10(frequency[k - 1]) + share * (np.log10(frequency[k]) - np.log10(frequency[k - 1])))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: not a negative-feedback loop")
    at_crossover = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossover, 180 + at_crossover


def feedback_factor(first_run, second_run):
    """Return the magnitude of the summing node's gain from the load side.

    Each run is (load, driver, summing) as complex values at one frequency.
    The summing node follows the load side through the capacitors and the
    driver side through the op-amp's own coupling. Two runs that mix the
    two in different ratios give both gains, and the first is the feedback
    factor.
    """
    (load_a, driver_a, sum_a), (load_b, driver_b, sum_b) = first_run, second_run
    determinant = load_a * driver_b - driver_a * load_b
    if determinant == 0:
        raise MeasurementError("the two runs do not separate the feedback paths")
    return abs((sum_a * driver_b - driver_a * sum_b) / determinant)
