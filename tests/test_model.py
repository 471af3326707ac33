"""Oscillator model against figures worked by hand."""

import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "cintone_model.sv")
BENCH = os.path.join(ROOT, "tests", "model", "tb_model.sv")
CASES = os.path.join(ROOT, "tests", "cases")
HAND = os.path.join(CASES, "model_hand.txt")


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


# sigma = 1e4 * (8 - 10) per second
def test_decay_rate_below_threshold(hand_run):
    assert hand_run["decay_rate"] == pytest.approx(-2e4, rel=1e-3)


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
