# VCR second harmonic from unequal K

## First finding
The complementary VCR cancels its square term only when the nfet and pfet have equal K. With the larger devices (L of 4 to 4.8 um) the first cut's width ratio of 4.3 left 2.5% second harmonic in the current of one VCR at 80 mV and VC = 1.52 V (a VCR driven by a sine against VCM in a scratch deck at tt, not kept in the project). The ratio that nulls it moves with VC: about 6.3 at 1.5 V, 5.4 at 1.58 V and 4.8 at 1.66 V, because near the low end of the band both devices are close to threshold.

Fix, in part, then: the pfet halves became 9.5/4 against nfet halves of 2/4.8, a ratio of 5.7 that nulls the term near VC = 1.55 V, and later 14/4 (8.4 times). At 8.4 the calibrated THD was 1.99% at tt but 4.23% at ss_cold (extracted core, clean-clone CI of 361a56b), with the second harmonic the larger part.

## The null moves with the corner
A scratch command bench (not kept in the project) ran the whole circuit on schematics, with the stiffer expander of doc/notes/expander-large-state.md, at the VC that the law estimate gives for 1.5 MHz, and held codes 14 to 24 for 80 us each. HD2 of OUT near 80 mV:

| pfet half W (ratio) | ss_cold | tt | ff_hot |
|---|---|---|---|
| 14 (8.4) | 3.43% at 81 mV | 1.28% at 67 mV | 1.42% at 82 mV |
| 18 (10.8) | 2.04% at 81 mV | 1.30% at 76 mV | 2.88% at 76 mV |
| 22 (13.2) | 0.86% at 80 mV | 1.95% at 62 mV | 4.00% at 70 mV |

HD3 is 1.7 to 2.1% near 80 mV in every column, from the expander. So ss_cold wants a ratio of 13 or more and ff_hot 8.4 or less; no single ratio holds THD under 3% at both ends with OUT near 90 mV, where the search lands with VTHH at 90 mV.

## Change made
The pfet halves are 17/4 (ratio 10.2), between the two ends, and VTHH is 85 mV in place of 90 mV, so the landing amplitude falls by about 5 mV. The window is then 28 mV wide, 3.2 codes at the steepest slope seen (8.7 mV per code at ff_hot). Whether this meets the thd row at every corner is judged by the calibration bench; the result is in the pending list and the design review. A ratio that tracks the corner, or a VCR whose gates follow the mean of its two ends, is the route if it does not.
