# cintone

cintone is a self-calibrating linear sine VCO macro for 1.0 to 2.0 MHz on SKY130, the excitation source of a bioimpedance channel in a wearable chip. One class-A current-feedback amplifier (CFOA), three grounded MIM capacitors and two matched voltage-controlled resistors form the oscillator. The resistors set the frequency as a product, f = 1/(2 pi sqrt(R1 R2 C1 C2)), and enter the oscillation condition only as a ratio, so the control voltage tunes the frequency without touching the loop gain. At enable, a successive-approximation FSM trims the X-port capacitor C3 with a 5-bit bank until a peak detector and one latched comparator read the output amplitude inside a window.

The oscillator core (the CFOA with R1 and R2) is drawn, and every top-level bench simulates its extracted netlist. The other analog blocks are transistors on the schematic, and the FSM runs in ngspice through d_cosim. A real-number SystemVerilog model, fitted at each corner to block simulations of the same netlists, carries the full linearity sweep and the calibration of 40 mismatch seeds. The FSM has a self-checking bench around the model, a reset test, and a run through the kit's OpenROAD flow. doc/datasheet.md is the datasheet, and signoff/pending lists every figure not yet met.

## Block diagram

```
          VC, VCB                          VC, VCB
             |                                |
   W ---[ R2 (vcr) ]--- Y        Z ---[ R1 (vcr) ]--- VCM (vcm)
   |                    |        |
   |              C2 (5 pF)  C1 (5 pF)   (osc_caps)
   |                    |        |
   |          +---------+--------+-----------------------+
   |          |  Y --> X buffer --> X --- C3 (c3bank) <--|--- CODE[4:0]
   |          |        X current copy --> Z <-- expander |
   +----------|  W <-- follower <-- Z            cfoa    |
              +------------------------------------------+
   W = OUT (10 pF || 100 kOhm) --> peakdet --> VPK --> comp (VTHL, VTHH) --> cal_fsm
                                      ^ CLEAR from cal_fsm           CMP --^
```

| Block | File | Function |
|---|---|---|
| vcr | spice/vcr.spice | complementary nfet_01v8_lvt and pfet_01v8_lvt pair, bodies at VCM, conductance linear in VC |
| cfoa | spice/cfoa.spice | PMOS-input X buffer with a class-A X stage and its cascoded copy into Z, an expander and a DC loop at Z, class-A follower |
| osc_core | spice/osc_core.spice | the CFOA with R1 and R2, the block to be drawn |
| osc_caps | spice/osc_caps.spice | C1 and C2, 5.06 pF each |
| c3bank | spice/c3bank.spice | 8.85 pF fixed plus 5 bits of 0.15 pF units with bottom-plate switches |
| vcm | spice/vcm.spice | half of VDD from a poly divider, buffered to 84 to 140 Ohm at 2 MHz |
| bias | spice/bias.spice | four 10 uA copies of IBIAS, all off with EN low |
| peakdet | spice/peakdet.spice | precision peak detector with bleed, and the mean of OUT through a two-pole filter; VPK is cleared to that mean while the FSM waits for start-up |
| comp | spice/comp.spice | switched-capacitor threshold subtraction against the mean of OUT and a StrongARM latch |
| cintone | spice/cintone.spice | analog top level |
| cal_fsm | rtl/cal_fsm.sv | calibration search and tracking |
| cintone_model | model/cintone_model.sv | real-number model of the analog part, for Icarus |

The Z current is a cascoded copy of the X stage current at a ratio of 1, so the X-to-Z gain (alpha) is a ratio of matched devices. A symmetric expander at Z absorbs the excess gain and sets the amplitude, and a slow loop holds the mean of Z at VCM, so the expander stays balanced. doc/z_path.md describes both, and doc/notes/dc-loop-input.md why the loop senses Z through a filter.

## Ports

| Port | Direction | Value |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VC, VCB | in | control voltage and VDD - VC. The conductance follows VC - VDD/2, and the control range is VC - VDD/2 = 0.45 to 0.80 V at every supply and temperature. With the calibrated code, 1.5 MHz lies at VC = 1.528, 1.510 and 1.539 V (VC - VDD/2 = 0.63, 0.70 and 0.55 V) at tt, ss_cold and ff_hot, where the calibration bench's settle runs gave 1.501 MHz (extracted core, the CI run named under Results). At ss_cold no code oscillates in the lowest 50 mV of the range |
| IBIAS | in | 10 uA into the pin |
| VTHL, VTHH | in | 57 mV and 105 mV above VSS |
| EN | in | enable, and reset of the FSM while low |
| CLK | in | 1 MHz, to the FSM |
| CODE[4:0], SEL, SAMPLE, LATCH, CLEAR | FSM to analog | C3 code, threshold select, comparator phases, detector clear |
| CMP | analog to FSM | comparator decision, 1 = above the selected threshold |
| OUT | out | sine around VCM, loaded by 10 pF and 100 kOhm to VSS |
| DONE, FAIL | out | DONE rises when the search ends. FAIL rises with DONE when no live code reads inside the window, when the oscillator did not start, or when the guarded code reads above VTHH. In the last case it clears once a reading falls inside the window as tracking steps the code down, so FAIL at DONE alone does not reject the part |

## Results

Every top-level bench simulates the drawn core from its extracted layout (C-only extraction) and the other blocks as transistors on the schematic, with junction areas and estimated wire loads. In the table below only reading_error and reading_error_corners (the window bench, which drives OUT's net without the core) and vcm_phase_margin (the VCM buffer's own loop) are figures of schematic blocks alone; every other row includes the extracted core. Rows not met, and parts not built, are listed in signoff/pending with their reasons.

The figures below come from `.ci/run` on a clean clone of commit 758d3f8 with an empty HOME, which ended in SIGNOFF OPEN for signoff/cintone.toml (39 of 40 items; seeds_outside_after_done missed and pending) and SIGNOFF PASS for signoff/core.toml after 35 min 5 s on 8 cores. Every planted fault was caught in that run (startup for the Z-copy fault, vcr_r1_hd2 for the VCR pfet half, fsm_bench for the search fault, LVS for the crossed finger), and 71 unit tests passed with 3 listed misses. The CI time is above the 30 minutes aimed at and stays in signoff/pending (ci_time), with the CPU time of each bench.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| search_typical | 2000 us | 402.5 us | | | calib |
| search_amplitude | 50 to 120 mV | 84.6 mV | 93.6 mV | 87.8 mV | calib |
| settle_amplitude | 50 to 120 mV | 70.5 mV | 77.1 mV | 70.3 mV | calib |
| settle_time | 100 us | 35.9 us | 46.8 us | 16.4 us | calib |
| thd | 3% | 2.10% | 2.68% | 1.54% | calib |
| thd_stretch | 1% (stretch) | 2.10% | | | calib |
| tune_low, at VC - VDD/2 = 0.45 V | 1.0 MHz | 0.33 MHz | 0.25 MHz | 0.87 MHz | calib |
| tune_high, at VC - VDD/2 = 0.80 V | 2.0 MHz | 2.53 MHz | 2.16 MHz | 2.80 MHz | calib |
| linearity | 3% | 1.60% | | | calib |
| linearity_stretch | 1% (stretch) | 1.60% | | | calib |
| supply_current, after calibration, into VDD; the 10 uA into IBIAS is not included | 280 uA | 265.5 uA | | | calib |
| band_amplitude_low (project) | 50 to 120 mV | 65.2 mV | 66.7 mV | 66.1 mV | band_low |
| band_amplitude_high (project) | 50 to 120 mV | 90.5 mV | 102.2 mV | 80.9 mV | band_high |
| threshold_range | codes 2 to 29 | | 5.92 to 13.53 | | threshold |
| dc_loop_trim_headroom (project), 40 seeds | 0.15 V | | 0.45 to 0.75 V | | threshold |
| vcr_ratio_low (project), sigma at VC - VDD/2 = 0.64 V | 1.5% | | 0.82% | | vcr |
| vcr_ratio_high (project), sigma at VC - VDD/2 = 0.76 V | 1.5% | | 0.44% | | vcr |
| vcr_r1_hd2 (project), R1 alone at 75 mV | 1% | 0.17% | 0.71% | 0.46% | vcr_hd |
| vcr_r1_hd3 (project) | 1% | 0.71% | 0.77% | 0.72% | vcr_hd |
| vcr_r2_hd2 (project) | 1% | 0.18% | 0.72% | 0.47% | vcr_hd |
| vcr_r2_hd3 (project) | 1% | 0.72% | 0.78% | 0.73% | vcr_hd |
| xbuffer_phase_margin | 45 deg | 53.7 deg | 51.9 deg | 58.0 deg | loop |
| follower_phase_margin | 45 deg | 52.8 deg | 49.0 deg | 58.4 deg | loop |
| vcm_phase_margin | 45 deg | 62.8 deg | 67.4 deg | 59.1 deg | loop |
| startup | 50 us | 3.5 us | 2.2 us | 5.0 us | startup |
| startup_low_supply (project) | 50 us, ff_hot at 1.62 V | | | 5.0 us | startup |
| reading_error (project), checks back to back every 3 us, as in the search | -7 to 7 mV, 40 seeds | | -5.25 to +7.0 mV | | window |
| reading_error_corners (project), checks back to back every 3 us, as in the search | -7 to 7 mV | -3.8 mV | -3.2 mV | -5.2 mV | window |

Figures in brackets are printed beside a row that judges typical alone. The calibration searches from code 31 at the VC that the law below threshold gives for 1.5 MHz. It runs all five steps to the lowest code that holds VTHL and lands two codes above it, with DONE after 402.5, 411.5, 414.5 us on codes 19, 15, 23 at tt, ss_cold and ff_hot, and no FAIL. The search record ends 100 us after DONE. VC is then corrected from the sweep with the code held (1.528, 1.510, 1.539 V), and a run that starts one code above with a first step of two gives the calibrated figures at 1.501, 1.501, 1.501 MHz. After calibration HD2 and HD3 are 1.26 and 1.67% at tt; 1.97 and 1.82% at ss_cold; 0.69 and 1.37% at ff_hot. The control is stated as VC - VDD/2 from 0.45 to 0.80 V at every supply and temperature, and the sweep covers it with the code held, in 10 mV steps inside the band. Where the held code stops at an end, the sweep raises the code as the FSM's tracking would (codes 27, 26, 23 at the low end), and where no code holds, as in the lowest 50 mV at ss_cold, the tuning figure is read at the nearest point that oscillates (doc/notes/control-range.md). The start-up time is the longer of two starts at code 31, at the VC for 1.5 MHz from the law below threshold: from enable (0.57, 1.02, 0.73 us) and from the enabled operating point, kicked at Y by the rms noise of OUT from `.noise` (0.57, 0.50, 0.71 mV). The noise figures are estimates from `.noise`.

The threshold bench prints, for each of its 40 seeds at ss_cold, alpha (X driven and Z held through 1 F at 20 kHz), OUT's offset from VCM at rest, the DC loop's trim gate and the start-up threshold at 1.5 MHz. The seeds bench repeats those on the same seeds and adds the detector's reading against the true peak (from two held runs above threshold), the comparator's offsets at VTHL and VTHH (the comparator alone), the amplitude slope, and the model's calibration of the draw. The window bench gives the reading error of the detector and comparator together with OUT's net driven by a sine. The vcr bench measures G(R1) and G(R2) of the drawn core with the amplifier unbiased:

| Figure, 40 seeds at ss_cold | Min | Max | Mean | Sigma | Bench |
|---|---|---|---|---|---|
| alpha | 0.97 | 1.06 | 1.01 | 0.02 | threshold (40 seeds) |
| OUT offset at rest | -15.42 mV | 15.03 mV | 1.69 mV | 7.27 mV | threshold (40 seeds) |
| DC loop trim gate | 0.87 V | 1.17 V | 0.97 V | 0.07 V | threshold (40 seeds) |
| start_code | 5.92 | 13.53 | 9.93 | 1.94 | threshold (40 seeds) |
| reading error, driven OUT, checks every 3 us | -5.25 mV | 7.00 mV | 1.09 mV | 4.62 mV | window (40 seeds) |
| detector error, in the whole circuit | -3.49 mV | 4.64 mV | 0.33 mV | 1.65 mV | seeds (40 seeds) |
| comparator offset at VTHL | -1.75 mV | 1.25 mV | 0.05 mV | 0.69 mV | seeds (40 seeds) |
| comparator offset at VTHH | -1.75 mV | 1.25 mV | -0.10 mV | 0.66 mV | seeds (40 seeds) |
| amplitude slope, mV of OUT per code | 7.64 | 19.55 | 11.38 | 2.34 | seeds (40 seeds) |
| calibrated code, model | 10.00 | 18.00 | 14.22 | 1.88 | seeds (40 seeds) |
| codes above threshold at the landing, model | 2.14 | 5.39 | 4.30 | 0.67 | seeds (40 seeds) |
| calibrated true peak, model | 73.06 mV | 104.56 mV | 90.33 mV | 8.42 mV | seeds (40 seeds) |
| THD at the calibrated peak | 1.64% | 4.40% | 2.29% | 0.57% | seeds (40 seeds) |
| search time to a calibration that holds, model | 0.39 ms | 0.65 ms | 0.43 ms | 0.06 ms | seeds (40 seeds) |
| G(R1)/G(R2) - 1 at VC - VDD/2 = 0.64 V | -1.77% | 1.50% | -0.01% | 0.81% | vcr (40 seeds) |
| G(R1)/G(R2) - 1 at VC - VDD/2 = 0.76 V | -1.03% | 0.82% | 0.00% | 0.44% | vcr (40 seeds) |

The DC loop holds Z, the expander's input, at VCM, so OUT's rest offset is the follower's own (doc/notes/dc-loop-input.md); the reading is referred to OUT's own mean and does not see it. The seeds bench composes the detector's error in the whole circuit with the comparator's offset, and the model calibrates each seed with both. The window bench drives OUT with a sine through 100 Ohm and steps its amplitude past each decision level in one transient, 0.5 mV a step, for VTHL = 57 mV and VTHH = 105 mV at 1.0 and 2.0 MHz, with the deciding sample just before a peak (doc/notes/window-stepped-levels.md). Its error is the decision level of the detector and comparator together. It checks back to back every 3 us, the search's cadence. Tracking checks every 4 us, where the reading at ff_hot is low by more than 7 mV and the row fails (doc/notes/reading-error-tracking-cadence.md, pending reading_error_tracking). When CLEAR falls, VPK ends 4.53, 1.84, 6.69 mV above the true peak at tt, ss_cold and ff_hot, and VCM moves by less than 1 uV. The two blocks draw 32.2 uA at tt from their own supply.

## Model and logic results

The model bench fits the real-number model at each corner to block simulations of the same netlists (extracted core, other blocks as schematics), calibrates it in Icarus with the FSM as built, sweeps the control range with the calibrated code held, and compares its frequency with three whole-circuit transistor runs. It also prints the start-up threshold's rise from 1.5 to 2.2 MHz and the guard that rise asks for. The seeds bench does the same fit for each of the 40 seeds at ss_cold and calibrates each draw on the model. The figures come from the CI run named above. The model rows are figures of the model, fsm_bench runs the FSM's RTL against the model, fsm_reset the RTL alone, and the flow rows time the routed netlist.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| model_linearity | 3% | 0.54% | 0.37% | 0.97% | model |
| model_search_time | 2 ms | 0.402 ms | 0.411 ms | 0.411 ms | model |
| model_agreement | 3% | 0.29% | 0.29% | 0.41% | model |
| model_guard_margin (project) | 0 codes or more | 1 | 1 | 1 | model |
| seeds_calibrated | 1 at each of 40 seeds | | 40 of 40 | | seeds |
| seeds_thd_yield (project) | 0.9 or more | | 0.925 (37 of 40) | | seeds |
| seeds_outside_after_done (project) | 0 us | | 0 to 192 us, 7 seeds outside (missed, pending) | | seeds |
| untrimmed_in_window (reported) | | | 26 of 40 at code 16 | | seeds |
| fsm_bench | 0 failed checks | 0 of 54 | | | fsm |
| fsm_reset | 0 unknown outputs | 0 in 1237 checks of 11 bits | | | reset |
| flow_violations | 0 | 0 | | | flow |
| flow_setup_slow, ss, -40 C, 1.60 V | 0 ns or more | 3.70 ns | | | flow |
| flow_hold_slow | 0 ns or more | 0.28 ns | | | flow |
| flow_setup_fast, ff, -40 C, 1.95 V | 0 ns or more | 8.34 ns | | | flow |
| flow_hold_fast | 0 ns or more | 0.09 ns | | | flow |

The model's start-up thresholds at 1.5 MHz are 15.77, 10.51 and 20.35 codes at tt, ss_cold and ff_hot, and they rise by 0.88, 1.00 and 0.97 code from 1.5 to 2.2 MHz, so each corner asks for a guard of one code against the FSM's two. The model's searches end on codes 20, 15 and 24 with true peaks of 93.7, 94.0 and 98.7 mV, within one code of the transistor searches. The calibrated code still oscillates at 1.0 MHz (82.6, 74.3 and 99.8 mV) and at 2.0 MHz (117.8, 116.9 and 120.5 mV). The fitted lag is 20.7, 10.1 and 23.1 ns plus 0.17, 0.85 and 0.33 ns a code. The agreement runs sit at the VC that the law below threshold gives for 1.25, 1.6 and 1.9 MHz, none of which the fit uses. The transistors' own linearity at tt is 1.60%, against the model's 0.54%.

The FSM bench runs rtl/cal_fsm.sv against the model with the typical parameters of tests/cases/model_base.txt, in the cases normal, start_inside, restore_inside, guard_high, near_threshold (a trial 0.05 code below threshold), slow_decay, no_window, trial_kill, slow_kill, dead, top_code, vc_dip, restart, longest_search (443 us) and, in a second build, one code above the final code with a first step of the guard. The flow takes the FSM through the kit's stock OpenROAD flow on sky130_fd_sc_hd with a 100 ns clock and a 5% derate (`make flow`, doc/notes/flow-hold-uncertainty.md).

The planted faults are:

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/z_copy_gate_on_d1.patch | the Z copy's sink gate on the wrong side of the X buffer mirror, in the schematic and the layout | startup |
| tests/faults/vcr_pfet_half_missing.patch | one pfet half of each VCR left out of the subcircuit and the core's layout, which moves the model's VCR law | vcr_r1_hd2 (3.3, 4.0 and 2.6% against 1%, doc/notes/fault-vcm-divider-tap.md) |
| tests/faults/vcr_finger_crossed.patch | one R2 nfet half's drain wired to Z in the layout | LVS of signoff/core.toml |
| tests/faults/search_stops_at_step_one.patch | the search stops before its last step of one code | fsm_bench |

## Drawn core

layout/osc_core.py draws osc_core (the CFOA with R1 and R2) with klayout.db shapes and wires it by coordinates that it computes. Its device table repeats the sizes of spice/cfoa.spice and spice/vcr.spice, one line a device, so a size change in the netlist is a one-line edit there. Each row holds one kind of device in its own guard ring, and rows stand side by side in tiers, bottom up. Tracks of most nets run over the rows on metal 3, and the channels between tiers carry the rest. Each input pair sits straight above its own nmos row, so the gain node, the mirror node, the gain resistor and the output gates meet in one short stretch of channel, and other tracks keep 4 um clear of those nets. The resistors are poly meanders with a head at each end.

| Tier, bottom up | Rows, left to right |
|---|---|
| 1 | VCR nfets (R1 and R2 halves A B B A, in deep n-well with the p-well at VCM); X stage nmos (X stage and Z copy side by side, cascodes, mirror and the 200 kOhm gain resistor); follower nmos (mirror, gain resistor, output sink) |
| 2 | VCR pfets (A B B A, n-well at VCM); X buffer pair and follower pair (A B B A, n-well at the tail, each above its nmos row) |
| 3 | pmos: bias, X stage and Z copy sources and cascodes, tails, follower source |
| 4 | pmos: expander drive tails, drive pair A B B A, its replica half, mirror, rest source, inverter load |
| 5 | expander nmos: load diode, up and down A B B A among their eight replicas, follower, inverter and bleed |
| 6 | nmos: references, DC loop OTA pair A B B A and its twelve-unit tail, trim and preset, expander mirror sinks |
| 7 | MIMs (the DC loop's integrator and input filter capacitors, the expander's Miller capacitor), and a column of the DC loop pmos row under the expander's resistors and the DC loop's 540 um filter resistor |

Only vss taps the substrate. Every port is labelled on metal 3.

Build the layout and judge it (DRC in KLayout and Magic, LVS, extraction, and the follower loop of the extracted core in benches/core_loop.sp):

```
make layout
signoff run signoff/core.toml
```

`signoff extract signoff/core.toml osc_core` runs the LVS match alone and writes build/extracted/osc_core.spice. `make plot` redraws doc/osc_core_layout.png from the built GDS.

The clean-clone CI run named under Results ended in SIGNOFF PASS for signoff/core.toml. The planted fault tests/faults/vcr_finger_crossed.patch, which wires one R2 nfet half to Z, is caught by LVS. The extraction adds 1814 fF of wiring capacitance to the core (the sum of the capacitors in that CI run's extracted netlist).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_follower_phase_margin | 45 deg | 53.1 deg | 48.9 deg | 59.0 deg |
| osc_core.area_um2 | | 21,869 um2 (132.2 x 165.4 um) | | |

The loop bench holds Y at VCM, so R2 loads W to VCM, and closes the X buffer with C3 at code 31. Devices and rings take 11,785 um2 of the 21,869 um2 box, so 46% of it is empty; the DC loop's input filter took it from 41%, and the channels that carry Z, W and Y across the width beside the quiet nets set most of the rest (pending layout_fill).

![Layout of osc_core](doc/osc_core_layout.png)

## Using cintone

You need the tools of the machine image: ngspice 45 with d_cosim, Icarus Verilog, GNU make, Python 3 with numpy and pytest, KLayout with its Python module, Yosys, OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, the SKY130 kit in $PDK_ROOT, and `signoff`, the project's sign-off command. The project is judged by `signoff run signoff/cintone.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

To see a calibration in seconds, run it on the model from the typical parameters kept in doc/model_params_tt.txt:

```
make model-calib
```

It prints each step of the search (the code and the true OUT peak), the cycle at which DONE rose, and the calibrated code's frequency, amplitude and THD across the band. The same search on transistors, with the extracted core, the FSM in ngspice through d_cosim and the VC correction after it, is `make calib`. It runs for about 15 minutes on one core and prints its figures only at the end.

| Command | What it does | Time |
|---|---|---|
| `make all` | compiles the FSM for d_cosim and draws the core | about 10 s |
| `make test` | unit tests: measurement code, the FSM against a behavioural oscillator, the model against hand-worked figures | about 2 min |
| `make model-calib` | calibration on the model from doc/model_params_tt.txt | about 7 s |
| `make model` | fits the model at tt on transistors and keeps doc/model_params_tt.txt | about 4 min |
| `make calib` | calibration at tt on transistors | about 15 min |
| `make table` | OUT amplitude, THD, HD2, HD3 and frequency against code at three corners into doc/amplitude_table_CORNER.csv | about 15 min on three cores |
| `make flow` | the FSM through the kit's OpenROAD flow, with route and slack figures | about 4 min |
| `make plots` | the datasheet's plots from the last whole `signoff run` (needs matplotlib) | about 10 s |
| `signoff run signoff/core.toml` | DRC, LVS and extraction of the core, and its loop bench | under a minute |
| `signoff run signoff/cintone.toml` | every bench at every corner, the seeds and the planted faults | about 33 minutes on 8 cores (CI, with the faults) |

CI runs `.ci/run`, which builds, runs `make test` and then `signoff run` on every configuration in signoff/.

Some runs are made by hand and never in CI. The crossings of the corner ranges use the configurations in signoff/crossings/ (doc/crossings.md), and a dip of VC to the bottom of the control range and back with the FSM active is a design run of the band bench (doc/vc_dip.md, made on an earlier design with the range's old bottom of 1.15 V). doc/z_path.md describes the Z path, doc/design_review.rst the review findings and what covers each, and doc/notes/ each design failure with its cause and fix.

| Folder | Contents |
|---|---|
| spice/ | one block a file |
| layout/ | the core's layout script and the script of its picture |
| rtl/ | calibration FSM |
| model/ | real-number model of the analog part |
| flow/ | the FSM's OpenROAD flow configuration, constraints and timing script |
| benches/ | testbenches: loop, expander, vcr and core_loop are decks; startup, calib, band, threshold, window and table are scripts that run ngspice; model and seeds fit the model (characterise.py) and run it in Icarus; fsm, reset and flow judge the FSM |
| measure/ | waveform measurements used by the benches |
| scripts/ | the comparator source with the script that writes spice/comp.spice from it, and the datasheet's plot script |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | design review, design notes and generated tables |
