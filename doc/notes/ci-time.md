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

1. The calibration bench runs one search, one sweep and one settle run, and its search stops 100 us after DONE (doc/notes/calib-record-length.md). Before that it passed its 40-minute time-out at every corner.
2. The band benches dwell 300 us for the search, 300 us at the band end and 250 us on the way back, and the threshold bench keeps the 1.5 MHz threshold alone, since the model bench now takes the band-end thresholds.
3. The seeds bench takes the comparator's offsets from the comparator alone (27 s a seed) rather than from whole-circuit bisections, and the detector's share from the held runs that the model's amplitude law needs anyway.

The separate effect of each attempt was not measured. The seeds bench, new in the second run, added about 5300 s of CPU time, more than the attempts saved.

## Still open

The seeds and threshold benches simulate the same start-up threshold of each seed, about 50 s a seed twice. The window bench bisects four decision levels per seed with full transient runs. Either is the next place to cut. The item stays on the pending list (ci_time).
