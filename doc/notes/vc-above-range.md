# Control voltage outside its range

## Above 1.8 V at ff_hot
With the code held at its calibrated value, the first Z-path core oscillated up to VC = 1.60 V at every corner (2.87 MHz at tt, 2.97 MHz at ss_cold and 2.81 MHz at ff_hot) and stopped a little above. At ff_hot a second mode appeared from VC = 1.825 V up to VDD: 1.33 MHz at about 190 mV, far outside the amplitude window and below the frequency at VC = 1.4 V. The calibration bench's sweep at ff_hot showed it (`signoff sim signoff/cintone.toml calib --corner ff_hot`, code 23).

Its cause has not been traced. The first place to look is the resistors with VCB = VDD - VC below about 0.2 V, where the pfet halves are driven hardest and the two resistors may stop tracking.

Fix then: the control input's range was 1.15 to 1.60 V, and the calibration sweep covered that range only.

## The held code's own range
The sweep's tune figures were the frequencies at the lowest and highest VC that oscillated, so they did not show that the ends of the stated range were dead. With the stiffer expander and the pfet halves at W = 17 (doc/notes/expander-large-state.md, doc/notes/vcr-second-harmonic.md) each VC now gives more conductance, and the calibration runs (`signoff sim signoff/cintone.toml calib --corner CORNER --samples 0 -j 1`, extracted core, one run per corner) show, with the code trimmed at 1.5 MHz:

| Corner | code | lowest VC that oscillates | f there | highest VC that oscillates | f there |
|---|---|---|---|---|---|
| tt | 19 | 1.35 V | 0.63 MHz | 1.55 V | 2.57 MHz |
| ss_cold | 19 | 1.30 V | 0.43 MHz | 1.60 V | 3.14 MHz |
| ff_hot | 23 | 1.30 V | 0.45 MHz | 1.50 V | 2.13 MHz |

Below the lowest point and above the highest the held code is below the threshold there, because the threshold rises away from 1.5 MHz (start_code_1mhz and start_code_2mhz of the threshold bench), and the oscillation dies; the FSM's tracking would step the code up in use.

Fix: the control range is 1.35 to 1.50 V, where the held code oscillates at every corner and which holds 1.0 to 2.0 MHz with margin (0.63 to 0.80 MHz at 1.35 V, 2.12 to 2.31 MHz at 1.50 V in the runs above). The calibration bench sweeps that range only, and prints f_low_mhz and f_high_mhz at its two ends, or no figure, plainly, when an end does not oscillate. The mode above 1.8 V at ff_hot is outside the range and was not looked at again.
