"""Calibration FSM against a behavioural oscillator in Icarus."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "cal_fsm.sv")
BENCH = os.path.join(ROOT, "tests", "fsm", "tb_cal_fsm.sv")


def simulate(folder, name, parameters=(), plusargs=()):
    binary = os.path.join(folder, name + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-o", binary, BENCH, RTL]
    for parameter in parameters:
        command[1:1] = ["-P", parameter]
    subprocess.run(command, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", binary, *plusargs], check=True,
                            capture_output=True, text=True)
    print(result.stdout)
    return result.stdout


def tally(log):
    match = re.search(r"^(\d+) passed, (\d+) failed$", log, re.M)
    assert match, "the testbench printed no tally"
    return int(match.group(1)), int(match.group(2))


@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    return simulate(str(tmp_path_factory.mktemp("fsm")), "tb")


def test_all_cases_pass(full_run):
    passed, failed = tally(full_run)
    assert failed == 0
    assert passed >= 12


def test_no_unknown_output_after_reset(full_run):
    assert re.search(r"^unknown outputs after reset: 0$", full_run, re.M)


def test_start_one_code_above_final(full_run, tmp_path):
    final = int(re.search(r"^case normal .*code (\d+),", full_run, re.M).group(1))
    log = simulate(str(tmp_path), "tb_above",
                   [f"tb.START_CODE={final + 1}", "tb.START_STEP=1"], ["+one_above"])
    passed, failed = tally(log)
    assert failed == 0 and passed >= 1
