"""Waveform measurements."""

import math
import os
from dataclasses import dataclass

import numpy as np

HARMONICS = range(2, 10)
MIN_THD_PERIODS = 10
SAMPLES_PER_PERIOD = 256


class MeasureError(ValueError):
    """A waveform or a set of figures that cannot be measured."""


@dataclass(frozen=True)
class Linearity:
    error_pct: float
    vc_worst: float
    slope: float
    intercept: float


def load(path):
    """Read an ngspice wrdata file into (t, values), values[k] is signal k."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")

    rows = []
    width = None
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if width is None:
                width = len(fields)
                if width < 2 or width % 2:
                    raise MeasureError(
                        f"{path}:{number}: {width} columns, expected pairs of time and value")
            elif len(fields) != width:
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} columns, expected {width}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(
                    f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{path}:{number}: value is not finite")
            rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if len(data) < 2:
        raise MeasureError(f"{path}: only one time point")

    t = data[:, 0]
    times = data[:, 0::2]
    if np.any(times != t[:, None]):
        raise MeasureError(f"{path}: the time columns differ")
    steps = np.diff(t)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise MeasureError(
            f"{path}: time does not increase after t = {t[bad]:.6g} s (data row {bad + 1})")
    return t, data[:, 1::2].T.copy()


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("t and v must be 1-D arrays of equal length")
    if len(t) < 2:
        raise MeasureError(f"{len(t)} samples, need 2")
    return t, v


def _window(t, v, t_from, t_to):
    t, v = _arrays(t, v)
    if not t_from < t_to:
        raise MeasureError(f"empty window {t_from:g} to {t_to:g} s")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(
            f"window {t_from:g} to {t_to:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t >= t_from) & (t <= t_to)
    return t[inside], v[inside]


def _mean(t, v):
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def _crossings(t, v, level, rising, hysteresis):
    """Interpolated times where v crosses level, re-armed only past the hysteresis band."""
    x = (v - level) if rising else (level - v)
    candidates = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    below = np.nonzero(x < -hysteresis)[0]
    times = []
    last = -1
    for i in candidates:
        k = np.searchsorted(below, last, side="right")
        if k == len(below) or below[k] > i:
            continue
        fraction = -x[i] / (x[i + 1] - x[i])
        times.append(t[i] + fraction * (t[i + 1] - t[i]))
        last = i
    return np.array(times)


def frequency(t, v, t_from, t_to, hysteresis=0.1):
    """Mean frequency from rising crossings of the window's mean value.

    A crossing counts only after the signal has been below the mean by
    hysteresis times half its peak-to-peak swing, so noise near the mean
    cannot add crossings.
    """
    t, v = _window(t, v, t_from, t_to)
    level = _mean(t, v)
    band = hysteresis * (v.max() - v.min()) / 2
    times = _crossings(t, v, level, True, band)
    if len(times) < 3:
        raise MeasureError(
            f"{len(times)} rising crossings between {t_from:g} and {t_to:g} s, need 3")
    return (len(times) - 1) / (times[-1] - times[0])


def peaks(t, v, centre, hysteresis=0.0):
    """Positive peak of each whole cycle above centre, as (times, amplitudes).

    With a hysteresis above zero a cycle starts only after the signal has
    been below centre by that fraction of half its peak-to-peak swing.
    """
    t, v = _arrays(t, v)
    band = hysteresis * (v.max() - v.min()) / 2
    up = _crossings(t, v, centre, True, band)
    down = _crossings(t, v, centre, False, band)

    times = []
    amplitudes = []
    for start in up:
        k = np.searchsorted(down, start, side="right")
        if k == len(down):
            break
        first = np.searchsorted(t, start, side="right")
        stop = np.searchsorted(t, down[k], side="left")
        if stop <= first:
            continue
        i = first + int(np.argmax(v[first:stop]))
        peak_time, peak_value = t[i], v[i]

        # Refine with the parabola through the top sample and its neighbours
        if 0 < i < len(t) - 1:
            x = t[i - 1:i + 2] - t[i]
            y = v[i - 1:i + 2]
            a, b, c = np.polyfit(x, y, 2)
            if a < 0:
                offset = -b / (2 * a)
                if x[0] <= offset <= x[2]:
                    peak_time = t[i] + offset
                    peak_value = c - b * b / (4 * a)
        times.append(peak_time)
        amplitudes.append(peak_value - centre)
    return np.array(times), np.array(amplitudes)


def mean_peak(t, v, t_from, t_to):
    """Mean positive peak of v about its own mean in a window, and that mean, as (amplitude, centre).

    The amplitude is measured from the window's own mean, so a DC offset of
    the record drops out. Fewer than three whole cycles fail.
    """
    t, v = _window(t, v, t_from, t_to)
    centre = float(np.mean(v))
    _, amplitudes = peaks(t, v, centre)
    if len(amplitudes) < 3:
        raise MeasureError(f"{len(amplitudes)} peaks between {t_from:g} and {t_to:g} s")
    return float(np.mean(amplitudes)), centre


def growth_rate(t_peaks, amplitudes):
    """Envelope growth rate in 1/s (negative when decaying) from a fit of log(amplitude)."""
    t_peaks = np.asarray(t_peaks, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(t_peaks) < 3:
        raise MeasureError(f"{len(t_peaks)} peaks, need 3 for a growth rate")
    if np.any(amplitudes <= 0):
        raise MeasureError("a peak lies at or below the centre")
    slope, _ = np.polyfit(t_peaks, np.log(amplitudes), 1)
    return float(slope)


def settle_time(t_peaks, amplitudes, low, high):
    """Time of the first peak from which every later peak lies inside [low, high].

    Returns None when the last peak lies outside, because the record then
    ends before the amplitude settles. Raises MeasureError when there are
    no peaks or the band is empty.
    """
    t_peaks = np.asarray(t_peaks, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if not len(t_peaks):
        raise MeasureError("no peaks to settle")
    if not low <= high:
        raise MeasureError(f"empty band {low:g} to {high:g}")
    outside = np.nonzero((amplitudes < low) | (amplitudes > high))[0]
    if not len(outside):
        return float(t_peaks[0])
    last = outside[-1]
    if last == len(t_peaks) - 1:
        return None
    return float(t_peaks[last + 1])


def _resample(t, v, grid):
    """Cubic Hermite interpolation with three-point slopes, for uneven time steps."""
    h = np.diff(t)
    d = np.diff(v) / h
    m = np.empty_like(v)
    m[0] = d[0]
    m[-1] = d[-1]
    m[1:-1] = (d[:-1] * h[1:] + d[1:] * h[:-1]) / (h[:-1] + h[1:])

    k = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, len(t) - 2)
    s = (grid - t[k]) / h[k]
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s * s * (3 - 2 * s)
    h11 = s * s * (s - 1)
    return h00 * v[k] + h10 * h[k] * m[k] + h01 * v[k + 1] + h11 * h[k] * m[k + 1]


def thd(t, v, f0, t_from, t_to):
    """THD in percent from harmonics 2 to 9, over the whole periods that start at t_from."""
    return thd_of(harmonics(t, v, f0, t_from, t_to))


def thd_of(levels):
    """THD in percent from the harmonics that harmonics() returns."""
    return float(math.sqrt(sum(levels[k] ** 2 for k in HARMONICS)))


def harmonics(t, v, f0, t_from, t_to):
    """Each harmonic 2 to 9 in percent of the fundamental, as a dict by order.

    The fit is over the whole periods that start at t_from.
    """
    window, _ = _window(t, v, t_from, t_to)
    if f0 <= 0:
        raise MeasureError(f"fundamental {f0:g} Hz")
    periods = int(math.floor((t_to - t_from) * f0 * (1 + 1e-9)))
    if periods < MIN_THD_PERIODS:
        raise MeasureError(
            f"{periods} periods of {f0:g} Hz in the window, need {MIN_THD_PERIODS}")
    if len(window) < 4:
        raise MeasureError(f"{len(window)} samples in the window")

    # Resample from the whole record, so the grid ends never extrapolate
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    count = periods * SAMPLES_PER_PERIOD
    grid = t_from + np.arange(count) / (SAMPLES_PER_PERIOD * f0)
    samples = _resample(t, v, grid)

    omega = 2 * math.pi * f0 * (grid - t_from)
    columns = [np.ones_like(grid)]
    for k in range(1, max(HARMONICS) + 1):
        columns += [np.cos(k * omega), np.sin(k * omega)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    magnitude = np.hypot(coefficients[1::2], coefficients[2::2])
    if magnitude[0] == 0:
        raise MeasureError("no fundamental")
    return {k: float(100 * magnitude[k - 1] / magnitude[0]) for k in HARMONICS}


def linearity(vc, f, f_low, f_high):
    """Largest deviation of f from its best-fit line against vc, in percent of the line."""
    vc = np.asarray(vc, dtype=float)
    f = np.asarray(f, dtype=float)
    if vc.shape != f.shape:
        raise MeasureError("vc and f differ in length")
    inside = (f >= f_low) & (f <= f_high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(
            f"{np.count_nonzero(inside)} points between {f_low:g} and {f_high:g} Hz, need 3")
    x, y = vc[inside], f[inside]
    slope, intercept = np.polyfit(x, y, 1)
    line = slope * x + intercept
    deviation = np.abs(y - line) / np.abs(line) * 100
    worst = int(np.argmax(deviation))
    return Linearity(float(deviation[worst]), float(x[worst]), float(slope), float(intercept))


def _pairs(items):
    pairs = list(items.items()) if isinstance(items, dict) else list(items)
    if not pairs:
        raise MeasureError("nothing to pick a worst from")
    for label, value in pairs:
        if not math.isfinite(value):
            raise MeasureError(f"{label}: value is not finite")
    # Sort first, so ties go to the smallest label whatever the input order
    return sorted(pairs, key=lambda pair: (str(pair[0]), pair[1]))


def worst_max(items):
    """(label, value) with the largest value."""
    return max(_pairs(items), key=lambda pair: pair[1])


def worst_min(items):
    """(label, value) with the smallest value."""
    return min(_pairs(items), key=lambda pair: pair[1])


def worst_abs_error(items, target):
    """(label, error) with the largest abs(value - target); equal magnitudes go to the positive error."""
    errors = [(label, value - target) for label, value in _pairs(items)]
    return max(errors, key=lambda pair: (abs(pair[1]), pair[1]))
