"""Calibration of cintone at one corner: the whole circuit with the FSM in d_cosim."""

import os
import re
import subprocess

import numpy as np

import fixture
import threshold
from measure import waveform

ENABLE_S = 2e-6
SEARCH_S = 500e-6
PAST_DONE_S = 100e-6
SETTLE_RUN_S = 250e-6
TARGET_HZ = 1.5e6
# The control input's range, stated as VC - VDD/2 because the resistors'
# conductance follows 2 VC - VDD. One range holds 1.0 to 2.0 MHz with margin
# at every supply and temperature, so near its ends the code trimmed at
# 1.5 MHz can lie below the threshold there; the FSM's tracking then steps the
# code up, and the sweep takes the lowest code that holds there. Below about
# 0.5 MHz no code holds (the expander's rest conductance outweighs R1's), so
# at the slow corner the low end of the range is dead, and the tuning figure
# is read at the range's lowest point that oscillates, with the dead span printed.
CONTROL_FROM_V = 0.45
CONTROL_TO_V = 0.80
SWEEP_STEP_V = 0.05
# The band spans only about 0.1 V of VC, so it is swept in 10 mV steps
BAND_STEP_V = 0.01
BAND_EDGES_HZ = (0.9e6, 2.1e6)
SWEEP_RUN_S = 30e-6
SWEEP_KICK_A = 2e-6
SWEEP_MEASURE_S = 15e-6
SUSTAINED_V = 0.02
LAST_PEAK_S = 3e-6
TARGET_TOLERANCE = 0.02

FSM_IO = """
* clock, 1 MHz with 1 ns edges through 50 Ohm
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clks clk 50

* calibration logic
abridge_in [clk en cmp] [clk_d en_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
afsm [clk_d en_d cmp_d] [code4_d code3_d code2_d code1_d code0_d sel_d sample_d latch_d done_d fail_d clear_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["fsm.vvp"]
abridge_out [code4_d code3_d code2_d code1_d code0_d sel_d sample_d latch_d done_d fail_d clear_d]
+ [code4 code3 code2 code1 code0 sel sample latch done fail clear] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n
"""


def guard():
    """The FSM's guard, the codes it adds above the lowest code that holds VTHL, from its RTL."""
    with open(os.path.join(fixture.ROOT, "rtl", "cal_fsm.sv")) as handle:
        match = re.search(r"parameter\s+int\s+GUARD\s*=\s*(\d+)", handle.read())
    if not match:
        raise fixture.SimulationError("no GUARD parameter in rtl/cal_fsm.sv")
    return int(match.group(1))


def build_fsm(start_code, start_step):
    """Compile the FSM with its start parameters into the run folder as fsm.vvp."""
    env = fixture.corner()
    target = os.path.join(env["dir"], "fsm.vvp")
    if os.path.exists(target):
        os.remove(target)
    print(f"calib: building the FSM from code {start_code}, step {start_step}", flush=True)
    subprocess.run(["make", "-s", "-C", fixture.ROOT, "rtl", f"START_CODE={start_code}",
                    f"START_STEP={start_step}", f"OUT={target}"], check=True)


# The search's record ends PAST_DONE_S after DONE or FAIL rises: a current
# of 1 uA into 1 nF while either is high, and a stop at the level it reaches
# then; the record is SEARCH_S + PAST_DONE_S long where neither rises
STOP_TIMER = """
* record timer, 1 mV/us while DONE or FAIL is high
btimer 0 timer i = (v(done) > {vdd/2} || v(fail) > {vdd/2}) ? 1u : 0
ctimer timer 0 1n
rtimer timer 0 1e12
"""
TIMER_V_PER_S = 1e-6 / 1e-9


def logic_run(name, vc, start_code, start_step, length, vc_wave=None, past_done=None):
    """One run from enable with the FSM; returns the waveforms and the log.

    With past_done (seconds), the run stops that long after DONE or FAIL
    rises, or at length.
    """
    env = fixture.corner()
    build_fsm(start_code, start_step)
    params = {"vc": round(vc, 4), "en0": 0, "ten": ENABLE_S, "vthl": fixture.VTHL, "vthh": fixture.VTHH}
    # The stop condition reads only saved vectors
    timer = " v(timer)" if past_done else ""
    stop = f"stop when v(timer) > {past_done * TIMER_V_PER_S:.6g}\n" if past_done else ""
    control = f"""save v(out) v(xdut.vcm) v(xdut.vpk) v(xdut.mean) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) i(vsup){timer}
{stop}tran 10n {length} 0 10n
wrdata {name}_out.txt v(out) v(xdut.vcm) v(xdut.vpk) v(xdut.mean)
wrdata {name}_logic.txt v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4)
let t_end = time[length(time) - 1]
let t_idd = t_end - 20e-6
meas tran idd_avg avg i(vsup) from=$&t_idd to=$&t_end
"""
    io = FSM_IO + (STOP_TIMER if past_done else "")
    output = fixture.run(name, fixture.deck(f"cintone {name}", fixture.circuit(io, vc_wave=vc_wave), control, params))
    run = logic_load(env["dir"], name, env["vdd"])
    run["idd"] = -fixture.measured(output, "idd_avg")
    return run


def logic_load(folder, name, vdd):
    """Waveforms of a run with the FSM, from the files that it wrote."""
    t, (out, vcm, vpk, mean) = waveform.load(os.path.join(folder, f"{name}_out.txt"))
    tl, logic = waveform.load(os.path.join(folder, f"{name}_logic.txt"))
    level = vdd / 2
    bits = logic[2:] > level
    code = sum(bits[bit].astype(int) << bit for bit in range(5))
    return {"t": t, "signal": out - vcm, "reading": vpk - mean, "tl": tl, "done": logic[0] > level,
            "fail": logic[1] > level, "code": code}


def done_time(run):
    rising = np.nonzero(run["done"])[0]
    if not len(rising):
        return None
    return float(run["tl"][rising[0]])


def amplitude(run, t_from, t_to):
    """Mean peak amplitude of OUT about its own mean in a window."""
    return waveform.mean_peak(run["t"], run["signal"], t_from, t_to)


def control_range(vdd):
    """The ends of the control range, as VC at this supply."""
    return round(vdd / 2 + CONTROL_FROM_V, 4), round(vdd / 2 + CONTROL_TO_V, 4)


def sustained(records, points, label=""):
    """(VC, f, half swing) of each record that holds its oscillation, and the VC of the others."""
    table, dead = [], []
    for vc, (t, signal, _) in zip(points, records):
        tail = t > SWEEP_RUN_S - SWEEP_MEASURE_S
        swing = (signal[tail].max() - signal[tail].min()) / 2
        if swing < SUSTAINED_V:
            print(f"calib: VC {vc:.3f} V, no sustained oscillation ({swing * 1e3:.1f} mV){label}")
            dead.append(float(vc))
            continue
        try:
            f = waveform.frequency(t, signal, SWEEP_RUN_S - SWEEP_MEASURE_S, SWEEP_RUN_S)
        except waveform.MeasureError as error:
            print(f"calib: VC {vc:.3f} V, below the sweep's frequency range ({error}){label}")
            dead.append(float(vc))
            continue
        print(f"calib: VC {vc:.3f} V, {f / 1e6:.4f} MHz, {swing * 1e3:.1f} mV{label}")
        table.append((float(vc), f, swing))
    return table, dead


def lowest_holding(code, vc):
    """(code, f) of the lowest code above code that holds an oscillation at vc, as tracking would reach it, or None."""
    def holds(trial):
        records, _ = fixture.kicked(f"track_{trial}_", [{"vc": vc}], fixture.code_params(trial),
                                    SWEEP_RUN_S, SWEEP_KICK_A)
        found, _ = sustained(records, [vc], f" at code {trial}, raised as tracking would")
        return found[0][1] if found else None

    f_top = holds(31)
    if f_top is None:
        return None
    low, high, f_high = code, 31, f_top
    while high - low > 1:
        middle = (low + high) // 2
        f_middle = holds(middle)
        if f_middle is None:
            low = middle
        else:
            high, f_high = middle, f_middle
    return high, f_high


def sweep(code, vdd, band):
    """Frequency and amplitude against VC with the code held, each point kicked from its operating point.

    band is the VC range, from the law estimate, that is swept in fine
    steps. Returns the held code's table and, for each end of the control
    range, the VC, code and frequency of the oscillating point nearest it.
    """
    low, high = control_range(vdd)
    coarse = np.round(np.arange(low, high + 1e-9, SWEEP_STEP_V), 4)
    if coarse[-1] < high - 1e-6:
        coarse = np.append(coarse, high)
    fine = np.arange(band[0], band[1] + 1e-9, BAND_STEP_V)
    points = np.unique(np.round(np.concatenate([coarse, fine]), 4))
    points = points[(points >= low - 1e-6) & (points <= high + 1e-6)]
    runs = [{"vc": float(vc)} for vc in points]
    records, _ = fixture.kicked(f"sweep_{code}_", runs, fixture.code_params(code), SWEEP_RUN_S, SWEEP_KICK_A)
    table, _ = sustained(records, points)
    if len(table) < 3:
        raise waveform.MeasureError(f"code {code}: only {len(table)} sweep points oscillate")

    # From each end inward, the first point that holds with the held code or a raised one
    ends = {}
    for name, order in (("low", coarse), ("high", coarse[::-1])):
        for vc in order:
            held = [row for row in table if abs(row[0] - vc) < 1e-6]
            found = (code, held[0][1]) if held else lowest_holding(code, float(vc))
            if found:
                ends[name] = (float(vc), *found)
                break
    return np.array(table), ends


def law_estimate(targets=(TARGET_HZ,)):
    """VC for each target frequency from two short runs below threshold."""
    return threshold.law(targets)[0]


def at_frequency(table, column, target):
    """A sweep column at a frequency, by linear interpolation."""
    f = table[:, 1]
    if not f.min() <= target <= f.max():
        raise waveform.MeasureError(
            f"{target / 1e6:.3f} MHz lies outside the sweep, {f.min() / 1e6:.3f} to {f.max() / 1e6:.3f} MHz")
    order = np.argsort(f)
    return float(np.interp(target, f[order], table[order, column]))


def vc_for(table, target):
    """VC for a frequency, by linear interpolation in the sweep."""
    return at_frequency(table, 0, target)


def main():
    env = fixture.corner()
    vdd = env["vdd"]

    # Estimate VC below threshold, search from code 31, and sweep VC with the code held
    vc_search, *band = law_estimate((TARGET_HZ, *BAND_EDGES_HZ))
    # Round the record length, so a window that ends on it stays inside the record
    length = round(SEARCH_S + PAST_DONE_S, 9)
    run = logic_run("search", vc_search, 31, 16, length, past_done=PAST_DONE_S)
    # The record ends PAST_DONE_S after DONE or FAIL, or at length
    length = float(run["t"][-1])
    t_done = done_time(run)
    if t_done is None:
        raise waveform.MeasureError(f"the search at VC {vc_search:.3f} V never raised DONE")
    code = int(run["code"][-1])
    code_done = int(run["code"][np.searchsorted(run["tl"], t_done)])
    f_search = waveform.frequency(run["t"], run["signal"], length - 20e-6, length)
    print(f"calib: search at VC {vc_search:.4f} V, DONE at {(t_done - ENABLE_S) * 1e6:.1f} us, "
          f"code {code_done} at DONE, {code} at the end, fail {int(run['fail'][-1])}, "
          f"{f_search / 1e6:.4f} MHz", flush=True)
    table, ends = sweep(code, vdd, band)

    # Figures of the search
    search_amplitude, _ = amplitude(run, length - 50e-6, length)
    print(f"search_us = {(t_done - ENABLE_S) * 1e6:.2f}")
    print(f"search_amplitude_mv = {search_amplitude * 1e3:.2f}")
    print(f"search_fail = {int(run['fail'][-1])}")
    print(f"code_done = {code_done}")
    print(f"code_search = {code}")

    # Tuning range at the ends of the control range, and linearity over the
    # band with the code held
    for name, end in zip(("low", "high"), control_range(vdd)):
        if name not in ends:
            print(f"calib: no f_{name}_mhz, no point of the control range oscillates from its {name} end")
            continue
        vc_end, code_end, f_end = ends[name]
        if abs(vc_end - end) > 1e-6:
            print(f"calib: the {name} end of the control range, VC = {end:.3f} V, does not oscillate at any code; "
                  f"the nearest point that does is {vc_end:.3f} V")
        print(f"f_{name}_mhz = {f_end / 1e6:.4f}")
        print(f"code_{name} = {code_end}")
        print(f"dead_{name}_v = {abs(vc_end - end):.3f}")
    print(f"control_low_v = {CONTROL_FROM_V:.3f}")
    print(f"control_high_v = {CONTROL_TO_V:.3f}")
    f_values = table[:, 1]
    print(f"sweep_vc_low_v = {table[:, 0].min():.3f}")
    print(f"sweep_vc_high_v = {table[:, 0].max():.3f}")
    fit = waveform.linearity(table[:, 0], f_values, 1.0e6, 2.0e6)
    print(f"lin_err_pct = {fit.error_pct:.3f}")

    # Amplitude at the ends of the band with the code trimmed at 1.5 MHz
    for target, name in ((1.0e6, "amp_1mhz_mv"), (2.0e6, "amp_2mhz_mv")):
        try:
            print(f"{name} = {at_frequency(table, 2, target) * 1e3:.2f}")
        except waveform.MeasureError as error:
            print(f"calib: no {name}, {error}")

    # Correct VC for 1.5 MHz from the sweep, then start one code above the
    # search's code there; that run gives the calibrated figures
    vc = vc_search
    if abs(f_search / TARGET_HZ - 1) > TARGET_TOLERANCE:
        vc = vc_for(table, TARGET_HZ)
        print(f"calib: VC corrected from {vc_search:.4f} V to {vc:.4f} V for 1.5 MHz", flush=True)
    # From one code above, a first step of the guard (two or more) tries the
    # code under the final one and then the lowest code that holds VTHL, and
    # never a code below it, whose amplitude could leave the window
    if guard() < 2:
        raise fixture.SimulationError("the settle run needs a guard of two codes or more")
    settle = logic_run("settle", vc, min(code + 1, 31), guard(), SETTLE_RUN_S)
    final = int(settle["code"][-1])
    if final != code:
        print(f"calib: the settle run ends on code {final}, the sweep holds code {code}")
    f_cal = waveform.frequency(settle["t"], settle["signal"], SETTLE_RUN_S - 20e-6, SETTLE_RUN_S)
    end_amplitude, offset = amplitude(settle, SETTLE_RUN_S - 50e-6, SETTLE_RUN_S)
    tail = settle["t"] >= SETTLE_RUN_S - 50e-6
    reading = float(np.mean(settle["reading"][tail]))
    levels = waveform.harmonics(settle["t"], settle["signal"], f_cal, SETTLE_RUN_S - 15e-6, SETTLE_RUN_S)
    thd = waveform.thd_of(levels)
    print(f"out_offset_mv = {offset * 1e3:.2f}")
    print(f"reading_error_mv = {(reading - end_amplitude) * 1e3:.2f}")
    print(f"code_final = {final}")
    print(f"vc_cal_v = {vc:.4f}")
    print(f"f_cal_mhz = {f_cal / 1e6:.4f}")
    print(f"cal_amplitude_mv = {end_amplitude * 1e3:.2f}")
    print(f"thd_pct = {thd:.3f}")
    print(f"hd2_pct = {levels[2]:.3f}")
    print(f"hd3_pct = {levels[3]:.3f}")
    print(f"idd_ua = {settle['idd'] * 1e6:.2f}")

    # Settling from one code above the final code
    centre = float(np.mean(settle["signal"][tail]))
    # A hysteresis keeps a comparator kick near a zero crossing from counting as a cycle
    # Leave out the enable transient, which would set the hysteresis from VCM's power-up
    running = settle["t"] >= ENABLE_S + 5e-6
    t_peaks, peaks = waveform.peaks(settle["t"][running], settle["signal"][running], centre, hysteresis=0.1)
    after = t_peaks > ENABLE_S
    t_peaks, peaks = t_peaks[after], peaks[after]
    near = np.abs(t_peaks - (ENABLE_S + 100e-6)) <= 3e-6
    if not near.any():
        raise waveform.MeasureError("no peak within 3 us of 100 us after enable")
    print(f"settle_amplitude_mv = {float(np.mean(peaks[near])) * 1e3:.2f}")
    settled = None
    if t_peaks[-1] > SETTLE_RUN_S - LAST_PEAK_S:
        settled = waveform.settle_time(t_peaks, peaks, 0.05, 0.12)
    if settled is None:
        # Report the record length after enable, a lower bound, so the row fails plainly
        print(f"calib: the amplitude ends at {peaks[-1] * 1e3:.1f} mV, outside 50 to 120 mV; "
              "the settling time printed is the record length after enable, a lower bound")
        settled = SETTLE_RUN_S
    print(f"settle_us = {(settled - ENABLE_S) * 1e6:.2f}")


if __name__ == "__main__":
    fixture.guarded(main)
