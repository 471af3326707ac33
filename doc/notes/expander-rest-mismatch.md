# Expander rest current swung by its drive tails

Over the 40 mismatch seeds at ss_cold the expander bench gave a rest conductance of 0.50 to 9.75 uS (sigma 2.77 uS) and a conductance at 70 mV of 3.1 to 28.8 uS, against 2.6 and 12.5 uS without mismatch (`signoff sim signoff/cintone.toml expander --corner ss_cold --samples 40`). In the whole circuit the seeds with a weak expander had no amplitude that the expander held: seed 8 grew through the window at code 15, only 2.5 codes above its threshold, to 217 mV, where the X stage's class-A limit held it (threshold bench, first 15 seeds).

The expander devices run in weak inversion with their gates at oa and ob, and the replica that sets their rest current takes its gate from od. Each of the three levels is a 2 uA tail current times a 200 kOhm load, so the tails' mismatch moves oa and ob against od directly. The tails were w = 6, l = 1 pfets, about 8% of current mismatch (sigma), which is about 30 mV at the loads and a factor of two or more in the rest current.

Fix: the three tails are w = 28, l = 4 (112 um2 each, about 1.5% current sigma), at the same 2 uA. Over the same 40 seeds the rest conductance is now 1.74 to 4.40 uS (sigma 0.70 uS) and the conductance at 70 mV 10.3 to 19.7 uS (sigma 2.25 uS); without mismatch it is 3.04, 2.97 and 2.89 uS at rest and 12.5, 14.6 and 8.7 uS at 70 mV at tt, ss_cold and ff_hot. A longer tail at w = 36, l = 6 carried only 1.57 uA at tt and weakened the expander by a third, so w was set for 2 uA at l = 4. A larger mirror in the expander's down path (w = 8, l = 4) did not lower the second harmonic and was not kept. The second harmonic of the expander's current at 70 mV still spreads from 0.6 to 16.6% over the seeds, from the drive pair's own offset, which cannot grow without adding capacitance at Z.
