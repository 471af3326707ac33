"""Reading path measurements: edges of the detector clear and decision levels."""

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


def decisions(t, cmp, times, vdd):
    """Comparator decisions read from CMP at the given times, True where CMP is high.

    A level between 20 and 80% of vdd is neither decision, so it fails.
    """
    t, cmp = _arrays(t, cmp)
    if not np.all(np.isfinite(cmp)):
        raise MeasureError("a CMP value is not finite")
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no decision times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"decision times {times.min():g} to {times.max():g} s outside the record "
                           f"{t[0]:g} to {t[-1]:g} s")
    levels = np.interp(times, t, cmp)
    unclear = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(unclear):
        index = int(np.argmax(unclear))
        raise MeasureError(f"CMP at {levels[index]:.3f} V at {times[index]:g} s is neither high nor low")
    return levels > 0.5 * vdd


def stepped_level(amplitudes, highs, resolution):
    """Decision level of a stepped record, and the width of the bracket that holds it.

    The level is the middle of the highest amplitude read low and the
    lowest read high, whatever the order of the steps. A record with no
    flip, a low read above a high, or a bracket wider than the resolution
    fails.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    highs = np.asarray(highs)
    if amplitudes.ndim != 1 or amplitudes.shape != highs.shape:
        raise MeasureError(f"{amplitudes.size} amplitudes against {highs.size} decisions")
    if not np.all(np.isfinite(amplitudes)):
        raise MeasureError("an amplitude is not finite")
    if highs.dtype != bool:
        raise MeasureError(f"decisions of type {highs.dtype}, not true or false")
    if not resolution > 0:
        raise MeasureError(f"resolution {resolution:g}")
    if highs.all() or not highs.any():
        state = "high" if highs.any() else "low"
        raise MeasureError(f"CMP never flips: {state} at every step from {amplitudes.min():g} "
                           f"to {amplitudes.max():g}")
    top_low = float(amplitudes[~highs].max())
    bottom_high = float(amplitudes[highs].min())
    if top_low >= bottom_high:
        raise MeasureError(f"CMP reads low at {top_low:g} but high at {bottom_high:g}")
    width = bottom_high - top_low
    if width > resolution * (1 + 1e-6):
        raise MeasureError(f"bracket {top_low:g} to {bottom_high:g} is wider than {resolution:g}")
    return 0.5 * (top_low + bottom_high), width
