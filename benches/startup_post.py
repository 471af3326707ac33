"""Start-up time from the startup deck's record of OUT and VCM."""

import os
import sys

sys.path.insert(0, os.getcwd())
from measure import waveform

ENABLE_S = 2e-6
TARGET_V = 0.05

# Read the record
record = os.path.join(os.environ["SIGNOFF_DIR"], "startup_out.txt")
t, (out, vcm) = waveform.load(record)
print(f"startup: read {len(t)} points from {record}")

# Find the first peak from which OUT stays 50 mV above VCM
t_peaks, amplitudes = waveform.peaks(t, out - vcm, 0.0)
after = t_peaks > ENABLE_S
t_peaks, amplitudes = t_peaks[after], amplitudes[after]
if not len(t_peaks):
    sys.exit("startup: OUT never rose above VCM after enable")
start = waveform.settle_time(t_peaks, amplitudes, TARGET_V, float("inf"))
if start is None:
    sys.exit(f"startup: the last peak is {amplitudes[-1] * 1e3:.1f} mV, below 50 mV at the end of the record")

# Report
print(f"t_start_us = {(start - ENABLE_S) * 1e6:.3f}")
print(f"start_final_amplitude_mv = {amplitudes[-1] * 1e3:.2f}")
