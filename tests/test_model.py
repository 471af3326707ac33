"""Oscillator model against figures worked by hand."""

import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "cintone_model.sv")
BENCH = os.path.join(ROOT, "tests", "model", "tb_model.sv")
CASES = os.path.join(ROOT, "tests", "cases")
HAND = os.path.join(CASES, "model_hand.txt")

sys.path.insert(0, os.path.join(ROOT, "benches"))

import characterise  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("model") / "tb_model.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", path, BENCH, MODEL],
                   check=True, capture_output=True, text=True)
    return path


def simulate(binary, params):
    return subprocess.run(["vvp", "-n", binary, "+params=" + params],
                          capture_output=True, text=True)


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


@pytest.fixture(scope="module")
def hand_run(binary):
    result = simulate(binary, HAND)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


# G = 20 uS at 1.5 V, w0 = G / C = 2e6 rad/s, 1 + 2 tau w0 = 1.2
def test_frequency_law(hand_run):
    assert hand_run["f_1v5"] == pytest.approx(2e6 / math.sqrt(1.2) / (2 * math.pi), rel=1e-6)


# Linear past the last row: G = 40 uS at 2.5 V, 1 + 2 tau w0 = 1.4
def test_frequency_law_extended(hand_run):
    assert hand_run["f_2v5"] == pytest.approx(4e6 / math.sqrt(1.4) / (2 * math.pi), rel=1e-6)


def bernoulli(a, s, b, t):
    """Closed form of dA/dt = s A - b A^2."""
    rise = math.exp(s * t)
    return a * rise / (1 + b * a * (rise - 1) / s)


# Two codes below threshold from 10 mV, on the law's steep segment c(A) = A / 20 mV:
# dA/dt = 1e4 * (-2 - A / 0.02) * A, read from 10 to 50 us after enable
def test_decay_rate_below_threshold(hand_run):
    first = bernoulli(0.01, -2e4, 5e5, 10e-6)
    last = bernoulli(0.01, -2e4, 5e5, 50e-6)
    assert hand_run["decay_rate"] == pytest.approx(math.log(last / first) / 40e-6, rel=1e-3)


# Code 9 after settling at 35 mV at code 14, on the law's flat segment
# c(A) = -3 + A / 5 mV: dA/dt = 2e4 A - 2e6 A^2 falls to the 20 mV knee after
# ln(1 / 0.7) / 2e4 s, against 56 us for a fixed decay rate of 1e4 per second
def test_fall_from_the_window_below_threshold(hand_run):
    assert hand_run["fall_us"] == pytest.approx(math.log(1 / 0.7) / 2e4 * 1e6, abs=0.06)


# 0.5 * min(0.04 + 0.01 * (4 - 1), 0.04 * 4 / 1) = 35 mV
def test_settled_amplitude(hand_run):
    assert hand_run["settled_14"] == pytest.approx(0.035, rel=1e-4)


# 2e4 Hz + 1e4 Hz per code * 4 codes at the settled amplitude, and THD 1.0 + (0.035 - 0.02) / 0.04 = 1.375 %
def test_pull_and_thd(hand_run):
    assert hand_run["pull_hz"] == pytest.approx(60000, rel=1e-4)
    assert hand_run["thd_14"] == pytest.approx(1.375, rel=1e-4)


def test_missing_name_is_fatal(binary):
    result = simulate(binary, os.path.join(CASES, "model_no_bleed.txt"))
    assert result.returncode != 0
    assert "gives no 'bleed'" in result.stdout


def test_missing_file_is_fatal(binary, tmp_path):
    result = simulate(binary, str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "cannot open" in result.stdout


# Damage one line of the hand file at a time
@pytest.mark.parametrize("old, new, message", [
    ("pull 2e4 1e4", "push 2e4 1e4", "unknown name 'push'"),
    ("lag 50e-9 0", "lag 50e-9", "'lag' takes 2 values, found 1"),
    ("vcr 2.0 30e-6 30e-6", "vcr 0.5 30e-6 30e-6", "'vcr' is not rising"),
    ("thd 0.06 2.0", "thd 0.01 2.0", "'thd' is not rising"),
    ("growth 1e4", "growth 1e4x", "'1e4x' is not a number"),
    ("amp_slope 0.01", "amp_slope 0", "'amp_ref' and 'amp_slope' must be positive"),
])
def test_bad_file_is_fatal(binary, tmp_path, old, new, message):
    with open(HAND) as source:
        text = source.read()
    assert old in text
    path = tmp_path / "bad.txt"
    path.write_text(text.replace(old, new))
    result = simulate(binary, str(path))
    assert result.returncode != 0
    assert message in result.stdout


# Guard figure of the model bench
GUARD = os.path.join(CASES, "model_guard.txt")


def guard_of(tmp_path, old=None, new=None):
    with open(GUARD) as source:
        text = source.read()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "guard.txt"
    path.write_text(text)
    return model.guard(characterise.read(str(path)))


# 2 codes a MHz above 1.5 MHz: 16.5 at 1.5 MHz, 17.9 at 2.2 MHz; lag 16 ns + 0.5 ns * 16.5
def test_guard_known_answer(tmp_path):
    rise, codes, lag = guard_of(tmp_path)
    assert rise == pytest.approx(1.4, abs=1e-9)
    assert codes == 2
    assert lag == pytest.approx(24.25e-9, rel=1e-9)


# A rise of 1.12 codes needs two codes, not the one that rounding gives
def test_guard_rounds_up(tmp_path):
    rise, codes, _ = guard_of(tmp_path, "threshold 2.0e6 17.5", "threshold 2.0e6 17.3")
    assert rise == pytest.approx(1.12, abs=1e-9)
    assert codes == 2


# A threshold that falls with frequency gives a negative rise and the one-code minimum
def test_guard_falling_threshold(tmp_path):
    rise, codes, _ = guard_of(tmp_path, "threshold 2.0e6 17.5", "threshold 2.0e6 15.5")
    assert rise == pytest.approx(-1.4, abs=1e-9)
    assert codes == 1


@pytest.mark.parametrize("old, new, message", [
    ("threshold 1.0e6 16.0\nthreshold 1.5e6 16.5\n", "", "the table has 1"),
    ("threshold 1.5e6 16.5", "threshold 0.5e6 16.5", "not rising"),
    ("threshold 2.0e6 17.5", "threshold 2.0e6 nan", "threshold rise"),
    ("lag 16e-9 0.5e-9\n", "", "no lag"),
    ("threshold 2.0e6 17.5", "threshold 2.0e6 80", "beyond the bank"),
])
def test_guard_bad_table_fails(tmp_path, old, new, message):
    with pytest.raises(MeasureError, match=message):
        guard_of(tmp_path, old, new)
