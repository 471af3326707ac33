"""Reading window: decision levels of the detector and comparator on a known sine."""

import math
import os
import re

import fixture
from measure import reading, waveform

VTHL = fixture.VTHL
VTHH = fixture.VTHH
FREQUENCIES = (1.0e6, 2.0e6)
OUT_OFFSET_V = 0.005
SOURCE_OHM = 100
LOAD_F = 10e-12
LOAD_OHM = 100e3
CLOCK_S = 1e-6
CLEAR_S = 6e-6
PRECHECKS = 2
BEFORE_PEAK_S = 20e-9
EDGE_S = 1e-9
RELEASE_AMPLITUDE_V = 0.120
RELEASE_FREQUENCY = 1.5e6
RELEASE_RECORD_S = 20e-6
KICK_WINDOW_S = 2e-6
CURRENT_FROM_S = 2e-6

# Stepped levels. One check reads each step, and the amplitude moves at the
# zero crossing after the check's sample, so the detector has two peaks at
# 1 MHz to charge to it before the next sample ends. Each level is read on
# the way up, because VPK falls only as fast as the hold capacitor droops
# (0.16 mV/us at ss_cold), so a staircase down lags the peak. A level below
# its start is first passed on the way down in coarse steps, and is then
# read on the way up from a coarse step under the first low, which gives
# VPK time to droop below the amplitude. Only that last rise is read. The first level starts
# START_BELOW_V under its threshold and each later one CHAIN_BELOW_V under
# the error of the one before, since the errors of one draw mostly rise
# from VTHL to VTHH and from 1 to 2 MHz.
#
# Each run releases clear on a 10 mV sine and steps up to the first start
# after RISE_CHECK, because a release at the full amplitude leaves the
# mean node 1.9 mV high at tt and VPK 7 mV high at ff_hot for tens of
# microseconds. The first WARMUP_CHECKS are not read, because at ff_hot
# the levels still drift by up to 0.8 mV for 40 us after the step.
FINE_V = 0.5e-3
COARSE_V = 1.5e-3
START_BELOW_V = 6e-3
CHAIN_BELOW_V = 1e-3
DIRECT_BELOW_V = 2.5e-3
RANGE_V = 0.015
WARMUP_CHECKS = 10
RELEASE_LOW_V = 0.01
RISE_CHECK = 1
CHECKS_PER_LEVEL = 50
READ_BEFORE_S = 0.1e-6


STEPPED = re.compile(r"^stepped: (\w+) check (\d+) amplitude ([-+0-9.eE]+) cmp ([01])\s*$", re.M)
GAVE_UP = re.compile(r"^stepped: (\w+) no flip\s*$", re.M)
FALLING = re.compile(r"^falling: (\w+) check (\d+)\s*$", re.M)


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


def circuit(vdd, checks, before=0):
    """The reading blocks with the real bias and vcm, OUT driven by a sine about VCM plus an offset.

    The source amplitude is the level of node amp, and vdirect at 1 V hands
    the comparator a level held that far above vcm in place of the detector.
    """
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
vamp amp 0 {{amp/gain}}
eout outref 0 vcm 0 1
bsine outs outref v = {OUT_OFFSET_V} + v(amp)*sin(6.283185307*{{freq}}*time)
rout outs out {SOURCE_OHM}
cload out 0 {LOAD_F}
rload out 0 {LOAD_OHM}

* comparator phases and select
{phases(checks, vdd, before)}
vsel sels 0 {{selv*{vdd}}}
rsel sels sel 50

* comparator inputs, from the detector or from a held level above vcm
.model window_switch sw vt=0.5 vh=0 ron=1 roff=1e11
vdirect direct 0 0
bdetector detector 0 v = 1 - v(direct)
svpk vpk vpkc detector 0 window_switch
smean mean meanc detector 0 window_switch
eheld meand 0 vcm 0 1
vheld vpkd meand {{held}}
svpkd vpkd vpkc direct 0 window_switch
smeand meand meanc direct 0 window_switch

* reading blocks
xpeak out vpk clear mean ib_peak vddr 0 peakdet
xcomp vpkc meanc vthl vthh sel sample latch cmp ib_comp vddr 0 comp
cw_mean mean 0 5f
cw_vpk vpk 0 5f
"""


def deck(title, body, control, params):
    return fixture.deck(title, body, control, params, top_level=False)


def clear_time(f, deciding):
    """CLEAR falls so that the sample `deciding` seconds after it ends just before a peak, where the droop is largest."""
    peak = (round((CLEAR_S + deciding) * f) + 0.25) / f
    return peak - BEFORE_PEAK_S - deciding


def check_start(clear_at, check):
    return clear_at + 3 * CLOCK_S * check


def stepped(name, f, levels, vdd):
    """Control lines for one transient that reads each level in turn on a stepped amplitude.

    levels is a list of (label, threshold, select, direct). At each stop
    after a check's sample the controller reads the decision of the check
    before, which is the last one latched, and sets the amplitude of the
    check after, so every move lags the decisions by one check. Lines
    "stepped:" hold the record of each level. The shell variable chain
    carries the error of the last level of the detector into the next run.
    """
    clear_at = clear_time(f, CLOCK_S)
    scale = [1.0 if direct else 1 / out_gain(f) for _, _, _, direct in levels]
    first_update = check_start(clear_at, WARMUP_CHECKS - 1) + CLOCK_S + BEFORE_PEAK_S + 0.25 / f
    rise_update = check_start(clear_at, RISE_CHECK) + CLOCK_S + BEFORE_PEAK_S + 0.25 / f
    checks = WARMUP_CHECKS + CHECKS_PER_LEVEL * len(levels)
    end = check_start(clear_at, checks)
    compose = "\n".join(f"compose {vector} values {' '.join(f'{value:.9g}' for value in values)}" for vector, values in (
        ("thresholds", [level[1] for level in levels]),
        ("selects", [level[2] * vdd for level in levels]),
        ("directs", [level[3] for level in levels]),
        ("scales", scale),
    ))
    if levels[0][3]:
        raise ValueError(f"{name}: the first level of a run must read the detector")
    lines = [f"""
* {name}: {', '.join(level[0] for level in levels)} at {f / 1e6:.1f} MHz
let first_start = {levels[0][1]:.6f} + $chain - {CHAIN_BELOW_V:g}
alterparam freq = {f:.6g}
alterparam gain = {out_gain(f):.8f}
alterparam amp = {RELEASE_LOW_V:g}
alterparam held = 0
alterparam selv = {levels[0][2]}
alterparam clearat = {clear_at:.9g}
reset
alter vdirect dc = 0
{compose}
let nlevels = {len(levels)}
let level = 0
let check = {WARMUP_CHECKS - 1}
let current = {levels[0][1]:.6f} + $chain - {CHAIN_BELOW_V:g}
let owner = -1
let previous = 0
let previous_owner = -1
let lows = 0
let highs = 0
let mode = 0
let current_rising = 0
let previous_rising = 0
let lowest = current
let bottom = current
delete all
stop when time > {rise_update:.9g}
tran 5n {end:.9g} 0 10n
let source = first_start * scales[0]
alter vamp dc = $&source
delete all
stop when time > {first_update:.9g}
resume
while level < nlevels"""]
    labels = "\n".join(f"  if level = {index}\n    set label = {label}\n  end" for index, (label, *_) in enumerate(levels))
    lines.append(f"""{labels}
  * read the decision of the check before
  let last = length(time) - 1
  let cmp_now = v(cmp)[last]
  let high = 0
  if cmp_now > {vdd / 2}
    let high = 1
  end
  let finished = 0
  if previous_owner = level
    let previous_check = check - 1
    if previous_rising = 1
      echo "stepped: $label check $&previous_check amplitude $&previous cmp $&high"
      if high = 1
        if lows > 0
          let finished = 1
          let is_direct = directs[level]
          if is_direct = 0
            let chain_error = previous - thresholds[level] - {FINE_V / 2:g}
            set chain = "$&chain_error"
          end
        end
        let highs = highs + 1
      else
        let lows = lows + 1
      end
    else
      echo "falling: $label check $&previous_check"
      if high = 0
        let lows = lows + 1
        if mode = 1
          let bottom = previous
          let mode = 2
        end
      end
    end
  end

  * set the amplitude of the check after
  let next = current + {FINE_V:g}
  let next_rising = 1
  if owner <> level
    let next = current
  end
  if mode = 0
    if highs > 0
      if lows = 0
        let mode = 1
      end
    end
  end
  if mode = 1
    let next = lowest - {COARSE_V:g}
    let next_rising = 0
  end
  if mode = 2
    let next = bottom - {COARSE_V - FINE_V:g}
    let mode = 3
  end
  if finished = 0
    let limit = thresholds[level] - next
    if limit > {RANGE_V + COARSE_V:g}
      echo "stepped: $label no flip"
      let finished = 1
    end
    let limit = next - thresholds[level]
    if limit > {RANGE_V + FINE_V:g}
      echo "stepped: $label no flip"
      let finished = 1
    end
  end

  * start the next level, or stop after the last
  if finished = 1
    let level = level + 1
    if level < nlevels
      let next = thresholds[level] + $chain - {CHAIN_BELOW_V:g}
      let is_direct = directs[level]
      if is_direct = 1
        let next = thresholds[level] - {DIRECT_BELOW_V:g}
      end
      let next_rising = 1
      let lows = 0
      let highs = 0
      let mode = 0
      let select = selects[level]
      let direct = directs[level]
      alter vsel dc = $&select
      alter vdirect dc = $&direct
    end
  end
  if level < nlevels
    if next_rising = 0
      let lowest = next
    end
    if owner <> level
      let lowest = next
    end
    if next < lowest
      let lowest = next
    end
    let source = next * scales[level]
    let is_direct = directs[level]
    if is_direct = 1
      alter vheld dc = $&source
    else
      alter vamp dc = $&source
    end
    let previous = current
    let previous_owner = owner
    let previous_rising = current_rising
    let current = next
    let current_rising = next_rising
    let owner = level
    let check = check + 1
    let update = {first_update - check_start(0, WARMUP_CHECKS - 1):.9g} + {3 * CLOCK_S:g} * check
    delete all
    stop when time > $&update
    resume
  end
end
delete all
wrdata {name}.txt v(cmp)
destroy all
""")
    return "\n".join(lines), clear_at


def release_run(vdd):
    """One run at 120 mV: VPK, OUT and VCM around the fall of CLEAR, and the blocks' current."""
    clear_at = CLEAR_S
    end = clear_at + RELEASE_RECORD_S + CLOCK_S
    checks = int(RELEASE_RECORD_S / (3 * CLOCK_S))
    params = {"amp": RELEASE_AMPLITUDE_V, "gain": f"{out_gain(RELEASE_FREQUENCY):.8f}",
              "freq": RELEASE_FREQUENCY, "selv": 0, "held": 0, "clearat": clear_at}
    current_to = clear_at + CURRENT_FROM_S + 3 * CLOCK_S * (checks - 2)
    control = f"""save v(out) v(vpk) v(mean) v(vcm) i(vread)
tran 5n {end:.9g} 0 10n
meas tran iread avg i(vread) from={clear_at + CURRENT_FROM_S:.9g} to={current_to:.9g}
wrdata release.txt v(out) v(vpk) v(mean) v(vcm)
"""
    return deck("cintone reading release", circuit(vdd, checks), control, params), clear_at


def read_levels(output, folder, name, clear_at, labels, vdd):
    """Decision level of each label from its stepped record, as (level, bracket width)."""
    t, (cmp,) = waveform.load(os.path.join(folder, f"{name}.txt"))
    gave_up = set(GAVE_UP.findall(output))
    results = {}
    for label in labels:
        # Keep the last rise alone, since the checks before a fall may still carry the drift after clear
        last_fall = max([int(check) for row_label, check in FALLING.findall(output) if row_label == label], default=-1)
        rows = [(int(check), float(amplitude), cmp_bit == "1")
                for row_label, check, amplitude, cmp_bit in STEPPED.findall(output)
                if row_label == label and int(check) > last_fall]
        if not rows:
            raise waveform.MeasureError(f"{label}: no stepped record in the ngspice output")
        checks, amplitudes, read = zip(*rows)
        times = [check_start(clear_at, check) + 3 * CLOCK_S - READ_BEFORE_S for check in checks]
        highs = reading.decisions(t, cmp, times, vdd)
        if list(highs) != list(read):
            raise waveform.MeasureError(f"{label}: CMP in the record differs from the controller's reading")
        if label in gave_up:
            print(f"window: {label} reached {RANGE_V * 1e3:.0f} mV from its threshold without a flip")
        results[label] = reading.stepped_level(amplitudes, highs, FINE_V)
        print(f"window: {label} {len(rows)} steps", flush=True)
    return results


def levels(vdd, cases, direct):
    """Every level in one ngspice run, so that they share one mismatch draw.

    cases and direct are (label, threshold, select, f), and each frequency runs as one transient.
    """
    env = fixture.corner()
    transients = []
    for f in FREQUENCIES:
        chosen = [(label, threshold, select, 0) for label, threshold, select, at in cases if at == f]
        chosen += [(label, threshold, select, 1) for label, threshold, select, at in direct if at == f]
        transients.append((f"stepped_{f / 1e6:.0f}mhz", f, chosen))

    parts = ["save v(cmp)", f"set chain = {CHAIN_BELOW_V - START_BELOW_V:g}"]
    clears = []
    for name, f, chosen in transients:
        text, clear_at = stepped(name, f, chosen, vdd)
        parts.append(text)
        clears.append(clear_at)
    most = max(len(chosen) for _, _, chosen in transients)
    first = transients[0][2][0]
    params = {"amp": first[1], "gain": f"{out_gain(transients[0][1]):.8f}", "freq": transients[0][1],
              "selv": first[2], "held": 0, "clearat": clears[0]}
    # Run the comparator through CLEAR as well, so that its plates hold the
    # charge of a running search; the first check after a cold start would
    # otherwise dump its arbitrary plate charge onto the mean node
    body = circuit(vdd, WARMUP_CHECKS + CHECKS_PER_LEVEL * most, PRECHECKS)
    output = fixture.run("levels", deck("cintone reading levels", body, "\n".join(parts), params))

    results = {}
    for (name, f, chosen), clear_at in zip(transients, clears):
        results.update(read_levels(output, env["dir"], name, clear_at, [level[0] for level in chosen], vdd))
    return results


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

    # Decision levels, the comparator alone on a held level once a threshold
    cases = [(f"{name}_{f / 1e6:.0f}mhz", threshold, select, f)
             for name, threshold, select in (("low", VTHL, 0), ("high", VTHH, 1)) for f in FREQUENCIES]
    # Read the comparator alone last in each run, because the switch to a held level kicks VPK
    direct = [(f"comp_{name}", threshold, select, f)
              for (name, threshold, select), f in zip((("low", VTHL, 0), ("high", VTHH, 1)), FREQUENCIES)]
    found = levels(vdd, cases, direct)

    comparator = {}
    for label, threshold, _, _ in direct:
        name = label.split("_")[1]
        comparator[name] = report(found[label], f"comparator alone {name}", threshold)

    errors = {"low": {}, "high": {}}
    detector = {}
    for label, threshold, _, _ in cases:
        name = label.split("_")[0]
        errors[name][label] = report(found[label], label, threshold)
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


def report(found, title, threshold):
    """Error of one decision level against its threshold, printed as it is read."""
    level, width = found
    print(f"window: {title} level {level * 1e3:.2f} mV, error {(level - threshold) * 1e3:+.2f} mV, "
          f"bracket {width * 1e3:.2f} mV")
    return level - threshold


if __name__ == "__main__":
    fixture.guarded(main)
