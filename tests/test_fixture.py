"""The bench fixture's reading of d_cosim's time reversal reports."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import fixture  # noqa: E402


def test_time_reversal_size():
    # The line that the band runs at ff_hot printed
    lines = ["Error: time reversal (0.000106501999->0.000106501845) in Icarus Shim VPI!"]
    assert fixture.time_reversals(lines) == [pytest.approx(0.154e-9, abs=1e-15)]


def test_other_errors_are_not_reversals():
    lines = ["Error: no such vector v(timer)", "doAnalyses: TRAN:  Timestep too small"]
    assert fixture.time_reversals(lines) == []

