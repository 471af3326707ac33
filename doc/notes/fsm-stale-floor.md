# Stale floor in FSM tracking

Tracking raised FAIL at ff_hot after the band bench tuned to 1.0 MHz, with 101 mV at OUT, inside the 50 to 120 mV window (finding F7 of the design review, "Review of the first cut"). FAIL must rise only where no code can bring the reading inside the window.

## Cause

The floor is the code under a step that failed, either a trial of the search that fell below VTHL or a tracking step down that had to be undone. Tracking never stepped onto it again until EN restarted the search, so the floor held even after VC had moved the start-up threshold. Tuning toward 1.0 MHz lowers the threshold by several codes, and the code under the floor then reads inside the window while the code at the floor reads above VTHH. Tracking stopped at the floor and raised FAIL. The FSM bench models this with the threshold 4.2 codes lower after DONE (case stale_floor). The FSM before the fix stopped on code 8 with FAIL at 106.6 mV, against a window top of 100 mV in the model.

Dropping the floor as soon as a step onto it is allowed is not enough. A code a fraction below threshold reads above VTHH for hundreds of microseconds while it decays. Tracking then stepped on below it, came back up and stepped onto it again, for three visits of the dead code in case dead_retry before FAIL settled.

## Fix

The floor is retried once it is stale, one code at a time:

- A floor becomes stale when a code that has held the window (HIGH_COUNT readings inside it in a row) reads above VTHH, so the conditions have moved toward more gain. After a failed retry, only a code reached by a step down counts, because a code reached by a step up may still be growing through the window.
- A step onto a stale floor moves the floor one code lower and clears the stale mark.
- The retried code must read above VTHH for T_TIMEOUT (200 us) after its HOLD_DOWN before the code below it is tried. A live code that stays above VTHH that long is not the slowly decaying one, and the code below may be live as well.
- FAIL is held back during that wait, so it rises only at a floor that is not stale, at code 0, or below VTHL at code 31.

The search itself is unchanged, and the normal case still ends with DONE after 116 us. Synthesis with Yosys (`yosys -p "read_slang rtl/cal_fsm.sv; synth -top cal_fsm; stat"`) gives 525 generic cells against 395 before, with 62 flip-flops against 56.

## Results

The figures come from the Icarus bench (`iverilog -g2012 -Wall -o build/fsm/tb.vvp tests/fsm/tb_cal_fsm.sv rtl/cal_fsm.sv && vvp -n build/fsm/tb.vvp`), with the FSM before the fix taken from main.

| Case | Before the fix | After the fix |
|---|---|---|
| stale_floor (threshold 7.9, then 3.7) | code 8, FAIL, 106.6 mV | code 7, no FAIL, 94.6 mV |
| stale_floor_deep (threshold 7.9, then 0.9) | code 8, FAIL, 140.2 mV | code 4, FAIL never rose, 92.2 mV |
| dead_retry (code 7 barely dead) | code 8, FAIL, code 7 never retried | code 8, FAIL, code 7 retried once |
| sweep (1411 thresholds) | all in the window, no FAIL | all in the window, no FAIL, slowest DONE 339 us |

All 20 checks of the bench pass, with no unknown output and no protocol error.

The band bench at ff_hot was run once with the fixed FSM (`signoff sim signoff/cintone.toml band --corner ff_hot --out build/band_ff_hot`). It gave band.amp_1mhz_mv = 58.25 and band.amp_2mhz_mv = 85.55 with FAIL low at the end of both points, so FAIL no longer stands at 1.0 MHz. The stale floor was not exercised, because the search's floor lay at code 14, far under the tracked codes 24 and 25. FAIL did rise in that run, at the end of a search that had settled on a dead code, and cleared at 939.5 us in the 1.0 MHz stage. That failure is described in the note on the search ending on a dead code.
