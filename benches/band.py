"""Amplitude across the band with the FSM tracking: 1.5, 1.0, 2.0 and back to 1.5 MHz."""

import numpy as np

import calib
import fixture
from measure import waveform

DWELL_S = 600e-6
RAMP_S = 10e-6
WINDOW_S = 40e-6
TARGETS_HZ = (1.5e6, 1.0e6, 2.0e6, 1.5e6)


def main():
    # Estimate VC for each frequency from two short runs at code 31
    vcs = calib.law_estimate(TARGETS_HZ)

    # Step VC through the band after the search, with the FSM tracking
    wave = [(0.0, vcs[0])]
    ends = []
    for index, vc in enumerate(vcs):
        start = calib.ENABLE_S + index * DWELL_S
        if index:
            wave.append((start, vcs[index - 1]))
            wave.append((start + RAMP_S, vc))
        ends.append(start + DWELL_S)
    length = ends[-1]
    print("band: VC steps " + ", ".join(f"{vc:.4f} V" for vc in vcs), flush=True)
    run = calib.logic_run("band", vcs[0], 31, 16, length, vc_wave=wave)

    # Measure the end of each dwell
    figures = []
    for target, end in zip(TARGETS_HZ, ends):
        amplitude, _ = calib.amplitude(run, end - WINDOW_S, end)
        f = waveform.frequency(run["t"], run["signal"], end - WINDOW_S, end)
        code = int(run["code"][np.searchsorted(run["tl"], end) - 1])
        fail = int(run["fail"][np.searchsorted(run["tl"], end) - 1])
        print(f"band: aimed at {target / 1e6:.1f} MHz, {f / 1e6:.4f} MHz, {amplitude * 1e3:.1f} mV, "
              f"code {code}, fail {fail}")
        figures.append((f, amplitude, code, fail))

    start, low, high, back = figures
    print(f"amp_1mhz_mv = {low[1] * 1e3:.2f}")
    print(f"f_low_point_mhz = {low[0] / 1e6:.4f}")
    print(f"amp_2mhz_mv = {high[1] * 1e3:.2f}")
    print(f"f_high_point_mhz = {high[0] / 1e6:.4f}")
    print(f"amp_return_mv = {back[1] * 1e3:.2f}")
    print(f"code_start = {start[2]}")
    print(f"code_return = {back[2]}")
    print(f"fail_any = {max(point[3] for point in figures)}")


if __name__ == "__main__":
    fixture.guarded(main)
