"""Start-up threshold code at 1.0, 1.5 and 2.0 MHz from kicked short runs."""

import numpy as np

import fixture
from measure import waveform

# 10 nA for 50 ns puts 100 uV on Y: far enough above the solver's 1 uV voltage
# tolerance for a decaying record, and low enough that fast-growing codes give
# several peaks below 30 mV
KICK_A = 1e-8
RUN_S = 21e-6
# Fit from 3 us, once the faster loops that the kick also rings have died away
FIT_FROM_S = 3e-6
LINEAR_V = 0.03
# The law is taken below threshold, where the kicked record stays small and
# linear; at code 31 the large amplitude pulls the frequency by 20 to 30%
LAW_VC = (1.40, 1.52)
LAW_CODE = 8
TARGETS_MHZ = (1.0, 1.5, 2.0)
FIRST_CODES = (8, 20)


def simulate(name, runs, growth_needed=True):
    """Growth rate, frequency and rest offset of OUT of each run, kicked from the operating point."""
    records = fixture.kicked(name, runs, {"vc": LAW_VC[0], **fixture.code_params(LAW_CODE)}, RUN_S, KICK_A)
    results = []
    for index, (t, signal) in enumerate(records):
        # Take the peaks about the operating point before the kick, since OUT
        # sits a few mV off VCM
        rest = (t > 0.2e-6) & (t < 0.9e-6)
        offset = float(np.mean(signal[rest]))
        signal = signal - offset
        t_peaks, amplitudes = waveform.peaks(t, signal, 0.0)
        use = (t_peaks > FIT_FROM_S) & (amplitudes < LINEAR_V) & (amplitudes > 0)
        if use.sum() >= 3:
            # Take the frequency from the peak times, because a decaying record
            # can fall below the crossing detector's hysteresis
            rate = waveform.growth_rate(t_peaks[use], amplitudes[use])
            f = 1 / float(np.mean(np.diff(t_peaks[use])))
        elif growth_needed:
            raise waveform.MeasureError(f"{name} run {index}: {use.sum()} peaks in the linear range")
        else:
            rate = None
            f = waveform.frequency(t, signal, RUN_S - 10e-6, RUN_S)
        results.append((rate, f, offset))
    return results


def crossing(codes, rates):
    """Code where the growth rate crosses zero, by a line through two codes."""
    (c1, c2), (r1, r2) = codes, rates
    if r1 == r2:
        raise waveform.MeasureError(f"equal growth rates at codes {c1} and {c2}")
    return c1 - r1 * (c2 - c1) / (r2 - r1)


def law(targets_hz):
    """VC for each target frequency from two kicked runs below threshold, and OUT's rest offset."""
    runs = [dict(vc=vc, **fixture.code_params(LAW_CODE)) for vc in LAW_VC]
    (_, f1, offset), (_, f2, _) = simulate("law", runs, growth_needed=False)
    print(f"law: code {LAW_CODE}, {f1 / 1e6:.3f} MHz at VC {LAW_VC[0]} V, {f2 / 1e6:.3f} MHz at {LAW_VC[1]} V",
          flush=True)
    if f2 <= f1:
        raise waveform.MeasureError("frequency does not rise with VC")
    slope = (f2 - f1) / (LAW_VC[1] - LAW_VC[0])
    return [LAW_VC[0] + (target - f1) / slope for target in targets_hz], offset


def main():
    # Find the tuning law below threshold
    vcs, offset = law([target * 1e6 for target in TARGETS_MHZ])

    # Report the DC offset of OUT from VCM at rest, which the DC loop holds
    print(f"out_offset_mv = {offset * 1e3:.3f}")

    # Threshold at 1.5 MHz first, the figure that the row judges
    figures = {}
    for target, vc in sorted(zip(TARGETS_MHZ, vcs), key=lambda pair: pair[0] != 1.5):
        try:
            figures[target] = threshold_at(target, vc)
        except waveform.MeasureError as error:
            if target == 1.5:
                raise
            # The band ends are reported beside the row and judged by none
            print(f"threshold: no threshold at {target} MHz, {error}")

    print(f"start_code = {figures[1.5]:.3f}")
    names = {1.0: "start_code_1mhz", 2.0: "start_code_2mhz"}
    for target, name in names.items():
        if target in figures:
            print(f"{name} = {figures[target]:.3f}")
    if len(figures) == 3:
        print(f"start_code_drift = {max(figures.values()) - min(figures.values()):.3f}")


def threshold_at(target, vc):
    """Bracket the threshold code, then refine it between two codes around the estimate.

    A threshold outside the bank is extrapolated from the last two codes, so it
    can read below 0 or above 31.
    """
    runs = [dict(vc=round(vc, 4), **fixture.code_params(code)) for code in FIRST_CODES]
    first = simulate(f"bracket_{target}", runs)
    estimate = crossing(FIRST_CODES, [rate for rate, _, _ in first])
    low = int(np.clip(np.floor(estimate) - 1, 0, 29))
    codes = (low, low + 2)
    runs = [dict(vc=round(vc, 4), **fixture.code_params(code)) for code in codes]
    second = simulate(f"refine_{target}", runs)
    threshold = crossing(codes, [rate for rate, _, _ in second])
    print(f"threshold: {threshold:.2f} at {second[0][1] / 1e6:.3f} MHz (VC {vc:.3f} V), "
          f"rates {second[0][0]:.3g} and {second[1][0]:.3g} per s at codes {codes}")
    return threshold


if __name__ == "__main__":
    fixture.guarded(main)
