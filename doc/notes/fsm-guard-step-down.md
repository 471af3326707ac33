# Step down from the guarded code leaves a floor

The search lands on the lowest code that holds VTHL plus GUARD codes. Where the window holds fewer than GUARD + 1 codes, the guarded code reads above VTHH, DONE rises with FAIL, and tracking steps down once into the window. A later dip that stops the oscillation at that code is then read as a failed step down.

## Symptom

The FSM unit testbench (tests/fsm/tb_cal_fsm.sv, a behavioural oscillator with VTHL = 70 mV, VTHH = 100 mV and 12 mV a code, threshold at code 11.8) ends its normal search with DONE and FAIL on code 16 at 105 mV, and tracking settles on code 15 at 93 mV. Three checks of two cases then fail with GUARD = 2:

| Check | What is seen |
|---|---|
| vc_dip_dead_fail | the threshold moves up 40 codes for 1.2 ms; the climb to code 31 starts only after a 230 us wait in RECOVER, reaches code 31 as the dip ends and has not raised FAIL |
| vc_dip_dead | after that dip, tracking comes back down to code 16 (105 mV, above VTHH) and stops there with FAIL for good, while code 15 reads 93 mV inside the window |
| vc_dip_deep_fail | the amplitude rises 8 times for 600 us; tracking retries the codes under a stale floor one at a time, FAIL is held back through each retry's T_TIMEOUT and has not risen when the dip ends |

The part comes back into the window after the deep dip (code 14, 81 mV). The three checks are kept as listed misses in tests/test_fsm.py.

## Cause

Tracking marks a code reached by a step down until the next step up, and a reading below VTHL at a marked code counts as a failed step down: the code above is restored, the marked code becomes a floor and RECOVER waits for VTHH. The code that the search chose was never marked, so a dip after DONE used to step up without a floor (doc/notes/fsm-tracking.md). With the guard, the first tracking step down after a DONE with FAIL marks the code that the part then sits on. The dip kills it, code 15 becomes the floor, and code 16 never holds the window, so the floor never turns stale.

The FSM bench around the model does not reach this sequence at its base parameters, because the guarded code 21 reads 80.8 mV inside the window there. The model bench at ff_hot does reach its first half: the search ends with DONE and FAIL on code 25, and tracking steps down to code 23, so the part sits on a marked code (doc/notes/search-time-guard.md). Seed 25 of the seeds bench at ss_cold does the same. A dip that stops the oscillation there has not been run.

## Fix

No fix yet; tracking keeps its rules. A candidate is to leave unmarked a step down that stays at or above the search's best code (the lowest code that held VTHL through a whole trial). It has not been tried.
