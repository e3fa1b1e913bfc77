# ---------------------------------------------------------------
# spectrum.py  coherent-record spectrum figures
# ---------------------------------------------------------------

import math
import operator
from dataclasses import dataclass, field

import numpy as np

from .errors import RecordError, SpectrumError

HARMONIC_ORDERS           = range(2, 10)
MINIMUM_FUNDAMENTAL_SHARE = 0.5
ENOB_OFFSET_DB            = 1.76
ENOB_DB_PER_BIT           = 6.02


@dataclass(frozen=True)
class SpectrumFigures:
    """Figures of one coherent record. SFDR is positive dB below the carrier."""

    amplitude: float
    thd_dbc: float
    sfdr_dbc: float
    sinad_db: float
    enob_bits: float
    gain_db: float | None
    spur_bin: int
    harmonic_bins: dict = field(default_factory=dict)
    harmonic_dbc: dict = field(default_factory=dict)


def validate_record(samples, points, cycles, min_amplitude=0.0):
    """Check length, coherence and a held fundamental; return the samples."""
    points = _whole_number(points, "points")
    cycles = _whole_number(cycles, "cycles")
    record = np.asarray(samples, dtype=float)

    # Shape and coherence
    if record.ndim != 1 or record.size != points:
        raise RecordError(f"record holds {record.size} samples, expected {points}")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a sample that is not a finite number")
    if not 0 < cycles < points / 2:
        raise RecordError(
            f"cycles must lie strictly between 0 and {points / 2:g}, got {cycles}"
        )
    if math.gcd(cycles, points) != 1:
        raise RecordError(
            f"record is not coherent: {cycles} cycles and {points} points "
            f"share the factor {math.gcd(cycles, points)}"
        )

    # Held signal present
    powers = bin_powers(record)
    amplitude = math.sqrt(2.0 * powers[cycles])
    if amplitude < min_amplitude:
        raise RecordError(
            f"no held signal: fundamental amplitude {amplitude:.6g} is below "
            f"{min_amplitude:.6g} (wrong clock edge?)"
        )
    alternating = powers[1:].sum()
    if alternating <= 0.0 or powers[cycles] < MINIMUM_FUNDAMENTAL_SHARE * alternating:
        share = powers[cycles] / alternating if alternating > 0.0 else 0.0
        raise RecordError(
            f"no held signal: fundamental holds {100 * share:.3g} % of the "
            f"record's AC power, below {100 * MINIMUM_FUNDAMENTAL_SHARE:g} % "
            f"(wrong clock edge?)"
        )
    return record


def analyse(samples, cycles, input_amplitude=None, min_amplitude=0.0,
            orders=HARMONIC_ORDERS):
    """Return THD, SFDR, SINAD, ENOB and gain of a coherent record."""
    record = validate_record(samples, np.size(samples), cycles, min_amplitude)
    points = record.size
    powers = bin_powers(record)
    carrier = powers[cycles]

    # Harmonics, folded into the first Nyquist zone
    harmonic_bins = {}
    for order in orders:
        index = folded_bin(order, cycles, points)
        if index == cycles:
            raise SpectrumError(
                f"harmonic {order} aliases onto the fundamental bin {cycles} "
                f"({points} points), so THD cannot be separated"
            )
        if index != 0:
            harmonic_bins[order] = index
    harmonic_dbc = {
        order: power_ratio_db(powers[index], carrier)
        for order, index in harmonic_bins.items()
    }
    # Harmonics that fold onto one bin share its power, so it is summed once
    distortion = sum(powers[index] for index in set(harmonic_bins.values()))

    # Spurs and noise, everything but DC and the fundamental
    others = powers.copy()
    others[[0, cycles]] = 0.0
    if others.size < 3:
        raise SpectrumError(f"{points} points leave no bin beside the fundamental")
    spur_bin = int(np.argmax(others))

    sinad_db = power_ratio_db(carrier, others.sum())
    amplitude = math.sqrt(2.0 * carrier)
    gain_db = None
    if input_amplitude is not None:
        if not input_amplitude > 0:
            raise SpectrumError(
                f"input amplitude must be positive, got {input_amplitude}"
            )
        gain_db = 20.0 * math.log10(amplitude / input_amplitude)

    return SpectrumFigures(
        amplitude=amplitude,
        thd_dbc=power_ratio_db(distortion, carrier),
        sfdr_dbc=power_ratio_db(carrier, others[spur_bin]),
        sinad_db=sinad_db,
        enob_bits=(sinad_db - ENOB_OFFSET_DB) / ENOB_DB_PER_BIT,
        gain_db=gain_db,
        spur_bin=spur_bin,
        harmonic_bins=harmonic_bins,
        harmonic_dbc=harmonic_dbc,
    )


# ---------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------

def bin_powers(record):
    """Return the one-sided power of every bin (rectangular window)."""
    points = len(record)
    spectrum = np.fft.rfft(record) / points
    powers = 2.0 * np.abs(spectrum) ** 2
    powers[0] /= 2.0
    if points % 2 == 0:
        powers[-1] /= 2.0
    return powers


def folded_bin(order, cycles, points):
    """Return the first-Nyquist-zone bin of a harmonic."""
    index = (order * cycles) % points
    return points - index if index > points // 2 else index


def power_ratio_db(numerator, denominator):
    """Return 10 log10 of a power ratio, infinite at the limits."""
    if numerator <= 0.0:
        return -math.inf
    if denominator <= 0.0:
        return math.inf
    return 10.0 * math.log10(numerator / denominator)


def _whole_number(value, name):
    if isinstance(value, bool):
        raise RecordError(f"{name} must be an integer, got {value!r}")
    try:
        return operator.index(value)
    except TypeError:
        raise RecordError(f"{name} must be an integer, got {value!r}") from None
