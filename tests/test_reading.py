"""Reading path measurement tests."""

import math

import numpy as np
import pytest

from measure import MeasureError, decisions, edge_kick, overshoot, stepped_level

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


# decisions

def test_decisions_read_at_the_given_times():
    print("decisions: CMP high from 3 us, read either side of the edge")
    t = record(10e-6, 10001)
    cmp = np.where(t > 3e-6, 1.8, 0.0)
    assert list(decisions(t, cmp, [2.5e-6, 3.5e-6, 9e-6], 1.8)) == [False, True, True]


def test_decisions_reject_bad_input():
    print("decisions: a level between the rails, a garbled value and a time past the record")
    t = record(10e-6, 10001)
    with pytest.raises(MeasureError):
        decisions(t, np.full_like(t, 0.9), [5e-6], 1.8)
    garbled = np.zeros_like(t)
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        decisions(t, garbled, [5e-6], 1.8)
    with pytest.raises(MeasureError):
        decisions(t, np.zeros_like(t), [11e-6], 1.8)
    with pytest.raises(MeasureError):
        decisions(t, np.zeros_like(t), [], 1.8)


# stepped_level

def staircase(start, step, count, level):
    amplitudes = start + step * np.arange(count)
    return amplitudes, amplitudes > level


def test_level_of_a_rising_staircase():
    print("stepped level: 0.5 mV steps up past 56.2 mV")
    amplitudes, highs = staircase(0.0530, 0.0005, 12, 0.0562)
    level, width = stepped_level(amplitudes, highs, 0.0005)
    assert level == pytest.approx(0.05625, abs=1e-9)
    assert width == pytest.approx(0.0005, abs=1e-9)


def test_level_is_the_same_on_the_way_down():
    print("stepped level: the same staircase read downward, and coarse steps ahead of fine ones")
    amplitudes, highs = staircase(0.0530, 0.0005, 12, 0.0562)
    assert stepped_level(amplitudes[::-1], highs[::-1], 0.0005)[0] == pytest.approx(0.05625, abs=1e-9)
    coarse = [0.085, 0.0835, 0.082, 0.0805, 0.0810, 0.0815]
    highs = [a > 0.0812 for a in coarse]
    level, width = stepped_level(coarse, highs, 0.0005)
    assert level == pytest.approx(0.08125, abs=1e-9)
    assert width == pytest.approx(0.0005, abs=1e-9)


def test_level_follows_the_sign_of_the_flip():
    print("stepped level: a level below the threshold stays below it")
    amplitudes, highs = staircase(0.040, 0.0005, 40, 0.0511)
    level, _ = stepped_level(amplitudes, highs, 0.0005)
    assert level - 0.057 == pytest.approx(-0.00575, abs=1e-9)


def test_record_that_never_flips_fails():
    print("stepped level: all low or all high is no level")
    amplitudes, _ = staircase(0.050, 0.0015, 10, 0.0)
    with pytest.raises(MeasureError):
        stepped_level(amplitudes, np.zeros(10, dtype=bool), 0.0005)
    with pytest.raises(MeasureError):
        stepped_level(amplitudes, np.ones(10, dtype=bool), 0.0005)


def test_garbled_record_fails():
    print("stepped level: a low above a high, a coarse bracket, a lost decision and a garbled amplitude")
    with pytest.raises(MeasureError):
        stepped_level([0.0560, 0.0565, 0.0570], [True, False, True], 0.0005)
    with pytest.raises(MeasureError):
        stepped_level([0.0560, 0.0575], [False, True], 0.0005)
    with pytest.raises(MeasureError):
        stepped_level([0.0560, 0.0565, 0.0570], [False, True], 0.0005)
    with pytest.raises(MeasureError):
        stepped_level([0.0560, float("nan"), 0.0570], [False, True, True], 0.0005)
    with pytest.raises(MeasureError):
        stepped_level([0.0560, 0.0565], [0.0, 1.0], 0.0005)
