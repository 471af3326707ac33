# VC dip with the FSM tracking

The band bench can replace its tuning steps with a dip of VC to the bottom of its range, so you can see what the calibration FSM does when the oscillation is pulled far from the frequency at which it was trimmed. The run is slow and is never part of CI. It is selected by the environment variable CINTONE_BAND_DIP, which CI does not set.

## Running it

```
CINTONE_BAND_DIP=1 signoff sim signoff/cintone.toml band_low --corner tt --out build/dip_tt
```

The bench estimates VC for 1.5 MHz from the law runs, raises EN at 2 us and runs three stages of 600 us each:

| Stage | VC | Ends at |
|---|---|---|
| before | VC for 1.5 MHz (1.46 V at tt) | 602 us |
| dip | 1.15 V, reached by a 10 us ramp | 1202 us |
| after | back to 1.46 V by a 10 us ramp | 1802 us |

It prints every change of CODE, FAIL and DONE, the envelope of OUT and the reading (VPK above the mean of OUT) every 50 us, and the amplitude, frequency, code and flags at the end of each stage. A stage whose half swing is below 20 mV is reported as stopped. The waveforms stay in the run folder, and you can print the report again without simulating:

```
python3 benches/band.py --saved build/dip_tt/spec/band_low/tt 1.8
```

## Result at tt

One run was made at tt, with the band bench before it was split into band_low and band_high, with the core before its expander tails were enlarged, with the FSM that has the stale-floor retry, and VTHL and VTHH at 57 and 90 mV of reading. ngspice took about 24 minutes on a shared machine. The bench stopped at the measurement of the dip stage, because a stopped oscillation gave too few crossings for a frequency. The figures below come from the same waveforms, reported again with `python3 benches/band.py --saved build/dip_tt/spec/band/tt 1.8` after that measurement was fixed.

| Time | CODE | FAIL | DONE | What happened |
|---|---|---|---|---|
| 0.5 us | 31 | 0 | 0 | reset released |
| 51.5 us | 15 | 0 | 0 | first trial of the search |
| 116.5 us | 15 | 0 | 1 | search ends |
| 144.5 to 333.5 us | 16 to 19 | 0 | 1 | one step up every 63 us |
| 612.5 to 1179.5 us | 20 to 29 | 0 | 1 | one step up every 63 us during the dip |
| 1270.5 to 1730.5 us | 28 to 23 | 0 | 1 | one step down every 92 us after the dip |

| End of stage | CODE | FAIL | DONE | OUT amplitude | Frequency |
|---|---|---|---|---|---|
| before | 19 | 0 | 1 | 58.5 mV | 1.5981 MHz |
| dip | 29 | 0 | 1 | stopped (0.1 mV half swing) | none |
| after | 23 | 0 | 1 | 128.1 mV | 1.7635 MHz |

The search ended on a code that did not oscillate. When the first trial put code 15 in place, OUT fell from 173 mV to below 3 mV within 8 us, while the reading bled down from 215 mV at about 2 mV/us. It had fallen to between 85 and 90 mV, inside the window, when the trial was judged at the end of T_SETTLE, so DONE rose on a dead code. This is finding F9 of the design review ("Review of the first cut"), the detector's blind settling. Tracking recovered by stepping up until the reading passed VTHL, and the code stopped at 19 with OUT at 58.5 mV, at the bottom of the window.

At 1.15 V the oscillation stopped within 50 us of the ramp, and the reading settled at 6.1 mV. Tracking stepped the code up once every 63 us, as it must for a reading below VTHL, and reached 29 by the end of the dip. FAIL did not rise, because it rises below VTHL only at code 31, which was two steps away. With two more steps and the wait after each, a dip longer than about 770 us would have raised it.

Back at 1.46 V, code 29 oscillated at once with peaks of +184 and -261 mV. Tracking stepped down once every 92 us (HIGH_COUNT readings above VTHH, then the 60 us wait), and the record ended at code 23 with 128.1 mV, still above the window. About four more steps to code 19 remained, so the return takes roughly 1 ms from the end of the dip, and the 600 us after stage is too short to show it end.

The FSM bench case vc_dip_deep models the dip the other way, with every live code reading above VTHH. This run shows the oscillation stopping at 1.15 V instead, which the case vc_dip_dead models: the code climbs to 31 and raises FAIL, then returns to the window.
