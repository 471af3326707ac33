# Search ends on a slowly dying code

The seeds bench calibrates each of the 40 mismatch draws at ss_cold on the model (`signoff sim signoff/cintone.toml seeds --corner ss_cold -j 5 --samples 40 --out build/s40`). All 40 end at 2 ms with DONE, no FAIL and a true peak of 55.3 to 85.3 mV, so seeds_calibrated is met. One seed shows finding R5 of the design review on the model.

Seed 2 has its threshold at 15.07 codes. The search tried code 15, 0.07 code below threshold, where the envelope decays with a time constant of about 130 us. The trial was judged inside the window at the end of T_SETTLE, and DONE rose at 114 us without FAIL. The true peak left the window 133 us later, tracking stepped the code up, and the part sat on code 19 at 57.8 mV from 292 us on. No other seed had a cycle after DONE with the true peak outside the window.

The FSM does what finding R5 asks: it keeps checking after DONE and steps up on a reading below VTHL. The cost is that DONE can be asserted for about 180 us on a code that is dying, which a user who samples DONE once would read as a finished calibration. The model bench therefore counts the calibration from the last cycle from which DONE without FAIL and a true peak inside 50 to 120 mV hold to 2 ms, and prints the cycles after DONE outside the window (outside_after_done_us) for every run and seed.

No fix was made to the FSM at first. Waiting for a reading above VTHL rather than VTHH after a failed trial does not reach this case, because the dying code reads inside the window through the whole of T_SETTLE and no trial fails. A longer T_SETTLE would catch seed 2 and lengthen every search.

## Fix

Two changes remove DONE without FAIL on a dying code:

- The search lands on the lowest code that holds VTHL through its trial plus GUARD codes (2 by default). A dying code that holds VTHL through its trial becomes the best code, and DONE rises GUARD codes above it. If it is restored after a failed trial and does not come back above VTHL, the search ends there with DONE and FAIL.
- The model applies its settled-amplitude law below threshold too (dA/dt = growth (d - c(A)) A, c(A) the excess gain that the expander takes out at A). The old model decayed at growth times the distance below threshold whatever the amplitude, so a code 0.07 below threshold kept most of 60 mV through T_SETTLE. With the law the amplitude falls below VTHL within a few microseconds, and only the last few millivolts decay slowly.

The FSM bench (`signoff sim signoff/cintone.toml fsm --out build/work/fsm`, base parameters of tests/cases/model_base.txt) shows it. In case near_threshold the threshold is at 19.05, so trial code 19 lies 0.05 code below it. The trial fails, DONE rises without FAIL on code 24 (the lowest code above VTHL, 22, plus the guard), and the true peak stays inside 50 to 120 mV for the 1 ms after DONE. Case slow_decay (code 23 tried 0.1 below threshold) ends on code 28 the same way. The unit testbench's behavioural oscillator still decays at a fixed rate, and there (case slow_decay, threshold 15.08) the dying code 15 becomes the best code, is not restored above VTHL after the next trial, and the search ends with DONE and FAIL on it before tracking steps up to code 17.

The seeds bench on the new FSM and model (`signoff sim signoff/cintone.toml seeds --corner ss_cold --samples 40 -j 2 --out build/work/seeds40`, default build with GUARD = 2) shows seed 2 itself. Its threshold is at 15.07 codes, DONE rises without FAIL on code 21, and the true peak never leaves the window after DONE (outside_after_done_us = 0). Over the 40 seeds no DONE without FAIL comes on a dying code. One seed (25, threshold 10.07) ends its search with DONE and FAIL on a guarded code that reads above VTHH, and is counted outside the window for the 100 us that tracking takes to step down.
