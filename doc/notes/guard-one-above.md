# Guarded search started one code above its result

The settling row of the specification starts the FSM one code above its final code. Before the guard, that start with START_STEP = 1 tried the final code once and ended there. With the guard it cannot: the trial of the final code holds VTHL, becomes the best code, and the guard lands GUARD codes higher (code 23 instead of 21 on the FSM bench's base parameters). Code 23 settles at 100.2 mV there, so DONE rises with FAIL 142 us after enable and tracking then steps down, as a run of the bench's one_above case built with START_CODE = 22 and START_STEP = 1 shows.

A search can end on its own final code from one code above only if its first step reaches the lowest code that holds VTHL, so the FSM bench starts that build with START_STEP = GUARD + 1. The search then also tries the code under it, which fails and is restored, and DONE rises later (212 us after enable on the base parameters, against under 100 us before). The true peak stayed between 51.7 and 80.8 mV from 100 us after enable on, because the failed code 18 still settles at 51.7 mV there. Where the code under it settles below 50 mV, as any code less than 1.95 codes above threshold does on the law fitted at tt, the true peak leaves 50 to 120 mV during that trial, and the settling row can miss.

## Fix
With START_STEP = GUARD (two or more) the first trial is the code under the final one and the second the lowest code that holds VTHL, which holds, so the guard lands on the final code and no code below the lowest one is tried. The calibration bench's settle run and the FSM bench's one-above build both use it. On the transistors at tt (``signoff sim signoff/cintone.toml calib --corner tt``) the earlier START_STEP = GUARD + 1 took the true peak to 47 mV for about 30 us during the failed trial, 110 to 140 us after enable, so settle_time would have missed; the FSM bench with START_STEP = GUARD fails none of its 54 checks. A guard of one would need the step of two and its failing trial, so the calibration bench stops on a guard under two.
