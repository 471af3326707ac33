Design review
=============

The plan of cintone was reviewed before design by working concrete cases through it at the worst corner. Each finding below names its failing case, its severity, the fix that was built (or the reason for none) and the test or run that covers it. A second review of the plan added cases S1 to S4, and the first transistor runs added D1 to D3. Figures name the run that made them: ``signoff sim signoff/cintone.toml BENCH --corner CORNER`` on the schematic, or ``make table``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A hard one-sided clip of a 6 uA class-A X stage sets the amplitude, leaving about 4% THD at the trimmed code and making the frequency depend on the code.
     - high
     - The X stage is class-A at 20 uA and never slews. A PMOS pair near weak inversion conveys the Z current and compresses it as tanh, so the amplitude rises smoothly with code. At typical, codes 9 to 31 give 21 to 118 mV with THD from 0.07 to 5.3% and the frequency stays within 1.9% (``make table``).
     - calib.thd_pct at every corner; ``make table`` (doc/amplitude_table_tt.csv, typical only)
   * - R2
     - The window was set against the knee at X, but the detector reads OUT, 1.41 times larger; at ff_hot no code reads inside 70 to 100 mV.
     - high
     - The window is set at OUT from the amplitude table: VTHL = 65 mV and VTHH = 90 mV hold codes 14 to 19 at typical, six codes. Tables at ss_cold and ff_hot are not made yet, so the three-code rule is shown at typical only. The searches end at codes 15, 23 and 11 at tt, ss_cold and ff_hot with 75.8, 77.5 and 92.7 mV.
     - calib.search_amplitude_mv and calib.settle_amplitude_mv at every corner; ``make table``
   * - R3
     - A lag budget of 30 ns bends the tuning law by 2.7% and leaves 2 MHz out of reach at ss_cold.
     - high
     - Both loops are compensated at their output node. The lag at 1.5 MHz with code 31 is 13.8 ns at typical (9.8 ns X buffer, 3.9 ns follower), still above the plan's 10 ns; a faster X stage brought 3.7% second harmonic and was not kept. Open.
     - loop.xbuffer_lag_ns, loop.follower_lag_ns, loop.lag_total_ns; calib.f_high_mhz; calib.lin_err_pct
   * - R4
     - The start-up threshold drifts across the band through lag, VCM output impedance and Z output resistance, so the trimmed code stops oscillating in the VC sweep.
     - high
     - VCM output impedance is 123 Ohm at 2 MHz. The Z output resistance is only 0.72 MOhm, because the limiter pair drives Z without a cascode; no cascode bias fits the headroom at ss_cold yet. At ss_cold the threshold moves by 0.8 to 3.7 codes from 1.0 to 2.0 MHz for 35 of 40 seeds (median 1.8), and the five others show no sensible estimate. Z output resistance open.
     - threshold.start_code_1mhz, start_code, start_code_2mhz; loop.z_rout_mohm; calib sweep with the code held
   * - R5
     - A trial a fraction of a code below threshold decays too slowly to be seen in T_SETTLE, so the search ends on a dead code.
     - high
     - After DONE the FSM keeps checking and steps the code up on a reading below VTHL, with a floor that stops a limit cycle.
     - tests/test_fsm.py (cases slow_decay, limit_cycle and a sweep of 1411 thresholds); calib runs 1 ms past DONE
   * - R6
     - VC for 1.5 MHz found at code 31 is 15 to 18% off at the trimmed code.
     - medium
     - The calibration bench searches, sweeps VC with the code held, corrects VC and searches again until the code holds.
     - calib.f_cal_mhz, calib.vc_cal_v
   * - R7
     - A VC range of 1.4 V to VDD misses 1.0 MHz at ff_hot.
     - medium
     - The calibration bench sweeps VC from 1.15 V to VDD in 25 mV steps.
     - calib.f_low_mhz at every corner; the crossing ff, 70 C, 1.62 V is not run yet
   * - S1
     - The limiter compresses the conveyed current, so a given code fixes the current amplitude and OUT falls as 1/f across the band: 142 mV at 1.0 MHz for 95 mV at 1.5 MHz.
     - high
     - Confirmed: with the trimmed code held, OUT is 132, 128 and 160 mV at 1.0 MHz and 51, 51 and 62 mV at 2.0 MHz at tt, ss_cold and ff_hot. A replica resistor as the limiter's sense load made the compression follow the voltage, but it also made the small-signal copy ratio follow 1/f, so it was not kept. With the FSM tracking after DONE, the amplitude stays inside 50 to 120 mV: 92, 52 and 101 mV at 1.0 MHz and 65, 54 and 81 mV at 2.0 MHz. The margin at ss_cold is small, and at ff_hot FAIL rises at 1.0 MHz because tracking reaches its floor.
     - band bench, rows band_amplitude_low and band_amplitude_high of the project's configuration; calib.amp_1mhz_mv and calib.amp_2mhz_mv with the code held
   * - S2
     - After DONE the code can only rise, so one dip of VC below the band leaves the code at 31 for good.
     - high
     - Tracking waits T_SETTLE after every step, steps down after four readings in a row above VTHH, and a step up from a code the search chose sets no floor. The band bench tunes to 1.0 and 2.0 MHz and back with the FSM active; back at 1.5 MHz the code is 17, 25 and 12 against 15, 23 and 11 before, inside the window, and no dip to VC = 1.15 V is run yet.
     - tests/test_fsm.py (case vc_dip); band.code_start and band.code_return
   * - S3
     - The FSM judges VPK - VCM, which carries the DC offset of OUT and the detector and comparator errors; a 1.5 uA Z offset gives 32 mV at OUT and a seed that reads 75 mV really has 43 mV.
     - high
     - The detector filters OUT into a mean node, and the comparator takes that node as its reference, so the OUT offset leaves the reading. The detector and comparator offsets remain: over 40 seeds at ss_cold the reading error is -9.96 to 8.32 mV (sigma 4.4 mV), with 4 seeds outside 7 mV, and -3.63, -2.93 and -7.38 mV without mismatch at tt, ss_cold and ff_hot. Open.
     - window.reading_error_mv (rows reading_error and reading_error_corners of the project's configuration); the seeds bench is on the pending list
   * - S4
     - The search never judges its starting code, so only code 31 in the window gives a false FAIL, and a slow start-up rejects the first trial.
     - high
     - The FSM waits at the starting code until the amplitude is above VTHL, with a 200 us timeout that ends in FAIL, and finishes with DONE at once if the starting code is inside the window.
     - tests/test_fsm.py (cases top_code and dead)
   * - D1
     - The start-up transient charges the peak detector to 880 mV above VCM, and its bleed needs 250 us to come back, so the search read every trial above VTHH and ended at code 7 with FAIL at typical.
     - high
     - The FSM holds a CLEAR output high in reset and during T_START, and the detector holds VPK at VCM while it is high.
     - calib.search_fail and calib.code_done at every corner
   * - D2
     - The limiter pair rests unbalanced at ff_hot by the equivalent of 1.75 uA of X current, because the gate of the X stage sits above its replica there. OUT carries 3.1% second harmonic and sits 17 mV below VCM, and THD after calibration is 3.28%.
     - high
     - Open. Three references were tried and not kept (doc/notes/cfoa-limiter-reference.md); the row stands in signoff/pending with its best figure.
     - calib.thd_pct and calib.out_offset_mv at ff_hot
   * - D3
     - The Z current is conveyed by the limiter pair alone, so the small-signal copy ratio follows the pair's transconductance against the sense gain. The start-up threshold moves by about 7% of C3 between typical and each extreme corner.
     - medium
     - The bank is sized for it: 0.15 pF units and 11.55 pF fixed put the threshold at code 8 to 9 at typical and at codes 7.9 to 23.7 for 36 of 40 seeds at ss_cold. Four seeds read outside the bank, and the row stands in signoff/pending. A reference that balanced the pair better moved the threshold over 30 codes between ss_cold and ff_hot and was not kept.
     - threshold.start_code at ss_cold with 40 seeds; calib.code_final at every corner
