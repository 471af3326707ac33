"""Calibration FSM against a behavioural oscillator in Icarus."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "cal_fsm.sv")
BENCH = os.path.join(ROOT, "tests", "fsm", "tb_cal_fsm.sv")

# Cases that fail with the guarded search, each kept in with its reason
# (doc/notes/fsm-guard-step-down.md)
LISTED_MISSES = {
    "vc_dip_deep_fail": "the step down from the guarded code turns the search's floor stale, so FAIL is held "
                        "back through the floor's retries and has not risen when the 600 us dip ends",
    "vc_dip_dead_fail": "the dip kills the code reached by the step down from the guarded code, so RECOVER "
                        "waits 230 us before the climb, which reaches code 31 only as the 1.2 ms dip ends",
    "vc_dip_dead": "that code becomes a floor, and after the dip tracking stops on the code above it, which "
                   "reads above VTHH, with FAIL for good",
}


def simulate(folder, name, parameters=(), plusargs=()):
    binary = os.path.join(folder, name + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-o", binary, BENCH, RTL]
    for parameter in parameters:
        command[1:1] = ["-P", parameter]
    print(f"compiling {name}", flush=True)
    subprocess.run(command, check=True, capture_output=True, text=True)
    print(f"running {name}", flush=True)
    result = subprocess.run(["vvp", "-n", binary, *plusargs], check=True,
                            capture_output=True, text=True)
    print(result.stdout)
    return result.stdout


def tally(log):
    match = re.search(r"^(\d+) passed, (\d+) failed$", log, re.M)
    assert match, "the testbench printed no tally"
    return int(match.group(1)), int(match.group(2))


def failed_checks(log):
    return set(re.findall(r"^  FAIL (\w+):", log, re.M))


@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    return simulate(str(tmp_path_factory.mktemp("fsm")), "tb")


def test_all_cases_pass_but_the_listed_misses(full_run):
    passed, failed = tally(full_run)
    assert failed == len(failed_checks(full_run))
    assert failed_checks(full_run) <= set(LISTED_MISSES)
    assert passed >= 14


@pytest.mark.parametrize("name", sorted(LISTED_MISSES))
@pytest.mark.xfail(strict=True, reason="listed miss of the guarded search, see LISTED_MISSES")
def test_listed_miss(full_run, name):
    assert name not in failed_checks(full_run), LISTED_MISSES[name]


def test_no_unknown_output_after_reset(full_run):
    assert re.search(r"^unknown outputs after reset: 0$", full_run, re.M)


# Start one code above the code of DONE, with a first step down to the lowest
# code above VTHL, so the guard lands on the same code
def test_start_one_code_above_final(full_run, tmp_path):
    match = re.search(r"^case normal .* on code (\d+) \(expected \d+, guard (\d+)\)", full_run, re.M)
    assert match, "the normal case printed no code and guard"
    final, guard = int(match.group(1)), int(match.group(2))
    log = simulate(str(tmp_path), "tb_above",
                   [f"tb.START_CODE={final + 1}", f"tb.START_STEP={guard + 1}"], ["+one_above"])
    passed, failed = tally(log)
    assert failed == 0 and passed >= 1
