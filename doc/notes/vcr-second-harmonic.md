# VCR second harmonic from unequal K

The complementary VCR cancels its square term only when the nfet and pfet have equal K. With the larger devices (L of 4 to 4.8 um) the first cut's width ratio of 4.3 left 2.5% second harmonic in the current of one VCR at 80 mV and VC = 1.52 V (a VCR driven by a sine against VCM in a scratch deck at tt, not kept in the project). The ratio that nulls it moves with VC: about 6.3 at 1.5 V, 5.4 at 1.58 V and 4.8 at 1.66 V, because near the low end of the band both devices are close to threshold.

Fix, in part: the pfet halves are 9.5/4 against nfet halves of 2/4.8, a ratio of 5.7 that nulls the term near VC = 1.55 V. At the VC of 1.5 MHz (about 1.48 V at tt) about 1.5% remains, and OUT still carries 2.4 to 3.8% HD2 in the window at tt and ss_cold, which keeps the thd row open.
