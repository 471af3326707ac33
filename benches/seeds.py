"""Seeds bench: one mismatch draw from transistors, calibrated by the model."""

import os

import characterise
import fixture
import model

# Mid-scale code for the run without trim
MID_CODE = 16
WINDOW_V = (0.050, 0.120)
THD_LIMIT_PCT = 3.0


def main():
    env = fixture.corner()
    folder = env["dir"]

    # This draw's threshold, offsets and reading errors from transistors
    params, law_vc, figures = characterise.parameters(band=False)
    params_path = os.path.join(folder, "model_params.txt")
    characterise.write(params_path, params, f"{env['name']} corner, seed {env['seed']}")
    print(f"start_code = {figures['threshold']:.3f}")
    print(f"alpha = {figures['alpha']:.4f}")
    print(f"out_offset_mv = {figures['out_offset'] * 1e3:.3f}")
    print(f"detector_error_mv = {figures['detector_error'] * 1e3:.3f}")
    print(f"comparator_low_mv = {params['offset_low'] * 1e3:.3f}")
    print(f"comparator_high_mv = {params['offset_high'] * 1e3:.3f}")

    # The reading error is the level at which CMP flips, less the true peak
    for name in ("low", "high"):
        error = params[f"offset_{name}"] - params["detector_error"]
        print(f"reading_error_{name}_mv = {error * 1e3:.3f}")
    print(f"amplitude_slope_mv = {params['amp_slope'] * 1e3:.3f}")

    # Calibrate on the model, then hold the mid-scale code
    vc = law_vc[1.5e6]
    output, table = model.simulate(folder, params_path, vc, [vc], extra=[f"+point_code={MID_CODE}"])
    result = model.outcome(output)
    code, amplitude = result["code"], result["amplitude"]
    low, high = WINDOW_V
    calibrated = int(result["done"] == 1 and result["fail"] == 0 and low <= amplitude <= high)
    print(f"seeds: DONE after {result['done_us']:.0f} us with FAIL {result['fail_at_done']}; at 2 ms code {code}, "
          f"FAIL {result['fail']}, true peak {amplitude * 1e3:.1f} mV")
    print(f"fail_at_done = {result['fail_at_done']}")
    print(f"outside_after_done_us = {result['outside_us']:.0f}")
    if result["calibrated_us"] > 0:
        print(f"search_ms = {result['calibrated_us'] / 1e3:.4f}")
    print(f"calibrated_code = {code}")
    print(f"codes_above_threshold = {code - figures['threshold']:.3f}")
    print(f"calibrated_amplitude_mv = {amplitude * 1e3:.2f}")
    thd = fixture.measured(output, 'calibrated_thd')
    print(f"thd_pct = {thd:.3f}")
    print(f"thd_in_limit = {int(thd <= THD_LIMIT_PCT)}")
    print(f"calibrated = {calibrated}")

    untrimmed = table[0, 2]
    print(f"seeds: code {MID_CODE} held, {untrimmed * 1e3:.1f} mV")
    print(f"untrimmed_amplitude_mv = {untrimmed * 1e3:.2f}")
    print(f"untrimmed_in_window = {int(low <= untrimmed <= high)}")


if __name__ == "__main__":
    fixture.guarded(main)
