"""Datasheet plots from a sign-off run.

Usage: python3 scripts/datasheet_plots.py [RUN_FOLDER]

RUN_FOLDER is the spec folder of a whole signoff run of signoff/cintone.toml
(default build/signoff/cintone/spec). The amplitude tables come from doc/.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import calib  # noqa: E402
from measure import waveform  # noqa: E402

CORNERS = (("tt", 1.8), ("ss_cold", 1.62), ("ff_hot", 1.98))
DOC = os.path.join(ROOT, "doc")
SIZE = (5.0, 3.2)
DPI = 100


def read_log(folder, pattern):
    """Every match of a pattern in a run's command log."""
    path = os.path.join(folder, "command.log")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} missing: run signoff first")
    with open(path) as handle:
        return [match.groups() for match in re.finditer(pattern, handle.read(), re.M)]


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def frequency_plot(spec):
    """Frequency against VC at the calibrated code, transistors and model."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, _ in CORNERS:
        points = read_log(os.path.join(spec, "calib", corner), r"^calib: VC ([0-9.]+) V, ([0-9.]+) MHz")
        vc, f = np.array(points, dtype=float).T
        order = np.argsort(vc)
        line, = axis.plot(vc[order], f[order], "o-", markersize=3, label=f"{corner}, transistors")
        model = read_log(os.path.join(spec, "model", corner), r"^model: VC ([0-9.]+) V, ([0-9.]+) MHz, ([0-9.]+) mV")
        model = np.array(model, dtype=float)
        live = model[:, 2] >= 20
        axis.plot(model[live, 0], model[live, 1], "--", color=line.get_color(), label=f"{corner}, model")
    axis.axhspan(1.0, 2.0, color="0.9", zorder=0)
    axis.set_xlim(1.33, 1.57)
    axis.set_ylim(0.4, 2.8)
    axis.set_xlabel("VC (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    save(figure, "datasheet_frequency.png")


def amplitude_plot():
    """OUT amplitude and THD against code with VC held for 1.5 MHz, from the amplitude tables."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    for corner, _ in CORNERS:
        table = np.genfromtxt(os.path.join(DOC, f"amplitude_table_{corner}.csv"), delimiter=",",
                              names=True, comments="#")
        live = table["amplitude_mv"] > 0
        top.plot(table["code"][live], table["amplitude_mv"][live], "o-", markersize=3, label=corner)
        bottom.plot(table["code"][live], table["thd_pct"][live], "o-", markersize=3, label=corner)
    top.axhspan(57, 85, color="0.9", zorder=0)
    top.set_ylabel("OUT peak (mV)")
    top.legend(fontsize=7)
    bottom.axhline(3, color="0.5", linewidth=0.8)
    bottom.set_ylabel("THD (%)")
    bottom.set_xlabel("C3 code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, "datasheet_amplitude.png")


def spectrum_plot(spec):
    """Spectrum of OUT after calibration at typical, from the settle run's last 40 us."""
    run = calib.logic_load(os.path.join(spec, "calib", "tt"), "settle", 1.8)
    t, signal = run["t"], run["signal"]
    f0 = waveform.frequency(t, signal, t[-1] - 40e-6, t[-1])
    periods = int(40e-6 * f0)
    start = t[-1] - periods / f0
    grid = np.linspace(start, t[-1], periods * 64, endpoint=False)
    samples = np.interp(grid, t, signal)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(len(samples))))
    spectrum_db = 20 * np.log10(spectrum / spectrum.max() + 1e-12)
    freqs = np.fft.rfftfreq(len(samples), grid[1] - grid[0])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(freqs / 1e6, spectrum_db, linewidth=0.8)
    axis.set_xlim(0, 10 * f0 / 1e6)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("OUT (dB to the fundamental)")
    axis.set_title(f"tt, after calibration, {f0 / 1e6:.3f} MHz", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, "datasheet_spectrum.png")


def trace_plot(spec):
    """Code and OUT amplitude against time during the search at typical."""
    run = calib.logic_load(os.path.join(spec, "calib", "tt"), "search", 1.8)
    t, signal = run["t"], run["signal"]
    edges = np.arange(0, t[-1], 2e-6)
    envelope = [np.max(np.abs(signal[(t >= edge) & (t < edge + 2e-6)]), initial=0.0) for edge in edges]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(edges * 1e6, np.array(envelope) * 1e3, linewidth=0.8, color="tab:blue")
    axis.set_xlabel("time from the start of the run (us)")
    axis.set_ylabel("OUT peak (mV)", color="tab:blue")
    axis.axhspan(57, 85, color="0.9", zorder=0)
    code_axis = axis.twinx()
    code_axis.step(run["tl"] * 1e6, run["code"], where="post", color="tab:red", linewidth=0.8)
    code_axis.set_ylabel("C3 code", color="tab:red")
    code_axis.set_ylim(0, 32)
    axis.grid(alpha=0.3)
    save(figure, "datasheet_trace.png")


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "cintone", "spec")
    frequency_plot(spec)
    amplitude_plot()
    spectrum_plot(spec)
    trace_plot(spec)


if __name__ == "__main__":
    main()
