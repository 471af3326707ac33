"""Reading window: decision levels of the detector and comparator on a known sine."""

import math
import os

import fixture
from measure import reading, waveform

VTHL = fixture.VTHL
VTHH = fixture.VTHH
FREQUENCIES = (1.0e6, 2.0e6)
BRACKET_V = 0.015
STEPS = 7
OUT_OFFSET_V = 0.005
SOURCE_OHM = 100
LOAD_F = 10e-12
LOAD_OHM = 100e3
CLOCK_S = 1e-6
CLEAR_S = 6e-6
CHECKS = 4
PRECHECKS = 2
BEFORE_PEAK_S = 20e-9
EDGE_S = 1e-9
RELEASE_AMPLITUDE_V = 0.120
RELEASE_FREQUENCY = 1.5e6
RELEASE_RECORD_S = 20e-6
KICK_WINDOW_S = 2e-6
CURRENT_FROM_S = 2e-6


def out_gain(f):
    """OUT amplitude over source amplitude, for the 100 Ohm source into 10 pF || 100 kOhm."""
    load = LOAD_OHM / complex(1, 2 * math.pi * f * LOAD_OHM * LOAD_F)
    return abs(load / (load + SOURCE_OHM))


def pulses(name, offsets, width, level):
    """A PWL source through 50 Ohm with high pulses at offsets from the fall of CLEAR, 1 ns edges."""
    def at(offset):
        return f"{{clearat+{offset:.9g}}}"
    points = ["0 0"]
    for start in offsets:
        points += [f"{at(start)} 0", f"{at(start + EDGE_S)} {level}",
                   f"{at(start + width)} {level}", f"{at(start + width + EDGE_S)} 0"]
    return f"v{name} {name}s 0 pwl({' '.join(points)})\nr{name} {name}s {name} 50"


def phases(checks, level, before=0):
    """Comparator phases as the FSM drives them: SAMPLE, GAP, LATCH from the clock edge where CLEAR falls.

    `before` more checks run while CLEAR is still high.
    """
    samples = [3 * CLOCK_S * k for k in range(-before, checks)]
    latches = [start + 2 * CLOCK_S for start in samples]
    clear = (f"vclear clears 0 pwl(0 {level} {{clearat}} {level} {{clearat+{EDGE_S:g}}} 0)\n"
             "rclear clears clear 50")
    return "\n".join([clear, pulses("sample", samples, CLOCK_S, level),
                      pulses("latch", latches, CLOCK_S, level)])


def circuit(vdd, checks, before=0, stop=False):
    """The reading blocks with the real bias and vcm, OUT driven by a sine about VCM plus an offset.

    With stop, the sine ends at the parameter stopat.
    """
    if stop:
        sine = (f"bsine outs outref v = {OUT_OFFSET_V} + {{amp/gain}}*sin(6.283185307*{{freq}}*time)"
                "*(1 - u(time - {stopat}))")
    else:
        sine = f"vsine outs outref sin({OUT_OFFSET_V} {{amp/gain}} {{freq}} 0 0 0)"
    return f"""
* supplies: the reading blocks on their own source for the current
vsup vsup 0 {vdd}
rsup vsup vdd 1
vread vreads 0 {vdd}
rread vreads vddr 1
ibias 0 ibias 10u
rbias ibias 0 10meg
ven ens 0 {vdd}
ren ens en 50
vthl vthls 0 {VTHL}
rthl vthls vthl 1k
vthh vthhs 0 {VTHH}
rthh vthhs vthh 1k

* bias and common mode, the core's bias copy into a diode load
xbias ibias en ib_cfoa ib_vcm ib_peak ib_comp vdd 0 bias
xvcm en vcm ib_vcm vdd 0 vcm
xcfoa_load ib_cfoa ib_cfoa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* out, a sine about vcm plus an offset through 100 Ohm into its load
eout outref 0 vcm 0 1
{sine}
rout outs out {SOURCE_OHM}
cload out 0 {LOAD_F}
rload out 0 {LOAD_OHM}

* comparator phases and select
{phases(checks, vdd, before)}
vsel sels 0 {{selv*{vdd}}}
rsel sels sel 50

* comparator inputs, from the detector or, with direct = 1, from a held level above vcm
rvpk vpk vpkc {{1+direct*1e11}}
rmean mean meanc {{1+direct*1e11}}
eheld meand 0 vcm 0 1
vheld vpkd meand {{amp}}
rvpkd vpkd vpkc {{1+(1-direct)*1e11}}
rmeand meand meanc {{1+(1-direct)*1e11}}

* reading blocks
xpeak out vpk clear mean ib_peak vddr 0 peakdet
xcomp vpkc meanc vthl vthh sel sample latch cmp ib_comp vddr 0 comp
cw_mean mean 0 5f
cw_vpk vpk 0 5f
"""


def deck(title, body, control, params):
    return fixture.deck(title, body, control, params, top_level=False)


def clear_time(f):
    """CLEAR falls so that the deciding sample ends just before a peak, where the droop is largest."""
    deciding = 3 * CLOCK_S * (CHECKS - 1) + CLOCK_S
    peak = (round((CLEAR_S + deciding) * f) + 0.25) / f
    return peak - BEFORE_PEAK_S - deciding


def search(label, threshold, select, f, vdd, direct=0):
    """Control lines that bisect the OUT amplitude at which CMP flips.

    With direct = 1 the comparator sees a held level above vcm in place of
    the detector, and the first check after clear decides.
    """
    clear_at = clear_time(f)
    checks = 1 if direct else CHECKS
    end = clear_at + 3 * CLOCK_S * checks
    low, high = threshold - BRACKET_V, threshold + BRACKET_V
    return f"""
* {label}: {threshold * 1e3:.0f} mV at {f / 1e6:.1f} MHz
set lo = {low:.6f}
set hi = {high:.6f}
let step = 0
while step < {STEPS}
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  alterparam amp = $midv
  alterparam gain = {out_gain(f):.8f}
  alterparam freq = {f:.6g}
  alterparam selv = {select}
  alterparam direct = {direct}
  alterparam clearat = {clear_at:.9g}
  reset
  tran 5n {end:.9g} 0 10n
  meas tran cmpv find v(cmp) at={end - 0.1 * CLOCK_S:.9g}
  if cmpv > {vdd / 2}
    set hi = "$midv"
  else
    set lo = "$midv"
  end
  echo "window: {label} amplitude $midv cmp $&cmpv"
  setplot const
  destroy all
  let step = step + 1
end
echo "{label}_lo = $lo"
echo "{label}_hi = $hi"
"""


def release_run(vdd):
    """One run at 120 mV: VPK, OUT and VCM around the fall of CLEAR, and the blocks' current."""
    clear_at = CLEAR_S
    end = clear_at + RELEASE_RECORD_S + CLOCK_S
    checks = int(RELEASE_RECORD_S / (3 * CLOCK_S))
    params = {"amp": RELEASE_AMPLITUDE_V, "gain": f"{out_gain(RELEASE_FREQUENCY):.8f}",
              "freq": RELEASE_FREQUENCY, "selv": 0, "direct": 0, "clearat": clear_at}
    current_to = clear_at + CURRENT_FROM_S + 3 * CLOCK_S * (checks - 2)
    control = f"""save v(out) v(vpk) v(mean) v(vcm) i(vread)
tran 5n {end:.9g} 0 10n
meas tran iread avg i(vread) from={clear_at + CURRENT_FROM_S:.9g} to={current_to:.9g}
wrdata release.txt v(out) v(vpk) v(mean) v(vcm)
"""
    return deck("cintone reading release", circuit(vdd, checks), control, params), clear_at


def decision_error(output, label, title, threshold):
    """Decision level of one bisection against its threshold, printed as it is read."""
    low = fixture.measured(output, f"{label}_lo")
    high = fixture.measured(output, f"{label}_hi")
    level, at_end = reading.bisection_level(low, high, threshold - BRACKET_V, threshold + BRACKET_V)
    note = ", at the end of the bracket, so only a bound" if at_end else ""
    print(f"window: {title} level {level * 1e3:.2f} mV, error {(level - threshold) * 1e3:+.2f} mV{note}")
    return level - threshold


def levels(name, vdd, cases, direct=()):
    """One ngspice run of the bisections, every one in one process so that they share one mismatch draw.

    cases and direct are lists of (label, name, threshold, select, f).
    """
    control = "\n".join([search(label, threshold, select, f, vdd)
                         for label, _, threshold, select, f in cases]
                        + [search(label, threshold, select, f, vdd, direct=1)
                           for label, _, threshold, select, f in direct])
    first = (list(cases) + list(direct))[0]
    params = {"amp": first[2], "gain": f"{out_gain(first[4]):.8f}", "freq": first[4],
              "selv": first[3], "direct": 0, "clearat": clear_time(first[4])}
    # Run the comparator through CLEAR as well, so that its plates hold the
    # charge of a running search; the first check after a cold start would
    # otherwise dump its arbitrary plate charge onto the mean node
    body = circuit(vdd, CHECKS, PRECHECKS)
    return fixture.run(name, deck("cintone reading levels", body, control, params))


def main():
    env = fixture.corner()
    vdd = env["vdd"]

    # Release of the detector clear, and the supply current
    text, clear_at = release_run(vdd)
    output = fixture.run("release", text)
    current = -fixture.measured(output, "iread")
    t, (out, vpk, mean, vcm) = waveform.load(os.path.join(env["dir"], "release.txt"))
    rise = reading.overshoot(t, vpk, out, clear_at, RELEASE_RECORD_S)
    kick = reading.edge_kick(t, vcm, clear_at, 1e-6, KICK_WINDOW_S)
    print(f"window: release at {RELEASE_AMPLITUDE_V * 1e3:.0f} mV, {RELEASE_FREQUENCY / 1e6:.1f} MHz", flush=True)

    # Decision levels, every run in one process so that they share one mismatch draw
    cases = []
    for name, threshold, select in (("low", VTHL, 0), ("high", VTHH, 1)):
        for f in FREQUENCIES:
            cases.append((f"{name}_{f / 1e6:.0f}mhz", name, threshold, select, f))
    # Add the comparator alone on a held level, once a threshold
    direct = [(f"comp_{name}", name, threshold, select, FREQUENCIES[0])
              for name, threshold, select in (("low", VTHL, 0), ("high", VTHH, 1))]
    output = levels("levels", vdd, cases, direct)

    errors = {"low": {}, "high": {}}
    comparator = {}
    for label, name, threshold, _, _ in direct:
        comparator[name] = decision_error(output, label, f"comparator alone {name}", threshold)

    detector = {}
    for label, name, threshold, _, f in cases:
        errors[name][label] = decision_error(output, label, label, threshold)
        detector[label] = errors[name][label] - comparator[name]
        print(f"window: {label} detector share {detector[label] * 1e3:+.2f} mV")

    low_label, low_error = waveform.worst_abs_error(errors["low"], 0.0)
    high_label, high_error = waveform.worst_abs_error(errors["high"], 0.0)
    _, worst = waveform.worst_abs_error({"low": low_error, "high": high_error}, 0.0)
    print(f"reading_error_low_mv = {low_error * 1e3:.3f}")
    print(f"reading_error_high_mv = {high_error * 1e3:.3f}")
    print(f"reading_error_mv = {worst * 1e3:.3f}")
    print(f"comparator_error_mv = {waveform.worst_abs_error(comparator, 0.0)[1] * 1e3:.3f}")
    print(f"detector_error_mv = {waveform.worst_abs_error(detector, 0.0)[1] * 1e3:.3f}")
    print(f"overshoot_mv = {rise * 1e3:.3f}")
    print(f"vcm_kick_mv = {kick * 1e3:.4f}")
    print(f"read_current_ua = {current * 1e6:.2f}")


if __name__ == "__main__":
    fixture.guarded(main)
