"""Calibration FSM against the oscillator model in Icarus."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, name) for name in
           ("benches/fsm_tb.sv", "rtl/cal_fsm.sv", "model/cintone_model.sv")]
PARAMS = os.path.join(ROOT, "tests", "cases", "model_base.txt")


def run(command):
    """Run a tool, and stop the bench with its output if it fails."""
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        sys.stdout.write(result.stderr)
        sys.exit(f"fsm: {os.path.basename(command[0])} failed with exit code {result.returncode}")
    return result.stdout


def simulate(folder, name, parameters=(), plusargs=()):
    """Compile and run the bench; return its failures, checks and log."""
    binary = os.path.join(folder, name + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-o", binary]
    for parameter in parameters:
        command += ["-P", parameter]
    settings = ", ".join(parameter.split(".")[-1].replace("=", " ") for parameter in parameters)
    print(f"fsm: compiling {name}" + (f" with {settings}" if settings else ""), flush=True)
    run(command + SOURCES)
    print(f"fsm: running {name}", flush=True)
    log = run(["vvp", "-n", binary, "+params=" + PARAMS, *plusargs])

    # Pass the case lines on and keep the tally for the total
    tally = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(failures|checks) = (\d+)", line)
        if match:
            tally[match.group(1)] = int(match.group(2))
        elif not line.startswith("cintone_model:") and "$finish" not in line:
            print(line, flush=True)
    if set(tally) != {"failures", "checks"}:
        sys.exit(f"fsm: {name} printed no tally")
    print(f"fsm: {name} failed {tally['failures']} of {tally['checks']} checks", flush=True)
    return tally["failures"], tally["checks"], log


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="fsm_")
    failures, checks, log = simulate(folder, "fsm_tb")

    # Start one code above the normal search's result with a first step of
    # the guard, which tries the code under the final one and then the lowest
    # code above VTHL, so the guard lands on the same code
    match = re.search(r"^case normal: .* code (\d+) \(lowest above VTHL \d+, guard (\d+)\)", log, re.M)
    if not match:
        sys.exit("fsm: the normal case printed no code and guard")
    start, guard = int(match.group(1)) + 1, int(match.group(2))
    if start > 31:
        sys.exit("fsm: the normal search ended on code 31, so no code lies above it")
    more_failures, more_checks, _ = simulate(
        folder, "fsm_tb_one_above",
        [f"fsm_tb.START_CODE={start}", f"fsm_tb.START_STEP={guard}"], ["+one_above"])

    print(f"failures = {failures + more_failures}")
    print(f"checks = {checks + more_checks}")


if __name__ == "__main__":
    main()
