"""Model parameters from block simulations at the signoff corner."""

import math
import os

import numpy as np

import fixture
import threshold
import window
from measure import waveform

# VCR table, wider than the control range so the model can extrapolate little
VCR_CONTROL_V = tuple(round(0.35 + 0.025 * step, 3) for step in range(21))
CAPACITOR_HZ = 1.5e6
BAND_HZ = (1.0e6, 1.5e6, 2.0e6)
# Two codes above threshold for the amplitude law, as the threshold bench
# used to take them
AMPLITUDE_CODES_ABOVE = (2, 6)
# Detector droop: a 120 mV sine at 1.5 MHz that stops 10 us after CLEAR falls
BLEED_AMPLITUDE_V = 0.12
BLEED_CLEAR_S = 2e-6
BLEED_STOP_S = 12e-6
BLEED_RECORD_S = 8e-6
# ngspice's default vntol, below which a decaying record is solver noise
FLOOR_V = 1e-6

VCR_DECK = """
* IB at VDD and EN low leave every amplifier device of the core off, so the
* current into Z is R1's alone and the current from W is R2's alone
vsup vdd 0 {vdd}
vcm vcm 0 {0.5*vdd}
vvc vc 0 {vcv}
vvcb vcb 0 {vdd-vcv}
vib ib 0 {vdd}
ven en 0 0
vx x 0 {0.5*vdd}
vy y 0 {0.5*vdd}
vz z 0 {0.5*vdd+dv}
vw w 0 {0.5*vdd+dv}
xcore x x y z w w vc vcb vcm ib en vdd 0 osc_core
.param vcv=1.40 dv=1m
"""

CAPS_DECK = """
vz z 0 dc 0.8 ac 1
vy y 0 dc 0.8 ac 1
xcaps y z 0 osc_caps
.param dummy=0
"""

NOISE_CONTROL = """noise v(out) vvc dec 20 10k 100meg
setplot noise2
print onoise_total
"""


def vcr_law(points=None):
    """G1 and G2 of the drawn core at each VC, from two operating points 2 mV apart.

    points default to VDD/2 plus each of VCR_CONTROL_V.
    """
    if points is None:
        half = fixture.corner()["vdd"] / 2
        points = tuple(round(half + control, 4) for control in VCR_CONTROL_V)
    lines = []
    for index, vc in enumerate(points):
        lines += [f"alterparam vcv = {vc}", "alterparam dv = 1e-3", "reset", "op",
                  "let iz = i(vz)", "let iw = i(vw)", 'set iz_up = "$&iz"', 'set iw_up = "$&iw"',
                  "alterparam dv = -1e-3", "reset", "op",
                  f"let g1_{index} = -($iz_up - i(vz)) / 2e-3",
                  f"let g2_{index} = -($iw_up - i(vw)) / 2e-3",
                  f"print g1_{index} g2_{index}"]
    output = fixture.run("vcr_law", fixture.deck("cintone model: VCR conductances", VCR_DECK, "\n".join(lines), {}, top_level=False))
    table = []
    for index, vc in enumerate(points):
        g1, g2 = (fixture.measured(output, f"g{side}_{index}") for side in (1, 2))
        if g1 <= 0 or g2 <= 0:
            raise waveform.MeasureError(f"VCR conductance not positive at VC {vc} V: {g1:g}, {g2:g} S")
        table.append((vc, g1, g2))
    print(f"characterise: G1 {table[0][1] * 1e6:.1f} to {table[-1][1] * 1e6:.1f} uS "
          f"from VC {points[0]} to {points[-1]} V", flush=True)
    return table


def capacitors():
    """C1 at Z and C2 at Y from the current of a 1 V AC drive at 1.5 MHz."""
    omega = 2 * math.pi * CAPACITOR_HZ
    control = (f"ac lin 1 {CAPACITOR_HZ:g} {CAPACITOR_HZ:g}\n"
               f"let c1 = -imag(i(vz)) / {omega:.8g}\nlet c2 = -imag(i(vy)) / {omega:.8g}\nprint c1 c2")
    output = fixture.run("caps", fixture.deck("cintone model: C1 and C2", CAPS_DECK, control, {}, top_level=False))
    c1, c2 = fixture.measured(output, "c1"), fixture.measured(output, "c2")
    print(f"characterise: C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF", flush=True)
    return c1, c2


def noise_level(vc):
    """RMS noise of OUT at the enabled operating point below threshold, from which the oscillation starts.

    The law's code is taken because .noise means nothing about an operating
    point that oscillates.
    """
    body = fixture.circuit(fixture.fixed_codes(), vc_ac=True)
    params = {"vc": round(vc, 4), "en0": 1, "ten": 1e-9, "vthl": fixture.VTHL, "vthh": fixture.VTHH,
              **fixture.code_params(threshold.LAW_CODE)}
    output = fixture.run("noise", fixture.deck("cintone model: output noise", body, NOISE_CONTROL, params))
    level = fixture.measured(output, "onoise_total")
    print(f"characterise: OUT noise {level * 1e6:.1f} uV rms", flush=True)
    return level


def comparator_offsets():
    """Decision levels of the comparator alone on a held level at VTHL and VTHH.

    The reading blocks run alone, so their mismatch draw is not the whole
    circuit's; the detector's share comes from the whole circuit's held runs.
    The window bench's stepped transients each begin with a level of the
    detector, so VTHL at 1.0 and 2.0 MHz lead the two runs.
    """
    vdd = fixture.corner()["vdd"]
    cases = [(f"low_{f / 1e6:.0f}mhz", fixture.VTHL, 0, f) for f in window.FREQUENCIES]
    direct = [("comp_low", fixture.VTHL, 0, window.FREQUENCIES[0]),
              ("comp_high", fixture.VTHH, 1, window.FREQUENCIES[1])]
    found = window.levels(vdd, cases, direct)
    return {name: window.report(found[f"comp_{name}"], f"comparator alone {name}", level)
            for name, level in (("low", fixture.VTHL), ("high", fixture.VTHH))}


def bleed_rate():
    """Droop of the detector's reading, in V/s, once a 120 mV sine stops."""
    env = fixture.corner()
    vdd = env["vdd"]
    end = BLEED_STOP_S + BLEED_RECORD_S
    checks = int((end - BLEED_CLEAR_S) / (3 * window.CLOCK_S))
    body = window.circuit(vdd, checks)
    params = {"amp": BLEED_AMPLITUDE_V, "gain": f"{window.out_gain(CAPACITOR_HZ):.8f}", "freq": CAPACITOR_HZ,
              "selv": 0, "held": 0, "clearat": BLEED_CLEAR_S}
    # Stop the sine at BLEED_STOP_S; the breakpoint is deleted so that the run can resume
    control = (f"save v(vpk) v(mean)\nstop when time > {BLEED_STOP_S:.9g}\ntran 5n {end:.9g} 0 10n\n"
               "delete all\nalter vamp dc = 0\nresume\nwrdata bleed.txt v(vpk) v(mean)\n")
    fixture.run("bleed", window.deck("cintone model: detector droop", body, control, params))
    t, (vpk, mean) = waveform.load(os.path.join(env["dir"], "bleed.txt"))
    after = t >= BLEED_STOP_S + 1e-6
    slope = np.polyfit(t[after], (vpk - mean)[after], 1)[0]
    print(f"characterise: detector droop {-slope * 1e-3:.3f} mV/us", flush=True)
    return max(-slope, 0.0)


def small_signal_frequency(params, vc, code):
    """The model's frequency law below threshold, for fitting the lag."""
    tau = params["lag"][0] + params["lag"][1] * code
    return law_frequency(params, vc, tau)


def omega0(params, vc):
    table = np.array(params["vcr"])
    g1 = np.interp(vc, table[:, 0], table[:, 1])
    g2 = np.interp(vc, table[:, 0], table[:, 2])
    return math.sqrt(g1 * g2 / (params["c1"] * params["c2"]))


def law_frequency(params, vc, tau):
    w0 = omega0(params, vc)
    return w0 / math.sqrt(1 + 2 * tau * w0) / (2 * math.pi)


def fit_lag(params, points):
    """Lag T0 + K*code that puts the frequency law through the measured (VC, code, f) points below threshold."""
    codes, lags = [], []
    for vc, code, f in points:
        w0 = omega0(params, vc)
        w = 2 * math.pi * f
        codes.append(code)
        lags.append((w0 ** 2 / w ** 2 - 1) / (2 * w0))
    if len(set(codes)) > 1:
        per_code, base = np.polyfit(codes, lags, 1)
    else:
        per_code, base = 0.0, float(np.mean(lags))
    print("characterise: lag " + ", ".join(f"{lag * 1e9:.2f} ns at code {code}" for code, lag in zip(codes, lags))
          + f"; fitted {base * 1e9:.2f} ns + {per_code * 1e9:.3f} ns per code", flush=True)
    return float(base), float(per_code)


def parameters(band=True):
    """Every model parameter from runs at this corner and seed.

    With band, the threshold and the amplitude are also taken at 1.0 and
    2.0 MHz; without it they hold their 1.5 MHz values across the band.
    Returns the parameters, the law's VC for each band frequency and a
    dict of the transistor figures seen on the way.
    """
    params = {"vcr": vcr_law()}
    params["c1"], params["c2"] = capacitors()

    # Law below threshold, OUT's rest offset and alpha
    vcs, offset, output, measured, _ = threshold.law(list(BAND_HZ), after=threshold.ALPHA_CONTROL)
    law_vc = dict(zip(BAND_HZ, vcs))
    figures = {"out_offset": offset, "alpha": fixture.measured(output, "alpha_gain")}

    # Thresholds, growth rate and the small-signal points for the lag
    thresholds, rates = {}, []
    targets = BAND_HZ if band else (1.5e6,)
    for target in sorted(targets, key=lambda f: f != 1.5e6):
        estimate = thresholds.get(1.5e6)
        value, codes, runs = threshold.threshold_at(target, law_vc[target], estimate)
        thresholds[target] = value
        rates.append((runs[1][0] - runs[0][0]) / (codes[1] - codes[0]))
        measured += [(law_vc[target], code, f) for code, (_, f, _) in zip(codes, runs)]
    params["growth"] = float(np.mean(rates))
    figures["threshold"] = thresholds[1.5e6]
    params["lag"] = fit_lag(params, measured)
    params["threshold"] = sorted((small_signal_frequency(params, law_vc[f], value), value)
                                 for f, value in thresholds.items())

    # Amplitude law at 1.5 MHz from two codes held above threshold, and at
    # the band ends at the first code
    start = thresholds[1.5e6]
    codes = tuple(int(np.clip(math.ceil(start) + above, 0, 31)) for above in AMPLITUDE_CODES_ABOVE)
    if codes[0] == codes[1]:
        raise waveform.MeasureError(f"threshold {start:.2f} leaves no two codes above it in the bank")
    points = [(code, law_vc[1.5e6]) for code in codes]
    if band:
        points += [(codes[0], law_vc[target]) for target in (1.0e6, 2.0e6)]
    first, second, *ends = threshold.amplitude_runs(points)
    params["amp_ref"] = first["amplitude"]
    params["amp_above"] = first["code"] - start
    params["amp_slope"] = (second["amplitude"] - first["amplitude"]) / (second["code"] - first["code"])
    params["thd"] = sorted((run["amplitude"], run["thd"]) for run in (first, second))
    params["pull"] = fit_pull(params, (first, second, *ends))
    figures["detector_error"] = first["reading"] - first["amplitude"]
    figures["amplitude_runs"] = (first, second)

    # Band factor on the amplitude law
    scale = [(small_signal_frequency(params, first["vc"], first["code"]), 1.0)]
    for run in ends:
        f_lin = small_signal_frequency(params, run["vc"], run["code"])
        law = settled(params, run["code"], interpolate(params["threshold"], f_lin))
        scale.append((f_lin, run["amplitude"] / law if law > 0 else 0.0))
    params["amp_scale"] = sorted(scale)

    # Start, detector and comparator
    params["start"] = noise_level(law_vc[1.5e6])
    params["floor"] = FLOOR_V
    params["bleed"] = bleed_rate()
    offsets = comparator_offsets()
    params["offset_low"], params["offset_high"] = offsets["low"], offsets["high"]
    params["vthl"], params["vthh"] = fixture.VTHL, fixture.VTHH
    params["detector_error"] = figures["detector_error"]
    return params, law_vc, figures


def fit_pull(params, runs):
    """Frequency rise against excess gain, f - f_lin = onset + per_code * (code - threshold), through the held runs."""
    excess, rise = [], []
    for run in runs:
        f_lin = small_signal_frequency(params, run["vc"], run["code"])
        excess.append(run["code"] - interpolate(params["threshold"], f_lin))
        rise.append(run["f"] - f_lin)
    per_code, onset = np.polyfit(excess, rise, 1)
    print("characterise: pull " + ", ".join(f"{r / 1e3:.1f} kHz at {e:.2f} codes" for e, r in zip(excess, rise))
          + f"; fitted {onset / 1e3:.1f} kHz + {per_code / 1e3:.2f} kHz per code", flush=True)
    return float(onset), float(per_code)


def law_points(law_vc, targets):
    """VC for each target frequency, by the law's straight line through its band points."""
    frequencies = sorted(law_vc)
    slope = (law_vc[frequencies[-1]] - law_vc[frequencies[0]]) / (frequencies[-1] - frequencies[0])
    return [law_vc[frequencies[0]] + slope * (target - frequencies[0]) for target in targets]


def interpolate(table, x):
    """Linear interpolation in a table of (x, y) rows, extended linearly beyond its ends."""
    xs, ys = (np.array(column, dtype=float) for column in zip(*table))
    if len(xs) == 1:
        return float(ys[0])
    index = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return float(ys[index] + (ys[index + 1] - ys[index]) * (x - xs[index]) / (xs[index + 1] - xs[index]))


def settled(params, code, start):
    """Settled amplitude of the law without its band factor."""
    above = code - start
    if above <= 0:
        return 0.0
    return min(params["amp_ref"] + params["amp_slope"] * (above - params["amp_above"]),
               params["amp_ref"] * above / params["amp_above"])


TABLES = ("vcr", "threshold", "amp_scale", "thd")
PAIRS = ("lag", "pull")


def read(path):
    """A parameter file as written by write()."""
    params = {name: [] for name in TABLES}
    with open(path) as handle:
        for line in handle:
            words = line.split("#")[0].split()
            if not words:
                continue
            name, values = words[0], tuple(float(word) for word in words[1:])
            if name in TABLES:
                params[name].append(values)
            elif name in PAIRS:
                params[name] = values
            else:
                params[name] = values[0]
    return params


def vc_for(params, target, code=threshold.LAW_CODE):
    """VC at which the small-signal frequency law gives a target, by bisection over the VCR table."""
    low, high = params["vcr"][0][0], params["vcr"][-1][0]
    for _ in range(40):
        middle = (low + high) / 2
        if small_signal_frequency(params, middle, code) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def write(path, params, title):
    """The model's parameter file."""
    lines = [f"# {title}", "# Generated by benches/characterise.py from block simulations at this corner "
             "(the model bench; make model keeps the typical file in doc/); do not edit."]
    for name in ("c1", "c2"):
        lines.append(f"{name} {params[name]:.6e}")
    lines += [f"vcr {vc:.4f} {g1:.6e} {g2:.6e}" for vc, g1, g2 in params["vcr"]]
    lines.append(f"lag {params['lag'][0]:.6e} {params['lag'][1]:.6e}")
    lines.append(f"pull {params['pull'][0]:.6e} {params['pull'][1]:.6e}")
    lines += [f"threshold {f:.6e} {code:.4f}" for f, code in params["threshold"]]
    for name in ("growth", "amp_ref", "amp_above", "amp_slope"):
        lines.append(f"{name} {params[name]:.6e}")
    lines += [f"amp_scale {f:.6e} {factor:.5f}" for f, factor in params["amp_scale"]]
    for name in ("start", "floor", "detector_error", "bleed", "vthl", "vthh", "offset_low", "offset_high"):
        lines.append(f"{name} {params[name]:.6e}")
    lines += [f"thd {amplitude:.6e} {pct:.4f}" for amplitude, pct in params["thd"]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"characterise: parameters written to {path}", flush=True)
