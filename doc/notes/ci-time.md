# CI time above 30 minutes

A clean-clone `.ci/run` of 72ebf50 took 55 min 40 s on 8 cores, and one of 2135c2a, before the model and seeds benches, 50 min 26 s. The target is 30 minutes.

## Cause

The sign-off keeps every core busy, so its time is the benches' CPU time over 8. In the run of 72ebf50 the spec check took 2625 s and the faults check 554 s:

| Bench | Runs | CPU time (s) | Longest run (s) |
|---|---|---|---|
| window | 43 | 5522 | 142 |
| seeds | 40 | 5298 | 140 |
| band_low and band_high | 6 | 3914 | 774 |
| calib | 3 | 2135 | 736 |
| threshold | 40 | 2002 | 55 |
| model | 3 | 889 | 306 |
| startup | 4 | 376 | 103 |
| flow | 1 | 241 | 241 |

The times are from the run folders' file times in that CI run. The 40-seed benches alone (window, seeds and threshold) take 12800 s, more than 30 minutes of all 8 cores.

## Attempts

1. The calibration bench runs one search, one sweep and one settle run, and its search stops 100 us after DONE (note "Calibration bench: record end and run time"). Before that it passed its 40-minute time-out at every corner.
2. The band benches dwell 300 us for the search, 300 us at the band end and 250 us on the way back, and the threshold bench keeps the 1.5 MHz threshold alone, since the model bench now takes the band-end thresholds.
3. The seeds bench takes the comparator's offsets from the comparator alone (27 s a seed) rather than from whole-circuit bisections, and the detector's share from the held runs that the model's amplitude law needs anyway.
4. The window bench reads each decision level from one transient with the amplitude stepped up past it, instead of bisecting it with seven whole transients (note "Window bench: levels read on a stepped amplitude").
5. The band benches step VC 50 us after DONE instead of at a fixed 300 us, read the band end after a dwell of 250 us instead of 300 us, and band_low no longer returns to 1.5 MHz.

The separate effect of the first three attempts was not measured. The seeds bench, new in the second run, added about 5300 s of CPU time, more than the attempts saved.

## Window and band benches on this machine

The CPU times below are user plus system time of `signoff sim signoff/cintone.toml BENCH --corner CORNER --samples N -j 1`, one thread a run, divided by the number of runs. Up to two such commands ran at once beside other workers' runs.

| Bench | Runs | Before (s a run) | After (s a run) |
|---|---|---|---|
| window, tt, ss_cold and ff_hot | 3 | 99.9 | 31.9 |
| window, ss_cold with `--samples 5` (five seeds and the nominal run) | 6 | 101.9 | 31.2 |
| band_low, tt | 1 | 684.3 | 392.9 |
| band_high, tt | 1 | 622.5 | 590.6 |

The before figures come from commit 51e712e. At the rates above the window bench's 43 runs in CI take about 1350 s of CPU time instead of about 4300 s. If the other corners scale as tt, the band benches at three corners take about 2950 s instead of about 3920 s.

The window bench spends about 5 s on its release run and the rest on about 60 checks of 3 us, about 0.15 s of CPU time each microsecond. A check cannot be shorter, because it keeps the FSM's SAMPLE, GAP and LATCH phases.

The band benches spend nearly all their time in the whole circuit with the FSM in d_cosim, about 0.75 s of CPU time each microsecond. Their simulated time was:

| Part | Before | After |
|---|---|---|
| Enable and search | 302 us | DONE (251.5 us at tt) plus 50 us |
| Ramp of VC | 10 us | 10 us |
| Band end | 290 us | 250 us |
| Way back to 1.5 MHz, band_low only | 250 us | none |
| Whole run at tt, band_low and band_high | 852 and 602 us | 561.5 us |

Each cut keeps what band_low.amp_1mhz_mv and band_high.amp_2mhz_mv judge: the amplitude over the last 40 us at the band end, after the search at 1.5 MHz, with the FSM tracking.

- VC now steps 50 us after DONE, so the search ends whenever it ends, up to the 2000 us that the specification allows for it, and the 1.5 MHz figures are still read over the 40 us before the step. The FSM that runs all its search steps and adds guard codes (up to about 0.5 ms) needs no change of the bench. At tt today this moves the step by 0.5 us and saves nothing.
- The band end is read 250 us after the ramp instead of 290 us. Tracking moved the code last 88 us (before) and 121 us (after) after the step at tt, and within 130 us at every corner in the clean-clone CI of 5bfc5c5, so the window starts at least 80 us after the last move seen.
- No row reads the way back (amp_return_mv, code_return), so band_low stops at the band end.

At tt band_low gave 60.13 mV before and 60.23 mV after, and band_high 65.65 mV before and 65.06 mV after, on codes 21 and 19 as before. The amplitude at the band end wanders by about 1 mV at 1 MHz and 3 mV at 2 MHz over 40 us windows for hundreds of microseconds after the last code move (at 2 MHz on code 19: 65.8, 65.5, 62.6, 62.6, 65.6 and 65.9 mV in successive windows before, with the same pattern 40 us earlier after), so the figure moves by that much with the end of its window. A run with the 300 us band end and the step keyed to DONE gave 58.75 mV at 1 MHz, where tracking reached code 21 32 us later than before. band_low and band_high were not run at ss_cold or ff_hot after the change.

## Still open

The seeds and threshold benches simulate the same start-up threshold of each seed, about 50 s a seed twice, and are the next place to cut. band_high saves only 5%, because its time is the search and the band end. The item stays on the pending list (ci_time).

## Clean-clone CI after the resistor and search change

A clean-clone `.ci/run` of 758d3f8 with an empty HOME took 35 min 5 s on 8 cores: 1847 s for the spec check of signoff/cintone.toml, 132 s for its faults, about 2 min of unit tests and about a minute for signoff/core.toml. The run time of each bench, from its run folders' file times with every core busy (so about 1.2 times the CPU time of one run alone):

| Bench | Runs | Run time (s) | Longest run (s) |
|---|---|---|---|
| seeds | 40 | 4209 | 122 |
| calib | 3 | 2658 | 894 |
| band_low | 3 | 1671 | 571 |
| band_high | 3 | 1636 | 570 |
| threshold | 40 | 1552 | 49 |
| window | 43 | 1498 | 43 |
| model | 3 | 797 | 267 |
| startup | 4 | 288 | 82 |
| flow | 1 | 236 | 236 |

The window bench fell from 5522 s to 1498 s. The calibration bench grew, because its search now runs all its steps (about 0.41 ms against 0.25 ms) and its sweep covers the whole control range. The seeds bench is the largest, and it and the threshold bench still simulate each seed's threshold twice. Two band runs share a search at each corner, so one run that tunes to 1.0 and then to 2.0 MHz would save a search a corner. The item stays on the pending list (ci_time).
