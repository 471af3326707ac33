# Search ends on a dead code at tt

In the VC dip run at tt (`CINTONE_BAND_DIP=1 signoff sim signoff/cintone.toml band --corner tt --out build/dip_tt`), DONE rose at 116.5 us on code 15, which did not oscillate at that VC. The first trial replaced code 31 by code 15 at 51.5 us, and OUT fell from 173 mV to below 3 mV within 8 us. The detector's reading bled down from 215 mV at about 2 mV/us, so it stayed above VTHL (57 mV) through every VTHL check of T_SETTLE and lay between 85 and 90 mV, just under VTHH (90 mV), when the trial was judged. Tracking then stepped the code up to 19 over the next 220 us, where OUT settled at 58.5 mV.

The cause is the detector's settling after a large fall of the amplitude, the same blind T_SETTLE that finding F9 of the design review ("Review of the first cut") describes for the release of CLEAR. A trial that kills the oscillation from a high amplitude reads inside the window for a while on its way down.

No fix has been made yet. The detector fix of F9 covers the release of CLEAR only. The FSM could also pulse CLEAR at the start of every trial, so that VPK acquires the new amplitude instead of bleeding from the old one, or confirm a trial inside the window with further VTHL checks before DONE, at the cost of a longer search. Either must be run at all three corners with the transistors before it lands.
