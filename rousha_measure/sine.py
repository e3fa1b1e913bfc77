# ---------------------------------------------------------------
# sine.py  held-output sine figures of a transient bench
# ---------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .errors import SamplingError, SettleError
from .sampling import clock_edges, sample_at, select_edges, time_average
from .spectrum import analyse
from .waveform import TIME_COLUMN, pick_column

CM_LIMIT_MV  = 10.0
MINIMUM_GAIN = 0.5


@dataclass(frozen=True)
class SineSetup:
    """Column names and record settings of one sine bench."""

    clock: str
    plus: str
    minus: str
    points: int
    cycles: int
    skip: int
    amplitude: float
    edge: str = "falling"
    threshold: float | None = None
    supply: str | None = None
    vcm: float | None = None
    load_plus: str | None = None
    load_minus: str | None = None
    load_delay: float | None = None


def measure_sine(columns, setup, source="waveform"):
    """Return the ordered figures of a sine bench waveform."""
    time = columns[TIME_COLUMN]
    clock = pick_column(columns, setup.clock, source)
    plus = pick_column(columns, setup.plus, source)
    minus = pick_column(columns, setup.minus, source)

    # Record edges
    threshold = setup.threshold
    if threshold is None:
        threshold = 0.5 * float(np.max(clock))
    edges = clock_edges(time, clock, threshold, setup.edge)
    if setup.skip < 0:
        raise SamplingError(f"skip must not be negative, got {setup.skip}")
    edges = select_edges(edges, setup.skip, setup.points, setup.edge)

    plus_held = sample_at(time, plus, edges)
    minus_held = sample_at(time, minus, edges)
    output = plus_held - minus_held

    # Settle-in check
    figures = {}
    if setup.vcm is not None:
        cm_error_mv = 1e3 * (0.5 * (plus_held[0] + minus_held[0]) - setup.vcm)
        if abs(cm_error_mv) > CM_LIMIT_MV:
            raise SettleError(
                f"common mode at the first record sample is {cm_error_mv:.3f} mV "
                f"from {setup.vcm:g} V, beyond +/-{CM_LIMIT_MV:g} mV: "
                f"the settle-in has not settled",
                {"cm_error_mv": cm_error_mv},
            )

    # Spectrum
    spectrum = analyse(
        output,
        setup.cycles,
        input_amplitude=setup.amplitude,
        min_amplitude=MINIMUM_GAIN * setup.amplitude,
    )
    figures["thd_dbc"] = spectrum.thd_dbc
    figures["gain_db"] = spectrum.gain_db
    figures["sfdr_dbc"] = spectrum.sfdr_dbc
    figures["sinad_db"] = spectrum.sinad_db
    figures["enob_bits"] = spectrum.enob_bits

    # Bench extras
    if setup.vcm is not None:
        figures["cm_error_mv"] = cm_error_mv
    if setup.supply is not None:
        current = pick_column(columns, setup.supply, source)
        figures["idd_ma"] = -1e3 * time_average(time, current, edges[0], edges[-1])
    if setup.load_plus is not None:
        load_plus = pick_column(columns, setup.load_plus, source)
        load_minus = pick_column(columns, setup.load_minus, source)
        instants = edges + setup.load_delay
        load = sample_at(time, load_plus, instants) - sample_at(time, load_minus, instants)
        figures["kept_error_mv"] = 1e3 * float(np.max(np.abs(load - output)))
    return figures
