"""Start-up time from the startup deck's record of OUT and VCM."""

import os
import sys

sys.path.insert(0, os.getcwd())
from measure import waveform

ENABLE_S = 2e-6
TARGET_V = 0.05
LAST_PEAK_S = 3e-6

# Read the record
record = os.path.join(os.environ["SIGNOFF_DIR"], "startup_out.txt")
t, (out, vcm) = waveform.load(record)
print(f"startup: read {len(t)} points from {record}")

# Find the first peak from which OUT stays 50 mV above VCM
t_peaks, amplitudes = waveform.peaks(t, out - vcm, 0.0)
after = t_peaks > ENABLE_S
t_peaks, amplitudes = t_peaks[after], amplitudes[after]
# A record whose peaks stop before its end has no sustained oscillation
start = None
if len(t_peaks) and t_peaks[-1] > t[-1] - LAST_PEAK_S:
    start = waveform.settle_time(t_peaks, amplitudes, TARGET_V, float("inf"))
if start is None:
    # Report the record length after enable, a lower bound, so the row fails plainly
    last = amplitudes[-1] * 1e3 if len(amplitudes) else 0.0
    print(f"startup: no start within the record, last peak {last:.1f} mV; "
          "the time printed is the record length after enable, a lower bound")
    start = t[-1]

# Report
print(f"t_start_us = {(start - ENABLE_S) * 1e6:.3f}")
if len(amplitudes):
    print(f"start_final_amplitude_mv = {amplitudes[-1] * 1e3:.2f}")
