from .ideal import RationalFilter, TOUVRA, step_response
from .measure import node_levels, pick_worst, shape_error, step_peak, thd, wake_up_time
from .waveform import MeasurementError, Record, check_trace, read_wrdata

__all__ = [
    "MeasurementError",
    "RationalFilter",
    "Record",
    "TOUVRA",
    "check_trace",
    "node_levels",
    "pick_worst",
    "read_wrdata",
    "shape_error",
    "step_peak",
    "step_response",
    "thd",
    "wake_up_time",
]
