# cintone

cintone is a self-calibrating linear sine VCO macro for 1.0 to 2.0 MHz on SKY130, the excitation source of a bioimpedance channel in a wearable chip. One class-A current-feedback amplifier (CFOA), three grounded MIM capacitors and two matched voltage-controlled resistors form the oscillator. The resistors set the frequency as a product, f = 1/(2 pi sqrt(R1 R2 C1 C2)), and enter the oscillation condition only as a ratio, so the control voltage tunes the frequency without touching the loop gain. At enable, a successive-approximation FSM trims the X-port capacitor C3 with a 5-bit bank until a peak detector and one latched comparator read the output amplitude inside a window.

This is the first cut: every analog block is transistors on the schematic, the FSM runs in ngspice through d_cosim, and the whole circuit calibrates at typical. Corners are simulated and printed. Mismatch, the drawn core, the real-number model and the FSM's OpenROAD flow are still to come, and signoff/pending lists them.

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
| cfoa | spice/cfoa.spice | PMOS-input X buffer with a class-A X stage, Z current conveyed through a soft tanh limiter, class-A follower |
| osc_core | spice/osc_core.spice | the CFOA with R1 and R2, the block to be drawn |
| osc_caps | spice/osc_caps.spice | C1 and C2, 5.06 pF each |
| c3bank | spice/c3bank.spice | 11.55 pF fixed plus 5 bits of 0.15 pF units with bottom-plate switches |
| vcm | spice/vcm.spice | 0.48 VDD from a poly divider, buffered to about 120 Ohm at 2 MHz |
| bias | spice/bias.spice | four 10 uA copies of IBIAS, all off with EN low |
| peakdet | spice/peakdet.spice | precision peak detector with bleed, cleared to VCM while the FSM waits for start-up |
| comp | spice/comp.spice | switched-capacitor threshold subtraction and a StrongARM latch |
| cintone | spice/cintone.spice | analog top level |
| cal_fsm | rtl/cal_fsm.sv | calibration search and tracking |

The Z current differs from the plan: a quarter copy of the X stage current is sensed by a strong-inversion PMOS diode and drives a PMOS pair near weak inversion, which conveys the whole Z current. Its tanh compresses the conveyed current softly, so the amplitude rises smoothly with code instead of being set by slewing. The design review records the cases behind this choice.

## Ports

| Port | Direction | Value |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VC, VCB | in | control voltage and VDD - VC; the band lies between about 1.45 and 1.6 V at typical |
| IBIAS | in | 10 uA into the pin |
| VTHL, VTHH | in | 70 mV and 100 mV above VSS |
| EN | in | enable, and reset of the FSM while low |
| CLK | in | 1 MHz, to the FSM |
| CODE[4:0], SEL, SAMPLE, LATCH, CLEAR | FSM to analog | C3 code, threshold select, comparator phases, detector clear |
| CMP | analog to FSM | comparator decision, 1 = above the selected threshold |
| OUT | out | sine around VCM, loaded by 10 pF and 100 kOhm to VSS |
| DONE, FAIL | out | calibration status |

## Results

Figures are from the schematic (transistors with junction areas and estimated wire loads). Each names the run that made it. Rows not met, and parts not built, are listed in signoff/pending with their reasons.

RESULTS_TABLE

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
| rtl/ | calibration FSM |
| benches/ | testbenches: startup and loop are decks; calib and threshold are scripts that run ngspice |
| measure/ | waveform measurements used by the benches |
| scripts/ | the amplitude table generator |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | design review, design notes and generated tables |
