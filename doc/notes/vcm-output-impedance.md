# VCM buffer: output impedance at 1 to 2 MHz

The R1 current of the oscillator (7.5 uA peak at 2 MHz into a 16 kOhm load) flows into VCM, so the buffer must stay under 300 Ohm up to 2 MHz with a 1 pF load and little current. A class-A two-stage amplifier cannot do this within the budget, because its output admittance is about gm times the loop gain, and the loop gain must cross over below the output pole.

The buffer is therefore a follower with a shunt device in a local loop, inside a slower outer loop for DC accuracy. Three things made the first versions miss the target:

- A follower with L=0.5 had only 150 kOhm at its drain, which capped the local loop gain at 16 and left 400 Ohm.
- A shunt current near the 7.5 uA peak made the shunt device nearly cut off each cycle, so VCM carried more second harmonic than fundamental. Keep its quiescent current at about 13 uA.
- A large Miller capacitor (0.3 to 0.5 pF) across the shunt device slowed the local loop and cost phase margin in the outer loop. One 0.1 pF unit with an 8 kOhm zero resistor is enough.

With the outer loop crossing near 6 MHz, the output impedance at 2 MHz is 125 Ohm at tt and ss_cold and 206 Ohm at ff_hot.
