"""Reading path measurement tests."""

import math

import numpy as np
import pytest

from measure import MeasureError, bisection_level, edge_kick, overshoot

EDGE = 5e-6


def record(stop=25e-6, points=25001):
    return np.linspace(0.0, stop, points)


def sine(t, mean=0.9, amplitude=0.1, f=1.5e6):
    return mean + amplitude * np.sin(2 * math.pi * f * t)


# edge_kick

def test_kick_keeps_sign_and_size():
    print("edge kick: a 3 mV bump and a 5 mV dip after the edge")
    t = record()
    bump = 0.8 + 0.003 * np.exp(-((t - EDGE - 0.5e-6) / 0.2e-6) ** 2)
    dip = 0.8 - 0.005 * np.exp(-((t - EDGE - 0.5e-6) / 0.2e-6) ** 2)
    assert edge_kick(t, bump, EDGE, 1e-6, 2e-6) == pytest.approx(0.003, rel=1e-3)
    assert edge_kick(t, dip, EDGE, 1e-6, 2e-6) == pytest.approx(-0.005, rel=1e-3)


def test_kick_ignores_a_level_before_the_edge():
    print("edge kick: a flat offset is no kick")
    t = record()
    assert abs(edge_kick(t, np.full_like(t, 0.85), EDGE, 1e-6, 2e-6)) < 1e-12


def test_kick_rejects_bad_input():
    print("edge kick: missing, garbled and out-of-record input")
    t = record()
    v = np.full_like(t, 0.8)
    with pytest.raises(MeasureError):
        edge_kick(t[:-1], v, EDGE, 1e-6, 2e-6)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        edge_kick(t, garbled, EDGE, 1e-6, 2e-6)
    with pytest.raises(MeasureError):
        edge_kick(t, v, 24.5e-6, 1e-6, 2e-6)
    with pytest.raises(MeasureError):
        edge_kick(t, v, EDGE, 0.0, 2e-6)


# overshoot

def test_overshoot_of_a_held_level():
    print("overshoot: held 4 mV above a 100 mV peak, then 6 mV below")
    t = record()
    signal = sine(t)
    above = np.where(t > EDGE + 1e-6, 1.004, 0.9)
    below = np.where(t > EDGE + 1e-6, 0.994, 0.9)
    assert overshoot(t, above, signal, EDGE, 20e-6) == pytest.approx(0.004, abs=5e-5)
    assert overshoot(t, below, signal, EDGE, 20e-6) == pytest.approx(-0.006, abs=5e-5)


def test_overshoot_scales_with_the_peak():
    print("overshoot: the top follows the amplitude, not twice it")
    t = record()
    held = np.where(t > EDGE, 0.95, 0.9)
    assert overshoot(t, held, sine(t, amplitude=0.05), EDGE, 20e-6) == pytest.approx(0.0, abs=5e-5)


def test_overshoot_rejects_bad_input():
    print("overshoot: missing, garbled and flat input")
    t = record()
    held = np.full_like(t, 1.0)
    with pytest.raises(MeasureError):
        overshoot(t, held[:-5], sine(t), EDGE, 20e-6)
    garbled = sine(t)
    garbled[7000] = np.inf
    with pytest.raises(MeasureError):
        overshoot(t, held, garbled, EDGE, 20e-6)
    with pytest.raises(MeasureError):
        overshoot(t, held, np.full_like(t, 0.9), EDGE, 20e-6)


# bisection_level

def test_level_from_the_last_bracket():
    print("bisection: the level is the middle of the last bracket")
    level, at_end = bisection_level(0.0560, 0.0564, 0.042, 0.072)
    assert level == pytest.approx(0.0562)
    assert not at_end


def test_level_at_either_end_is_flagged():
    print("bisection: a bracket that never moved off an end is a bound")
    _, at_low = bisection_level(0.042, 0.0422, 0.042, 0.072)
    _, at_high = bisection_level(0.0718, 0.072, 0.042, 0.072)
    assert at_low and at_high


def test_level_rejects_bad_brackets():
    print("bisection: reversed, escaped and garbled brackets")
    with pytest.raises(MeasureError):
        bisection_level(0.06, 0.05, 0.042, 0.072)
    with pytest.raises(MeasureError):
        bisection_level(0.04, 0.05, 0.042, 0.072)
    with pytest.raises(MeasureError):
        bisection_level(float("nan"), 0.05, 0.042, 0.072)
    with pytest.raises(MeasureError):
        bisection_level(0.05, 0.051, 0.072, 0.042)
