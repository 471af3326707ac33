"""cintone measurements."""

from .reading import decisions, edge_kick, overshoot, stepped_level
from .waveform import (
    Linearity,
    MeasureError,
    frequency,
    growth_rate,
    harmonics,
    linearity,
    load,
    mean_peak,
    peaks,
    settle_time,
    thd,
    thd_of,
    worst_abs_error,
    worst_max,
    worst_min,
)

__all__ = [
    "Linearity",
    "MeasureError",
    "decisions",
    "edge_kick",
    "overshoot",
    "frequency",
    "growth_rate",
    "harmonics",
    "linearity",
    "load",
    "mean_peak",
    "peaks",
    "settle_time",
    "stepped_level",
    "thd",
    "thd_of",
    "worst_abs_error",
    "worst_max",
    "worst_min",
]
