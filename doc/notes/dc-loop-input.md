# Second harmonic from the DC loop's input

## Symptom
With the balanced resistors in place, a calibration at ss_cold (`signoff sim signoff/cintone.toml calib --corner ss_cold`, extracted core, the search of that time) still read 3.59% THD with 2.78% HD2, no better than before. A held run at code 20 (VC = 1.511 V, a scratch command bench that kicked the whole circuit and saved the DC loop's trim gate, not kept in the project) showed HD2 rising from 1.84% at 30 us to 2.79% at 250 us, while the trim gate moved by 28 mV and OUT's mean settled 3.5 mV below VCM.

## Cause
The DC loop's OTA took OUT straight on its gate. Its tail runs at tens of nA, so the pair's common source cannot follow a 1.5 MHz sine of 75 mV and rides on its peaks, and the loop settles where the rectified currents balance, a few mV off. The expander compares Z with VCM through devices in weak inversion, so a few mV of Z against VCM unbalances its two halves. In the held runs on the schematic OUT's HD2 moved by about 0.3% per mV of offset (an ideal source in series with the OTA's VCM input, -2 to +4 mV, at tt and ff_hot).

With ideal resistors in place of the VCRs the same held run gave 0.26% HD2 at ss_cold, so the remaining second harmonic at ss_cold comes from the resistors: R2 has both ends moving in quadrature, which the single-ended resistor bench does not see, and at ss_cold OUT's HD2 falls from 2.47 to 0.29% as the pfet/nfet W/L goes from 5.0 to 7.2. At tt and ff_hot it barely moves with that ratio.

## Fix
The OTA now takes Z, the expander's own input, through a filter of about 500 kOhm and 2 pF (a pole near 150 kHz, 5 degrees at the loop's 15 kHz crossover). Held runs at code 20 (ss_cold), 23 (tt) and 27 (ff_hot) on the extracted core then give:

| Input of the DC loop | HD2 ss_cold | HD2 tt | HD2 ff_hot |
|---|---|---|---|
| OUT, no filter | 2.95% | | |
| OUT, filter | 1.71% | 1.50% (schematic) | 2.03% (schematic) |
| Z, filter | 1.42% | 0.91% | 1.09% |

OUT's mean now carries the follower's own offset (a few mV), which the reading path does not see because it is referred to OUT's own mean. The pfet/nfet ratio stays at 5.8, where each resistor's own rows hold at every corner; a ratio near 6.5 would take another 0.3 to 0.7% off OUT's HD2 at ss_cold and miss the resistor row at tt and ff_hot.
