# ---------------------------------------------------------------
# sine.py  held-output sine figures of a transient bench
# ---------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .errors import RecordError, SamplingError, SettleError
from .sampling import (clock_edges, kept_instants, sample_at, select_edges, time_average,
                       transfer_reads)
from .spectrum import HARMONIC_ORDERS, analyse
from .waveform import TIME_COLUMN, pick_column

CM_DRIFT_MV  = 1.0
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
    # A record is refused only while its common mode still moves. A common
    # mode settled away from vcm leaves a valid record, so its error is
    # printed for a row to judge.
    figures = {}
    if setup.vcm is not None:
        cm_error_mv = 1e3 * (0.5 * (plus_held[0] + minus_held[0]) - setup.vcm)
        cm_drift_mv = common_mode_drift_mv(plus_held, minus_held, setup.cycles)
        if abs(cm_drift_mv) > CM_DRIFT_MV:
            raise SettleError(
                f"common mode moves by {cm_drift_mv:.3f} mV between the record's halves, "
                f"beyond +/-{CM_DRIFT_MV:g} mV: the settle-in has not settled",
                {"cm_error_mv": cm_error_mv, "cm_drift_mv": cm_drift_mv},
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


def common_mode_drift_mv(plus, minus, cycles):
    """Move of a record's common mode from its first half to its second, in mV.

    The common mode can follow the signal (a single-ended drive, a circuit
    fault), so the input's fundamental and the harmonics that THD counts
    are fitted alongside the step between the halves, and only a common
    mode that is still settling reads as drift.
    """
    common = 0.5 * (np.asarray(plus, dtype=float) + np.asarray(minus, dtype=float))
    count = common.size
    if count < 2:
        raise RecordError("a record of one sample has no common-mode drift")
    index = np.arange(count)
    columns = [np.ones(count), (index >= count - count // 2).astype(float)]
    for order in (1, *HARMONIC_ORDERS):
        phase = 2 * np.pi * order * cycles * index / count
        columns += [np.cos(phase), np.sin(phase)]
    fit = np.linalg.lstsq(np.column_stack(columns), common, rcond=None)[0]
    return 1e3 * float(fit[1])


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
