# VCM buffer: latch at enable at 1.62 V, fast and hot

At enable the X stage charges C3 from near VSS, and the Z copy repeats that current into Z, where R1 carries it into VCM. The buffer could sink only 17 uA, less than the 20 uA class-A Z source, so the enable transient dragged VCM up with Z. At ff, 70 C and 1.62 V, VCM reached 1.18 V within 0.2 us of enable. Y followed through R2 and left the input range of the X stage's PMOS pair, so the tail rose to VDD and both input devices cut off. g fell to 0.35 V, too low for the X and Z sinks to balance their sources. This state holds itself. X sat at VDD, OUT at 1.56 V and VCM at 1.38 V to the end of the 60 us record, and the start-up bench printed the record length (58 us). At the locked corners the core started, but slowly, in 11.7 us at tt, 12.2 us at ss_cold and 3.1 us at ff_hot. With the sink below it starts in 0.62, 0.48 and 0.72 us.

The cause was confirmed on copies of the failing deck, run directly in ngspice:

| Change at ff, 70 C, 1.62 V | Result |
|---|---|
| none, VC at 1.35, 1.42 or 1.5 V | latched, so the start-up bench's VC does not matter |
| VCM held by an ideal source | oscillates |
| sink W = 33 um (1.5 times) | recovers, with VCM dipping to 0.25 V at 1 us after enable |
| sink W = 44 um (2 times) | recovers cleanly |
| sink W = 66 um (3 times) | recovers cleanly |

The sink (xsink in vcm_amp) is now W = 44 um, about 34 uA at tt, so that it takes the whole Z source current. The shunt device carries the difference, which lowers the buffer's output impedance at 2 MHz from 124 to 84 Ohm at tt. The crossing is kept as the row startup_low_supply (ff_hot at 1.62 V) in the top configuration.

The fix has three side effects. The supply current rises by 14.4 uA at tt (240.8 to 255.2 uA in the start-up deck at code 31, averaged from 40 to 60 us), which leaves 25 uA to the 280 uA limit in that deck. The calibration bench, which holds the supply current row, was not rerun. The reading error moves by -0.70 mV at ss_cold, -0.47 mV at ff_hot and not at all at tt (window bench, whose bisection steps are 0.23 mV). The VCM loop's phase margin rises by 1.5 to 2.3 degrees.
