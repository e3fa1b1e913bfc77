# ---------------------------------------------------------------
# sine.py  held-output sine figures of a transient bench
# ---------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .errors import SamplingError, SettleError
from .sampling import (clock_edges, kept_instants, sample_at, select_edges, time_average,
                       transfer_reads)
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
    kept_plus: str | None = None
    kept_minus: str | None = None
    window: tuple[str, str, str, str] | None = None
    transfer: tuple[str, ...] | None = None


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

    # Spectrum of the kept charge, the SHA output beside it
    kept = None
    if setup.kept_plus is not None:
        phases = [pick_column(columns, name, source) for name in setup.window]
        controls = [pick_column(columns, name, source) for name in setup.transfer]
        high = float(np.max(clock))
        if edges.size < 2:
            raise SamplingError("the kept charge needs at least two sampling edges")
        period = float(np.median(np.diff(edges)))
        _, window = kept_instants(time, *phases, high, edges, period)
        reads = transfer_reads(time, *phases, controls, high, edges)
        kept = (sample_at(time, pick_column(columns, setup.kept_plus, source), reads)
                - sample_at(time, pick_column(columns, setup.kept_minus, source), reads))
        figures.update(_spectrum(kept, setup))
        figures.update(_spectrum(output, setup, "out_"))
        figures["kept_error_mv"] = 1e3 * float(np.max(np.abs(kept - output)))
        figures["kept_read_ps"] = 1e12 * float(np.mean(reads - edges))
        figures["kept_window_ps"] = 1e12 * float(np.min(window))
    else:
        figures.update(_spectrum(output, setup))

    # Bench extras
    if setup.vcm is not None:
        figures["cm_error_mv"] = cm_error_mv
    if setup.supply is not None:
        current = pick_column(columns, setup.supply, source)
        figures["idd_ma"] = -1e3 * time_average(time, current, edges[0], edges[-1])
    return figures


def _spectrum(record, setup, prefix=""):
    spectrum = analyse(
        record,
        setup.cycles,
        input_amplitude=setup.amplitude,
        min_amplitude=MINIMUM_GAIN * setup.amplitude,
    )
    return {
        f"{prefix}thd_dbc": spectrum.thd_dbc,
        f"{prefix}gain_db": spectrum.gain_db,
        f"{prefix}sfdr_dbc": spectrum.sfdr_dbc,
        f"{prefix}sinad_db": spectrum.sinad_db,
        f"{prefix}enob_bits": spectrum.enob_bits,
    }
