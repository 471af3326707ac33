"""cintone measurements."""

from .reading import bisection_level, edge_kick, overshoot
from .waveform import (
    Linearity,
    MeasureError,
    frequency,
    growth_rate,
    harmonics,
    linearity,
    load,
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
    "bisection_level",
    "edge_kick",
    "overshoot",
    "frequency",
    "growth_rate",
    "harmonics",
    "linearity",
    "load",
    "peaks",
    "settle_time",
    "thd",
    "thd_of",
    "worst_abs_error",
    "worst_max",
    "worst_min",
]
