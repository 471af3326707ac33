"""Measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import (
    MeasureError,
    frequency,
    growth_rate,
    linearity,
    load,
    mean_peak,
    peaks,
    settle_time,
    thd,
    harmonics,
    worst_abs_error,
    worst_max,
    worst_min,
)

CASES = Path(__file__).parent / "cases"
F0 = 1.5e6


def uneven_time(stop, low=2e-9, high=12e-9, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, int(2 * stop / low))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def write(path, text):
    path.write_text(text)
    return path


# Frequency

def test_frequency_uneven_steps():
    t = uneven_time(20e-6)
    v = 0.9 + 0.08 * np.sin(2 * math.pi * F0 * t + 0.3)
    assert frequency(t, v, 2e-6, 19e-6) == pytest.approx(F0, rel=1e-3)


def test_frequency_ignores_offset_and_harmonic():
    t = uneven_time(20e-6, seed=2)
    w = 2 * math.pi * F0 * t
    v = 0.86 + 0.08 * np.sin(w) + 0.03 * np.sin(2 * w + 1.0)
    assert frequency(t, v, 1e-6, 19e-6) == pytest.approx(F0, rel=1e-3)


def test_frequency_needs_three_crossings():
    t = uneven_time(2e-6)
    v = np.sin(2 * math.pi * F0 * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.0, 1.2e-6)


def test_frequency_window_outside_record():
    t = uneven_time(5e-6)
    v = np.sin(2 * math.pi * F0 * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 1e-6, 6e-6)


# Distortion

def test_thd_second_and_third_harmonic():
    t = uneven_time(12e-6, seed=3)
    w = 2 * math.pi * F0 * t
    v = 0.9 + 0.1 * (np.sin(w) + 0.01 * np.sin(2 * w + 0.4) + 0.02 * np.sin(3 * w + 1.1))
    assert thd(t, v, F0, 1e-6, 11.9e-6) == pytest.approx(math.sqrt(5), abs=0.05)


def test_harmonics_one_by_one():
    t = uneven_time(12e-6, seed=3)
    w = 2 * math.pi * F0 * t
    v = 0.9 + 0.1 * (np.sin(w) + 0.01 * np.sin(2 * w + 0.4) + 0.02 * np.sin(3 * w + 1.1))
    levels = harmonics(t, v, F0, 1e-6, 11.9e-6)
    assert levels[2] == pytest.approx(1.0, abs=0.03)
    assert levels[3] == pytest.approx(2.0, abs=0.03)
    assert levels[5] < 0.01


def test_thd_pure_sine():
    t = uneven_time(12e-6, seed=4)
    v = 0.9 + 0.1 * np.sin(2 * math.pi * F0 * t)
    assert thd(t, v, F0, 1e-6, 11.9e-6) < 0.01


def test_thd_needs_ten_periods():
    t = uneven_time(12e-6)
    v = np.sin(2 * math.pi * F0 * t)
    with pytest.raises(MeasureError):
        thd(t, v, F0, 1e-6, 1e-6 + 9.5 / F0)


# Envelope

@pytest.mark.parametrize("rate", [3e4, -3e4])
def test_growth_rate_and_sign(rate):
    t = uneven_time(60e-6, seed=5)
    v = 0.9 + 0.01 * np.exp(rate * t) * np.sin(2 * math.pi * F0 * t)
    t_peaks, amplitudes = peaks(t, v, 0.9)
    assert len(t_peaks) == pytest.approx(90, abs=1)
    assert growth_rate(t_peaks, amplitudes) == pytest.approx(rate, rel=0.01)


def test_peaks_take_the_positive_side():
    t = uneven_time(10.2 / F0, seed=6)
    w = 2 * math.pi * F0 * t
    v = 0.9 - 0.1 * np.cos(w) + 0.02 * np.cos(2 * w)
    t_peaks, amplitudes = peaks(t, v, 0.9)
    # positive peak of -cos(w) + 0.2 cos(2w) is 1.2 at w = pi, one in each of 10 periods
    assert len(t_peaks) == 10
    assert amplitudes == pytest.approx(0.12, rel=1e-3)
    assert t_peaks == pytest.approx((np.arange(10) + 0.5) / F0, abs=2e-9)


def test_mean_peak_about_its_own_mean():
    t = uneven_time(20e-6, seed=11)
    w = 2 * math.pi * F0 * t
    # Offsets of both signs: the amplitude must not carry them, in either direction
    for offset in (0.015, -0.015):
        v = 0.9 + offset + 0.07 * np.sin(w)
        amplitude, centre = mean_peak(t, v, 5e-6, 15e-6)
        assert amplitude == pytest.approx(0.07, rel=1e-2)
        assert centre == pytest.approx(0.9 + offset, abs=1e-3)


def test_mean_peak_needs_three_cycles():
    t = uneven_time(20e-6, seed=12)
    v = 0.9 + 0.07 * np.sin(2 * math.pi * F0 * t)
    with pytest.raises(MeasureError):
        mean_peak(t, v, 5e-6, 5e-6 + 1.5 / F0)
    with pytest.raises(MeasureError):
        mean_peak(t, v, 5e-6, 30e-6)


def test_settle_time_into_band():
    t = uneven_time(60e-6, seed=7)
    envelope = 0.085 + 0.065 * np.exp(-t / 20e-6)
    v = 0.9 + envelope * np.sin(2 * math.pi * F0 * t)
    t_peaks, amplitudes = peaks(t, v, 0.9)
    entry = 20e-6 * math.log(0.065 / 0.035)
    settled = settle_time(t_peaks, amplitudes, 0.05, 0.12)
    assert entry <= settled <= entry + 1 / F0


def test_settle_time_never():
    t_peaks = np.arange(10) * 1e-6
    assert settle_time(t_peaks, np.full(10, 0.15), 0.05, 0.12) is None
    late = np.full(10, 0.09)
    late[-1] = 0.13
    assert settle_time(t_peaks, late, 0.05, 0.12) is None
    with pytest.raises(MeasureError):
        settle_time([], [], 0.05, 0.12)


# Tuning law

def test_linearity_known_bend():
    vc = np.linspace(1.2, 1.6, 9)
    u = vc - 1.4
    bend = 1e6 * (u**2 - np.mean(u**2))
    f = 1.5e6 + 2.5e6 * u + bend
    # points outside the band must be left out of the fit
    vc_all = np.concatenate(([1.0], vc, [1.8]))
    f_all = np.concatenate(([0.5e6], f, [2.5e6]))
    result = linearity(vc_all, f_all, 0.9e6, 2.1e6)
    assert result.error_pct == pytest.approx(100 * bend[0] / 1.0e6, rel=1e-6)
    assert result.error_pct == pytest.approx(2.3333, abs=1e-3)
    assert result.vc_worst == pytest.approx(1.2)
    assert result.slope == pytest.approx(2.5e6, rel=1e-9)


def test_linearity_needs_three_points():
    with pytest.raises(MeasureError):
        linearity([1.2, 1.4, 1.6], [0.5e6, 1.5e6, 2.5e6], 1e6, 2e6)


# Worst of several

def test_worst_is_order_free():
    corners = {"tt": 1.0, "ss_cold": -3.0, "ff_hot": 2.5}
    backwards = dict(reversed(list(corners.items())))
    for items in (corners, backwards):
        assert worst_abs_error(items, 0.0) == ("ss_cold", -3.0)
        assert worst_max(items) == ("ff_hot", 2.5)
        assert worst_min(items) == ("ss_cold", -3.0)


def test_worst_ties_are_order_free():
    pairs = [("a", -2.0), ("b", 2.0), ("c", 2.0)]
    assert worst_abs_error(pairs, 0.0) == ("b", 2.0)
    assert worst_abs_error(pairs[::-1], 0.0) == ("b", 2.0)
    assert worst_max(pairs[::-1]) == ("b", 2.0)
    assert worst_min([("x", 1.0), ("w", 1.0)]) == ("w", 1.0)


def test_worst_rejects_nan():
    with pytest.raises(MeasureError):
        worst_max({"tt": 1.0, "ss_cold": float("nan")})


# Files

def test_load_ngspice_file():
    t, (a, b) = load(CASES / "wrdata_sines.txt")
    assert len(t) == len(a) == len(b) > 100
    assert frequency(t, a, 0.5e-6, 4e-6) == pytest.approx(1.5e6, rel=1e-3)
    assert frequency(t, b, 0.5e-6, 4e-6) == pytest.approx(3e6, rel=1e-3)


def test_load_round_trip(tmp_path):
    text = "0 0.1 0 1\n1e-9 0.2 1e-9 2\n3e-9 0.3 3e-9 3\n"
    t, values = load(write(tmp_path / "ok.txt", text))
    assert t.tolist() == [0, 1e-9, 3e-9]
    assert values.tolist() == [[0.1, 0.2, 0.3], [1, 2, 3]]


def test_load_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        load(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        ("0 0.1\n1e-9 abc\n2e-9 0.3\n", ":2: not a number"),
        ("0 0.1 0 1\n1e-9 0.2 1e-9 2\n2e-9 0.3 2e-9\n", ":3: 3 columns"),
        ("0 0.1 1\n1e-9 0.2 2\n", "3 columns, expected pairs"),
        ("0 0.1\n2e-9 0.2\n1e-9 0.3\n", "does not increase"),
        ("0 0.1\n1e-9 nan\n", "not finite"),
        ("0 0.1\n", "only one time point"),
    ],
)
def test_load_rejects_bad_files(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        load(write(tmp_path / "bad.txt", text))


def test_short_record_fails(tmp_path):
    t = np.linspace(0, 1.5e-6, 200)
    v = np.sin(2 * math.pi * F0 * t)
    lines = "".join(f"{a:.10e} {b:.10e}\n" for a, b in zip(t, v))
    t, (v,) = load(write(tmp_path / "short.txt", lines))
    with pytest.raises(MeasureError):
        frequency(t, v, 0.0, 1.5e-6)
    with pytest.raises(MeasureError):
        thd(t, v, F0, 0.0, 1.5e-6)
