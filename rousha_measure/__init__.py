# ---------------------------------------------------------------
# __init__.py  rousha sample-and-hold measurement package
# ---------------------------------------------------------------

from .corners import worst
from .errors import (
    MeasurementError,
    RecordError,
    SamplingError,
    SettleError,
    SpectrumError,
    WaveformError,
)
from .sampling import (clock_edges, held_samples, kept_instants, sample_at, time_average,
                       transfer_reads)
from .spectrum import SpectrumFigures, analyse, folded_bin, validate_record
from .sine import SineSetup, measure_sine
from .waveform import pick_column, read_waveform

__all__ = [
    "MeasurementError",
    "RecordError",
    "SamplingError",
    "SettleError",
    "SineSetup",
    "SpectrumError",
    "SpectrumFigures",
    "WaveformError",
    "analyse",
    "clock_edges",
    "folded_bin",
    "held_samples",
    "kept_instants",
    "measure_sine",
    "pick_column",
    "read_waveform",
    "sample_at",
    "time_average",
    "transfer_reads",
    "validate_record",
    "worst",
]
