"""Reset test of the calibration FSM in Icarus."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "reset_tb.sv")
RTL = os.path.join(ROOT, "rtl", "cal_fsm.sv")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(command):
    """Run a tool, echo its output, and stop the bench if it fails."""
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        fail(f"{command[0]} did not start: {error}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}", flush=True)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="cintone_reset_")
    binary = os.path.join(folder, "reset_tb.vvp")

    # Compile and simulate
    print(f"compiling the reset test into {folder}", flush=True)
    run(["iverilog", "-g2012", "-Wall", "-o", binary, BENCH, RTL])
    print("simulating", flush=True)
    log = run(["vvp", "-n", binary])

    # Read the tally
    if not re.search(r"^reset test finished$", log, re.M):
        fail("the testbench did not reach its end")
    tally = re.search(r"^unknown output bits: (\d+) in (\d+) checks of (\d+) bits$", log, re.M)
    if not tally:
        fail("the testbench printed no tally of unknown outputs")
    unknown, checks = int(tally.group(1)), int(tally.group(2))
    if checks == 0:
        fail("the testbench checked no output")
    print(f"unknown_outputs = {unknown}", flush=True)


if __name__ == "__main__":
    main()
