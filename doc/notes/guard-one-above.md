# Guarded search started one code above its result

The settling row of the specification starts the FSM one code above its final code. Before the guard, that start with START_STEP = 1 tried the final code once and ended there. With the guard it cannot: the trial of the final code holds VTHL, becomes the best code, and the guard lands GUARD codes higher (code 23 instead of 21 on the FSM bench's base parameters). Code 23 settles at 100.2 mV there, so DONE rises with FAIL 142 us after enable and tracking then steps down, as a run of the bench's one_above case built with START_CODE = 22 and START_STEP = 1 shows.

A search can end on its own final code from one code above only if its first step reaches the lowest code that holds VTHL, so the FSM bench starts that build with START_STEP = GUARD + 1. The search then also tries the code under it, which fails and is restored, and DONE rises later (212 us after enable on the base parameters, against under 100 us before). The true peak stayed between 51.7 and 80.8 mV from 100 us after enable on, because the failed code 18 still settles at 51.7 mV there. Where the code under it settles below 50 mV, as any code less than 1.95 codes above threshold does on the law fitted at tt, the true peak leaves 50 to 120 mV during that trial, and the settling row can miss.

No fix yet. The calibration bench still builds its settle run with START_STEP = 1, so its settle run ends GUARD codes above the search's code, and its code_final, THD and settling figures are read there.
