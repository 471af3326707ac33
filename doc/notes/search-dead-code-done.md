# Search ends on a dead code

In the VC dip run at tt (`CINTONE_BAND_DIP=1 signoff sim signoff/cintone.toml band --corner tt --out build/dip_tt`), DONE rose at 116.5 us on code 15, which did not oscillate at that VC. The first trial replaced code 31 by code 15 at 51.5 us, and OUT fell from 173 mV to below 3 mV within 8 us. The detector's reading bled down from 215 mV at about 2 mV/us, so it stayed above VTHL (57 mV) through every VTHL check of T_SETTLE and lay between 85 and 90 mV, just under VTHH (90 mV), when the trial was judged. Tracking then stepped the code up to 19 over the next 220 us, where OUT settled at 58.5 mV.

The normal band bench at ff_hot (`signoff sim signoff/cintone.toml band --corner ff_hot --out build/band_ff_hot`) failed the same way, worse. Code 15 was again tried at 51.5 us and OUT stopped within 8 us, but the reading was still about 140 mV when the trial was judged, above VTHH, so code 15 became the best code. Every lower trial then fell below VTHL at once, and the search ended at 302.5 us with DONE and FAIL on the dead code 15. Tracking stepped up once every 63 us, the oscillation came back at code 21 after VC had moved toward 1.0 MHz, and FAIL cleared at 939.5 us on code 25. The bench's 1.5 MHz point read 0.0 mV with FAIL.

The cause is the detector's settling after a large fall of the amplitude, the same blind T_SETTLE that finding F9 of the design review ("Review of the first cut") describes for the release of CLEAR. A trial that kills the oscillation from a high amplitude reads inside the window, or above it, for tens of microseconds after OUT has stopped.

No fix has been made yet. The detector fix of F9 covers the release of CLEAR only. The FSM could also pulse CLEAR at the start of every trial, so that VPK acquires the new amplitude instead of bleeding from the old one, or confirm a trial inside the window with further VTHL checks before DONE, at the cost of a longer search. Either must be run at all three corners with the transistors before it lands.
