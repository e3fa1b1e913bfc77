# ---------------------------------------------------------------
# startup.py  start-up time from sampled bias and common mode
# ---------------------------------------------------------------

import numpy as np

from .errors import MeasurementError
from .sampling import clock_edges, sample_at
from .waveform import pick_column

FINAL_EDGES = 5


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

    The tail current must come within 5% of its final value (the mean of the
    last edges) and the output common mode within 20 mV of vcm.
    """
    time = columns["time"]
    clock_values = pick_column(columns, clock, source)
    edges = clock_edges(time, clock_values, 0.5 * np.max(clock_values), "falling")
    if edges.size <= FINAL_EDGES:
        raise MeasurementError(f"{source}: {edges.size} falling edges of {clock}, too few to judge start-up")

    current = np.abs(sample_at(time, pick_column(columns, tail, source), edges))
    common = 0.5 * (sample_at(time, pick_column(columns, plus, source), edges)
                    + sample_at(time, pick_column(columns, minus, source), edges))
    final_current = float(np.mean(current[-FINAL_EDGES:]))
    if final_current <= 0:
        raise MeasurementError(f"{source}: the tail current ends at zero")

    tail_time = settle_time(edges, current, final_current, 0.05 * final_current)
    common_time = settle_time(edges, common, vcm, 0.020)
    return {
        "time_us": 1e6 * max(tail_time, common_time),
        "tail_time_us": 1e6 * tail_time,
        "cm_time_us": 1e6 * common_time,
        "tail_ua": 1e6 * final_current,
        "cm_error_mv": 1e3 * (float(np.mean(common[-FINAL_EDGES:])) - vcm),
    }
