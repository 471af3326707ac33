"""Start-up at the high-gain code, from enable and from rest, at the VC for 1.5 MHz.

The VC for 1.5 MHz moves with the supply and the process, by about half of
any change of VDD, so a fixed VC can put the start-up far outside the band
(3.5 MHz at ff_hot and 1.62 V for VC = 1.5 V). The law below threshold gives
the VC, as for the calibration.
"""

import os

import fixture
import threshold
from measure import waveform

ENABLE_S = 2e-6
RECORD_S = 60e-6
TARGET_V = 0.05
LAST_PEAK_S = 3e-6
TARGET_HZ = 1.5e6
# C2, through which the noise kick at Y is sized
C2_F = 5.06e-12
KICK_S = 50e-9
# The law's points are those of the threshold bench, at VDD/2 plus a fixed
# control; where the law's runs decay too fast to measure, they move down in turn
LAW_SHIFTS_V = (0.0, -0.1, -0.2)
# Used where the law cannot be taken at all (a core that does not ring
# below threshold): the VC of 1.5 MHz at tt
FALLBACK_CONTROL_V = 0.61

CONTROL = f"""* noise of OUT at the enabled operating point, 10 kHz to 100 MHz
noise v(out) vvc dec 20 10k 100meg
setplot noise2
print onoise_total
* kick Y by that much through C2 in 50 ns, and start from rest
let kick_a = onoise_total * {C2_F:g} / {KICK_S:g}
print kick_a
alterparam kicka = $&kick_a
reset
save v(out) v(xdut.vcm)
tran 5n {RECORD_S:g} 0 5n
wrdata startup_rest.txt v(out) v(xdut.vcm)

* start from enable
alterparam en0 = 0
alterparam kicka = 0
reset
tran 5n {RECORD_S:g} 0 5n
wrdata startup_out.txt v(out) v(xdut.vcm)
"""


def start_time(name):
    """Time after enable at which OUT stays 50 mV above VCM, and the last peak."""
    record = os.path.join(fixture.corner()["dir"], name)
    t, (out, vcm) = waveform.load(record)
    print(f"startup: read {len(t)} points from {record}")
    t_peaks, amplitudes = waveform.peaks(t, out - vcm, 0.0)
    after = t_peaks > ENABLE_S
    t_peaks, amplitudes = t_peaks[after], amplitudes[after]
    # A record whose peaks stop before its end has no sustained oscillation
    start = None
    if len(t_peaks) and t_peaks[-1] > t[-1] - LAST_PEAK_S:
        start = waveform.settle_time(t_peaks, amplitudes, TARGET_V, float("inf"))
    last = amplitudes[-1] if len(amplitudes) else 0.0
    if start is None:
        # Report the record length, a lower bound, so the row fails plainly
        print(f"startup: {name} has no start within the record, last peak {last * 1e3:.1f} mV; "
              "the time printed is the record length after enable, a lower bound")
        start = t[-1]
    return start - ENABLE_S, last


def law_vc():
    """VC for 1.5 MHz from the law below threshold, its two points moved down where they lie above the band."""
    for shift in LAW_SHIFTS_V:
        points = tuple(vc + shift for vc in threshold.law_points())
        try:
            return threshold.law((TARGET_HZ,), points=points)[0][0]
        except waveform.MeasureError as error:
            print(f"startup: no law at VC {points[0]:.2f} and {points[1]:.2f} V ({error})")
    vc = fixture.corner()["vdd"] / 2 + FALLBACK_CONTROL_V
    print(f"startup: VC = {vc:.3f} V, VDD/2 + {FALLBACK_CONTROL_V} V, the 1.5 MHz point at tt")
    return vc


def main():
    vc = law_vc()
    print(f"startup_vc_v = {vc:.4f}", flush=True)

    # Code 31 held, comparator and detector idle; a kick at Y when EN rises
    body = fixture.circuit(fixture.fixed_codes(), "ikick 0 xdut.y pulse(0 {kicka} {ten} 1n 1n 50n 1)", vc_ac=True)
    params = {"vc": round(vc, 4), "en0": 1, "ten": ENABLE_S, "kicka": 0,
              "vthl": fixture.VTHL, "vthh": fixture.VTHH, **fixture.code_params(31)}
    output = fixture.run("startup", fixture.deck("cintone start-up at the high-gain code", body, CONTROL, params))

    # Start from enable, and from the enabled operating point kicked by the noise of OUT
    enable, enable_last = start_time("startup_out.txt")
    rest, rest_last = start_time("startup_rest.txt")
    print(f"onoise_total_mv = {fixture.measured(output, 'onoise_total') * 1e3:.3f}")
    print(f"t_start_enable_us = {enable * 1e6:.3f}")
    print(f"t_start_rest_us = {rest * 1e6:.3f}")
    print(f"t_start_us = {max(enable, rest) * 1e6:.3f}")
    print(f"start_final_amplitude_mv = {enable_last * 1e3:.2f}")


if __name__ == "__main__":
    fixture.guarded(main)
