# cintone

cintone is a self-calibrating linear sine VCO macro for 1.0 to 2.0 MHz on SKY130, the excitation source of a bioimpedance channel in a wearable chip. One class-A current-feedback amplifier (CFOA), three grounded MIM capacitors and two matched voltage-controlled resistors form the oscillator. The resistors set the frequency as a product, f = 1/(2 pi sqrt(R1 R2 C1 C2)), and enter the oscillation condition only as a ratio, so the control voltage tunes the frequency without touching the loop gain. At enable, a successive-approximation FSM trims the X-port capacitor C3 with a 5-bit bank until a peak detector and one latched comparator read the output amplitude inside a window.

The oscillator core (the CFOA with R1 and R2) is drawn, and every top-level bench simulates its extracted netlist. The other analog blocks are transistors on the schematic, and the FSM runs in ngspice through d_cosim. The real-number model, the FSM bench around it and the FSM's OpenROAD flow are still to come, and signoff/pending lists them with every figure not yet met.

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
   |          |        X current --> limiter pair --> Z  |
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
| vcm | spice/vcm.spice | 0.48 VDD from a poly divider, buffered to about 120 Ohm at 2 MHz |
| bias | spice/bias.spice | four 10 uA copies of IBIAS, all off with EN low |
| peakdet | spice/peakdet.spice | precision peak detector with bleed, and the mean of OUT through a two-pole filter; VPK is cleared to that mean while the FSM waits for start-up |
| comp | spice/comp.spice | switched-capacitor threshold subtraction against the mean of OUT and a StrongARM latch |
| cintone | spice/cintone.spice | analog top level |
| cal_fsm | rtl/cal_fsm.sv | calibration search and tracking |

The Z current is a cascoded copy of the X stage current at a ratio of 1, so the X-to-Z gain (alpha) is a ratio of matched devices. A symmetric expander at Z absorbs the excess gain and sets the amplitude, and a slow loop holds the mean of OUT at VCM. doc/z_path.md describes both.

## Ports

| Port | Direction | Value |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VC, VCB | in | control voltage, 1.15 to 1.60 V, and VDD - VC; 1.0 to 2.0 MHz lies between about 1.39 and 1.51 V |
| IBIAS | in | 10 uA into the pin |
| VTHL, VTHH | in | 57 mV and 90 mV above VSS |
| EN | in | enable, and reset of the FSM while low |
| CLK | in | 1 MHz, to the FSM |
| CODE[4:0], SEL, SAMPLE, LATCH, CLEAR | FSM to analog | C3 code, threshold select, comparator phases, detector clear |
| CMP | analog to FSM | comparator decision, 1 = above the selected threshold |
| OUT | out | sine around VCM, loaded by 10 pF and 100 kOhm to VSS |
| DONE, FAIL | out | calibration status |

## Results

Figures are from the schematic (transistors with junction areas and estimated wire loads). Each names the run that made it. Rows not met, and parts not built, are listed in signoff/pending with their reasons.

Runs: `signoff sim signoff/cintone.toml BENCH` at tt, ss_cold and ff_hot on the schematic, threshold with the 40 mismatch seeds of the row (`--samples 40`), and `make table`. `.ci/run` on a clean clone of commit 7ce8753, with an empty HOME, repeated the same benches with the same figures and ended in SIGNOFF OPEN after 20 min 54 s.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| search_typical | 2000 us | 114.5 us | | | calib |
| search_amplitude | 50 to 120 mV | 75.8 mV | 77.5 mV | 92.7 mV | calib |
| settle_amplitude | 50 to 120 mV | 79.5 mV | 79.2 mV | 91.3 mV | calib |
| settle_time | 100 us | 50.3 us | 1.6 us | 42.1 us | calib |
| thd | 3% | 1.26% | 1.95% | 3.28% (missed) | calib |
| thd_stretch | 1% (stretch) | 1.26% | | | calib |
| tune_low | 1.0 MHz | 0.17 MHz | 0.25 MHz | 0.31 MHz | calib |
| tune_high | 2.0 MHz | 2.90 MHz | 2.13 MHz | 3.45 MHz | calib |
| linearity | 3% | 1.77% | (1.30%) | (3.63%) | calib |
| linearity_stretch | 1% (stretch) | 1.77% | | | calib |
| supply_current | 280 uA | 222.5 uA | | | calib |
| band_amplitude_low (project) | 50 to 120 mV | 92.3 mV | 52.4 mV | 101.1 mV | band |
| band_amplitude_high (project) | 50 to 120 mV | 65.3 mV | 54.1 mV | 80.7 mV | band |
| threshold_range | codes 2 to 29 | | 36 of 40 seeds 7.9 to 23.7; 4 outside, down to -10.7 and up to 50.1 (missed) | | threshold |
| xbuffer_phase_margin | 45 deg | 62.6 deg | 61.1 deg | 65.6 deg | loop |
| follower_phase_margin | 45 deg | 52.5 deg | 49.3 deg | 57.8 deg | loop |
| vcm_phase_margin | 45 deg | 63.0 deg | 66.2 deg | 60.8 deg | loop |
| startup | 50 us | 0.64 us | 0.45 us | 0.86 us | startup |
| reading_error (project) | -7 to 7 mV, 40 seeds | | -9.96 to 8.32 mV, 4 outside (missed) | | window |
| reading_error_corners (project) | -7 to 7 mV | -3.63 mV | -2.93 mV | -7.38 mV (missed) | window |

The detector and comparator now read the peak of OUT above its own mean, so the offset of OUT from VCM leaves the reading. The calib, band and threshold figures above were made before that change and were not rerun with it. The window bench drives OUT with a sine 5 mV above VCM through 100 Ohm and bisects the amplitude at which CMP flips, for VTHL = 57 mV and VTHH = 80 mV at 1.0 and 2.0 MHz, with the deciding sample placed just before a peak, where the droop is largest. Over the 40 seeds at ss_cold the reading error has a mean of -2.1 mV and a sigma of 4.4 mV (`signoff sim signoff/cintone.toml window --corner ss_cold --samples 40`). When CLEAR falls, VPK ends 0.28, -1.05 and 2.04 mV from the true peak at tt, ss_cold and ff_hot (-4.4 to 2.0 mV over the seeds), and VCM moves by less than 1 uV. The two blocks draw 29.0 uA at tt from their own supply (window.read_current_ua).

The calibrated codes are 15, 23 and 11 at tt, ss_cold and ff_hot, with VC at 1.519, 1.514 and 1.510 V for 1.50, 1.50 and 1.52 MHz. The detector and comparator read the amplitude 2.1, 0.4 and 15.5 mV low, mostly from the offset of OUT from VCM (-2.7, 0.4 and -17.2 mV). At typical the amplitude table gives codes 14 to 19 inside the 65 to 90 mV window. The total lag of the CFOA loops is 13.8 ns at tt, and at ss_cold the start-up threshold moves by 0.8 to 3.7 codes between 1.0 and 2.0 MHz for 35 of the 40 seeds (median 1.8). tune_low and tune_high are the frequencies at the lowest and highest VC of the sweep (1.15 V to VDD in 25 mV steps, code held) at which the oscillation is sustained; above 2.9 MHz at tt the trimmed code no longer oscillates. The model, seeds, FSM bench and flow rows have no bench yet and stand in signoff/pending.

## Drawn core

layout/osc_core.py draws osc_core (the CFOA with R1 and R2) with klayout.db shapes and wires it by coordinates that it computes. Its device table repeats the sizes of spice/cfoa.spice and spice/vcr.spice, one line a device, so a size change in the netlist is a one-line edit there. Each row holds one kind of device in its own guard ring. Sources face the channel below a row, and drains and gates face the channel above, except in the two mirrored rows. A metal 2 stub drops from every strap to a metal 3 track of its net, and a net that reaches more than one channel gets a metal 4 spine. The resistors are poly meanders with a head at each end.

| Row, bottom up | Contents |
|---|---|
| VCR nfets | R1 and R2 halves A B B A, in deep n-well with the p-well at VCM |
| VCR pfets | R1 and R2 halves A B B A, n-well at VCM |
| resistors | expander source and load resistors |
| follower nmos | mirror, output sink and the 120 kOhm gain resistor |
| follower pair | A B B A, n-well at the tail, mirrored |
| X buffer pair | A B B A, n-well at the tail |
| X stage nmos | mirror, X stage and Z copy side by side, cascodes, references, the 250 kOhm gain resistor, mirrored |
| DC loop nmos | OTA pair A B B A, the six-unit tail on one diffusion, the expander mirror sinks and Z cascode |
| expander nmos | load diode, up and down A B B A with four of their eight replicas on each side, follower, inverter and bleed of the common source |
| pmos | tails, X stage and Z copy sources and cascodes side by side, bias |
| pmos | expander drive tails (w = 28, l = 4), drive pair A B B A, its replica half, the three-unit rest source on one diffusion, inverter load, DC loop |
| MIM | the DC loop's integrator capacitor and the expander's Miller capacitor |

Only vss taps the substrate. Every port is labelled on metal 3.

Build the layout and judge it (DRC in KLayout and Magic, LVS, extraction, and the follower loop of the extracted core in benches/core_loop.sp):

```
make layout
signoff run signoff/core.toml
```

`signoff extract signoff/core.toml osc_core` runs the LVS match alone and writes build/extracted/osc_core.spice. `make plot` redraws doc/osc_core_layout.png from the built GDS.

The last run (`signoff run signoff/core.toml -j 1`) ended in SIGNOFF PASS after 11 s. The planted fault tests/faults/vcr_finger_crossed.patch, which wires one R2 nfet half to Z, is caught by LVS.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_follower_phase_margin | 45 deg | 51.9 deg | 48.5 deg | 57.3 deg |
| osc_core.area_um2 | | 36,935 um2 (135 x 274 um) | | |

The loop bench holds Y at VCM, so R2 loads W to VCM, closes the X buffer with C3 at code 31, and keeps HOLD low. On the schematic the same bench gives 56.0, 52.2 and 61.7 degrees at tt, ss_cold and ff_hot.

## Using cintone

You need the tools of the machine image: ngspice 45 with d_cosim, Icarus Verilog, GNU make, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. The project is judged by `signoff run signoff/cintone.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Run a calibration at typical on transistors, which prints its figures:

```
make calib
```

Run the tests (the measurement code and the FSM against a behavioural oscillator in Icarus):

```
make test
```

`make table` records OUT amplitude, THD and frequency against code at typical into doc/amplitude_table_tt.csv. CI runs `.ci/run`, which builds, runs `make test` and then `signoff run` on every configuration in signoff/.

| Folder | Contents |
|---|---|
| spice/ | one block a file |
| layout/ | the core's layout script and the script of its picture |
| rtl/ | calibration FSM |
| benches/ | testbenches: startup and loop are decks; calib and threshold are scripts that run ngspice |
| measure/ | waveform measurements used by the benches |
| scripts/ | the amplitude table generator, and the comparator source with the script that writes spice/comp.spice from it |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | design review, design notes and generated tables |
