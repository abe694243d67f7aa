"""mahsplitgate measurements"""


class MeasurementError(Exception):
    """A waveform, table or netlist that cannot give a trustworthy number."""


class NotSettled(MeasurementError):
    """The output power or supply current still moves between the check windows."""

    def __init__(self, message, delta_db=None, delta_rel=None):
        super().__init__(message)
        self.delta_db = delta_db
        self.delta_rel = delta_rel


from . import loop, model, ofdm, power, stability, staircase, stress, sweep, waveform  # noqa: E402

__all__ = [
    "MeasurementError",
    "NotSettled",
    "loop",
    "model",
    "ofdm",
    "power",
    "stability",
    "staircase",
    "stress",
    "sweep",
    "waveform",
]
