# Control voltage above its range

With the code held at its calibrated value, the core oscillates up to VC = 1.60 V at every corner (2.87 MHz at tt, 2.97 MHz at ss_cold and 2.81 MHz at ff_hot) and stops a little above. At ff_hot a second mode appears from VC = 1.825 V up to VDD: 1.33 MHz at about 190 mV, far outside the amplitude window and below the frequency at VC = 1.4 V. The calibration bench's sweep at ff_hot showed it (`signoff sim signoff/cintone.toml calib --corner ff_hot`, code 23).

Its cause has not been traced yet. The first place to look is the resistors with VCB = VDD - VC below about 0.2 V, where the pfet halves are driven hardest and the two resistors may stop tracking.

Fix so far: the control input's range is 1.15 to 1.60 V, which holds 1.0 to 2.0 MHz at every corner with margin, and the calibration sweep covers that range only. The mode above the range stays in the pending list until the core is made to stop cleanly there.
