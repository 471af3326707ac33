# Window bench: levels read on a stepped amplitude

The window bench reads each decision level of the detector and comparator from one transient in which the amplitude of the sine on OUT rises in steps past the level. OUT is driven about VCM plus 5 mV through 100 Ohm into 10 pF || 100 kOhm, the comparator phases run back to back as the FSM drives them (SAMPLE, GAP and LATCH, 1 us each), and every sample ends 20 ns before a peak of OUT. The amplitude moves at the zero crossing after each sample, so at 1 MHz the detector sees two peaks of the new amplitude before the next sample ends. The ngspice control section stops the transient there, reads the last latched decision and sets the next amplitude with `alter`, so every move lags the decisions by one check.

The level is the middle of the highest amplitude read low and the lowest read high, and the bench fails unless those two are one step apart. The step is 0.5 mV, so a level is known to within a 0.5 mV bracket (plus or minus 0.25 mV). The bisection that the bench replaced ended on a bracket of 0.23 mV.

| Setting | Value |
|---|---|
| Step | 0.5 mV, one check (3 us) each |
| Sine while clear falls | 10 mV, raised to the first start after two checks |
| Checks after clear before the first level | 10 |
| Start of the first level | 6 mV under its threshold |
| Start of each later level | 1 mV under the error of the level before |
| Start of the comparator alone | 2.5 mV under its threshold |
| Coarse step down, below a start | 1.5 mV a check |
| Order, 1 MHz run | VTHL, VTHH, comparator alone at VTHL |
| Order, 2 MHz run | VTHL, VTHH, comparator alone at VTHH |

Both frequencies run in one ngspice process, so all six levels of a seed share one mismatch draw. The errors of one draw mostly rise from VTHL to VTHH and from 1 to 2 MHz, and in the runs below no level fell more than 0.25 mV under the one before, which is why each level starts 1 mV under the error of the one before. The comparator alone comes last in each run because the switch from VPK to a held level moves charge from the comparator's sampling capacitors into the hold capacitor, which then takes tens of microseconds to droop back.

A level that is still under its start when the first check reads high is passed on the way down in coarse steps. It is then read on the way up from a coarse step under the first low, which gives VPK time to droop below the amplitude, and only that last rise counts. A record with no flip within 15 mV of the threshold, or with a low above a high, fails the run.

## Direction of the steps

A step up settles within one check, because the detector charges its hold capacitor at the next peak. In a scratch run of the bench's circuit at ss_cold (not kept in the project) with VTHL at 1 MHz and the amplitude raised by 0.5 mV a check, VPK minus the mean node settled 3.20 mV above the amplitude, and one check after each step it was within 0.15 mV of that. CMP flipped between 53.5 and 54.0 mV.

A step down does not settle within one check. VPK falls only as fast as the hold capacitor droops, which in the same run was 0.16 mV/us with the comparator sampling (the amplitude fell 0.5 mV a check and VPK 0.48 mV, without recharging at any peak). With one check a step down, VPK minus the mean node stood 3.6 to 3.8 mV above the amplitude and CMP flipped between 53.0 and 53.5 mV, one step low. With three checks a step down it flipped between 53.5 and 54.0 mV, as on the way up. The bench therefore reads every level on the way up, as the FSM does after each clear.

## Start of a run

The levels drift for tens of microseconds after clear falls. At tt, with 55 mV at 1 MHz held through clear, the mean node stood 1.9, 0.9, 0.6 and 0.27 mV above its final level 10, 19, 25 and 37 us after the fall, and VPK had settled after 4 us (note "Peak detector: the mean node settles for 50 us after clear"). At ff_hot VPK rises 7 mV above the peak when clear falls. In a scratch run at tt with clear released on a 5 mV sine and the amplitude raised to 52.5 mV 18 us later, the mean node was within 0.1 mV of its final level from the first check at the full amplitude, where after a release at 55 mV it still stood 0.9 mV high. At ff_hot the same run left VPK minus the mean node falling by 0.8 mV over the 40 us after the step. The bench releases clear on a 10 mV sine and reads nothing for 30 us. In the 2 MHz run at ff_hot the first two checks, 30 us after clear, read high at 52.0 and 52.5 mV, and the level then read on the last rise was 52.5 to 53.0 mV.

## Against the bisection

The bisection bench cleared the detector at the full amplitude at the start of every run and decided on the fourth check after clear fell, 10 us after it, so it read the levels while the mean node and VPK were still moving. The stepped bench reads the levels after the start has settled, as the comparator sees them while the FSM tracks. At tt its levels are 1.5 to 2.5 mV lower. The comparator alone moved as well. At ff_hot it read -0.75 mV at VTHL on a staircase, against -1.76 mV from the first check after clear in the bisection.

Errors in mV, bisection then stepped, on the schematics (`signoff sim signoff/cintone.toml window --corner tt,ss_cold,ff_hot --samples 0 -j 1` and `signoff sim signoff/cintone.toml window --corner ss_cold --samples 5 -j 1`, each with its own `--out` folder):

| Run | VTHL 1 MHz | VTHL 2 MHz | VTHH 1 MHz | VTHH 2 MHz | Comparator VTHL | Comparator VTHH | reading_error_mv |
|---|---|---|---|---|---|---|---|
| tt | -1.29, -3.25 | -1.05, -2.75 | -1.05, -3.50 | +0.82, -1.00 | -0.35, -0.75 | -0.12, -0.25 | -1.29, -3.50 |
| ss_cold | -2.70, -2.75 | +0.59, -0.25 | -1.52, -2.00 | +2.46, +2.00 | -0.12, -0.25 | -0.35, -0.25 | -2.70, -2.75 |
| ff_hot | -5.51, -4.75 | -5.74, -4.25 | -4.34, -4.00 | -3.87, -3.50 | -1.76, -0.75 | -1.99, -2.25 | -5.74, -4.75 |
| ss_cold seed 1 | -2.46, -3.25 | +0.59, -0.75 | -1.29, -3.00 | +2.70, +1.50 | -0.82, -0.75 | -0.82, -1.25 | +2.70, -3.25 |
| ss_cold seed 2 | -1.29, -1.25 | +1.76, +1.75 | -0.35, -0.50 | +3.63, +3.50 | -0.12, -0.25 | -0.35, -0.25 | +3.63, +3.50 |
| ss_cold seed 3 | -2.70, -2.25 | +0.12, +0.25 | -1.99, -1.50 | +1.99, +2.50 | -0.82, -1.25 | -1.05, -1.25 | -2.70, +2.50 |
| ss_cold seed 4 | -4.10, -4.75 | -1.76, -1.75 | -3.16, -4.00 | +0.12, +0.00 | -0.35, -0.25 | -0.82, -0.75 | -4.10, -4.75 |
| ss_cold seed 5 | -3.63, -3.25 | -0.59, -0.75 | -2.46, -2.50 | +1.29, +1.50 | -1.29, -1.25 | -1.52, -1.25 | -3.63, -3.25 |

On the seeds at ss_cold the two benches agree within 0.5 mV on most levels and within 1.75 mV on all. Earlier versions of the stepped bench, which released clear at the full amplitude or read fewer checks after it, moved single levels by 0.5 to 1 mV at tt and ff_hot, which is the size of the drift described above. The release figures (overshoot_mv, vcm_kick_mv and read_current_ua) come from the same release run as before and did not change. The CPU time of each bench is in the note "CI time above 30 minutes".
