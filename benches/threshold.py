"""Start-up threshold code at 1.5 MHz from kicked short runs."""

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
# Law points as VC - VDD/2, inside about 0.9 to 2.5 MHz at every corner; much
# lower, the expander's rest conductance and Z's own load bend the law
LAW_CONTROL_V = (0.62, 0.72)
LAW_CODE = 8
TARGET_HZ = 1.5e6
# The bracket's upper code sits ten codes above the lowest thresholds at
# ss_cold; at code 20 a seed with its threshold near 6 grew past the linear
# range within two peaks
FIRST_CODES = (8, 16)
# Amplitude runs above threshold: a kick of about 5 mV at Y, from which the
# envelope grows to the state that the expander holds. Before the expander's
# common source was made stiff, a kick of 30 mV threw some seeds into a second
# state near 160 to 200 mV (doc/notes/expander-large-state.md).
AMPLITUDE_KICK_A = 0.5e-6
AMPLITUDE_RUN_S = 60e-6
AMPLITUDE_MEASURE_S = 10e-6
ALPHA_HZ = 20e3

# Alpha probe: X driven and Z held at VCM through 1 F in the AC run only.
# The capacitors are open at DC, so the operating point is the circuit's
# own, and they are 1 aF in the transient runs. At 20 kHz the C3 bank takes
# a negligible share of the X current.
ALPHA_PROBE = """
* alpha probe
cxa xa xdut.x {cprobe}
vxa xa 0 dc 0 ac 1
cza za xdut.z {cprobe}
vza za xdut.vcm dc 0 ac 0
"""
ALPHA_CONTROL = f"""alterparam cprobe = 1
reset
ac lin 1 {ALPHA_HZ:g} {ALPHA_HZ:g}
let alpha_ratio = i(vza) / i(vxa)
let alpha_gain = real(alpha_ratio)
let alpha_quad = imag(alpha_ratio)
print alpha_gain alpha_quad
"""


def trim_gate():
    """The DC loop's trim gate, by its name in the drawn core's extraction or in the schematic."""
    with open(fixture.corner()["netlist"]) as handle:
        extracted = "xamp_xdc_vi" in handle.read()
    return "v(xdut.xcore.xamp_xdc_vi)" if extracted else "v(xdut.xcore.xamp.xdc.vi)"


def simulate(name, runs, growth_needed=True, after="", probes=()):
    """Growth rate, frequency and rest offset of OUT of each run, kicked from the operating point.

    probes names more vectors; their means at rest before the kick come
    back as a list for each run.
    """
    records, output = fixture.kicked(name, runs, {"vc": runs[0]["vc"], "cprobe": 1e-18, **fixture.code_params(LAW_CODE)},
                                     RUN_S, KICK_A, extra=ALPHA_PROBE, after=after, probes=probes)
    results = []
    rest_values = []
    for index, (t, signal, values) in enumerate(records):
        # Take the peaks about the operating point before the kick, since OUT
        # sits a few mV off VCM
        rest = (t > 0.2e-6) & (t < 0.9e-6)
        offset = float(np.mean(signal[rest]))
        rest_values.append([float(np.mean(value[rest])) for value in values])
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
    return results, output, rest_values


def crossing(codes, rates):
    """Code where the growth rate crosses zero, by a line through two codes."""
    (c1, c2), (r1, r2) = codes, rates
    if r1 == r2:
        raise waveform.MeasureError(f"equal growth rates at codes {c1} and {c2}")
    return c1 - r1 * (c2 - c1) / (r2 - r1)


def law_points():
    """The law's two VC values at this supply."""
    half = fixture.corner()["vdd"] / 2
    return tuple(round(half + control, 4) for control in LAW_CONTROL_V)


def law(targets_hz, after="", points=None, probes=()):
    """VC for each target frequency from two kicked runs below threshold, OUT's rest offset, the log,
    the measured points and the rest values of probes in the first run.

    points are the two VC values of the runs, law_points() unless given.
    """
    points = points or law_points()
    runs = [dict(vc=round(vc, 4), **fixture.code_params(LAW_CODE)) for vc in points]
    ((_, f1, offset), (_, f2, _)), output, rest = simulate("law", runs, growth_needed=False, after=after,
                                                          probes=probes)
    print(f"law: code {LAW_CODE}, {f1 / 1e6:.3f} MHz at VC {points[0]:g} V, {f2 / 1e6:.3f} MHz at {points[1]:g} V",
          flush=True)
    if f2 <= f1:
        raise waveform.MeasureError("frequency does not rise with VC")
    slope = (f2 - f1) / (points[1] - points[0])
    measured = [(points[0], LAW_CODE, f1), (points[1], LAW_CODE, f2)]
    return [points[0] + (target - f1) / slope for target in targets_hz], offset, output, measured, rest[0]


def main():
    # Find the tuning law below threshold, and alpha at its second VC
    vcs, offset, output, _, (trim,) = law([TARGET_HZ], after=ALPHA_CONTROL, probes=(trim_gate(),))

    # Report the DC offset of OUT from VCM at rest, which the DC loop holds,
    # and the loop's trim gate, which must stay clear of both rails
    print(f"out_offset_mv = {offset * 1e3:.3f}")
    print(f"trim_gate_v = {trim:.4f}")
    print(f"trim_headroom_v = {min(trim, fixture.corner()['vdd'] - trim):.4f}")
    alpha = fixture.measured(output, "alpha_gain")
    quadrature = fixture.measured(output, "alpha_quad")
    print(f"threshold: alpha at {ALPHA_HZ / 1e3:.0f} kHz {alpha:.4f}, quadrature part {quadrature:.2e}")
    print(f"alpha = {alpha:.4f}")

    # Bracket, then refine, at 1.5 MHz
    start, _, _ = threshold_at(TARGET_HZ, vcs[0])
    print(f"start_code = {start:.3f}")


def amplitude_runs(points, name="amplitude"):
    """OUT amplitude about its own mean, detector reading, frequency and THD at (code, VC) points held above threshold.

    Each run starts from a kick of about 5 mV at Y and grows to the state
    that the expander holds. The detector reading is VPK less the mean node,
    without the comparator.
    """
    runs = [dict(vc=round(vc, 4), **fixture.code_params(code)) for code, vc in points]
    records, _ = fixture.kicked(name, runs, {"cprobe": 1e-18}, AMPLITUDE_RUN_S, AMPLITUDE_KICK_A,
                                extra=ALPHA_PROBE, probes=("v(xdut.vpk)", "v(xdut.mean)"))
    results = []
    for (code, vc), (t, signal, (vpk, mean)) in zip(points, records):
        start = AMPLITUDE_RUN_S - AMPLITUDE_MEASURE_S
        tail = t >= start
        amplitude, _ = waveform.mean_peak(t, signal, start, AMPLITUDE_RUN_S)
        reading = float(np.mean((vpk - mean)[tail]))
        f = waveform.frequency(t, signal, start, AMPLITUDE_RUN_S)
        thd = waveform.thd_of(waveform.harmonics(t, signal, f, start, AMPLITUDE_RUN_S))
        print(f"{name}: code {code} at VC {vc:.4f} V, OUT {amplitude * 1e3:.1f} mV about its mean, detector reads "
              f"{reading * 1e3:.1f} mV, {f / 1e6:.4f} MHz, THD {thd:.2f}%", flush=True)
        results.append({"code": code, "vc": vc, "amplitude": amplitude, "reading": reading, "f": f, "thd": thd})
    return results


def threshold_at(target, vc, estimate=None):
    """Bracket the threshold code, then refine it between two codes around the estimate.

    With an estimate (the threshold at 1.5 MHz, for the band ends) the
    bracket is skipped. A threshold outside the bank is extrapolated from the
    last two codes, so it can read below 0 or above 31.
    """
    if estimate is None:
        runs = [dict(vc=round(vc, 4), **fixture.code_params(code)) for code in FIRST_CODES]
        first, _, _ = simulate(f"bracket_{target / 1e6:g}", runs)
        estimate = crossing(FIRST_CODES, [rate for rate, _, _ in first])
    low = int(np.clip(np.floor(estimate) - 1, 0, 29))
    codes = (low, low + 2)
    runs = [dict(vc=round(vc, 4), **fixture.code_params(code)) for code in codes]
    second, _, _ = simulate(f"refine_{target / 1e6:g}", runs)
    threshold = crossing(codes, [rate for rate, _, _ in second])
    print(f"threshold: {threshold:.2f} at {second[0][1] / 1e6:.3f} MHz (VC {vc:.3f} V), "
          f"rates {second[0][0]:.3g} and {second[1][0]:.3g} per s at codes {codes}")
    return threshold, codes, second


if __name__ == "__main__":
    fixture.guarded(main)
