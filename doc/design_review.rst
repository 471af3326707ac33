Design review
=============

The plan of cintone was reviewed before design by working concrete cases through it at the worst corner. Each finding below names its failing case, its severity, the fix that was built (or the reason for none) and the test or run that covers it. A second review of the plan added cases S1 to S4, and the first transistor runs added D1 to D3. Rows R1 to D3 describe the first cut, whose limiter pair the Z path below replaced; their figures are from that design, and the findings that followed are in the second table. Figures name the run that made them: ``signoff sim signoff/cintone.toml BENCH --corner CORNER`` on the schematic, or ``make table``.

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
     - calib.thd_pct at every corner; ``make table`` (doc/amplitude_table_CORNER.csv, now of the Z path at three corners; this row's figures are from the first cut's table at typical)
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
     - The model bench's thresholds at 1.0, 1.5 and 2.0 MHz at every corner and model.oscillates_1mhz and oscillates_2mhz; threshold.start_code; calib sweep with the code held. The drift is no longer measured per seed, since the threshold and seeds benches take the 1.5 MHz threshold alone. The Z output resistance is no longer measured on the extracted core (pending z_output_resistance)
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

Review of the first cut and of the revised plan
-----------------------------------------------

The first transistor-level cut was reviewed with the project's own benches and two runs over the 40 mismatch seeds at ss_cold (findings F1 to F10), and the plan revised after it was reviewed once more by hand against the kit's mismatch slopes (G1 to G5). The Z path that answers them (a cascoded copy of the X stage, a symmetric expander and a DC loop on OUT, described in doc/z_path.md) was reviewed once before it was built, by a reviewer who had no part in it and read only the specification and the changed plan (H1 to H5). The runs on the built design added J1 to J6, and the runs after the expander's large state was traced added K1 to K7. Figures marked CI come from the clean-clone ``.ci/run`` named in the README's results; the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Alpha was the gm of a weak-inversion pair against a sense diode: 0.45 to 0.83 over 40 seeds at ss_cold, about 0.8 code per percent.
     - high
     - Z is a cascoded copy of the X stage at a ratio of 1, with the sinks sized from the nfet_01v8_lvt slope. Over the 40 seeds at ss_cold alpha is 0.955 to 1.019 (sigma 1.6%), and the threshold lies at codes 10.07 to 16.21 (threshold bench, CI). Met.
     - threshold.alpha and threshold.start_code per seed; row threshold_range
   * - F2
     - The detector read VPK - VCM, so OUT's offset (-77 to +43 mV over the seeds) went straight into the reading.
     - high
     - The detector and comparator read OUT's peak above its own mean, the comparator has an auto-zeroed preamplifier, and the detector's loads are 32 um2. The window bench gives -6.68 to +4.81 mV over the 40 seeds at ss_cold, and -1.29, -2.70 and -5.74 mV at tt, ss_cold and ff_hot, with VTHH at 85 mV (CI). Met.
     - window.reading_error_mv, rows reading_error and reading_error_corners
   * - F3
     - The VCRs were 0.84 and 3.6 um2, and G(R1)/G(R2) had a sigma of 6.4%.
     - medium
     - Each VCR is two nfet halves of w = 2, l = 4.8 and two pfet halves of w = 17, l = 4, drawn A B B A in common centroid. The vcr bench gives a sigma of G(R1)/G(R2) of 0.84% at VC = 1.40 V and 0.39% at 1.52 V over the 40 seeds at ss_cold, and the threshold's drift from 1.0 to 2.0 MHz was 0.47 to 4.63 codes (sigma 0.79, in the CI run of 2135c2a, on the same circuit and layout). Met.
     - rows vcr_ratio_low and vcr_ratio_high. The drift per seed was printed by the threshold bench up to 2135c2a and is no longer measured
   * - F4
     - The limiter pair rested off balance at ff_hot and added 3.1% second harmonic: THD 3.28%.
     - high
     - The limiter pair is gone; the expander is odd by construction. THD after calibration is 1.52% at tt, 3.60% at ss_cold and 2.70% at ff_hot, where HD2 is 0.25, 2.81 and 2.25%: the VCRs' square term (K2). Open at ss_cold (CI).
     - calib.thd_pct at every corner
   * - F5
     - A loop lag of 13.8 ns left tune_high at 2.13 MHz at ss_cold and linearity at 3.63% at ff_hot.
     - medium
     - The lag is now larger (18.9, 18.4 and 21.7 ns at tt, ss_cold and ff_hot, loop bench, CI). The control range is 1.35 to 1.50 V (K3), the sweep is 10 mV wide inside the band, and tune_high at VC = 1.50 V is 2.12, 2.31 and 2.13 MHz, 6% above 2 MHz at the least, and linearity 0.29% at tt (0.69% and 0.58% at ss_cold and ff_hot) on the extracted core (CI). The 10% margin on tune_high and the plan's 10 ns lag are not met.
     - calib.f_high_mhz, calib.lin_err_pct; loop.lag_total_ns
   * - F6
     - The start-up figure was the enable transient kicking the loop, not growth from rest.
     - medium
     - The start-up bench also starts from the enabled operating point, kicked at Y by the rms noise of OUT from ``.noise`` (598 uV at tt), and reports the longer time: 0.58, 0.48 and 0.75 us from enable and 2.89, 1.75 and 3.93 us from rest at tt, ss_cold and ff_hot (CI).
     - startup.t_start_enable_us, t_start_rest_us, t_start_us
   * - F7
     - Tracking raised FAIL at ff_hot, 1.0 MHz, with 101 mV at OUT.
     - low
     - A floor that held the window and later reads above VTHH turns stale, and the code under it is tried again, with FAIL held low while it is judged. The FSM bench passes its 20 checks, with the cases stale_floor, stale_floor_deep, dead_retry and vc_dip_dead. A VC dip to 1.15 V and back at tt is recorded in doc/vc_dip.md. With the FSM tracking, FAIL stays low in band_low and band_high at every corner, at 56.6 to 65.1 mV at 1.0 MHz and 74.7 to 82.4 mV at 2.0 MHz (CI).
     - tests/test_fsm.py; band_low and band_high with fail_any
   * - F8
     - A clean-clone .ci/run took 37 minutes.
     - medium
     - Open. The band bench is split into two runs side by side, the calibration runs one search, which stops 100 us after DONE, and one settle run, and the sweep covers only the control range. A clean-clone .ci/run took 50 min 26 s on 8 cores at commit 2135c2a, and 55 min 40 s at 72ebf50 once the model and the 40-seed seeds bench were added (CI). The model now carries the full linearity sweep and the band-end thresholds, but the three 40-seed benches alone take 12800 s of CPU time (doc/notes/ci-time.md).
     - the CI time in the README; signoff/pending (ci_time) and doc/notes/ci-time.md
   * - F9
     - VPK overshot to about 240 mV when CLEAR fell, and VCM took a kick.
     - medium
     - The detector is cleared to the mean of OUT, and its release overshoot is 7.1 mV at ff_hot and at most 7.5 mV over the seeds at ss_cold; VCM moves by less than 1 uV. A slow fall of VPK after a trial kills the oscillation is a separate fault (J3).
     - window.overshoot_mv and window.vcm_kick_mv
   * - F10
     - After calibration OUT carried more second than third harmonic at every corner.
     - high
     - The expander is symmetric and the DC loop holds OUT's mean. Without mismatch the expander's own current has 2.7 to 4.0% second harmonic at 70 mV against 23 to 25% third; over the 40 seeds its second harmonic spreads from 0.6 to 16.6% (J1). calib prints HD2 and HD3: after calibration HD2 is the larger at ss_cold and ff_hot (2.81 and 2.25% against 2.25 and 1.48%, CI), and it comes from the VCRs (K2).
     - calib.thd_pct, hd2_pct and hd3_pct; expander.expander_hd2_70_pct
   * - G1
     - Two spare codes at the top of the bank were not enough: a late threshold left code 31 inside the window.
     - high
     - The fixed C3 is 59 units. Over the 40 seeds at ss_cold the lowest code whose amplitude reaches VTHL was 13 to 20 (CI run of 2135c2a, same circuit and layout) and the slope is 5.5 to 10.8 mV of OUT per code (CI), so the 28 mV window holds about 2.6 codes at the steepest seed; three codes inside the window are not shown seed by seed.
     - seeds.amplitude_slope_mv and seeds.calibrated_code per seed. The lowest in-window code per seed was printed by the threshold bench up to 2135c2a and is no longer printed (pending amplitude_law)
   * - G2
     - A 65 to 90 mV window with a 15 mV reading budget let THD reach 3.8 to 4.7% at ss_cold.
     - high
     - VTHL = 57 mV and VTHH = 90 mV were set from the amplitude tables at the three corners, with the reading within 7 mV (F2); VTHH is now 85 mV so the search lands lower (K2). THD at ss_cold still misses. The amplitude tables (``make table``, extracted core) hold 3, 4 and 2 codes inside 57 to 85 mV at tt, ss_cold and ff_hot.
     - window bench; calib.thd_pct
   * - G3
     - A compressor that carries no current at rest acts as a hard limiter.
     - high
     - The expander is specified by its law and biased by a current ratio from IBIAS. Its rest effect is about two codes (2.9 to 3.0 uS at Z without mismatch), its slope near the window 5.5 to 10.8 mV of OUT per code over the 40 seeds at ss_cold (CI) since its common source was made stiff (K1), and its third harmonic 23 to 25% of its current at 70 mV. The rest effect, and the slope at the steeper seeds, miss the plan's one code and 4 to 8 mV. Open.
     - expander bench; seeds.amplitude_slope_mv per seed
   * - G4
     - With Z a mirror, its DC current error put about 35 mV on OUT.
     - high
     - A DC loop (NMOS OTA, 27.4 um square MIM integrator, crossover near 15 kHz) holds OUT's mean at VCM and is preset while EN is low. OUT's offset at rest is -3.21 to +19.58 mV over the 40 seeds at ss_cold (sigma 3.3 mV, CI); the largest is a seed whose trim is at the end of its range (K5).
     - threshold.out_offset_mv per seed; startup at every corner
   * - G5
     - A balanced tanh pair that conveys the whole Z current moved the threshold 26 to 30 codes between corners.
     - high
     - Not used.
     - threshold bench
   * - H1
     - The expander's undegenerated drive pair saturated near 70 mV at Z, so the amplitude ran away to the X stage's class-A limit above about 3 codes of excess.
     - high
     - The drive pair is degenerated by 15 kOhm and drives the expander devices' gates, with their sources on a low-impedance node (doc/notes/expander-drive.md).
     - expander.expander_g70_us
   * - H2
     - The PMOS mirror of the expander's down path was slow at rest and added second harmonic.
     - medium
     - The mirror carries a 2 uA standing current, taken off again at Z.
     - expander.expander_hd2_70_pct
   * - H3
     - The balance of the expander's two halves depends on the offsets ahead of it.
     - medium
     - Open: the drive pair's offset still sets the second harmonic's spread over the seeds (F10, J1).
     - expander bench with ``--samples 40``
   * - H4
     - A bias node set by a diode replica left a DC error in the expander's sinks.
     - medium
     - The rest current is set by a replica loop: eight copies of an expander device take about 150 nA from IBIAS, and a follower holds the common source where they do (doc/notes/expander-replica.md).
     - expander.expander_rest_us
   * - H5
     - The law targets (one code of rest effect, 4 to 8 mV per code) were not shown to be reachable.
     - medium
     - Open, see G3.
     - expander bench; seeds.amplitude_slope_mv
   * - J1
     - The expander's rest conductance spread from 0.50 to 9.75 uS over the 40 seeds at ss_cold, because the mismatch of its 2 uA drive tails moved oa and ob against od through the 200 kOhm loads.
     - high
     - The tails are w = 28, l = 4: 1.74 to 4.40 uS at rest and 10.3 to 19.7 uS at 70 mV over the same seeds (doc/notes/expander-rest-mismatch.md).
     - expander bench with ``--samples 40``
   * - J2
     - 15 of the 40 seeds at ss_cold grow to a second state of 133 to 219 mV within four codes of their lowest in-window code, held by the X stage's class-A limit rather than by the expander.
     - high
     - Traced to the expander's common source (K1) and removed: held codes up to 31 give one state at every corner, and the settle run at ff_hot lands at 68.2 mV in 2.9 us (CI).
     - seeds.amplitude_slope_mv per seed
   * - J3
     - A search trial that kills the oscillation from a large amplitude is judged inside the window, or above it, while VPK bleeds at about 2 mV/us: DONE on a dead code at tt, DONE and FAIL at ff_hot.
     - high
     - The FSM clears the detector at every trial and tracking step down, and the searches end on live codes 19, 19 and 23 at tt, ss_cold and ff_hot (CI). Not yet run over the seeds (doc/notes/search-dead-code-done.md).
     - calib.code_done and code_search; band_low and band_high
   * - J4
     - At ff_hot a 1.33 MHz mode of about 190 mV appears for VC above 1.8 V.
     - medium
     - The control range is 1.35 to 1.50 V at the locked corners (K3), far below the mode, which was not looked at again (doc/notes/vc-above-range.md).
     - calib sweep
   * - J5
     - At ff, 70 C and 1.62 V the enable transient latched the core with X at VDD, because the VCM buffer could sink only 17 uA against the Z copy's 20 uA.
     - high
     - The VCM sink is doubled, and the crossing is kept as the row startup_low_supply: 0.68 us from enable and 4.91 us from rest at VC = 1.26 V (CI; doc/notes/crossing-vcm-latch.md, doc/crossings.md).
     - startup_low_supply
   * - J6
     - The first comparator check after power-up dumps the preamplifier inputs' charge onto VPK.
     - low
     - Open. The FSM never checks while CLEAR is high, and the 50 fF couplers make the step about four times smaller than with 200 fF (doc/notes/comp-preamp-plate-charge.md).
     - window bench
   * - K1
     - The expander's common source is held by an nmos follower that can only source, over a 6 uA bleed. Past that, the follower cut off, cs was pumped up to the peaks, and the expander's conductance fell as the amplitude grew (24.6 uS at 130 mV, 15.5 uS at 300 mV at ss_cold): the cause of J2.
     - high
     - The bleed is 20 uA, the follower W = 24 and the down mirror W = 8. On the expander bench in a scratch copy the conductance rises to 46.6 uS at 200 mV at ss_cold and 37.9 uS at 250 mV at ff_hot, and held codes up to 31 give one state at every corner (doc/notes/expander-large-state.md). It costs 14 uA of supply current.
     - calib.settle_amplitude_mv and settle_us at every corner; seeds.amplitude_slope_mv per seed
   * - K2
     - The VCR's second harmonic is nulled by a pfet-to-nfet W/L ratio that moves with the corner and with VC: 13 or more at ss_cold, 8.4 or less at ff_hot near 80 mV at OUT.
     - high
     - The ratio is 10.2 (pfet halves W = 17), between the two, and VTHH is 85 mV so the search lands lower. THD after calibration is 1.52% at tt, 3.60% at ss_cold (HD2 2.81%) and 2.70% at ff_hot. A gate that follows the channel through a series resistor did not help (doc/notes/thd-z-path-attempts.md). Open at ss_cold.
     - calib.thd_pct, hd2_pct and hd3_pct at every corner
   * - K3
     - tune_low and tune_high were the frequencies at the lowest and highest VC that oscillated, so a dead end of the stated range (1.15 to 1.60 V) never showed: with the code held, the core stops below about 1.30 V and, at ff_hot, above 1.50 V.
     - medium
     - The control range is 1.35 to 1.50 V at the locked corners, and the calibration bench prints f_low_mhz and f_high_mhz at its two ends, or no figure when an end does not oscillate (doc/notes/vc-above-range.md).
     - calib.f_low_mhz and f_high_mhz
   * - K4
     - The start-up bench held VC at 1.5 V, which at ff_hot and 1.62 V is 3.5 MHz, far above the band: the crossing's start-up failed once the VCR grew.
     - high
     - The start-up bench takes the VC for 1.5 MHz from the law below threshold, moving the law's points down at a low supply (doc/notes/startup-vc-low-supply.md).
     - startup and startup_low_supply
   * - K5
     - The DC loop's trim has a one-sided range: over the first 18 seeds at ss_cold its gate sits at 0.68 to 1.54 V of 1.62 V, and at seed 17 it is within 80 mV of the rail, so OUT rests 15.7 mV above VCM (19.6 mV in the threshold bench) and the detector reads 12.8 mV above the true peak there.
     - medium
     - Open: the trim range is to be widened or centred (doc/notes/dc-loop-trim-range.md). The reading error row, which drives OUT's net with a known sine, is met at every seed.
     - threshold.out_offset_mv and seeds.detector_error_mv per seed
   * - K6
     - G(R1)/G(R2) was not measured per seed, only through the threshold's drift (F3).
     - medium
     - The vcr bench measures both conductances of the drawn core with the amplifier unbiased, at VC = 1.40 and 1.52 V, and rows hold its sigma over the 40 seeds at ss_cold to 1.5%.
     - vcr_ratio_low and vcr_ratio_high
   * - K7
     - d_cosim's Icarus shim reports a time reversal when ngspice rejects a step after the logic advanced; the bench fixture read the report as fatal and failed both band runs at ff_hot, whose ngspice runs had ended normally (0.154 ns).
     - medium
     - The fixture prints each reversal and fails a run only above 1 ns, a thousandth of the clock (doc/notes/d_cosim-time-reversal.md).
     - tests/test_fixture.py; band_low and band_high at ff_hot

Model, logic and flow
---------------------

The real-number model, the seeds bench, the FSM's bench and reset test and its OpenROAD flow were built on the design above. Their runs added M1 to M8. Figures marked CI come from the clean-clone ``.ci/run`` named in the README's results; the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The model pulled the frequency in proportion to the amplitude, fitted at two held codes near threshold. At ss_cold the held runs sat seven codes above threshold and rose 219 to 264 kHz above the small-signal law where the model gave 130 to 170 kHz, so model_agreement missed with 6.44%.
     - high
     - The pull follows the excess gain: (onset + per_code d) A / A_ss, fitted to two held codes at 1.5 MHz and one at each band end, with the agreement points at 1.25, 1.6 and 1.9 MHz, apart from every frequency of the fit (doc/notes/model-frequency-pull.md). model_agreement is 0.90, 1.94 and 1.22% at tt, ss_cold and ff_hot (CI).
     - model_agreement at every corner
   * - M2
     - The settled amplitude was drawn as the higher of two lines in the codes above threshold, which rises 32 mV a code past the first held code, so the calibrated amplitude and the band ends came out far too high.
     - high
     - The lower of the two lines, in the model and in the characterisation's own copy of the law (doc/notes/model-settled-amplitude.md).
     - tests/test_model.py, figures worked by hand
   * - M3
     - Over the 40 seeds at ss_cold on the model, seed 2 (threshold 15.07) asserts DONE without FAIL at 114 us on code 15, which decays over about 130 us. Its true peak leaves the window for 133 us before tracking settles on code 19 (``signoff sim signoff/cintone.toml seeds --corner ss_cold -j 5 --samples 40``, and the same in CI).
     - medium
     - Open: the part calibrates, and a user is told to wait about 200 us after DONE (doc/notes/search-done-on-dying-code.md). The model bench counts the calibration only from the last cycle from which DONE without FAIL and a true peak inside the window hold to 2 ms, so the search time includes the recovery.
     - seeds.outside_after_done_us and model.outside_after_done_us; seeds_calibrated; model_search_time
   * - M4
     - The calibrated THD at ss_cold on the model, read at each seed's landing amplitude from that seed's two transistor amplitude runs, is 1.70 to 6.47%, above 3% for 21 of the 40 seeds.
     - high
     - Open, with the thd row at ss_cold (K2). The seeds bench prints it per seed (thd_pct).
     - seeds.thd_pct; thd
   * - M5
     - The model's VCR law comes from osc_core alone with VCM held by an ideal source, so a slip in the VCM divider is invisible to it, and only the whole-circuit runs can show it.
     - medium
     - The model agreement compares the model with three whole-circuit runs at every corner. The planted fault tests/faults/vcm_buffer_on_upper_tap.patch moves VCM to 13/25 of VDD and model_agreement misses with 1.98, 3.43 and 17.21% at tt, ss_cold and ff_hot (doc/notes/fault-vcm-divider-tap.md).
     - model_agreement; the fault entry in signoff/cintone.toml
   * - M6
     - The first flow constraints set the clock uncertainty for hold as well as setup, and the hold repair put 104 delay cells on short paths.
     - low
     - Hold takes 0.1 ns and setup 0.5 ns: 556 cells and no delay cell (doc/notes/flow-hold-uncertainty.md).
     - flow_hold_slow, flow_hold_fast
   * - M7
     - The timing script read the worst slack in seconds with four decimals, so every slack printed as 0.0000 and met its row whatever the timing.
     - high
     - The flow bench reads ``report_worst_slack`` in nanoseconds and stops on a missing or unparsed line (doc/notes/flow-slack-units.md).
     - flow_setup_slow, flow_setup_fast, flow_hold_slow, flow_hold_fast
   * - M8
     - The ss view at 100 C was taken as the slow corner of the flow, but at 1.60 V the cold view is slower by about 0.7 ns on the worst path.
     - medium
     - The slow view is ss at -40 C and 1.60 V (doc/notes/flow-slow-corner.md).
     - flow_setup_slow

Linear resistors, the DC loop's input and a low landing
-------------------------------------------------------

The built design was reviewed with a clean-clone CI run, the calibration waveforms and spectra at the three corners, the seeds bench's 40 draws, a bench of each resistor alone and calibrations away from the three corners (P1 to P3); a reviewer who had no part in the plan then read the plan as changed for them (Q1 to Q5, with Q2 belonging to the quadrature outputs). The runs that built the change added N1 to N6. Figures marked CI come from the clean-clone ``.ci/run`` named in the README's results; the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - With VCM at 0.48 VDD the VCR's pfet ran 0.05 V above threshold against the nfet's 0.13 V, and each resistor alone made 2.19, 2.36 and 4.74% HD2 and 1.64, 1.54 and 1.55% HD3 at tt, ss_cold and ff_hot; THD after calibration missed 3% at ss_cold (3.60%).
     - high
     - VCM is half of VDD, the pfet W/L is 5.8 times the nfet's at a W/L 1.4 times lower and the same areas (doc/notes/vcr-equal-drive.md). Each resistor's own HD2 is at most 0.72% and HD3 at most 0.78% at every corner, and the headroom of the follower, X buffer and VCM buffer holds at ss_cold. The resistors alone did not move the calibrated THD at ss_cold (3.59%); with N1 and P2 it is met at every corner (CI).
     - vcr_r1_hd2, vcr_r1_hd3, vcr_r2_hd2, vcr_r2_hd3 at every corner; thd
   * - P2
     - The search raised DONE on its first trial inside the window, 3 to 9 codes above threshold, and the landing THD followed that excess (1.70% at 2.8 codes, 6.47% at 7.1 codes over the seeds).
     - high
     - The search runs all its steps to the lowest code that holds VTHL, adds a guard of two codes and checks VTHH, with DONE and FAIL if it reads above. The expander's drive pair is degenerated by 30 kOhm rather than 15 kOhm, so VTHL is reached two to three codes above threshold rather than five to six. The calibrations land on codes 19, 15 and 23 at tt, ss_cold and ff_hot (calibration runs on 9eb468a). The 2% aimed at is met at ff_hot only; the rest stands in the pending list (thd_two_percent).
     - fsm_bench; seeds.thd_pct and codes_above_threshold per seed, seeds_thd_yield; model_search_time
   * - P3
     - The control range of 1.35 to 1.50 V was fitted to the three corners and missed 1.0 or 2.0 MHz, or stopped the held code, between them.
     - high
     - The control is stated as VC - VDD/2 from 0.45 to 0.80 V (doc/notes/control-range.md); the calibration sweeps the whole range, raises the code at a dead end as tracking would, and reads the tuning figures at the oscillating points nearest the ends. At ss_cold the low end is dead for 50 mV, because no code holds below about 0.5 MHz. The calibration was run at the four supply and temperature crossings (doc/crossings.md); two figures miss there and are listed.
     - tune_low and tune_high at every corner; calib.dead_low_v and dead_high_v; the crossings run
   * - Q1
     - Landing on the lowest code that reaches VTHL loses the top of the band at ff_hot, where the threshold rose about three codes from 1.5 to 2.13 MHz with 18 to 21 ns of lag.
     - high
     - The guard is a parameter of the FSM (two codes). The model bench prints the threshold's rise from 1.5 to 2.2 MHz at each corner and the guard it asks for (0.88 to 0.99 code, a guard of one), and the project row model_guard_margin holds the FSM's guard at or above it. The lag is unchanged (pending lag_budget).
     - model_guard_margin, model.oscillates_2mhz; tune_high
   * - Q3
     - With Kn = Kp the conductance has no VCM term, so the planted VCM-tap fault would no longer move model_agreement.
     - high
     - The model-moving fault is one pfet half of each VCR left out of the subcircuit and the drawn core; the model's VCR law moves with it, and each resistor's own HD2 rises to 3.3 to 4.0% (doc/notes/fault-vcm-divider-tap.md).
     - the fault entry tests/faults/vcr_pfet_half_missing.patch, caught by vcr_r1_hd2
   * - Q4
     - The 40 mV of VC margin for 2.2 MHz assumed typical capacitance; at ss_cold with the MIM high a lower W/L pushes VC to VDD.
     - medium
     - The W/L is 1.4 times lower than the first cut. The calibrated code at ss_cold reached 2.04 MHz at VC - VDD/2 = 0.78 V, so the range ends at 0.80 V, 10 mV under VDD at 1.62 V. A W/L 1.2 times lower raised each resistor's own HD2 to 1.65% at ss_cold. Listed under control_range.
     - tune_high at ss_cold; vcr_r1_hd2
   * - Q5
     - RECOVER ended only on VTHH, the starting code was never searched downward, and the model decayed below threshold at a fixed rate.
     - medium
     - RECOVER in the search waits for VTHL, the starting code is searched like any other best, and the model applies its settled-amplitude law below threshold too; the FSM bench has a case for each, and one 0.05 code below threshold.
     - fsm_bench (54 checks); seeds.outside_after_done_us and seeds_outside_after_done
   * - N1
     - The DC loop's OTA took OUT's whole sine on its gate. Its slow common source rode the peaks, the loop settled a few mV off, and the expander, which compares Z with VCM in weak inversion, was unbalanced: HD2 rose from 1.84 to 2.79% over 250 us of a held run at ss_cold. OUT's HD2 moved by about 0.3% per mV of Z against VCM.
     - high
     - The OTA takes Z through a 500 kOhm, 2 pF filter (doc/notes/dc-loop-input.md); HD2 in the same held run is 1.42% at ss_cold, 0.91% at tt and 1.09% at ff_hot.
     - calib.hd2_pct at every corner
   * - N2
     - R2 has both ends moving in quadrature, which the single-ended resistor bench does not see: at ss_cold OUT's HD2 falls from 2.47 to 0.29% as the pfet/nfet W/L goes from 5.0 to 7.2, while each resistor alone is nulled near 6.4.
     - medium
     - Open: the ratio stays at 5.8, where the resistor rows hold at every corner (pending thd_two_percent).
     - calib.hd2_pct at ss_cold
   * - N3
     - The window bench decided 10 us after clearing the detector, before its mean node had settled, so its levels read 1.5 to 2.5 mV high at tt; the FSM counts readings 20 us after a clear, when the mean node is still about 0.8 mV high.
     - low
     - The window bench steps the amplitude past each level in one transient and reads after the detector settles (doc/notes/window-stepped-levels.md, doc/notes/peakdet-mean-after-clear.md). The FSM's timing is unchanged.
     - reading_error and reading_error_corners
   * - N4
     - The settle run, started one code above with a step of the guard plus one, tried the code under the lowest that holds VTHL, and the true peak fell to 47 mV for 30 us at tt.
     - medium
     - It starts with a step of the guard, which never tries a code below the lowest one (doc/notes/guard-one-above.md).
     - settle_amplitude and settle_time at every corner
   * - N5
     - After a DONE with FAIL on the guarded code, tracking marks the code it steps down to, and a later dip that stops it leaves FAIL high for good.
     - medium
     - Open (doc/notes/fsm-guard-step-down.md); three checks of the FSM unit bench are listed misses. VTHH is 105 mV, so the transistor calibrations at the three corners end without FAIL.
     - tests/test_fsm.py (listed misses); pending fsm_tracking_floor
   * - N6
     - The extraction cost both CFOA loops about 8 degrees of phase margin (X buffer 46.6 against 54.6 degrees at ss_cold), through 31 fF on g_x and 27 fF on d1_x.
     - medium
     - Each input pair sits straight above its own nmos row and the gain nodes run short (doc/notes/core-gain-node-wiring.md): both margins are 49 degrees or more at ss_cold on the extracted core.
     - xbuffer_phase_margin, follower_phase_margin, core_follower_phase_margin
   * - N7
     - The held amplitude runs of the threshold and table benches took the mean off twice, so each seed's OUT offset showed as detector error (-14.8 to +16.2 mV over the seeds, slope 1.02 against the offset) and shifted the model's amplitude law; the earlier seed 17 was the same effect.
     - high
     - One measurement of the mean peak about the record's own mean (waveform.mean_peak), with tests of offsets of both signs (doc/notes/amplitude-double-mean.md).
     - tests/test_measure.py; seeds.detector_error_mv per seed
   * - N8
     - The documents stated supply current, the VC for 1.5 MHz, the reading error and FAIL more widely than their runs held, and left out the failing crossings.
     - medium
     - Rows name their conditions.
     - None yet (pending reading_error_tracking, crossings)
