# FSM tracking after DONE

A trial a fraction of a code below threshold decays slowly enough to pass T_SETTLE, so the search can end on a dead code. Tracking steps the code up when the amplitude falls below VTHL. In a behavioural model with a code 14 far above VTHH and a code 13 barely below threshold, tracking without further protection stepped down to 13, waited for it to decay and stepped up again, for 18 code changes every millisecond. The fix is a floor: a step up that undoes a tracking step down marks the code below, and tracking never steps down onto it again until EN restarts the search. A step up from a code that the search chose sets no floor, so a dip in VC cannot leave the code high for good.

FAIL first stayed high once the search had raised it, which reported 23 of 1411 model thresholds as failed although tracking had brought them into the window. Clearing FAIL on any reading inside the window was not enough either, because a slowly decaying dead code passes through the window on its way down. FAIL now follows the tracking. It clears on a reading inside the window and rises again whenever the code cannot move the way the reading asks (below VTHL at code 31, or HIGH_COUNT readings in a row above VTHH at the floor or at code 0).
