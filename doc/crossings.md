# Crossings of the corner ranges

The locked corners tie slow process to 0 C and 1.62 V, and fast process to 70 C and 1.98 V, and they move the resistors and capacitors with the process. The specification's ranges also allow the crossings of these. The shortest bench of each block was run once at three crossings, outside CI:

| Case | Process | VDD | Temperature | res and cap | Set by |
|---|---|---|---|---|---|
| ff_hot at 1.62 V | ff | 1.62 V | 70 C | low | `--corner ff_hot --at vdd=1.62` on the project's configurations |
| ss_cold_rc_low | ss | 1.62 V | 0 C | low | a corner of signoff/crossings/cintone.toml and signoff/crossings/core.toml |
| ff_hot_rc_high | ff | 1.98 V | 70 C | high | a corner of signoff/crossings/cintone.toml and signoff/crossings/core.toml |

`signoff sim` sets res and cap only through a corner, so the two passive crossings live in configurations of their own under signoff/crossings/. Each includes the project's configuration, with its cells, benches and rows, and adds its two corners. CI does not run them, because its loop takes only signoff/*.toml. Both pass `signoff validate`.

The runs were made on the design as it stood before three later changes: the expander's drive tails were enlarged (doc/notes/expander-rest-mismatch.md), the detector and comparator were resized for the reading error, and the expander bench now includes the expander's schematic itself, so it runs without `--schematic`. They were run again after the expander change; the first table below gives those runs.

The benches are startup (the whole circuit), loop (the X buffer, follower and VCM loops), expander, window (detector and comparator) and core_loop (the extracted core, in signoff/core.toml). The calib, band and threshold benches were not run, because each takes too long for a single pass. Every run used one core (`-j 1`) and no mismatch (`--samples 0`). You can repeat any of them with the command in its row.

## Calibration at the supply and temperature crossings

The locked corners tie slow process to 0 C and 1.62 V and fast process to 70 C and 1.98 V. The calibration bench was run once at each process corner with the other temperature and with the other supply, on commit 9eb468a (resistors at equal gate drive, VCM at half of VDD, the DC loop on Z through its filter, the guarded search, the softer expander), extracted core, one `signoff sim` run each with `--samples 0 -j 1`. Those runs swept the control range up to VC - VDD/2 = 0.78 V and took their law points at 0.55 and 0.72 V; the range now ends at 0.80 V and the law points are 0.62 and 0.72 V.

| Case | Command | Search | Tuning, MHz | Linearity | Calibrated | THD (HD2, HD3) | Settling | Supply |
|---|---|---|---|---|---|---|---|---|
| ss, 70 C, 1.62 V | `signoff sim signoff/cintone.toml calib --corner ss_cold --at temp=70` | DONE at 394 us, code 17 | 0.28 to 1.93 | 2.02% | 103.5 mV | 2.41% (1.97, 1.36) | 88.6 mV at 100 us, settled at 108 us | 257.6 uA |
| ss, 0 C, 1.98 V | `signoff sim signoff/cintone.toml calib --corner ss_cold --at vdd=1.98` | DONE at 412 us, code 16 | 0.26 to 2.08, low end dead for 50 mV | 0.60% | 82.8 mV | 2.89% (1.90, 2.18) | 67.8 mV, 46 us | 267.5 uA |
| ff, 0 C, 1.98 V | `signoff sim signoff/cintone.toml calib --corner ff_hot --at temp=0` | DONE at 403 us, code 22 | 0.48 to 2.99 | 0.61% | 75.3 mV | 3.29% (2.83, 1.67) | 66.6 mV, 29 us | 273.9 uA |
| ff, 70 C, 1.62 V | `signoff sim signoff/cintone.toml calib --corner ff_hot --at vdd=1.62` | DONE at 415 us, code 24 | 0.88 to 2.60 | 2.36% | 106.2 mV | 2.60% (2.20, 1.35) | 91.4 mV, 49 us | 265.3 uA |

Three figures miss the specification's limits at a crossing, and each stands in the pending list (crossings):

- At ss, 70 C and 1.62 V the calibrated code ran at 1.93 MHz at the top of the range then swept (0.78 V); the range now reaches 0.80 V, which the calibration at ss_cold put 0.13 MHz higher, but this crossing was not run again. The settle run stayed inside 50 to 120 mV only from 108 us, against 100 us.
- At ff, 0 C and 1.98 V the THD is 3.29%, mostly second harmonic, against 3%.

Every search ended with DONE and no FAIL, and the calibrated frequency lay within 1.7% of 1.5 MHz.

## Results after the expander's common source was made stiff

These runs were made on commit c0a48e1 (the 20 uA bleed under the expander's common source, the VCR pfets at W = 17, VTHH = 85 mV), and the start-up runs on 7a8730c, whose start-up bench takes its VC from the law below threshold (doc/notes/startup-vc-low-supply.md). Each is one `signoff sim` run with `--samples 0 -j 1`; the output folders were outside the project. The start-up bench runs both start-up rows, so the rc cases also show the row at 1.62 V.

| Case | Bench | Command | Figures | Limit | Result |
|---|---|---|---|---|---|
| ff_hot at 1.62 V | startup | `signoff sim signoff/cintone.toml startup --corner ff_hot --at vdd=1.62` | startup_vc_v = 1.26, t_start_enable_us = 0.68, t_start_rest_us = 4.912 | t_start_us at most 50 us | startup_low_supply met |
| ss_cold_rc_low | startup | `signoff sim signoff/crossings/cintone.toml startup --corner ss_cold_rc_low` | startup_vc_v = 1.4134, t_start_enable_us = 0.809, t_start_rest_us = 2.911 | t_start_us at most 50 us | startup met |
| ff_hot_rc_high | startup | `signoff sim signoff/crossings/cintone.toml startup --corner ff_hot_rc_high` | startup_vc_v = 1.4665, t_start_enable_us = 0.767, t_start_rest_us = 3.585; at 1.62 V 1.2923, 0.661 and 3.603 | t_start_us at most 50 us | startup and startup_low_supply met |
| ff_hot at 1.62 V | loop | `signoff sim signoff/cintone.toml loop --corner ff_hot --at vdd=1.62` | xbuffer_pm_deg = 59.031, follower_pm_deg = 60.61, vcm_pm_deg = 57.823, xbuffer_lag_ns = 16.724 | each phase margin at least 45 deg | all three met |
| ss_cold_rc_low | loop | `signoff sim signoff/crossings/cintone.toml loop --corner ss_cold_rc_low` | xbuffer_pm_deg = 52.03, follower_pm_deg = 59.721, vcm_pm_deg = 62.101 | each phase margin at least 45 deg | all three met |
| ff_hot_rc_high | loop | `signoff sim signoff/crossings/cintone.toml loop --corner ff_hot_rc_high` | xbuffer_pm_deg = 52.226, follower_pm_deg = 46.754, vcm_pm_deg = 62.157 | each phase margin at least 45 deg | all three met |
| ff_hot at 1.62 V | expander | `signoff sim signoff/cintone.toml expander --corner ff_hot --at vdd=1.62` | expander_rest_us = 2.6702, expander_g70_us = 7.5666, expander_hd2_70_pct = 3.5625, expander_hd3_70_pct = 22.537 | no row | figures only |
| ss_cold_rc_low | expander | `signoff sim signoff/crossings/cintone.toml expander --corner ss_cold_rc_low` | expander_rest_us = 2.5509, expander_g70_us = 10.139, expander_hd2_70_pct = 1.9375, expander_hd3_70_pct = 27.099 | no row | figures only |
| ff_hot_rc_high | expander | `signoff sim signoff/crossings/cintone.toml expander --corner ff_hot_rc_high` | expander_rest_us = 3.6644, expander_g70_us = 15.236, expander_hd2_70_pct = 3.045, expander_hd3_70_pct = 25.954 | no row | figures only |
| ff_hot at 1.62 V | window | `signoff sim signoff/cintone.toml window --corner ff_hot --at vdd=1.62` | reading_error_low_mv = -7.852, reading_error_high_mv = -5.742, comparator_error_mv = -1.523, detector_error_mv = -6.328, overshoot_mv = 2.884 | reading_error_mv within -7 to 7 mV | reading_error_corners missed |
| ss_cold_rc_low | window | `signoff sim signoff/crossings/cintone.toml window --corner ss_cold_rc_low` | reading_error_low_mv = -2.695, reading_error_high_mv = 2.461, overshoot_mv = 5.676 | reading_error_mv within -7 to 7 mV | reading_error_corners met |
| ff_hot_rc_high | window | `signoff sim signoff/crossings/cintone.toml window --corner ff_hot_rc_high` | reading_error_low_mv = -5.742, reading_error_high_mv = -4.805, overshoot_mv = 6.221 | reading_error_mv within -7 to 7 mV | reading_error_corners met |
| ff_hot at 1.62 V | core_loop | `signoff sim signoff/core.toml core_loop --corner ff_hot --at vdd=1.62` | follower_pm_deg = 60.924, follower_ugf_mhz = 33.964 | at least 45 deg | core_follower_phase_margin met |
| ss_cold_rc_low | core_loop | `signoff sim signoff/crossings/core.toml core_loop --corner ss_cold_rc_low` | follower_pm_deg = 59.687, follower_ugf_mhz = 35.857 | at least 45 deg | core_follower_phase_margin met |
| ff_hot_rc_high | core_loop | `signoff sim signoff/crossings/core.toml core_loop --corner ff_hot_rc_high` | follower_pm_deg = 47.325, follower_ugf_mhz = 39.338 | at least 45 deg | core_follower_phase_margin met |

One case still misses a row: the reading error at ff_hot and 1.62 V, -7.85 mV against -7 mV, at the VTHL decision (it was -8.56 mV before the reading path changed). Its detector part is -6.33 mV. The case ff_hot_rc_high, which missed before at -8.32 mV, now meets it at -5.74 mV. The follower's margin at ff_hot_rc_high stays the thinnest, 46.8 deg on the schematic and 47.3 deg on the extracted core. The calib, band and threshold benches were not run at the crossings.

The tables below are the earlier passes, kept as they were.

## Results on the design before the expander change

The fix described under Start-up latch below is included. core_loop simulates the extracted core alone, which the fix does not touch, so its rows are the first pass.

| Case | Bench | Command | Figures | Limit | Result |
|---|---|---|---|---|---|
| ff_hot at 1.62 V | startup | `signoff sim signoff/cintone.toml startup --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/crossings/after_ff_hot_1v62_startup` | t_start_us = 0.75, start_final_amplitude_mv = 63.39 | t_start_us at most 50 us | startup met |
| ss_cold_rc_low | startup | `signoff sim signoff/crossings/cintone.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/after_ss_cold_rc_low_startup` | t_start_us = 0.465, start_final_amplitude_mv = 152.16 | t_start_us at most 50 us | startup met |
| ff_hot_rc_high | startup | `signoff sim signoff/crossings/cintone.toml startup --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/after_ff_hot_rc_high_startup` | t_start_us = 0.675, start_final_amplitude_mv = 176.88 | t_start_us at most 50 us | startup met |
| ff_hot at 1.62 V | loop | `signoff sim signoff/cintone.toml loop --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/crossings/after_ff_hot_1v62_loop` | xbuffer_pm_deg = 59.137, follower_pm_deg = 59.475, vcm_pm_deg = 58.452, lag_total_ns = 31.915, vcm_zout_ohm = 112.15 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| ss_cold_rc_low | loop | `signoff sim signoff/crossings/cintone.toml loop --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/after_ss_cold_rc_low_loop` | xbuffer_pm_deg = 52.102, follower_pm_deg = 59.293, vcm_pm_deg = 62.484, lag_total_ns = 19.784, vcm_zout_ohm = 89.236 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| ff_hot_rc_high | loop | `signoff sim signoff/crossings/cintone.toml loop --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/after_ff_hot_rc_high_loop` | xbuffer_pm_deg = 52.319, follower_pm_deg = 46.22, vcm_pm_deg = 62.647, lag_total_ns = 19.988, vcm_zout_ohm = 129.7 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| ff_hot at 1.62 V | expander | `signoff sim signoff/cintone.toml expander --corner ff_hot --at vdd=1.62 --schematic --samples 0 -j 1 --out build/crossings/after_ff_hot_1v62_expander` | expander_rest_us = 2.6649, expander_g70_us = 7.5112, expander_hd2_70_pct = 7.0529, expander_hd3_70_pct = 21.007 | no row | figures only |
| ss_cold_rc_low | expander | `signoff sim signoff/crossings/cintone.toml expander --corner ss_cold_rc_low --schematic --samples 0 -j 1 --out build/crossings/after_ss_cold_rc_low_expander` | expander_rest_us = 2.3171, expander_g70_us = 7.8798, expander_hd2_70_pct = 3.9928, expander_hd3_70_pct = 24.313 | no row | figures only |
| ff_hot_rc_high | expander | `signoff sim signoff/crossings/cintone.toml expander --corner ff_hot_rc_high --schematic --samples 0 -j 1 --out build/crossings/after_ff_hot_rc_high_expander` | expander_rest_us = 3.7523, expander_g70_us = 14.556, expander_hd2_70_pct = 7.8219, expander_hd3_70_pct = 20.912 | no row | figures only |
| ff_hot at 1.62 V | window | `signoff sim signoff/cintone.toml window --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/crossings/after_ff_hot_1v62_window` | reading_error_low_mv = -8.555, reading_error_high_mv = -7.148, reading_error_mv = -8.555, overshoot_mv = 1.71, read_current_ua = 29.21 | reading_error_mv within -7 to 7 mV | reading_error_corners missed |
| ss_cold_rc_low | window | `signoff sim signoff/crossings/cintone.toml window --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/after_ss_cold_rc_low_window` | reading_error_low_mv = -3.867, reading_error_high_mv = -2.93, reading_error_mv = -3.867, overshoot_mv = -0.868, read_current_ua = 28.11 | reading_error_mv within -7 to 7 mV | reading_error_corners met |
| ff_hot_rc_high | window | `signoff sim signoff/crossings/cintone.toml window --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/after_ff_hot_rc_high_window` | reading_error_low_mv = -8.32, reading_error_high_mv = -7.617, reading_error_mv = -8.32, overshoot_mv = 1.877, read_current_ua = 30.73 | reading_error_mv within -7 to 7 mV | reading_error_corners missed |
| ff_hot at 1.62 V | core_loop | `signoff sim signoff/core.toml core_loop --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_hot_1v62_core_loop` | follower_pm_deg = 59.784, follower_ugf_mhz = 34.505 | follower_pm_deg at least 45 deg | core_follower_phase_margin met |
| ss_cold_rc_low | core_loop | `signoff sim signoff/crossings/core.toml core_loop --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low_core_loop` | follower_pm_deg = 59.259, follower_ugf_mhz = 35.902 | follower_pm_deg at least 45 deg | core_follower_phase_margin met |
| ff_hot_rc_high | core_loop | `signoff sim signoff/crossings/core.toml core_loop --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/ff_hot_rc_high_core_loop` | follower_pm_deg = 46.787, follower_ugf_mhz = 39.486 | follower_pm_deg at least 45 deg | core_follower_phase_margin met |

Two cases still miss a row. The reading error misses at ff_hot at 1.62 V and at ff_hot_rc_high, as it already does at ff_hot (see Reading error below). Every other row is met. The follower's margin at ff_hot_rc_high is the thinnest, at 46.2 deg on the schematic and 46.8 deg on the extracted core against 45 deg.

At ff_hot at 1.62 V the start-up deck's fixed VC of 1.5 V lies above the band. The core runs at 3.2 MHz there (zero crossings of that run's OUT record) and its last peak at code 31 is 63 mV, against 150 to 180 mV in the other cases. The row judges only the start, which is met. The loop lag at this crossing is 31.9 ns against 18.3 ns at tt, mostly from the follower (15.2 ns against 5.8 ns at tt).

## Start-up latch at 1.62 V, fast and hot

In the first pass the whole circuit never started at ff_hot at 1.62 V. The enable transient dragged VCM up with Z, Y left the X pair's input range and the core latched with X at VDD. The VCM buffer's output sink is now twice as wide (34 uA at tt), so that it takes the whole Z source current. The note "VCM buffer: latch at enable at 1.62 V, fast and hot" gives the mechanism and the trials. The case is kept as the row startup_low_supply of the top configuration (ff_hot at 1.62 V, at most 50 us), which `signoff sim signoff/cintone.toml startup --corner ff_hot` now runs beside startup.

The fix was checked at the three locked corners with the buffer of the previous commit (before) and with the new one (after). The wider sink also shortens start-up at every locked corner, from 11.7 to 0.62 us at tt, from 12.2 to 0.48 us at ss_cold and from 3.1 to 0.72 us at ff_hot. At ff_hot the new row alone misses with the old buffer, as it should.

Before:

| Case | Bench | Command | Figures | Limit | Result |
|---|---|---|---|---|---|
| tt | startup | `signoff sim signoff/cintone.toml startup --corner tt --samples 0 -j 1 --out build/crossings/before_tt_startup` | t_start_us = 11.717, start_final_amplitude_mv = 149.16 | t_start_us at most 50 us | startup met |
| ss_cold | startup | `signoff sim signoff/cintone.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/before_ss_cold_startup` | ss_cold: t_start_us = 12.185, start_final_amplitude_mv = 138.09<br>ss_cold vdd=1.62: t_start_us = 12.185, start_final_amplitude_mv = 138.09 | t_start_us at most 50 us | startup met, startup_low_supply met |
| ff_hot | startup | `signoff sim signoff/cintone.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/before_ff_hot_startup` | ff_hot: t_start_us = 3.081, start_final_amplitude_mv = 160.93<br>ff_hot vdd=1.62: t_start_us = 58 | t_start_us at most 50 us | startup met, startup_low_supply missed |
| tt | loop | `signoff sim signoff/cintone.toml loop --corner tt --samples 0 -j 1 --out build/crossings/before_tt_loop` | xbuffer_pm_deg = 50.933, follower_pm_deg = 51.56, vcm_pm_deg = 60.412, lag_total_ns = 18.275, vcm_zout_ohm = 124.28 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| ss_cold | loop | `signoff sim signoff/cintone.toml loop --corner ss_cold --samples 0 -j 1 --out build/crossings/before_ss_cold_loop` | xbuffer_pm_deg = 48.783, follower_pm_deg = 48.518, vcm_pm_deg = 63.969, lag_total_ns = 17.855, vcm_zout_ohm = 128.41 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| ff_hot | loop | `signoff sim signoff/cintone.toml loop --corner ff_hot --samples 0 -j 1 --out build/crossings/before_ff_hot_loop` | xbuffer_pm_deg = 55.373, follower_pm_deg = 56.643, vcm_pm_deg = 57.487, lag_total_ns = 20.828, vcm_zout_ohm = 201.49 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| tt | window | `signoff sim signoff/cintone.toml window --corner tt --samples 0 -j 1 --out build/crossings/before_tt_window` | reading_error_low_mv = -3.633, reading_error_high_mv = -2.93, reading_error_mv = -3.633, overshoot_mv = 0.282, read_current_ua = 29.01 | reading_error_mv within -7 to 7 mV | reading_error_corners met |
| ss_cold | window | `signoff sim signoff/cintone.toml window --corner ss_cold --samples 0 -j 1 --out build/crossings/before_ss_cold_window` | reading_error_low_mv = -2.93, reading_error_high_mv = -1.992, reading_error_mv = -2.93, overshoot_mv = -1.05, read_current_ua = 28.16 | reading_error_mv within -7 to 7 mV | reading_error_corners met |
| ff_hot | window | `signoff sim signoff/cintone.toml window --corner ff_hot --samples 0 -j 1 --out build/crossings/before_ff_hot_window` | reading_error_low_mv = -7.383, reading_error_high_mv = -6.914, reading_error_mv = -7.383, overshoot_mv = 2.036, read_current_ua = 30.64 | reading_error_mv within -7 to 7 mV | reading_error_corners missed |

After:

| Case | Bench | Command | Figures | Limit | Result |
|---|---|---|---|---|---|
| tt | startup | `signoff sim signoff/cintone.toml startup --corner tt --samples 0 -j 1 --out build/crossings/after_tt_startup` | t_start_us = 0.62, start_final_amplitude_mv = 161.51 | t_start_us at most 50 us | startup met |
| ss_cold | startup | `signoff sim signoff/cintone.toml startup --corner ss_cold --samples 0 -j 1 --out build/crossings/after_ss_cold_startup` | t_start_us = 0.483, start_final_amplitude_mv = 154.02 | t_start_us at most 50 us | startup met |
| ff_hot, both rows | startup | `signoff sim signoff/cintone.toml startup --corner ff_hot --samples 0 -j 1 --out build/crossings/after_ff_hot_both_startup` | ff_hot: t_start_us = 0.721, start_final_amplitude_mv = 166.51<br>ff_hot vdd=1.62: t_start_us = 0.75, start_final_amplitude_mv = 63.39 | t_start_us at most 50 us | startup met, startup_low_supply met |
| tt | loop | `signoff sim signoff/cintone.toml loop --corner tt --samples 0 -j 1 --out build/crossings/after_tt_loop` | xbuffer_pm_deg = 50.933, follower_pm_deg = 51.56, vcm_pm_deg = 62.337, lag_total_ns = 18.275, vcm_zout_ohm = 83.831 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| ss_cold | loop | `signoff sim signoff/cintone.toml loop --corner ss_cold --samples 0 -j 1 --out build/crossings/after_ss_cold_loop` | xbuffer_pm_deg = 48.783, follower_pm_deg = 48.518, vcm_pm_deg = 66.005, lag_total_ns = 17.855, vcm_zout_ohm = 108.09 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| ff_hot | loop | `signoff sim signoff/cintone.toml loop --corner ff_hot --samples 0 -j 1 --out build/crossings/after_ff_hot_loop` | xbuffer_pm_deg = 55.373, follower_pm_deg = 56.643, vcm_pm_deg = 59.306, lag_total_ns = 20.828, vcm_zout_ohm = 101.34 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| tt | window | `signoff sim signoff/cintone.toml window --corner tt --samples 0 -j 1 --out build/crossings/after_tt_window` | reading_error_low_mv = -3.633, reading_error_high_mv = -2.93, reading_error_mv = -3.633, overshoot_mv = 0.282, read_current_ua = 29.01 | reading_error_mv within -7 to 7 mV | reading_error_corners met |
| ss_cold | window | `signoff sim signoff/cintone.toml window --corner ss_cold --samples 0 -j 1 --out build/crossings/after_ss_cold_window` | reading_error_low_mv = -3.633, reading_error_high_mv = -3.398, reading_error_mv = -3.633, overshoot_mv = -1.049, read_current_ua = 28.16 | reading_error_mv within -7 to 7 mV | reading_error_corners met |
| ff_hot | window | `signoff sim signoff/cintone.toml window --corner ff_hot --samples 0 -j 1 --out build/crossings/after_ff_hot_window` | reading_error_low_mv = -7.852, reading_error_high_mv = -6.914, reading_error_mv = -7.852, overshoot_mv = 2.036, read_current_ua = 30.64 | reading_error_mv within -7 to 7 mV | reading_error_corners missed |

The planted fault of the top configuration (the Z copy sink's gate on the mirror's diode side) still fails startup with the new sink. In a copy of the project with the fault's patch applied and the layout rebuilt, `signoff sim signoff/cintone.toml startup --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/fault_startup` printed t_start_us = 58 at all three corners and at 1.62 V, so both startup and startup_low_supply missed.

The fix costs supply current. The start-up deck at tt, code 31 and VC = 1.5 V, averaged from 40 to 60 us, drew 240.8 uA before and 255.2 uA after, against the 280 uA limit that the calibration bench judges. That bench was not rerun. The window figures moved by at most 0.7 mV, in 0.23 mV bisection steps.

The sink sets the buffer's current balance, so the reading path was also run on the 40 mismatch seeds at ss_cold with the new sink (`signoff sim signoff/cintone.toml window --corner ss_cold --samples 40 -j 2 --out build/crossings/after_ss_cold_window_40`). The reading error spans -10.195 to 8.789 mV with a mean of -1.92 mV and a sigma of 4.76 mV, and 4 seeds lie outside 7 mV (seeds 1, 4, 13 and 35). The row reading_error stays missed. The pending list records an earlier run with 4 seeds outside as well (-9.96 to 8.32 mV), and no 40-seed run was made with the old sink on this commit.

## Reading error at fast and hot

The reading error is -8.555 mV at ff_hot at 1.62 V and -8.32 mV at ff_hot_rc_high, against -7.852 mV at ff_hot and a limit of 7 mV. The same runs with the detector replaced by ideal sources (VPK and the mean driven exactly, the comparator and its phases unchanged) split the error as follows, for VTHL at 1.0 MHz (per-case lines of the window bench):

| Corner | Whole path | Comparator alone | Detector, by difference |
|---|---|---|---|
| tt | -3.63 mV | -2.23 mV | -1.40 mV |
| ff_hot | -7.85 mV | -2.46 mV | -5.39 mV |
| ff_hot at 1.62 V | -8.55 mV | -2.93 mV | -5.62 mV |

The comparator's error stays between -2.2 and -2.9 mV, so the growth at fast and hot comes from the detector, which reads about 4 mV higher there than at tt. No fix was made, because the detector's earlier resizes traded this error against its attack. The note "Reading path: detector error at fast and hot" records the runs.

## Expander bench

In the first pass the expander bench failed at every crossing and at tt (`signoff sim signoff/cintone.toml expander --corner tt --samples 0 -j 1 --out build/crossings/tt_expander`), because the top configuration now simulates the extracted core and no longer supplies cfoa.spice, which holds cfoa_expander. The bench now instantiates an unbiased osc_core, so the core's schematic files come in with `--schematic`. The bench has no row. Its second harmonic at 70 mV roughly doubles at the fast crossings (7.1% at ff_hot at 1.62 V and 7.8% at ff_hot_rc_high, against 2.7 to 4.0% at the locked corners). THD is judged only by the calibration bench, which was not run at the crossings.

| Case | Bench | Command | Figures | Limit | Result |
|---|---|---|---|---|---|
| tt | expander | `signoff sim signoff/cintone.toml expander --corner tt --schematic --samples 0 -j 1 --out build/crossings/after_tt_expander` | expander_rest_us = 3.0921, expander_g70_us = 13.06, expander_hd2_70_pct = 2.7357, expander_hd3_70_pct = 24.802 | no row | figures only |
| ss_cold | expander | `signoff sim signoff/cintone.toml expander --corner ss_cold --schematic --samples 0 -j 1 --out build/crossings/after_ss_cold_expander` | expander_rest_us = 2.8034, expander_g70_us = 12.583, expander_hd2_70_pct = 3.9989, expander_hd3_70_pct = 22.842 | no row | figures only |
| ff_hot | expander | `signoff sim signoff/cintone.toml expander --corner ff_hot --schematic --samples 0 -j 1 --out build/crossings/after_ff_hot_expander` | expander_rest_us = 3.0927, expander_g70_us = 10.487, expander_hd2_70_pct = 2.9546, expander_hd3_70_pct = 24.308 | no row | figures only |

## First pass

These runs were made before the two fixes, with the previous commit's VCM buffer and expander bench.

| Case | Bench | Command | Figures | Limit | Result |
|---|---|---|---|---|---|
| ff_hot at 1.62 V | startup | `signoff sim signoff/cintone.toml startup --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_hot_1v62_startup` | t_start_us = 58 | t_start_us at most 50 us | startup missed |
| ss_cold_rc_low | startup | `signoff sim signoff/crossings/cintone.toml startup --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low_startup` | t_start_us = 10.182, start_final_amplitude_mv = 158.86 | t_start_us at most 50 us | startup met |
| ff_hot_rc_high | startup | `signoff sim signoff/crossings/cintone.toml startup --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/ff_hot_rc_high_startup` | t_start_us = 1.702, start_final_amplitude_mv = 167.59 | t_start_us at most 50 us | startup met |
| ff_hot at 1.62 V | loop | `signoff sim signoff/cintone.toml loop --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_hot_1v62_loop` | xbuffer_pm_deg = 59.137, follower_pm_deg = 59.475, vcm_pm_deg = 56.988, lag_total_ns = 31.915, vcm_zout_ohm = 224.84 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| ss_cold_rc_low | loop | `signoff sim signoff/crossings/cintone.toml loop --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low_loop` | xbuffer_pm_deg = 52.102, follower_pm_deg = 59.293, vcm_pm_deg = 60.181, lag_total_ns = 19.784, vcm_zout_ohm = 102.08 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| ff_hot_rc_high | loop | `signoff sim signoff/crossings/cintone.toml loop --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/ff_hot_rc_high_loop` | xbuffer_pm_deg = 52.319, follower_pm_deg = 46.22, vcm_pm_deg = 61.005, lag_total_ns = 19.988, vcm_zout_ohm = 254.24 | each phase margin at least 45 deg | follower_phase_margin met, xbuffer_phase_margin met, vcm_phase_margin met |
| ff_hot at 1.62 V | expander | `signoff sim signoff/cintone.toml expander --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_hot_1v62_expander` | none | no row | failed: ngspice found no cfoa_expander |
| ss_cold_rc_low | expander | `signoff sim signoff/crossings/cintone.toml expander --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low_expander` | none | no row | failed: ngspice found no cfoa_expander |
| ff_hot_rc_high | expander | `signoff sim signoff/crossings/cintone.toml expander --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/ff_hot_rc_high_expander` | none | no row | failed: ngspice found no cfoa_expander |
| ff_hot at 1.62 V | window | `signoff sim signoff/cintone.toml window --corner ff_hot --at vdd=1.62 --samples 0 -j 1 --out build/crossings/ff_hot_1v62_window` | reading_error_low_mv = -8.555, reading_error_high_mv = -7.148, reading_error_mv = -8.555, overshoot_mv = 1.71, read_current_ua = 29.21 | reading_error_mv within -7 to 7 mV | reading_error_corners missed |
| ss_cold_rc_low | window | `signoff sim signoff/crossings/cintone.toml window --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/ss_cold_rc_low_window` | reading_error_low_mv = -3.398, reading_error_high_mv = -2.93, reading_error_mv = -3.398, overshoot_mv = -0.867, read_current_ua = 28.13 | reading_error_mv within -7 to 7 mV | reading_error_corners met |
| ff_hot_rc_high | window | `signoff sim signoff/crossings/cintone.toml window --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/ff_hot_rc_high_window` | reading_error_low_mv = -8.789, reading_error_high_mv = -7.617, reading_error_mv = -8.789, overshoot_mv = 1.877, read_current_ua = 30.31 | reading_error_mv within -7 to 7 mV | reading_error_corners missed |
