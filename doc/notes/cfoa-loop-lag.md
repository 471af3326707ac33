# CFOA loop lag

The first cut put a 60 kOhm resistor across the mirror load of each input pair and expected a first-stage gain of gm R. With the mirror the gain is gm R / 2, and the 5 uA pairs ran in moderate inversion, so the X buffer crossed over at 3.7 MHz and the follower at 7.3 MHz. Their lags added up to about 65 ns and pulled the frequency at VC = 1.5 V down to 0.9 to 1.3 MHz, depending on C3.

The pairs now run at 10 uA a side with W = 40 um and L = 1 um, the X buffer has 250 kOhm and the follower 120 kOhm. The loop bench gives 15 MHz and 44 MHz of crossover with 63 and 53 degrees of phase margin at typical, and a lag of 9.8 plus 3.9 ns at 1.5 MHz with code 31. That is still above the 10 ns that the plan budgets. A wider X stage raised the crossover to 26 MHz but brought 3.7% second harmonic into OUT, so it was not kept.
