# Peak detector: reading high at ff_hot after the faster loop

The full-size charge device and the 3 uA second stage that brought VPK to the 2 MHz peak at ss_cold made the detector read high at ff_hot. The window bench gave -6.68 mV at VTHL and 1 MHz there, of which -4.69 mV was the detector and -1.99 mV the comparator alone (`signoff sim signoff/cintone.toml window --corner ff_hot --samples 0 -j 1 --out build/a1c_ff_hot`). The VPK overshoot when CLEAR falls rose from 5.8 to 7.1 mV between the two runs.

A single transient of the ff_hot levels deck at 57 mV and 1 MHz shows two parts. VPK was still bleeding down from the release, at about 1.5 mV/us, and stood 4 mV above the true peak at the deciding sample, 10 us after clear fell. VPK also moved by about 3 mV peak to peak in phase with OUT while the charge device was off. That is OUT coupling through the tail of the first stage and the gate capacitance of the 96 um2 input device on the VPK side. The deciding sample ends 20 ns before a peak, where this ripple is near its top.

With the charge device back at W=1 and the 3 uA tail, the same transient gave 3.1 mV above the peak at ff_hot and 2.6 mV below it at VTHH and 2 MHz at ss_cold. No change has been kept yet. The comparator part at ff_hot is the same at both thresholds, so it is an offset and not a gain error. It was -1.29 mV with the 200 fF couplers and -1.99 mV with 50 fF.
