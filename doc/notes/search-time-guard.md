# Search time with the guard

The transistor search of the calibration bench is recorded for 500 us, so the search from enable to DONE must end inside 0.5 ms. The guarded search makes all five trials, each 60 us when it holds VTHL and about 70 us when it fails and the best code is restored, then waits T_GUARD (30 us) at the guarded code before its VTHH check. T_GUARD is shorter than T_SETTLE because the step up only adds gain and the detector follows a rising peak at once.

The model bench at each corner (`signoff sim signoff/cintone.toml model --corner tt --samples 0 -j 1`, and `--corner ss_cold,ff_hot -j 2`) gives:

| Corner | GUARD built | DONE | FAIL at DONE | Code at DONE, then at 2 ms | model.search_ms |
|---|---|---|---|---|---|
| tt | 2 | 411 us | 0 | 21, 21 (79.9 mV) | 0.411 |
| ss_cold | 1 | 393 us | 0 | 17, 17 (66.9 mV) | 0.393 |
| ff_hot | 2 | 429 us | 1 | 25, 23 (76.1 mV) | 0.621 |

The seeds bench (40 draws at ss_cold, default build with GUARD = 2) gives model.search_ms of 0.393 to 0.511 ms. Only seed 25 passes 0.5 ms, because its search ends with DONE and FAIL at a guarded code above VTHH and tracking then steps down.

At ff_hot code 23 is the lowest code above VTHL (76 mV) and the window holds only that code, so the guarded code 25 reads above VTHH. DONE rises with FAIL, and tracking steps down twice before FAIL clears. model.search_ms counts from the last cycle from which DONE without FAIL holds, so it includes those two steps.

A scratch sweep on the model (not kept in the project) moved every row of each corner's threshold table by -14 to +10 codes in steps of 0.2, kept the 1.5 MHz threshold inside codes 2 to 29, and ran the default build (GUARD = 2) at the VC that the parameter file's law gives for 1.5 MHz. The longest search to DONE was 470 us with the tt file, 425 us with the ss_cold file and 527 us with the ff_hot file, the last with the threshold at 28.9. There code 31 is only about two codes above threshold, every trial fails, and each restore regrows from the model's floor of 1 uV. The longest time to DONE without FAIL was 531 us (tt file) and 671 us (ff_hot file, threshold near 12.9, guarded code above VTHH). The search therefore stays under 0.5 ms at every corner's own threshold, but not over the whole threshold range at ff_hot. No fix yet.
