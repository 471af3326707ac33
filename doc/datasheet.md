# cintone datasheet

cintone is a self-calibrating sine VCO for 1.0 to 2.0 MHz on SKY130, built as the excitation source of a bioimpedance channel. A single class-A current-feedback amplifier (CFOA) with three grounded MIM capacitors and two matched voltage-controlled resistors (VCRs) forms the oscillator. The frequency is

f = 1 / (2 pi sqrt(R1 R2 C1 C2)),

and the resistors enter the oscillation condition only as the ratio R2/R1, so the control voltage tunes the frequency without moving the loop gain. At enable, a calibration FSM trims the capacitor C3 at the CFOA's X port with a 5-bit bank until a peak detector and a latched comparator read the output amplitude inside a window. After calibration the FSM keeps tracking, so a code that dies or grows out of the window is corrected.

![Frequency against VC](datasheet_frequency.png)

Frequency against VC - VDD/2 with the calibrated code held, at the three corners: the calibration bench's sweep on the extracted core (points, with the code raised as tracking would where the held code stops at an end of the range) and the model bench's sweep on the model (dashed), both from the CI run named under Specification. The shaded band is 1.0 to 2.0 MHz.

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
| FAIL | out | no live code reads inside the window, or the oscillator did not start. FAIL also rises with DONE when the guarded code reads above VTHH, and then clears once a reading falls inside the window as tracking steps the code down, so FAIL at DONE alone does not reject the part |

Inside the macro, the FSM drives CODE[4:0], SEL, SAMPLE, LATCH and CLEAR to the analog blocks and reads CMP back from the comparator.

## Operating conditions

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | 0 C | high |
| ff_hot | fast | 1.98 V | 70 C | low |

Every figure below is judged at these three corners unless the row names one. Mismatch is judged with 40 fixed seeds at ss_cold. The crossings of the ranges (ff at 70 C and 1.62 V, and the passives moved against the transistors) were run once outside CI on the short benches and are recorded in doc/crossings.md. The calibration bench was run once at the four supply and temperature crossings, on commit 9eb468a with the extracted core. Two rows fail there and are listed as unmet in signoff/pending: settling at ss, 70 C and 1.62 V (108 us against 100 us) and THD at ff, 0 C and 1.98 V (3.29% against 3%). At ss, 70 C and 1.62 V the frequency also reached only 1.93 MHz at VC - VDD/2 = 0.78 V, then the end of the range, and that crossing was not run again to 0.80 V. The reading error at ff, 70 C and 1.62 V last read -7.85 mV against 7 mV, on commit c0a48e1 with the window bench's earlier bisection (schematic), and has not been run since.

## Using the macro

Hold EN low while VDD, IBIAS and VC settle, then raise it. The oscillator starts at code 31, the highest-gain end of the bank, and the FSM runs a successive-approximation search with VC held at the value for 1.5 MHz. Each trial code settles for 60 us, and a trial that holds its reading at or above VTHL becomes the best code. After the last step of one code, the FSM adds a guard of two codes to the best, waits 30 us, and raises DONE, with FAIL as well if the guarded code reads above VTHH. The guard keeps the code oscillating up to the top of the band, where the start-up threshold has risen by about one code. On the transistors the search takes 0.40 to 0.42 ms at the three corners.

After DONE the FSM keeps checking the amplitude and steps the code up on a reading below VTHL, or down after four readings in a row above VTHH. FAIL also rises with DONE when the oscillator has not reached VTHL within about 240 us of enable (40 us of start-up and 200 us of checks). In tracking it rises when the amplitude stays above VTHH and the code below is known to be dead, and it clears once a reading falls back inside the window. Drop EN to restart the calibration.

Tune VC only after DONE. State VC relative to VDD/2: the resistors' conductance follows VC - VDD/2, so the band stays in the same place in that variable when VDD moves. The range 0.45 to 0.80 V holds 1.0 to 2.0 MHz at every supply and temperature. Below about 0.5 MHz no code holds an oscillation, so at a slow, cold part the lowest 50 mV of the range give no output.

OUT's mean carries the follower's own offset, up to about 15 mV at a mismatch seed, because the DC loop holds Z rather than OUT at VCM. The amplitude reading is referred to OUT's own mean and does not see it.

## Specification

The Source column says whether a figure comes from the real-number model, the schematic of the analog blocks, or the extracted layout of the core (osc_core: the CFOA with R1 and R2) with the other blocks as schematics. Every figure comes from the clean-clone `.ci/run` of commit 758d3f8 (`signoff run signoff/cintone.toml` and `signoff run signoff/core.toml`), which ended in SIGNOFF OPEN with seeds_outside_after_done alone missed (listed in signoff/pending), and SIGNOFF PASS for the core. Rows marked stretch gate nothing.

| Parameter | Condition | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| Frequency at VC - VDD/2 = 0.45 V | calibrated code, raised as tracking would where it stops | 1.0 MHz at most | 0.33 MHz | 0.25 MHz | 0.87 MHz | extracted core |
| Frequency at VC - VDD/2 = 0.80 V | as above | 2.0 MHz at least | 2.53 MHz | 2.16 MHz | 2.80 MHz | extracted core |
| Linearity, error from the best-fit line | 1.0 to 2.0 MHz, after calibration | 3% | 1.60% | (1.09%) | (1.53%) | extracted core |
| Linearity | 1.0 to 2.0 MHz, after calibration | 3% | 0.54% | 0.37% | 0.97% | model |
| Linearity, stretch | | 1% | 1.60% | | | extracted core |
| THD at 1.5 MHz | after calibration | 3% | 2.10% | 2.68% | 1.54% | extracted core |
| HD2, HD3 at 1.5 MHz | after calibration | | 1.26 and 1.67% at tt; 1.97 and 1.82% at ss_cold; 0.69 and 1.37% at ff_hot | extracted core |
| THD, stretch | | 1% | 2.10% | | | extracted core |
| Peak amplitude at OUT | full search from enable | 50 to 120 mV | 84.6 mV | 93.6 mV | 87.8 mV | extracted core |
| Peak amplitude at OUT | 100 us after enable, FSM started one code above its final code | 50 to 120 mV | 70.5 mV | 77.1 mV | 70.3 mV | extracted core |
| Settling into 50 to 120 mV | FSM started one code above its final code | 100 us | 35.9 us | 46.8 us | 16.4 us | extracted core |
| Search time | from enable | 2000 us | 402.5 us | | | extracted core |
| Search time | from enable to a calibration that holds | 2 ms | 0.402 ms | 0.411 ms | 0.411 ms | model |
| Guard against the threshold's rise from 1.5 to 2.2 MHz | FSM guard less the codes asked for | 0 or more | 1 | 1 | 1 | model |
| Peak amplitude at 1.0 MHz | calibrated at 1.5 MHz, FSM tracking | 50 to 120 mV | 65.2 mV | 66.7 mV | 66.1 mV | extracted core |
| Peak amplitude at 2.0 MHz | calibrated at 1.5 MHz, FSM tracking | 50 to 120 mV | 90.5 mV | 102.2 mV | 80.9 mV | extracted core |
| Start-up threshold code | 40 seeds at ss_cold | 2 to 29 | | 5.92 to 13.53 | | extracted core |
| Seeds calibrated into the window | 40 seeds at ss_cold | every seed | | 40 of 40 | | model fed by the extracted core |
| Seeds at 3% THD or less | 40 seeds at ss_cold | 0.9 | | 37 of 40 | | model fed by the extracted core |
| Time outside 50 to 120 mV after DONE | 40 seeds at ss_cold | 0 us | | 0 to 192 us, 7 seeds outside (missed) | | model fed by the extracted core |
| Untrimmed seeds in the window, code 16 | 40 seeds at ss_cold | reported | | 26 of 40 | | model fed by the extracted core |
| Model frequency against transistors | three VCs a corner | 3% | 0.29% | 0.29% | 0.41% | model and extracted core |
| Supply current | after calibration, into VDD; the 10 uA into IBIAS is not included | 280 uA | 265.5 uA | (252.5 uA) | (276.1 uA) | extracted core |
| Start-up from rest, code 31 | longer of the start from enable and a kick from rest | 50 us | 3.5 us | 2.2 us | 5.0 us | extracted core |
| Start-up from rest, code 31 | ff_hot at 1.62 V | 50 us | | | 5.0 us | extracted core |
| X buffer phase margin | code 31 | 45 deg | 53.7 deg | 51.9 deg | 58.0 deg | extracted core |
| Follower phase margin | 10 pF and 100 kOhm load | 45 deg | 52.8 deg | 49.0 deg | 58.4 deg | extracted core |
| VCM buffer phase margin | | 45 deg | 62.8 deg | 67.4 deg | 59.1 deg | schematic |
| Reading error, detector and comparator | OUT driven, VTHL and VTHH at 1.0 and 2.0 MHz, checks back to back every 3 us, as in the search | -7 to 7 mV | -3.8 mV | -3.2 mV | -5.2 mV | schematic |
| Reading error | as above, 40 seeds at ss_cold | -7 to 7 mV | | -5.25 to +7.0 mV | | schematic |
| G(R1)/G(R2) sigma | 40 seeds at ss_cold, VC - VDD/2 = 0.64 and 0.76 V | 1.5% | | 0.82%, 0.44% | | extracted core |
| Each resistor's own HD2 and HD3 | R1 and R2 alone, 75 mV at 100 kHz, 47.7 uS | 1% | HD2 0.18%, HD3 0.72% | HD2 0.72%, HD3 0.78% | HD2 0.47%, HD3 0.73% | extracted core |
| DC loop trim gate from the nearer rail | 40 seeds at ss_cold | 0.15 V | | 0.45 to 0.75 V | | extracted core |
| Core area | bounding box of osc_core | reported | 21,869 um2 (132.2 x 165.4 um) | | | layout |
| FSM bench | failed checks | 0 | 0 of 54 | | | model |
| FSM reset test | unknown output bits | 0 | 0 in 1237 checks | | | RTL |
| FSM flow, sky130_fd_sc_hd | route violations; setup and hold slack, 5% derate | 0; 0 ns or more | 0; setup 3.70 and 8.34 ns, hold 0.28 and 0.093 ns at the slow and fast views | | | routed netlist |

The tt column's linearity and search time rows on the extracted core judge typical alone, and the figures in brackets beside them are reported. The supply current is judged at tt alone. The bench feeds IBIAS from a source to ground, so a reference drawn from the same supply adds its own 10 uA, and the row was not judged that way. The reading error rows check back to back every 3 us at one threshold, which is the search's cadence. In tracking, and at the VTHH judgement after the guard, the FSM changes SEL before each check and spends a setup clock on it, so a check comes every 4 us. At that cadence the reading at ff_hot is low by more than 7 mV, so the row fails there (signoff/pending, and the note "Reading path: the tracking cadence reads low at ff_hot"). No bench of the project reads at that cadence yet. Over the 40 seeds at ss_cold, the THD at each draw's calibrated amplitude ranges from 1.64 to 4.40%, above 3% for 3 of 40 seeds (seeds bench, read from each draw's two transistor amplitude runs). Seven seeds land above 120 mV for a while after DONE on the model and are stepped down by tracking (signoff/pending).

## Plots

![OUT amplitude and THD against code](datasheet_amplitude.png)

OUT peak amplitude about its mean and THD against the C3 code, with VC held for 1.5 MHz, on the extracted core (`make table` on the code of commit 758d3f8, doc/amplitude_table_CORNER.csv). The shaded band is the reading window.

![OUT spectrum after calibration](datasheet_spectrum.png)

The spectrum of OUT at tt after calibration, from the last 40 us of the calibration bench's settle run on the extracted core in the CI run, Hann window.

![Calibration trace](datasheet_trace.png)

The calibration search at tt on the extracted core in the CI run: OUT peak in 2 us bins and the C3 code against time from enable.

![Layout of osc_core](osc_core_layout.png)

The drawn core, 132.2 x 165.4 um (21,869 um2).

`make plots` redraws the first four plots from the last whole `signoff run` (scripts/datasheet_plots.py, which needs matplotlib), and `make plot` redraws the layout picture.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient run. The only noise figures are estimates from `.noise` on the enabled operating point at code 31 and the VC for 1.5 MHz: 0.57, 0.50 and 0.71 mV rms at OUT at tt, ss_cold and ff_hot (start-up bench, CI run above). It sets the kick of the start-up bench's run from rest and the model's starting amplitude. No phase noise figure is given.

## Model

model/cintone_model.sv is a real-number SystemVerilog model of the analog part, which runs in Icarus with the FSM of rtl/cal_fsm.sv. Its parameters are taken, at each corner, from block simulations that the model bench runs on the same netlists as the other benches (benches/characterise.py):

| Part | Law | Taken from |
|---|---|---|
| frequency | w0 = sqrt(G1 G2 / (C1 C2)), w^2 = w0^2 / (1 + 2 tau w0), tau = T0 + K code | VCR conductances against VC, C1 and C2, lag fitted to kicked runs below threshold |
| pull | f = f_lin + (onset + per_code d) A / A_ss, with d the codes above threshold | two held codes at 1.5 MHz and one at each band end |
| envelope | dA/dt = growth (d - c(A)) A, with c(A) the excess that the settled law needs to hold A, on both sides of threshold | kicked runs at two codes either side of threshold |
| settled amplitude | the lower of two lines in d, through zero at threshold and through both held codes | two held codes at 1.5 MHz, scaled at the band ends |
| detector and comparator | decision level = true peak + detector error + comparator offset, and the detector's droop | held runs, a droop run and the comparator's own stepped levels |

`make model` fits the model at tt on transistors (about 4 minutes) and keeps its parameters in doc/model_params_tt.txt. `make model-calib` then calibrates on the model from that file in about 7 seconds and prints the search, the calibrated code and amplitude, and the frequency against VC.

