# Search ends on a slowly dying code

The seeds bench calibrates each of the 40 mismatch draws at ss_cold on the model (`signoff sim signoff/cintone.toml seeds --corner ss_cold -j 5 --samples 40 --out build/s40`). All 40 end at 2 ms with DONE, no FAIL and a true peak of 55.3 to 85.3 mV, so seeds_calibrated is met. One seed shows finding R5 of the design review on the model.

Seed 2 has its threshold at 15.07 codes. The search tried code 15, 0.07 code below threshold, where the envelope decays with a time constant of about 130 us. The trial was judged inside the window at the end of T_SETTLE, and DONE rose at 114 us without FAIL. The true peak left the window 133 us later, tracking stepped the code up, and the part sat on code 19 at 57.8 mV from 292 us on. No other seed had a cycle after DONE with the true peak outside the window.

The FSM does what finding R5 asks: it keeps checking after DONE and steps up on a reading below VTHL. The cost is that DONE can be asserted for about 180 us on a code that is dying, which a user who samples DONE once would read as a finished calibration. The model bench therefore counts the calibration from the last cycle from which DONE without FAIL and a true peak inside 50 to 120 mV hold to 2 ms, and prints the cycles after DONE outside the window (outside_after_done_us) for every run and seed.

No fix is made to the FSM in this step. The unmerged revision that waits for a reading above VTHL rather than VTHH after a failed trial does not reach this case, because the dying code reads inside the window through the whole of T_SETTLE and no trial fails. A longer T_SETTLE would catch seed 2 and lengthen every search. The item stays on the pending list (search_dead_code).
