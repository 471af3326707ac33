# Search ends on a dead code

In the VC dip run at tt (`CINTONE_BAND_DIP=1 signoff sim signoff/cintone.toml band --corner tt --out build/dip_tt`), DONE rose at 116.5 us on code 15, which did not oscillate at that VC. The first trial replaced code 31 by code 15 at 51.5 us, and OUT fell from 173 mV to below 3 mV within 8 us. The detector's reading bled down from 215 mV at about 2 mV/us, so it stayed above VTHL (57 mV) through every VTHL check of T_SETTLE and lay between 85 and 90 mV, just under VTHH (90 mV), when the trial was judged. Tracking then stepped the code up to 19 over the next 220 us, where OUT settled at 58.5 mV.

The normal band bench at ff_hot (`signoff sim signoff/cintone.toml band --corner ff_hot --out build/band_ff_hot`) failed the same way, worse. Code 15 was again tried at 51.5 us and OUT stopped within 8 us, but the reading was still about 140 mV when the trial was judged, above VTHH, so code 15 became the best code. Every lower trial then fell below VTHL at once, and the search ended at 302.5 us with DONE and FAIL on the dead code 15. Tracking stepped up once every 63 us, the oscillation came back at code 21 after VC had moved toward 1.0 MHz, and FAIL cleared at 939.5 us on code 25. The bench's 1.5 MHz point read 0.0 mV with FAIL.

The cause is the detector's settling after a large fall of the amplitude, the same blind T_SETTLE that finding F9 of the design review ("Review of the first cut") describes for the release of CLEAR. A trial that kills the oscillation from a high amplitude reads inside the window, or above it, for tens of microseconds after OUT has stopped.

Fix: the FSM holds CLEAR high for the first 15 us of every search trial and of every tracking step down, so VPK acquires the new code's amplitude instead of bleeding from the old one. Low readings count only from 35 us into the trial, because the clear shares the hold capacitor's charge with the mean node, which then takes about 20 us to settle. The comparator keeps sampling through the clear and the quiet time, and only its result is ignored: a version that paused it left charge on its sampling capacitors, and the first sample after the pause read a dead code at 158 mV. After a failed trial or an undone step down the FSM waits for the restored code to read again before it goes on. The FSM bench case trial_kill (408 mV at code 31, threshold 20.3) fails on the earlier FSM and passes on this one.

With it the calibration searches end on live codes 19, 17 and 23 at tt, ss_cold and ff_hot, DONE at 249.5, 315.5 and 186.5 us (`signoff sim signoff/cintone.toml calib --corner CORNER`).

Still open: a code just above VTHL can read low at its first counted check while the mean node settles, and a later revision of the FSM, not yet run on transistors at every corner, waits after a failed trial for a reading above VTHL rather than VTHH, because the start-up clear can leave a first reading far above the true amplitude.
