# Peak detector: the mean node settles for 50 us after clear

Symptom: in a scratch run of the window bench's circuit at tt (not kept in the project), with OUT driven by 55 mV at 1 MHz and the comparator checking at VTHL from the fall of clear, VPK minus the mean node read 56.05 mV 10 us after clear fell and 57.87 mV after 55 us, so CMP went from low to high with the amplitude unchanged. VPK had settled within 4 us. The mean node stood above its final level by:

| Time after clear falls | Mean node above its final level |
|---|---|
| 10 us | 1.9 mV |
| 19 us | 0.9 mV |
| 25 us | 0.6 mV |
| 37 us | 0.27 mV |
| 55 us | 0.1 mV |

Cause: clear ties VPK to the mean node, so the hold capacitor shares its charge with the second filter capacitor, and the two-pole filter of about 50 kHz returns that charge slowly. A similar scratch run at ss_cold, with the amplitude stepped up from 50 mV, left the mean node 0.7 mV high 10 us after clear.

Effect: the FSM counts a low reading only 20 clock cycles after clear (T_QUIET), when at tt the mean node still reads about 0.8 mV high, so a trial whose true reading sits within about 0.8 mV above VTHL can be judged low. The bisection window bench decided 10 us after clear and so read its levels about 1.5 mV high at tt; the stepped bench reads the settled levels (note "Window bench: levels read on a stepped amplitude").

Fix: none yet. A longer T_QUIET, or a clear that returns VPK to a copy of the mean instead of the mean node itself, would remove most of it. Neither was tried.

The hold capacitor's droop, read from a falling staircase at ss_cold and 1 MHz with the comparator sampling, was 0.16 mV/us, against the about 2 mV/us given beside the hold capacitor in the detector's netlist. It was not measured at the other corners.
