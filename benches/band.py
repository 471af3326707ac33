"""Amplitude at a band end with the FSM tracking: 1.5 and 1.0 MHz (low), or 1.5 and 2.0 MHz (high)."""

import os
import sys

import numpy as np

import calib
import fixture
from measure import waveform

# The two ends run as separate benches, so they run side by side. VC steps
# SEARCH_HOLD_S after DONE, so the search may take as long as it needs, up
# to the specification's 2000 us. The band end is read over the last
# WINDOW_S of the dwell after the ramp, and tracking settled within 130 us
# of a step of VC in the clean-clone CI of 5bfc5c5.
SEARCH_HOLD_S = 50e-6
SEARCH_LIMIT_S = 2000e-6
TRACK_DWELL_S = 250e-6
RAMP_S = 10e-6
WINDOW_S = 40e-6
ENDS = {"low": (1.5e6, 1.0e6), "high": (1.5e6, 2.0e6)}

# Design run only, never in CI: CINTONE_BAND_DIP=1 replaces the tuning step
# with a dip of VC to the bottom of its range and back
DIP_VARIABLE = "CINTONE_BAND_DIP"
DWELL_S = 600e-6
DIP_STAGES = ("before", "dip", "after")
ENVELOPE_S = 50e-6


def logic_at(run, t):
    index = np.searchsorted(run["tl"], t) - 1
    return int(run["code"][index]), int(run["fail"][index]), int(run["done"][index])


def dip_ends():
    return [calib.ENABLE_S + (index + 1) * DWELL_S for index in range(len(DIP_STAGES))]


def dip():
    # Estimate VC for 1.5 MHz, then search, dip and return
    vc = calib.law_estimate((calib.TARGET_HZ,))[0]
    bottom = calib.control_range(fixture.corner()["vdd"])[0]
    levels = (vc, bottom, vc)
    wave = [(0.0, vc)]
    for index, level in enumerate(levels[1:], 1):
        start = calib.ENABLE_S + index * DWELL_S
        wave.append((start, levels[index - 1]))
        wave.append((start + RAMP_S, level))
    ends = dip_ends()
    print(f"band dip: VC {vc:.4f} V, {bottom:.3f} V from "
          f"{(calib.ENABLE_S + DWELL_S) * 1e6:.0f} us, back at {(calib.ENABLE_S + 2 * DWELL_S) * 1e6:.0f} us", flush=True)
    run = calib.logic_run("band_dip", vc, 31, 16, ends[-1], vc_wave=wave)
    dip_report(run, ends)


def dip_report(run, ends):
    # List every change of CODE, FAIL and DONE
    state = np.stack([run["code"], run["fail"].astype(int), run["done"].astype(int)])
    changes = np.nonzero(np.any(np.diff(state, axis=1) != 0, axis=0))[0] + 1
    for index in changes:
        code, fail, done = state[:, index]
        print(f"band dip: {run['tl'][index] * 1e6:8.1f} us  code {code:2d}  fail {fail}  done {done}")

    # Print the envelope of OUT and the reading
    t, signal, reading = run["t"], run["signal"], run["reading"]
    for start in np.arange(0.0, ends[-1], ENVELOPE_S):
        inside = (t >= start) & (t < start + ENVELOPE_S)
        swing = (signal[inside].max() - signal[inside].min()) / 2
        print(f"band dip: {start * 1e6:6.0f} us  OUT {signal[inside].max() * 1e3:7.1f} / "
              f"{signal[inside].min() * 1e3:7.1f} mV  half swing {swing * 1e3:6.1f} mV  "
              f"reading {np.mean(reading[inside]) * 1e3:6.1f} mV")

    # Measure the end of each stage
    # A stopped oscillation gives too few peaks, so half the swing stands in.
    for stage, end in zip(DIP_STAGES, ends):
        code, fail, done = logic_at(run, end)
        inside = (t >= end - WINDOW_S) & (t <= end)
        amplitude = (signal[inside].max() - signal[inside].min()) / 2
        if amplitude < calib.SUSTAINED_V:
            print(f"band dip: end of {stage}, no oscillation, {amplitude * 1e3:.1f} mV half swing, "
                  f"code {code}, fail {fail}, done {done}")
        else:
            amplitude, _ = calib.amplitude(run, end - WINDOW_S, end)
            f = waveform.frequency(t, signal, end - WINDOW_S, end)
            print(f"band dip: end of {stage}, {f / 1e6:.4f} MHz, {amplitude * 1e3:.1f} mV, "
                  f"code {code}, fail {fail}, done {done}")
        print(f"dip_{stage}_mv = {amplitude * 1e3:.2f}")
        print(f"dip_{stage}_code = {code}")
        print(f"dip_{stage}_fail = {fail}")


def tracking_run(name, vcs):
    """The search from code 31 at vcs[0], then VC ramped to vcs[1] SEARCH_HOLD_S after DONE.

    The run stops TRACK_DWELL_S after the ramp, or without DONE at
    SEARCH_LIMIT_S.
    """
    env = fixture.corner()
    calib.build_fsm(31, 16)

    # Key VC to the record timer, which counts from DONE or FAIL
    hold, ramp, dwell = (span * calib.TIMER_V_PER_S for span in (SEARCH_HOLD_S, RAMP_S, TRACK_DWELL_S))
    share = f"min(max((v(timer) - {hold:.6g}) / {ramp:.6g}, 0), 1)"
    vc = f"{vcs[0]:.6g} + ({vcs[1] - vcs[0]:.6g}) * {share}"
    body = fixture.circuit(calib.FSM_IO + calib.STOP_TIMER, vc_expression=vc)

    length = round(calib.ENABLE_S + SEARCH_LIMIT_S + (SEARCH_HOLD_S + RAMP_S + TRACK_DWELL_S), 9)
    params = {"vc": round(vcs[0], 4), "en0": 0, "ten": calib.ENABLE_S, "vthl": fixture.VTHL, "vthh": fixture.VTHH}
    control = f"""save v(out) v(xdut.vcm) v(xdut.vpk) v(xdut.mean) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(timer) v(vc)
stop when v(timer) > {hold + ramp + dwell:.6g}
tran 10n {length} 0 10n
wrdata {name}_out.txt v(out) v(xdut.vcm) v(xdut.vpk) v(xdut.mean)
wrdata {name}_logic.txt v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4)
wrdata {name}_vc.txt v(vc)
"""
    fixture.run(name, fixture.deck(f"cintone {name}", body, control, params))
    run = calib.logic_load(env["dir"], name, env["vdd"])
    run["tv"], (run["vc"],) = waveform.load(os.path.join(env["dir"], f"{name}_vc.txt"))
    return run


def main():
    # Report a dip run again from its folder: band.py --saved FOLDER VDD
    if sys.argv[1:2] == ["--saved"]:
        folder, vdd = sys.argv[2], float(sys.argv[3])
        dip_report(calib.logic_load(folder, "band_dip", vdd), dip_ends())
        return

    if os.environ.get(DIP_VARIABLE):
        dip()
        return

    if sys.argv[1:] not in (["low"], ["high"]):
        raise ValueError("usage: band.py low|high, or band.py --saved FOLDER VDD")
    end_name = sys.argv[1]
    targets = ENDS[end_name]

    # Estimate VC for each frequency from two short runs below threshold
    vcs = calib.law_estimate(targets)

    # Search at 1.5 MHz, then step VC with the FSM tracking
    print("band: VC steps " + ", ".join(f"{vc:.4f} V" for vc in vcs), flush=True)
    run = tracking_run(f"band_{end_name}", vcs)
    done_at = calib.done_time(run)
    if done_at is None:
        raise waveform.MeasureError(f"no DONE within {SEARCH_LIMIT_S * 1e6:.0f} us of enable")
    step_at = done_at + SEARCH_HOLD_S
    end = step_at + RAMP_S + TRACK_DWELL_S
    # The stop lands on the first time step past the timer's level, within
    # a step of the end taken from the logic record
    if run["t"][-1] < end - 1e-6:
        raise waveform.MeasureError(f"the record ends at {run['t'][-1] * 1e6:.1f} us, before {end * 1e6:.1f} us")
    end = min(end, float(run["t"][-1]), float(run["tl"][-1]))
    vc_at = np.interp([step_at - WINDOW_S, end - WINDOW_S], run["tv"], run["vc"])
    print(f"band: DONE at {(done_at - calib.ENABLE_S) * 1e6:.1f} us, VC from {step_at * 1e6:.1f} us, "
          f"end at {end * 1e6:.1f} us", flush=True)

    # Measure the end of each dwell
    figures = []
    for target, stop, vc in zip(targets, (step_at, end), vc_at):
        amplitude, _ = calib.amplitude(run, stop - WINDOW_S, stop)
        f = waveform.frequency(run["t"], run["signal"], stop - WINDOW_S, stop)
        code, fail, _ = logic_at(run, stop)
        print(f"band: aimed at {target / 1e6:.1f} MHz, VC {vc:.4f} V, {f / 1e6:.4f} MHz, {amplitude * 1e3:.1f} mV, "
              f"code {code}, fail {fail}")
        figures.append((f, amplitude, code, fail))

    name = {"low": "1mhz", "high": "2mhz"}[end_name]
    print(f"amp_{name}_mv = {figures[1][1] * 1e3:.2f}")
    print(f"f_{end_name}_point_mhz = {figures[1][0] / 1e6:.4f}")
    print(f"code_start = {figures[0][2]}")
    print(f"fail_any = {max(point[3] for point in figures)}")


if __name__ == "__main__":
    fixture.guarded(main)
