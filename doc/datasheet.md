# cintone datasheet

cintone is a self-calibrating sine VCO for 1.0 to 2.0 MHz on SKY130, built as the excitation source of a bioimpedance channel. A single class-A current-feedback amplifier (CFOA) with three grounded MIM capacitors and two matched voltage-controlled resistors (VCRs) forms the oscillator. The frequency is

f = 1 / (2 pi sqrt(R1 R2 C1 C2)),

and the resistors enter the oscillation condition only as the ratio R2/R1, so the control voltage tunes the frequency without moving the loop gain. At enable, a calibration FSM trims the capacitor C3 at the CFOA's X port with a 5-bit bank until a peak detector and a latched comparator read the output amplitude inside a window. After calibration the FSM keeps tracking, so a code that dies or grows out of the window is corrected.

![Frequency against VC](datasheet_frequency.png)

Frequency against VC with the calibrated code held, at the three corners: the calibration bench's sweep on the extracted core (points) and the model bench's sweep on the model (dashed), both from the CI run named under Specification. The shaded band is 1.0 to 2.0 MHz.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VC | in | control voltage, VDD/2 + 0.45 V to VDD/2 + 0.80 V |
| VCB | in | VDD - VC |
| IBIAS | in | 10 uA into the pin |
| VTHL, VTHH | in | window thresholds, 57 mV and 105 mV above VSS |
| EN | in | enable; low holds the FSM in reset and the analog blocks off |
| CLK | in | 1 MHz FSM clock |
| OUT | out | sine around VCM (half of VDD), for a load of 10 pF in parallel with 100 kOhm |
| DONE | out | calibration done |
| FAIL | out | no live code reads inside the window, or the oscillator did not start |

Inside the macro, the FSM drives CODE[4:0], SEL, SAMPLE, LATCH and CLEAR to the analog blocks and reads CMP back from the comparator.

## Operating conditions

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | 0 C | high |
| ff_hot | fast | 1.98 V | 70 C | low |

Every figure below is judged at these three corners unless the row names one. Mismatch is judged with 40 fixed seeds at ss_cold. The crossings of the ranges (ff at 70 C and 1.62 V, and the passives moved against the transistors) were run once outside CI on the short benches and are recorded in doc/crossings.md.

## Using the macro

Hold EN low while VDD, IBIAS and VC settle, then raise it. The oscillator starts at code 31, the highest-gain end of the bank, and the FSM runs a successive-approximation search with VC held at the value for 1.5 MHz. Each trial code settles for 60 us, and a trial that holds its reading at or above VTHL becomes the best code. After the last step of one code, the FSM adds a guard of two codes to the best, waits 30 us, and raises DONE, with FAIL as well if the guarded code reads above VTHH. The guard keeps the code oscillating up to the top of the band, where the start-up threshold has risen by about one code. On the transistors the search takes 0.40 to 0.42 ms at the three corners.

After DONE the FSM keeps checking the amplitude and steps the code up on a reading below VTHL, or down after four readings in a row above VTHH. FAIL also rises with DONE when the oscillator has not reached VTHL within about 240 us of enable (40 us of start-up and 200 us of checks). In tracking it rises when the amplitude stays above VTHH and the code below is known to be dead, and it clears once a reading falls back inside the window. Drop EN to restart the calibration.

Tune VC only after DONE. State VC relative to VDD/2: the resistors' conductance follows VC - VDD/2, so the band stays in the same place in that variable when VDD moves. The range 0.45 to 0.80 V holds 1.0 to 2.0 MHz at every supply and temperature. Below about 0.5 MHz no code holds an oscillation, so at a slow, cold part the lowest 50 mV of the range give no output.

OUT's mean carries the follower's own offset, up to about 15 mV at a mismatch seed, because the DC loop holds Z rather than OUT at VCM. The amplitude reading is referred to OUT's own mean and does not see it.

## Specification

The Source column says whether a figure comes from the real-number model, the schematic of the analog blocks, or the extracted layout of the core (osc_core: the CFOA with R1 and R2) with the other blocks as schematics. Every figure comes from the clean-clone `.ci/run` of commit 72ebf50 (`signoff run signoff/cintone.toml` and `signoff run signoff/core.toml`), which ended in SIGNOFF OPEN with thd alone missed, and SIGNOFF PASS for the core. Rows marked stretch gate nothing.

| Parameter | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| Frequency at VC = 1.35 V | calibrated code held | 1.0 MHz at most | 0.63 MHz | 0.78 MHz | 0.80 MHz | extracted core |
| Frequency at VC = 1.50 V | calibrated code held | 2.0 MHz at least | 2.12 MHz | 2.31 MHz | 2.13 MHz | extracted core |
| Linearity, error from the best-fit line | 1.0 to 2.0 MHz, after calibration | 3% | 0.29% | 0.69% (reported) | 0.58% (reported) | extracted core |
| Linearity | 1.0 to 2.0 MHz, after calibration | 3% | 0.91% | 1.90% | 0.62% | model |
| Linearity, stretch | | 1% | 0.29% | | | extracted core |
| THD at 1.5 MHz | after calibration | 3% | 1.52% | 3.60% (missed) | 2.70% | extracted core |
| HD2, HD3 at 1.5 MHz | after calibration | | 0.25%, 1.49% | 2.81%, 2.25% | 2.25%, 1.48% | extracted core |
| THD, stretch | | 1% | 1.52% (missed) | | | extracted core |
| Peak amplitude at OUT | full search from enable | 50 to 120 mV | 62.0 mV | 82.1 mV | 71.6 mV | extracted core |
| Peak amplitude at OUT | 100 us after enable, FSM started one code above its final code | 50 to 120 mV | 58.6 mV | 77.0 mV | 68.2 mV | extracted core |
| Settling into 50 to 120 mV | FSM started one code above its final code | 100 us | 29.4 us | 3.3 us | 2.9 us | extracted core |
| Search time | from enable | 2000 us | 249.5 us | | | extracted core |
| Search time | from enable to a calibration that holds | 2 ms | 0.249 ms | 0.249 ms | 0.183 ms | model |
| Peak amplitude at 1.0 MHz | calibrated at 1.5 MHz, FSM tracking | 50 to 120 mV | 60.1 mV | 58.7 mV | 67.8 mV | extracted core |
| Peak amplitude at 2.0 MHz | calibrated at 1.5 MHz, FSM tracking | 50 to 120 mV | 65.7 mV | 79.2 mV | 65.5 mV | extracted core |
| Start-up threshold code | 40 seeds at ss_cold | 2 to 29 | | 10.07 to 16.21 | | extracted core |
| Seeds calibrated into the window | 40 seeds at ss_cold | every seed | | 40 of 40 | | model fed by the extracted core |
| Untrimmed seeds in the window, code 16 | 40 seeds at ss_cold | reported | | 19 of 40 | | model fed by the extracted core |
| Model frequency against transistors | three VCs a corner | 3% | 0.90% | 1.94% | 1.22% | model and extracted core |
| Supply current | after calibration | 280 uA | 273.7 uA | 260.2 uA (reported) | 286.5 uA (reported) | extracted core |
| Start-up from rest, code 31 | longer of the start from enable and a kick from rest | 50 us | 2.91 us | 2.29 us | 4.26 us | extracted core |
| Start-up from rest, code 31 | ff_hot at 1.62 V | 50 us | | | 4.91 us | extracted core |
| X buffer phase margin | code 31 | 45 deg | 50.8 deg | 48.7 deg | 55.2 deg | extracted core |
| Follower phase margin | 10 pF and 100 kOhm load | 45 deg | 52.1 deg | 48.9 deg | 57.2 deg | extracted core |
| VCM buffer phase margin | | 45 deg | 61.9 deg | 65.7 deg | 58.7 deg | schematic |
| Reading error, detector and comparator | OUT driven, VTHL and VTHH at 1.0 and 2.0 MHz | -7 to 7 mV | -1.29 mV | -2.70 mV | -5.74 mV | schematic |
| Reading error | as above, 40 seeds at ss_cold | -7 to 7 mV | | -6.68 to 4.81 mV | | schematic |
| G(R1)/G(R2) sigma | 40 seeds at ss_cold, VC = 1.40 and 1.52 V | 1.5% | | 0.84%, 0.39% | | extracted core |
| Core area | bounding box of osc_core | reported | 44,323 um2 (159.2 x 278.4 um) | | | layout |
| FSM bench | failed checks | 0 | 0 of 36 | | | model |
| FSM reset test | unknown output bits | 0 | 0 in 937 checks | | | RTL |
| FSM flow, sky130_fd_sc_hd | route violations; setup and hold slack, 5% derate | 0; 0 ns or more | 0; setup 4.59 and 8.43 ns, hold 0.32 and 0.097 ns at the slow and fast views | | | routed netlist |

The tt column's linearity and search time rows on the extracted core judge typical alone, and the figures in the other columns beside them are reported. The supply current is judged at tt alone. At ss_cold THD misses its limit. The second harmonic comes from the square term of the VCRs, whose null moves with the corner, and three attempts to move it are recorded in the design notes. Over the 40 seeds at ss_cold, the THD at each draw's calibrated amplitude ranges from 1.70 to 6.47%, above 3% for 21 seeds (seeds bench, read from each draw's two transistor amplitude runs).

## Plots

![OUT amplitude and THD against code](datasheet_amplitude.png)

OUT peak amplitude about its mean and THD against the C3 code, with VC held for 1.5 MHz, on the extracted core (`make table` on commit 2135c2a, doc/amplitude_table_CORNER.csv; the circuit and the layout are unchanged since then). The shaded band is the reading window.

![OUT spectrum after calibration](datasheet_spectrum.png)

The spectrum of OUT at tt after calibration, from the last 40 us of the calibration bench's settle run on the extracted core in the CI run, Hann window.

![Calibration trace](datasheet_trace.png)

The calibration search at tt on the extracted core in the CI run: OUT peak in 2 us bins and the C3 code against time from enable.

![Layout of osc_core](osc_core_layout.png)

The drawn core, 159.2 x 278.4 um (44,323 um2).

`make plots` redraws the first four plots from the last whole `signoff run` (scripts/datasheet_plots.py, which needs matplotlib), and `make plot` redraws the layout picture.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient run. The only noise figures are estimates from `.noise` on the enabled operating point at code 31 and the VC for 1.5 MHz: 0.58, 0.51 and 0.71 mV rms at OUT at tt, ss_cold and ff_hot (start-up bench). The model bench's own `.noise` run at code 8 gives 0.73, 0.85 and 0.69 mV rms. It sets the kick of the start-up bench's run from rest and the model's starting amplitude. No phase noise figure is given.

## Model

model/cintone_model.sv is a real-number SystemVerilog model of the analog part, which runs in Icarus with the FSM of rtl/cal_fsm.sv. Its parameters are taken, at each corner, from block simulations that the model bench runs on the same netlists as the other benches (benches/characterise.py):

| Part | Law | Taken from |
|---|---|---|
| frequency | w0 = sqrt(G1 G2 / (C1 C2)), w^2 = w0^2 / (1 + 2 tau w0), tau = T0 + K code | VCR conductances against VC, C1 and C2, lag fitted to kicked runs below threshold |
| pull | f = f_lin + (onset + per_code d) A / A_ss, with d the codes above threshold | two held codes at 1.5 MHz and one at each band end |
| envelope | dA/dt = growth d A, compressing logistically to A_ss | kicked runs at two codes either side of threshold |
| settled amplitude | the lower of two lines in d, through zero at threshold and through both held codes | two held codes at 1.5 MHz, scaled at the band ends |
| detector and comparator | decision level = true peak + detector error + comparator offset, bleed 2 mV/us | held runs, a bleed run and the comparator's own bisection |

`make model` fits the model at tt on transistors (about 4 minutes) and keeps its parameters in doc/model_params_tt.txt. `make model-calib` then calibrates on the model from that file in about 7 seconds and prints the search, the calibrated code and amplitude, and the frequency against VC.
