"""Start-up threshold code at 1.0, 1.5 and 2.0 MHz from kicked short runs."""

import os

import numpy as np

import fixture
from measure import waveform

KICK_S = 1e-6
RUN_S = 21e-6
FIT_FROM_S = 1.5e-6
LINEAR_V = 0.03
LAW_VC = (1.50, 1.58)
TARGETS_MHZ = (1.0, 1.5, 2.0)
FIRST_CODES = (6, 26)


def body():
    # Kick Y with 0.5 fC (0.1 mV) once the circuit sits at its operating point
    kick = "ikick 0 xdut.y pulse(0 10n {kick} 1n 1n 50n 1)"
    return fixture.circuit(fixture.fixed_codes(), kick)


def control(runs):
    lines = ["save v(out) v(xdut.vcm)"]
    for index, values in enumerate(runs):
        for name, value in values.items():
            lines.append(f"alterparam {name} = {value}")
        lines += ["reset", f"tran 5n {RUN_S} 0 5n",
                  f"wrdata kick{index}.txt v(out) v(xdut.vcm)"]
    return "\n".join(lines)


def simulate(name, runs, growth_needed=True):
    """One ngspice process for a list of runs, so every run sees the same mismatch draw."""
    env = fixture.corner()
    params = {"vc": LAW_VC[0], "en0": 1, "ten": 1e-9, "kick": KICK_S, "vthl": 0.07, "vthh": 0.1}
    params.update(fixture.code_params(31))
    fixture.run(name, fixture.deck(f"cintone {name}", body(), control(runs), params))
    results = []
    for index in range(len(runs)):
        t, (out, vcm) = waveform.load(os.path.join(env["dir"], f"kick{index}.txt"))
        # Take the peaks about the mean, since OUT sits a few mV off VCM
        signal = out - vcm
        after = t > FIT_FROM_S
        signal = signal - np.mean(signal[after])
        t_peaks, amplitudes = waveform.peaks(t, signal, 0.0)
        use = (t_peaks > FIT_FROM_S) & (amplitudes < LINEAR_V) & (amplitudes > 0)
        if use.sum() >= 3:
            rate = waveform.growth_rate(t_peaks[use], amplitudes[use])
            f = waveform.frequency(t, signal, FIT_FROM_S, t_peaks[use][-1])
        elif growth_needed:
            raise waveform.MeasureError(f"{name} run {index}: {use.sum()} peaks in the linear range")
        else:
            rate = None
            f = waveform.frequency(t, signal, RUN_S - 10e-6, RUN_S)
        results.append((rate, f))
    return results


def crossing(codes, rates):
    """Code where the growth rate crosses zero, by a line through two codes."""
    (c1, c2), (r1, r2) = codes, rates
    if r1 == r2:
        raise waveform.MeasureError(f"equal growth rates at codes {c1} and {c2}")
    return c1 - r1 * (c2 - c1) / (r2 - r1)


def main():
    # Find the tuning law at code 31
    runs = [dict(vc=vc, **fixture.code_params(31)) for vc in LAW_VC]
    law = simulate("law", runs, growth_needed=False)
    (_, f1), (_, f2) = law
    print(f"threshold: {f1 / 1e6:.3f} MHz at VC {LAW_VC[0]} V, {f2 / 1e6:.3f} MHz at {LAW_VC[1]} V")
    slope = (f2 - f1) / (LAW_VC[1] - LAW_VC[0])
    if slope <= 0:
        raise waveform.MeasureError("frequency does not rise with VC")
    vcs = [LAW_VC[0] + (target * 1e6 - f1) / slope for target in TARGETS_MHZ]

    # Bracket, then refine two codes around the estimate
    thresholds = []
    for target, vc in zip(TARGETS_MHZ, vcs):
        runs = [dict(vc=round(vc, 4), **fixture.code_params(code)) for code in FIRST_CODES]
        first = simulate(f"bracket_{target}", runs)
        estimate = crossing(FIRST_CODES, [rate for rate, _ in first])
        low = int(np.clip(np.floor(estimate) - 1, 0, 29))
        codes = (low, low + 2)
        runs = [dict(vc=round(vc, 4), **fixture.code_params(code)) for code in codes]
        second = simulate(f"refine_{target}", runs)
        threshold = crossing(codes, [rate for rate, _ in second])
        f_near = second[0][1]
        print(f"threshold: {threshold:.2f} at {f_near / 1e6:.3f} MHz (VC {vc:.3f} V), "
              f"rates {second[0][0]:.3g} and {second[1][0]:.3g} per s at codes {codes}")
        thresholds.append(threshold)

    low_mhz, mid, high_mhz = thresholds
    print(f"start_code = {mid:.3f}")
    print(f"start_code_1mhz = {low_mhz:.3f}")
    print(f"start_code_2mhz = {high_mhz:.3f}")
    print(f"start_code_drift = {max(thresholds) - min(thresholds):.3f}")


if __name__ == "__main__":
    fixture.guarded(main)
