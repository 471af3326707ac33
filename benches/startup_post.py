"""Start-up time from the startup deck's record of OUT and VCM."""

import os
import sys

sys.path.insert(0, os.getcwd())
from measure import waveform

ENABLE_S = 2e-6
TARGET_V = 0.05
LAST_PEAK_S = 3e-6


def start_time(name):
    """Time after 2 us at which OUT stays 50 mV above VCM, and the last peak."""
    record = os.path.join(os.environ["SIGNOFF_DIR"], name)
    t, (out, vcm) = waveform.load(record)
    print(f"startup: read {len(t)} points from {record}")
    t_peaks, amplitudes = waveform.peaks(t, out - vcm, 0.0)
    after = t_peaks > ENABLE_S
    t_peaks, amplitudes = t_peaks[after], amplitudes[after]
    # A record whose peaks stop before its end has no sustained oscillation
    start = None
    if len(t_peaks) and t_peaks[-1] > t[-1] - LAST_PEAK_S:
        start = waveform.settle_time(t_peaks, amplitudes, TARGET_V, float("inf"))
    last = amplitudes[-1] if len(amplitudes) else 0.0
    if start is None:
        # Report the record length, a lower bound, so the row fails plainly
        print(f"startup: {name} has no start within the record, last peak {last * 1e3:.1f} mV; "
              "the time printed is the record length after 2 us, a lower bound")
        start = t[-1]
    return start - ENABLE_S, last


# Start from enable, and from the enabled operating point kicked by the noise of OUT
enable, enable_last = start_time("startup_out.txt")
rest, rest_last = start_time("startup_rest.txt")

# Report the longer of the two
print(f"t_start_enable_us = {enable * 1e6:.3f}")
print(f"t_start_rest_us = {rest * 1e6:.3f}")
print(f"t_start_us = {max(enable, rest) * 1e6:.3f}")
print(f"start_final_amplitude_mv = {enable_last * 1e3:.2f}")
