# ---------------------------------------------------------------
# startup.py  start-up time and final values, sampled at p1n
# ---------------------------------------------------------------

import numpy as np

from .errors import MeasurementError, SettleError
from .sampling import clock_edges, sample_at
from .waveform import pick_column

FINAL_EDGES = 5
TAIL_BAND = 0.05
COMMON_BAND = 0.020
HELD_BAND = 0.001


def settle_time(instants, values, target, tolerance):
    """Return the first instant after which every value stays within tolerance of target.

    The last value must itself be in the band, so a quantity still moving at
    the end of the run is refused rather than given the run's length.
    """
    instants = np.asarray(instants, dtype=float)
    outside = np.abs(np.asarray(values, dtype=float) - target) > tolerance
    if instants.size == 0:
        raise MeasurementError("no samples to judge start-up on")
    if outside[-1]:
        raise MeasurementError(f"still outside +/-{tolerance:.3g} of {target:.6g} at {instants[-1]:.4g} s")
    if not outside.any():
        return instants[0]
    return instants[np.nonzero(outside)[0][-1] + 1]


def final_value(values):
    return float(np.mean(values[-FINAL_EDGES:]))


def measure_startup(columns, clock, plus, minus, tail, vcm, source="waveform",
                    input_plus=None, input_minus=None, reference_tail=None):
    """Start-up figures read at every falling clock edge.

    The start-up time is the latest of three: the tail current within 5% of
    its final value, the output common mode within 20 mV of vcm, and the
    held differential output within 1 mV (0.05% of the 2 V full scale) of its
    final value. Final values are the means over the last edges. With the
    input columns the held output is also given as a signed ratio to the
    input, and with a reference tail current (A) the final tail as an error
    against it.

    A start-up time or tail error that cannot be read raises SettleError,
    which carries the final values read so that a bench can still print
    them.
    """
    time = columns["time"]
    clock_values = pick_column(columns, clock, source)
    edges = clock_edges(time, clock_values, 0.5 * np.max(clock_values), "falling")
    if edges.size <= FINAL_EDGES:
        raise MeasurementError(f"{source}: {edges.size} falling edges of {clock}, too few to judge start-up")

    # Held values at each edge
    current = np.abs(sample_at(time, pick_column(columns, tail, source), edges))
    held_plus = sample_at(time, pick_column(columns, plus, source), edges)
    held_minus = sample_at(time, pick_column(columns, minus, source), edges)
    common = 0.5 * (held_plus + held_minus)
    held = held_plus - held_minus

    # Final values
    final_current = final_value(current)
    final_held = final_value(held)
    finals = {"tail_ua": 1e6 * final_current}
    unread = []
    if reference_tail is not None:
        finals["tail_op_ua"] = 1e6 * reference_tail
        if reference_tail > 0:
            finals["tail_error_pct"] = 100 * (final_current - reference_tail) / reference_tail
        else:
            unread.append(f"reference tail current {reference_tail:.6g} A is not positive")
    finals["cm_error_mv"] = 1e3 * (final_value(common) - vcm)
    finals["held_mv"] = 1e3 * final_held
    if (input_plus is None) != (input_minus is None):
        raise MeasurementError(f"{source}: both input columns or neither")
    if input_plus is not None:
        driven = (sample_at(time, pick_column(columns, input_plus, source), edges)
                  - sample_at(time, pick_column(columns, input_minus, source), edges))
        final_input = final_value(driven)
        if abs(final_input) < HELD_BAND:
            raise MeasurementError(f"{source}: differential input {1e3 * final_input:.4g} mV, too small for a ratio")
        finals["input_mv"] = 1e3 * final_input
        finals["held_ratio"] = final_held / final_input

    # Start-up time
    try:
        if final_current <= 0:
            raise MeasurementError("the tail current ends at zero")
        tail_time = settle_time(edges, current, final_current, TAIL_BAND * final_current)
        common_time = settle_time(edges, common, vcm, COMMON_BAND)
        held_time = settle_time(edges, held, final_held, HELD_BAND)
    except MeasurementError as error:
        unread.insert(0, f"start-up time not read: {error}")
    if unread:
        raise SettleError(f"{source}: {'; '.join(unread)}", finals)
    return {
        "time_us": 1e6 * max(tail_time, common_time, held_time),
        "tail_time_us": 1e6 * tail_time,
        "cm_time_us": 1e6 * common_time,
        "held_time_us": 1e6 * held_time,
        **finals,
    }
