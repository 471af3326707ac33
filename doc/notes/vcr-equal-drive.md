# VCR sizing at equal gate drive

## Symptom
With VCM at 0.48 VDD each resistor alone made 2.19, 2.36 and 4.74% HD2 and 1.64, 1.54 and 1.55% HD3 at tt, ss_cold and ff_hot (75 mV peak at 100 kHz, at 47.7 uS), and the calibrated THD missed 3% at ss_cold.

## Cause
The nfet's gate drive is VC - VCM and the pfet's is VC + VCM - VDD, so at 0.48 VDD the pfet had about 70 mV less and ran near threshold. Its W/L of 10.2 times the nfet's nulled the second harmonic at one corner only.

## Change made
VCM is half of VDD (a 12 over 12 divider of the same unit). The nfet halves are 1.7/5.7 and the pfet halves 10.8/6.25, the same gate areas as before at a W/L 1.4 times lower, with the pfet W/L 5.8 times the nfet's. The ratio that nulls each resistor's own HD2 moves from about 6.4 at ss_cold through 5.5 at tt to 5.3 at ff_hot, so 5.8 sits between the ends. A lower W/L lowers both harmonics but raises VC. At 1.4 times VC for 78 uS (2.2 MHz with the MIM high) is 1.567 V at ss_cold, 53 mV under VDD. At 1.5 times it is 1.595 V, too close.

The scratch sweep that chose the sizes (one schematic resistor alone, areas kept, W/L divided by s) is not kept in the project. At s = 1.4:

| pfet/nfet W/L | HD2 tt / ss_cold / ff_hot | HD3 tt / ss_cold / ff_hot |
|---|---|---|
| 5.0 | -0.58 / -1.40 / -0.25% | 0.65 / 0.68 / 0.67% |
| 5.5 | -0.09 / -0.86 / +0.28% | 0.70 / 0.75 / 0.71% |
| 5.8 | +0.35 / -0.55 / +0.60% | 0.73 / 0.78 / 0.74% |
| 6.5 | +1.10 / +0.19 / +1.33% | 0.79 / 0.87 / 0.80% |

## Figures on the extracted core
Each is one `signoff sim` run with `--samples 0 -j 1` (vcr at ss_cold with `--samples 40`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vcr_hd.r1_hd2_pct | 0.17% | 0.72% | 0.47% |
| vcr_hd.r1_hd3_pct | 0.72% | 0.78% | 0.73% |
| vcr_hd.r2_hd2_pct | 0.16% | 0.73% | 0.47% |
| vcr_hd.r2_hd3_pct | 0.72% | 0.78% | 0.73% |
| VC - VDD/2 for 47.7 uS | 0.609 V | 0.673 V | 0.537 V |
| VC for 78 uS | 1.601 V | 1.567 V | 1.634 V |
| vcr.ratio_high_pct, sigma over 40 seeds at 0.76 V | | 0.42% | |
| vcr.ratio_low_pct, sigma over 40 seeds at 0.45 V | | 2.37% (missed) | |
| vcr.ratio_low_pct, sigma over 40 seeds at 0.64 V | | 0.96% | |
| loop.xbuffer_pm_deg | 47.7 | 45.8 | 52.0 |
| loop.follower_pm_deg | 50.2 | 47.3 | 55.2 |
| loop.vcm_pm_deg | 63.1 | 67.2 | 60.0 |

## Matching points
The matching bench first took its points at VC - VDD/2 = 0.45 and 0.76 V, the ends of the band over all three corners (1.0 MHz at ff_hot with the MIM low needs about 0.46 V, and 2.2 MHz at ss_cold with the MIM high 0.757 V). Its rows hold mismatch at ss_cold alone, where 0.45 V gives only 2.8 uS, in weak inversion, so vcr_ratio_low missed with a sigma of 2.37%. The points are now 0.64 and 0.76 V, the ends of the band at ss_cold, where the sigma over 40 seeds is 0.96% and 0.53% (`signoff sim signoff/cintone.toml vcr --corner ss_cold --samples 40`).

## Still open
The X buffer's margin at ss_cold is 45.8 degrees, 2.9 degrees below the previous layout. Rows placed side by side moved the follower's margin as well: with its nmos row beside its input pair the extracted core_loop margin fell to 44 degrees at ss_cold, so the follower's nmos row is kept one tier below the pair.

The core is now drawn in tiers of rows placed side by side, 116.5 by 223.3 um (26011 um2) in place of 159 by 278 um. Its devices and rings (each row's outer ring box, and the MIM plates with their tabs) take 9404 um2, so 63.8% of the box is still empty against the third aimed at. The metal 3 channels between tiers take about 100 um of the height, and a denser core needs tracks over the rows or rows two devices high.
