# ---------------------------------------------------------------
# startup.py  start-up time from sampled bias and common mode
# ---------------------------------------------------------------

import numpy as np

from .errors import MeasurementError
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


def measure_startup(columns, clock, plus, minus, tail, vcm, source="waveform"):
    """Start-up figures read at every falling clock edge.

    The tail current must come within 5% of its final value, the output
    common mode within 20 mV of vcm, and the held differential output
    within 1 mV (0.05% of the 2 V full scale) of its final value. Final
    values are the means over the last edges.
    """
    time = columns["time"]
    clock_values = pick_column(columns, clock, source)
    edges = clock_edges(time, clock_values, 0.5 * np.max(clock_values), "falling")
    if edges.size <= FINAL_EDGES:
        raise MeasurementError(f"{source}: {edges.size} falling edges of {clock}, too few to judge start-up")

    current = np.abs(sample_at(time, pick_column(columns, tail, source), edges))
    held_plus = sample_at(time, pick_column(columns, plus, source), edges)
    held_minus = sample_at(time, pick_column(columns, minus, source), edges)
    common = 0.5 * (held_plus + held_minus)
    held = held_plus - held_minus
    final_current = float(np.mean(current[-FINAL_EDGES:]))
    final_held = float(np.mean(held[-FINAL_EDGES:]))
    if final_current <= 0:
        raise MeasurementError(f"{source}: the tail current ends at zero")

    tail_time = settle_time(edges, current, final_current, TAIL_BAND * final_current)
    common_time = settle_time(edges, common, vcm, COMMON_BAND)
    held_time = settle_time(edges, held, final_held, HELD_BAND)
    return {
        "time_us": 1e6 * max(tail_time, common_time, held_time),
        "tail_time_us": 1e6 * tail_time,
        "cm_time_us": 1e6 * common_time,
        "held_time_us": 1e6 * held_time,
        "tail_ua": 1e6 * final_current,
        "cm_error_mv": 1e3 * (float(np.mean(common[-FINAL_EDGES:])) - vcm),
        "held_mv": 1e3 * final_held,
    }
