from .checks import MeasurementError
from .edges import (Pulse, crossings, leading_edge, level_at, pulse_count, pulses,
                    slope_at_crossing, width, width_steps)
from .noise import integrate_noise, jitter
from .report import report
from .wrdata import read_wrdata

__all__ = [
    "MeasurementError", "Pulse", "crossings", "integrate_noise", "jitter", "leading_edge",
    "level_at", "pulse_count", "pulses", "read_wrdata", "report", "slope_at_crossing",
    "width", "width_steps",
]
