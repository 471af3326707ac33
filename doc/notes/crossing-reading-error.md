# Reading path: detector error at fast and hot

The window bench misses the reading error row at both fast crossings. The decision level lies 8.55 mV below VTHL at 1.0 MHz at ff_hot at 1.62 V, and 8.32 mV below at ff_hot_rc_high, against 7.85 mV at ff_hot and 3.63 mV at tt (window bench, doc/crossings.md). The path therefore reads the amplitude high, and more so at low supply and with high resistors.

To split the error, the levels deck of each window run was copied and the detector replaced by two ideal sources, the mean at VCM + 5 mV (the bench's OUT offset) and VPK at the mean plus the bisected amplitude. A 10 um pfet_01v8_lvt diode loads the detector's bias output in its place. The comparator, its phases and the bisection are unchanged. The copies were run directly with ngspice.

| Corner | Threshold | Whole path | Comparator alone | Detector, by difference |
|---|---|---|---|---|
| tt | VTHL 57 mV | -3.63 mV | -2.23 mV | -1.40 mV |
| tt | VTHH 90 mV | -2.93 mV | -2.93 mV | 0.00 mV |
| ff_hot | VTHL 57 mV | -7.85 mV | -2.46 mV | -5.39 mV |
| ff_hot | VTHH 90 mV | -6.91 mV | -2.23 mV | -4.68 mV |
| ff_hot at 1.62 V | VTHL 57 mV | -8.55 mV | -2.93 mV | -5.62 mV |
| ff_hot at 1.62 V | VTHH 90 mV | -7.15 mV | -2.93 mV | -4.22 mV |

All figures are at 1.0 MHz, where the error is largest. The comparator's error stays between -2.2 and -2.9 mV at every corner. The part that grows at fast and hot is the detector's, which holds VPK about 4 to 5 mV further above the true peak than at tt by the time of the deciding sample. The release run shows less of it, since VPK ends 1.7 to 2.0 mV above a 120 mV peak at 1.5 MHz when CLEAR falls at the fast cases, against 0.28 mV at tt.

This was not fixed here. The earlier attempts to reduce the detector's error slowed its attack (see the note "Peak detector: large loads made the loop too slow"), so the next step is to record VPK minus the mean against time over the checks at ff_hot, at 57 mV and 1.0 MHz, and find where the excess appears.
