# CFOA limiter: compression cancelled by the X stage

The first limiter was a weak-inversion nmos pair driven from the gate of the X stage (g) against a replica of its DC level. The X stage runs in moderate inversion, so the voltage on g is close to the logarithm of the X current. A tanh pair after a logarithm gives an almost linear copy (the two cancel as in a translinear cell), and the residue was expansive on one side. In the oscillator the amplitude jumped from nothing to 250 to 430 mV one MIM width step above threshold, with 8 to 20% THD from clipping of the class-A X stage.

The fix senses the X current with a quarter copy into a strong-inversion pmos diode (about 9 kOhm of sense gain, linear in the current) and lets a pmos pair near weak inversion convey the whole Z current. Its tanh now compresses the copy by about 7% at 8 uA of X current, and the amplitude grows smoothly with code: 36, 67, 85, 97 and 107 mV at typical for C3 steps of 0.42 pF above threshold, with THD between 0.4 and 2.5%.

Two smaller faults were met on the way. The idle side of the pair sat at vdd while the working side sat on the Z cascode, and drain-induced barrier lowering split a balanced pair 2.2 uA against 3.0 uA. A linear Z copy at half the density of the X stage cascode expanded by 8% over 10 uA, which nearly cancelled the compression. Both were fixed by matching drain voltages, and the linear copy was then removed.
