"""Reading path measurements: edges of the detector clear and decision levels."""

import math

import numpy as np

from .waveform import MeasureError, _arrays, _window, peaks


def edge_kick(t, v, t_edge, before, after):
    """Largest excursion of v from its mean over `before` seconds ahead of t_edge, within `after` seconds of it.

    Keeps the sign of the excursion.
    """
    if before <= 0 or after <= 0:
        raise MeasureError(f"windows of {before:g} and {after:g} s around the edge")
    t, v = _arrays(t, v)
    if not np.all(np.isfinite(v)):
        raise MeasureError("a value is not finite")
    t_ref, v_ref = _window(t, v, t_edge - before, t_edge)
    if len(t_ref) < 2:
        raise MeasureError(f"{len(t_ref)} samples before the edge at {t_edge:g} s")
    reference = float(np.sum((v_ref[1:] + v_ref[:-1]) * np.diff(t_ref)) / 2 / (t_ref[-1] - t_ref[0]))
    _, v_after = _window(t, v, t_edge, t_edge + after)
    deviation = v_after - reference
    worst = int(np.argmax(np.abs(deviation)))
    return float(deviation[worst])


def overshoot(t, held, signal, t_edge, after):
    """How far the held level rises above the signal's own top within `after` seconds of t_edge.

    The top of the signal is the mean of its cycle peaks over the same
    window, so a held level that sits exactly on the peaks gives zero.
    """
    t, held = _arrays(t, held)
    _, signal = _arrays(t, signal)
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(signal))):
        raise MeasureError("a held or signal value is not finite")
    t_win, held_win = _window(t, held, t_edge, t_edge + after)
    _, signal_win = _window(t, signal, t_edge, t_edge + after)
    centre = 0.5 * (float(signal_win.max()) + float(signal_win.min()))
    _, tops = peaks(t_win, signal_win, centre, hysteresis=0.1)
    if len(tops) < 2:
        raise MeasureError(f"{len(tops)} signal peaks within {after:g} s of the edge")
    top = centre + float(np.mean(tops))
    return float(held_win.max()) - top


def bisection_level(low, high, start_low, start_high):
    """Decision level from the last bracket of a bisection, and whether it reached a bracket end.

    A level that reached an end lies outside the bracket searched, so the
    end is only a bound.
    """
    for name, value in (("low", low), ("high", high), ("start low", start_low), ("start high", start_high)):
        if not math.isfinite(value):
            raise MeasureError(f"bracket {name} is not finite")
    if not start_low < start_high:
        raise MeasureError(f"empty starting bracket {start_low:g} to {start_high:g}")
    if not start_low <= low <= high <= start_high:
        raise MeasureError(f"bracket {low:g} to {high:g} lies outside {start_low:g} to {start_high:g}")
    width = start_high - start_low
    at_end = low - start_low < 1e-9 * width or start_high - high < 1e-9 * width
    return 0.5 * (low + high), at_end
