# ---------------------------------------------------------------
# errors.py  measurement exceptions
# ---------------------------------------------------------------


class MeasurementError(Exception):
    """Base of every error raised by rousha_measure."""


class WaveformError(MeasurementError):
    """A waveform file is missing, empty or malformed."""


class SamplingError(MeasurementError):
    """The clock does not give the held samples asked for."""


class RecordError(MeasurementError):
    """A record is not fit for a coherent spectrum."""


class SpectrumError(MeasurementError):
    """A spectrum figure cannot be formed from the record."""


class SettleError(MeasurementError):
    """The settle-in has not settled, so the record is void."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = dict(figures)
