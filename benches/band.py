"""Amplitude at a band end with the FSM tracking: 1.5, 1.0 and back to 1.5 MHz (low), or 1.5 and 2.0 MHz (high)."""

import os
import sys

import numpy as np

import calib
import fixture
from measure import waveform

# The two ends run as separate benches, so they run side by side. The search
# ends by 252 us at every corner, and tracking settles within 130 us of a
# step of VC (clean-clone CI of 5bfc5c5).
SEARCH_DWELL_S = 300e-6
TRACK_DWELL_S = 300e-6
RETURN_DWELL_S = 250e-6
RAMP_S = 10e-6
WINDOW_S = 40e-6
ENDS = {"low": (1.5e6, 1.0e6, 1.5e6), "high": (1.5e6, 2.0e6)}

# Design run only, never in CI: CINTONE_BAND_DIP=1 replaces the tuning steps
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
    levels = (vc, calib.SWEEP_FROM_V, vc)
    wave = [(0.0, vc)]
    for index, level in enumerate(levels[1:], 1):
        start = calib.ENABLE_S + index * DWELL_S
        wave.append((start, levels[index - 1]))
        wave.append((start + RAMP_S, level))
    ends = dip_ends()
    print(f"band dip: VC {vc:.4f} V, {calib.SWEEP_FROM_V:.2f} V from "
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
    dwells = (SEARCH_DWELL_S, TRACK_DWELL_S, RETURN_DWELL_S)[:len(targets)]

    # Estimate VC for each frequency from two short runs below threshold
    vcs = calib.law_estimate(targets)

    # Step VC after the search, with the FSM tracking
    wave = [(0.0, vcs[0])]
    ends = []
    start = calib.ENABLE_S
    for index, (vc, dwell) in enumerate(zip(vcs, dwells)):
        if index:
            wave.append((start, vcs[index - 1]))
            wave.append((start + RAMP_S, vc))
        start = round(start + dwell, 9)
        ends.append(start)
    length = ends[-1]
    print("band: VC steps " + ", ".join(f"{vc:.4f} V" for vc in vcs), flush=True)
    run = calib.logic_run(f"band_{end_name}", vcs[0], 31, 16, length, vc_wave=wave)

    # Measure the end of each dwell, once the search is over
    _, _, done = logic_at(run, ends[0])
    if not done:
        raise waveform.MeasureError(f"no DONE by the first step of VC at {ends[0] * 1e6:.0f} us")
    figures = []
    for target, end in zip(targets, ends):
        amplitude, _ = calib.amplitude(run, end - WINDOW_S, end)
        f = waveform.frequency(run["t"], run["signal"], end - WINDOW_S, end)
        code, fail, _ = logic_at(run, end)
        print(f"band: aimed at {target / 1e6:.1f} MHz, {f / 1e6:.4f} MHz, {amplitude * 1e3:.1f} mV, "
              f"code {code}, fail {fail}")
        figures.append((f, amplitude, code, fail))

    name = {"low": "1mhz", "high": "2mhz"}[end_name]
    print(f"amp_{name}_mv = {figures[1][1] * 1e3:.2f}")
    print(f"f_{end_name}_point_mhz = {figures[1][0] / 1e6:.4f}")
    print(f"code_start = {figures[0][2]}")
    if end_name == "low":
        print(f"amp_return_mv = {figures[2][1] * 1e3:.2f}")
        print(f"code_return = {figures[2][2]}")
    print(f"fail_any = {max(point[3] for point in figures)}")


if __name__ == "__main__":
    fixture.guarded(main)
