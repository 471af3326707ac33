"""Model bench: search, linearity and agreement with the transistors at one corner."""

import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

import calib
import characterise
import fixture
import threshold
from measure import waveform

ROOT = fixture.ROOT
SOURCES = ["benches/model_tb.sv", "model/cintone_model.sv", "rtl/cal_fsm.sv"]
# The sweep covers the control range, stated as VC - VDD/2, in 10 mV steps
SWEEP_STEP_V = 0.01
BAND_HZ = (1.0e6, 2.0e6)
# Agreement points apart from the frequencies that the characterisation fits at
AGREEMENT_HZ = (1.25e6, 1.6e6, 1.9e6)
# Half swing below which a point counts as not oscillating, as in the calibration bench
SUSTAINED_V = 0.02
# The guard covers the threshold's rise from the calibration frequency to
# 10% above the band
GUARD_FROM_HZ = 1.5e6
GUARD_TO_HZ = 2.2e6


def guard(params):
    """Rise of the start-up threshold from 1.5 to 2.2 MHz in codes, the guard it implies and the loop lag.

    2.2 MHz lies past the highest block run, so the rise follows the
    threshold table's last segment, as the model extends it. The guard is
    the rise rounded up, at least one code. The lag is the fitted T0 + K*code
    at the 1.5 MHz threshold.
    """
    table = params.get("threshold", [])
    if "lag" not in params:
        raise fixture.MeasureError("no lag for the guard")
    if len(table) < 2:
        raise fixture.MeasureError(f"the guard needs two threshold rows or more, the table has {len(table)}")
    frequencies = [row[0] for row in table]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise fixture.MeasureError("the threshold table is not rising in frequency")
    start = characterise.interpolate(table, GUARD_FROM_HZ)
    rise = characterise.interpolate(table, GUARD_TO_HZ) - start
    lag = params["lag"][0] + params["lag"][1] * start
    if not (math.isfinite(rise) and math.isfinite(lag)):
        raise fixture.MeasureError(f"threshold rise {rise} codes, lag {lag} s")
    codes = max(1, math.ceil(rise))
    if codes > 31:
        raise fixture.MeasureError(f"threshold rise of {rise:.1f} codes is beyond the bank")
    return rise, codes, lag


def build(folder):
    """Compile the model bench with the FSM."""
    binary = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, path) for path in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise fixture.SimulationError("iverilog failed:\n" + result.stdout + result.stderr)
    return binary


def simulate(folder, params_path, vc, points, extra=()):
    """Run the search from enable at vc, then the calibrated code held at each point's VC.

    extra adds plusargs, such as +point_code=N to hold another code at the points.
    """
    binary = build(folder)
    points_path = os.path.join(folder, "model_points.txt")
    with open(points_path, "w") as handle:
        handle.write("".join(f"{point:.5f}\n" for point in points))
    print("model: running the model in Icarus", flush=True)
    result = subprocess.run(["vvp", "-n", binary, f"+params={params_path}", f"+vc={vc:.5f}",
                             f"+points={points_path}", *extra], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or "model bench: end" not in output or re.search(r"FATAL|ERROR", output):
        raise fixture.SimulationError("the model bench did not finish, see model.log:\n" + output[-2000:])
    table = np.array([[float(value) for value in line.split()[1:]]
                      for line in output.splitlines() if line.startswith("point ")])
    if len(table) != len(points):
        raise fixture.SimulationError(f"{len(table)} of {len(points)} points in the model's output")
    return output, table


def outcome(output):
    """The search's figures from the model bench's log."""
    return {"done": int(fixture.measured(output, "search_done")),
            "done_us": fixture.measured(output, "search_us"),
            "fail_at_done": int(fixture.measured(output, "fail_at_done")),
            "calibrated_us": fixture.measured(output, "calibrated_us"),
            "outside_us": fixture.measured(output, "outside_after_done"),
            "fail": int(fixture.measured(output, "search_fail")),
            "code": int(fixture.measured(output, "calibrated_code")),
            "amplitude": fixture.measured(output, "calibrated_amplitude")}


def quick(params_path):
    """The model's calibration from a parameter file, in seconds: search trace, then the band at the calibrated code."""
    params = characterise.read(params_path)
    vc = characterise.vc_for(params, 1.5e6)
    points = [characterise.vc_for(params, f) for f in (1.0e6, 1.25e6, 1.5e6, 1.75e6, 2.0e6)]
    print(f"model: {params_path}, VC {vc:.4f} V for 1.5 MHz below threshold", flush=True)

    # The guard the file's threshold table asks for, beside the FSM's own
    if len(params["threshold"]) > 1:
        rise, needed, lag = guard(params)
        print(f"model: threshold rise {rise:.2f} codes from 1.5 to 2.2 MHz at {lag * 1e9:.2f} ns of lag, "
              f"a guard of {needed}; the FSM adds {calib.guard()}", flush=True)
    folder = tempfile.mkdtemp(prefix="cintone_model_")
    output, table = simulate(folder, os.path.abspath(params_path), vc, points, extra=["+trace"])
    for line in output.splitlines():
        if line.startswith("trace "):
            print("model: " + line[len("trace "):])
        elif line.startswith("search: "):
            print("model: " + line[len("search: "):])
    for vc_point, f, amplitude, thd in table:
        print(f"model: calibrated code at VC {vc_point:.4f} V, {f / 1e6:.4f} MHz, {amplitude * 1e3:.1f} mV, "
              f"THD {thd:.2f}%")


def main():
    if sys.argv[1:2] == ["--params"] and len(sys.argv) == 3:
        quick(sys.argv[2])
        return
    env = fixture.corner()
    folder = env["dir"]

    # Parameters from the transistors at this corner
    params, law_vc, figures = characterise.parameters(band=True)
    params_path = os.path.join(folder, "model_params.txt")
    characterise.write(params_path, params, f"{env['name']} corner, {env['vdd']} V")
    for (f, code) in params["threshold"]:
        print(f"model: threshold {code:.2f} at {f / 1e6:.3f} MHz")

    # Guard from the threshold's rise across the band
    rise, guard_codes, lag = guard(params)
    print(f"model: threshold rise {rise:.2f} codes from 1.5 to 2.2 MHz, guard {guard_codes} codes")
    print(f"guard_rise_codes = {rise:.3f}")
    print(f"guard_codes = {guard_codes}")
    print(f"lag_ns = {lag * 1e9:.3f}")

    # The FSM's own guard must cover that rise
    built = calib.guard()
    print(f"model: the FSM adds {built} codes, this corner needs {guard_codes}")
    print(f"guard_margin_codes = {built - guard_codes}")

    # Search with the FSM as built at the law's VC for 1.5 MHz, then sweep
    # the calibrated code over the control range
    low, high = calib.control_range(env["vdd"])
    sweep = np.arange(low, high + 1e-9, SWEEP_STEP_V)
    agreement = characterise.law_points(law_vc, AGREEMENT_HZ)
    points = list(sweep) + agreement
    output, table = simulate(folder, params_path, law_vc[1.5e6], points)

    result = outcome(output)
    print(f"model: DONE after {result['done_us']:.0f} us with FAIL {result['fail_at_done']}; at 2 ms code "
          f"{result['code']}, FAIL {result['fail']}, {result['amplitude'] * 1e3:.1f} mV, "
          f"{fixture.measured(output, 'calibrated_frequency') / 1e6:.4f} MHz")
    code, amplitude = result["code"], result["amplitude"]
    print(f"fail_at_done = {result['fail_at_done']}")
    print(f"outside_after_done_us = {result['outside_us']:.0f}")

    # Print the search time only for a search that calibrates
    if result["calibrated_us"] > 0:
        print(f"search_ms = {result['calibrated_us'] / 1e3:.4f}")
    else:
        print("model: no DONE without FAIL and inside the window at 2 ms, so no search time")
    print(f"calibrated_code = {code}")
    print(f"calibrated_amplitude_mv = {amplitude * 1e3:.2f}")
    print(f"calibrated_thd_pct = {fixture.measured(output, 'calibrated_thd'):.3f}")

    # Oscillation of the calibrated code at the band ends
    swept = table[:len(sweep)]
    live = swept[:, 2] >= SUSTAINED_V
    for vc, f, amp, _ in swept:
        print(f"model: VC {vc:.3f} V, {f / 1e6:.4f} MHz, {amp * 1e3:.1f} mV")
    band = True
    for f_end, name in zip(BAND_HZ, ("1mhz", "2mhz")):
        beyond = swept[:, 1] <= f_end if f_end == BAND_HZ[0] else swept[:, 1] >= f_end
        alive = bool(np.any(beyond & live))
        order = np.argsort(swept[:, 1])
        at_end = float(np.interp(f_end, swept[order, 1], swept[order, 2]))
        print(f"model: code {code} at {f_end / 1e6:.1f} MHz, {at_end * 1e3:.1f} mV, "
              f"{'oscillates' if alive else 'does not oscillate'}")
        print(f"oscillates_{name} = {int(alive)}")
        print(f"amp_{name}_mv = {at_end * 1e3:.2f}")
        band = band and alive

    # Linearity over 1.0 to 2.0 MHz, only where the calibrated code covers the band
    if band:
        fit = waveform.linearity(swept[live, 0], swept[live, 1], *BAND_HZ)
        print(f"lin_err_pct = {fit.error_pct:.3f}")
    else:
        print(f"model: code {code} does not oscillate over the whole band, so no linearity")

    # Agreement with three transistor runs at the calibrated code
    model_f = table[len(sweep):, 1]
    runs = threshold.amplitude_runs([(code, vc) for vc in agreement], name="agreement")
    errors = []
    for target, f_model, run in zip(AGREEMENT_HZ, model_f, runs):
        error = (f_model / run["f"] - 1) * 100
        errors.append(error)
        print(f"model: VC {run['vc']:.4f} V (law for {target / 1e6:.2f} MHz), transistors {run['f'] / 1e6:.4f} MHz "
              f"{run['amplitude'] * 1e3:.1f} mV, model {f_model / 1e6:.4f} MHz, error {error:+.2f}%")
    print(f"f_err_pct = {max(abs(error) for error in errors):.3f}")


if __name__ == "__main__":
    fixture.guarded(main)
